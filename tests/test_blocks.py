import json
import os

import numpy as np
import pytest

from model import blocks, params, transfer
from model.measure import MeasureError

PERIOD = blocks.PERIOD_S
FIRST = blocks.FIRST_EDGE_S


# Logs and figures

def test_parse_figures_reads_each_name():
    text = "note: ratio below\nratio = 3.01945\nlsb0_mv = 1.99951\nother = 7\n"
    assert blocks.parse_figures(text, ("ratio", "lsb0_mv")) == {"ratio": 3.01945, "lsb0_mv": 1.99951}


@pytest.mark.parametrize("text", [
    "ratio = 3.0\n",
    "ratio = 3.0\nlsb0_mv = 2.0\nlsb0_mv = 2.1\n",
    "ratio = 3.0\nlsb0_mv = 2.0.1\n",
    "ratio = nan\nlsb0_mv = 2.0\n",
    "",
])
def test_parse_figures_fails_on_missing_twice_or_garbled(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_figures(text, ("ratio", "lsb0_mv"))


def test_check_log_passes_a_clean_log():
    blocks.check_log("Circuit: x\nNo. of Data Rows : 10\nratio = 3\nngspice-45 done\n", "log")


@pytest.mark.parametrize("text", [
    "Error: no such vector as v(nope).\nngspice-45 done\n",
    " meas tran ok find v(d) at=3n failed!\nngspice-45 done\n",
    "Vgs=2.1 has exceeded Vgs_max=1.6\nngspice-45 done\n",
    "doAnalyses: TRAN:  Timestep too small\nngspice-45 done\n",
    "ratio = 3\n",
])
def test_check_log_fails_on_errors_and_on_an_unfinished_run(text):
    with pytest.raises(blocks.BlockError):
        blocks.check_log(text, "log")


def test_read_log_fails_without_a_log(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_log(str(tmp_path))


# Environment and decks

def signoff_environ(tmp_path, seed=""):
    header = tmp_path / "header.spice"
    section = "mos_tt_mismatch" if seed else "mos_tt"
    header.write_text(f"* tt\n.lib /kit/cornerMOSlv.lib {section}\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    return {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCM": "0.55", "SIGNOFF_VREF": "0.4",
        "SIGNOFF_SEED": seed,
    }


def test_environment_tells_a_corner_from_a_sample(tmp_path):
    corner = blocks.environment(signoff_environ(tmp_path))
    assert not corner.sample and corner.seed is None and corner.vref == 0.4
    sample = blocks.environment(signoff_environ(tmp_path, "7"))
    assert sample.sample and sample.seed == 7


def test_environment_fails_when_seed_and_header_disagree(tmp_path):
    environ = signoff_environ(tmp_path)
    environ["SIGNOFF_SEED"] = "3"
    with pytest.raises(blocks.BlockError):
        blocks.environment(environ)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VREF", ""), ("SIGNOFF_VDD", "-1"), ("SIGNOFF_SEED", "x"),
                                         ("SIGNOFF_HEADER", "/no/such/header")])
def test_environment_fails_on_a_missing_or_garbled_variable(tmp_path, name, value):
    environ = signoff_environ(tmp_path)
    environ[name] = value
    with pytest.raises(blocks.BlockError):
        blocks.environment(environ)


def test_expand_deck_inlines_root_includes_and_points_at_the_run(tmp_path):
    env = blocks.environment(signoff_environ(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.inc").write_text("r1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
                    ".include $ROOT/benches/part.inc\n.end\n")
    lines = blocks.expand_deck(str(deck), env, root=str(tmp_path))
    assert lines == ["title", f".include {env.header}", f".include {env.netlist}", "r1 a b 1k", ".end"]


def test_expand_deck_fails_on_a_missing_include(tmp_path):
    env = blocks.environment(signoff_environ(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/benches/none.inc\n")
    with pytest.raises(blocks.BlockError):
        blocks.expand_deck(str(deck), env, root=str(tmp_path))


def test_set_parameters_replaces_one_line_and_fails_otherwise():
    lines = ["t", ".param span=24m", ".param step=1m"]
    assert blocks.set_parameters(lines, {"step": 2e-5}, "deck")[2] == ".param step=2e-05"
    with pytest.raises(blocks.BlockError):
        blocks.set_parameters(lines, {"width": 1.0}, "deck")
    with pytest.raises(blocks.BlockError):
        blocks.set_parameters(lines + [".param step=3m"], {"step": 1.0}, "deck")


def test_spiceinit_resolves_the_kit_paths(tmp_path):
    folder = tmp_path / blocks.KIT / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* kit\nosdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    text = blocks.spiceinit(str(tmp_path))
    assert f"osdi '{tmp_path}/{blocks.KIT}/libs.tech/ngspice/osdi/psp103.osdi'" in text
    assert "set num_threads=1" in text
    (folder / ".spiceinit").write_text("* no osdi\n")
    with pytest.raises(blocks.BlockError):
        blocks.spiceinit(str(tmp_path))


def test_every_block_deck_names_a_seed():
    decks = {name[len("model_"):-len(".sp")] for name in os.listdir(os.path.join(blocks.ROOT, "benches"))
             if name.startswith("model_") and name.endswith(".sp")}
    assert decks == set(blocks.DECK_SEEDS)


# Reads

def test_abba_cancels_a_constant_and_a_drift():
    assert blocks.abba([5.0 + 0.1 * n for n in range(4)]) == pytest.approx(0.0, abs=1e-12)
    assert blocks.abba([1.0, -1.0, -1.0, 1.0]) == 4.0
    with pytest.raises(blocks.BlockError):
        blocks.abba([1.0, 2.0, 3.0])


def test_check_pattern_fails_on_a_swapped_sign_or_a_small_value():
    blocks.check_pattern([0.2, -0.2, -0.2, 0.2], blocks.PATTERN, 0.1, "v")
    with pytest.raises(blocks.BlockError):
        blocks.check_pattern([-0.2, 0.2, 0.2, -0.2], blocks.PATTERN, 0.1, "v")
    with pytest.raises(blocks.BlockError):
        blocks.check_pattern([0.2, -0.05, -0.2, 0.2], blocks.PATTERN, 0.1, "v")


def test_hold_gain_from_the_summing_node():
    output = np.linspace(-0.1, 0.2, 12)
    assert blocks.hold_gain(output, 2e-4 - output / 1800.0, "ota") == pytest.approx(1800.0)
    with pytest.raises(blocks.BlockError):
        blocks.hold_gain(output, 2e-4 + output / 1800.0, "ota")
    with pytest.raises(blocks.BlockError):
        blocks.hold_gain(np.full(12, 0.1), np.zeros(12), "ota")


# Charge deck

def timeline(cycles, points, lead=20, tail=0):
    """Times on an even grid from lead points before the first edge, with the cycle
    and the fraction of it that each time falls in, counted in whole points."""
    count = np.arange(-lead, cycles * points + tail)
    return FIRST + count * PERIOD / points, count // points, (count % points) / points


def square_clock(cycle, within, high=0.4987, vdd=1.2):
    return np.where((cycle >= 0) & (within < high), vdd, 0.0)


def charge_case(a1=0.33, g=2.0e-3, a2=0.5, b2=0.75, gain1=1800.0, gain2=400.0, cs1=2.6e-12,
                step_cycle=51, offset=1.0e-3, lsb=2.0e-3):
    """A charge table with known parameters, one held value per phase."""
    cycles = blocks.CHARGE_CYCLES + 1
    time, cycle, within = timeline(cycles, 200)
    pattern = np.array(blocks.PATTERN, dtype=float)

    # driven values by cycle
    v2 = np.zeros(cycles)
    v2[blocks.RESONATOR_CYCLES] = 0.2 * pattern
    w1 = np.zeros(cycles)
    w1[blocks.A2_CYCLES] = 0.2 * pattern
    wy = np.zeros(cycles)
    wy[blocks.B2_CYCLES] = pattern
    vref = 0.3996

    # first integrator: code-63 ramp with drift, the resonator on top
    update = np.full(cycles, a1 * (offset + 31 * lsb)) + 1e-6 * np.arange(cycles)
    update -= g * v2
    v1 = np.concatenate(([0.0], np.cumsum(update)))
    w2 = np.concatenate(([0.0], np.cumsum(a2 * (w1 - b2 * wy * vref))))

    # driven values change at the rising edge, the integrators in phase 2
    index = np.clip(cycle, 0, cycles - 1)
    after = np.where(within < 0.55, index, np.clip(cycle + 1, 0, cycles - 1))
    vd = np.where(cycle < 0, 0.0, v1[after])
    w2_wave = np.where(cycle < 0, 0.0, w2[after])
    vin = np.where(cycle > step_cycle, 0.02, np.where(cycle == step_cycle, np.where(within > 0.56, 0.02, 0.0), 0.0))
    current = np.zeros_like(time)
    pulse = (cycle == step_cycle) & (within > 0.56) & (within < 0.6)
    current[pulse] = -cs1 * 0.01 / (0.04 * PERIOD)
    table = {
        "time": time,
        "clk": square_clock(cycle, within),
        "vin": vin,
        "vd": vd,
        "vsum": 3e-4 - vd / gain1,
        "v2d": np.where(cycle < 0, 0.0, v2[index]),
        "iin": current - 2e-8,
        "w1": np.where(cycle < 0, 0.0, w1[index]),
        "w2": w2_wave,
        "wsum": -w2_wave / gain2,
        "wy": np.where(cycle < 0, 0.0, wy[index]),
        "vref": np.full_like(time, vref),
    }
    figures = {f"lsb{bit}_mv": lsb * 1e3 for bit in range(blocks.TRIM_BITS)}
    figures.update(ratio=1 / a1, code0_step_v=a1 * (offset - 32 * lsb), code63_step_v=a1 * (offset + 31 * lsb),
                   stimulus_end_s=4.3e-6)
    return figures, table


def test_charge_parameters_recover_a_known_integrator():
    figures, table = charge_case()
    result = blocks.charge_parameters(figures, table)
    assert result["a1"] == pytest.approx(0.33)
    assert result["trim_bit_v"] == pytest.approx([2e-3 * 2 ** bit for bit in range(6)])
    assert result["offset_v"] == pytest.approx(1.0e-3, abs=1e-9)
    assert result["g"] == pytest.approx(2.0e-3, rel=1e-3)
    assert result["a2"] == pytest.approx(0.5, rel=1e-6)
    assert result["b2"] == pytest.approx(0.75, rel=1e-6)
    assert result["ota1_gain"] == pytest.approx(1800.0, rel=1e-6)
    assert result["ota2_gain"] == pytest.approx(400.0, rel=1e-6)
    assert result["cs1_f"] == pytest.approx(2.6e-12, rel=1e-3)


def test_charge_parameters_follow_unequal_values_in_both_orders():
    first = blocks.charge_parameters(*charge_case(g=1.5e-3, a2=0.45, b2=0.8))
    second = blocks.charge_parameters(*charge_case(g=3.0e-3, a2=0.55, b2=0.7))
    assert (first["g"], first["a2"], first["b2"]) == pytest.approx((1.5e-3, 0.45, 0.8), rel=1e-3)
    assert (second["g"], second["a2"], second["b2"]) == pytest.approx((3.0e-3, 0.55, 0.7), rel=1e-3)


def test_charge_parameters_fail_when_the_resonator_drive_is_missing():
    figures, table = charge_case()
    table["v2d"] = np.zeros_like(table["v2d"])
    with pytest.raises(blocks.BlockError):
        blocks.charge_parameters(figures, table)


def test_charge_results_fail_on_a_garbled_table(tmp_path):
    (tmp_path / blocks.LOG_FILE).write_text(
        "\n".join(f"{name} = 1" for name in blocks.CHARGE_FIGURES) + "\nngspice-45 done\n")
    (tmp_path / "charge.dat").write_text("time clk\n0 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.charge_results(str(tmp_path))


# Comparator deck

def comparator_table(ramp, up_threshold, down_threshold):
    """A comparator that goes high above up_threshold and low below down_threshold."""
    cycles = 2 * (blocks.HOLD_CYCLES + ramp["ramp_cycles"])
    force = 0.064
    levels = ([-force] * blocks.HOLD_CYCLES
              + [ramp["up_from"] + k * ramp["ramp_step"] for k in range(ramp["ramp_cycles"])]
              + [force] * blocks.HOLD_CYCLES
              + [ramp["down_from"] - k * ramp["ramp_step"] for k in range(ramp["ramp_cycles"])])
    state = False
    decisions = []
    for level in levels:
        state = level > (down_threshold if state else up_threshold)
        decisions.append(state)
    time, cycle, within = timeline(cycles + 1, 100, lead=10)
    index = np.clip(cycle, 0, cycles - 1)
    return {
        "time": time,
        "ck": square_clock(cycle, within),
        "bit": np.where((cycle < 0) | ((cycle == 0) & (within < 0.02)), 0.0, 1.2 * np.array(decisions)[index]),
        "held": np.array(levels)[index],
    }


def test_comparator_thresholds_from_coarse_and_fine_ramps():
    up, down = 1.234e-3, 0.517e-3
    coarse = dict(blocks.COARSE_RAMP)
    trips = blocks.comparator_trips(comparator_table(coarse, up, down), coarse)
    fine = blocks.fine_ramp(*trips)
    result = blocks.comparator_parameters(*blocks.comparator_trips(comparator_table(fine, up, down), fine))
    assert result["comparator_offset_v"] == pytest.approx(-(up + down) / 2, abs=blocks.FINE_STEP_V)
    assert result["comparator_hysteresis_v"] == pytest.approx(up - down, abs=blocks.FINE_STEP_V)


def test_comparator_offset_has_the_sign_of_the_model():
    # thresholds at -3 mV: the comparator decides sign(v2 + 3 mV)
    result = blocks.comparator_parameters((-3.01e-3, -2.99e-3), (-2.99e-3, -3.01e-3))
    assert result["comparator_offset_v"] == pytest.approx(3e-3)


def test_comparator_fails_when_the_ramp_misses_a_threshold():
    coarse = dict(blocks.COARSE_RAMP)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_trips(comparator_table(coarse, 0.06, 0.0), coarse)


def test_comparator_fails_on_thresholds_in_the_wrong_order():
    with pytest.raises(blocks.BlockError):
        blocks.comparator_parameters((0.0, 20e-6), (200e-6, 180e-6))


def test_ramp_trip_needs_exactly_one_change():
    levels = [0.0, 1.0, 2.0, 3.0]
    assert blocks.ramp_trip(levels, [False, False, True, True], True, "up") == (1.0, 2.0)
    assert blocks.ramp_trip(levels[::-1], [True, False, False, False], False, "down") == (3.0, 2.0)
    with pytest.raises(blocks.BlockError):
        blocks.ramp_trip(levels, [False, True, False, True], True, "up")
    with pytest.raises(blocks.BlockError):
        blocks.ramp_trip(levels, [False] * 4, True, "up")


# Step grid deck

def grid_case(error=lambda step, v1: 0.0, a1=1 / 3, vref=0.4):
    """A grid table whose update is a1*step + error(step, v1), and whose second
    integrator sample trails v1 by 1% of it."""
    design = blocks.grid_design()
    cycles = design["step"].size
    v1 = [0.0]
    for step in design["step"]:
        v1.append(v1[-1] + a1 * step + error(step, v1[-1]))
    v1 = np.array(v1)
    time, cycle, within = timeline(cycles + 1, 400, tail=100)
    index = np.clip(cycle, 0, cycles - 1)
    clock = square_clock(cycle, within)
    early = square_clock(cycle, within, high=0.505)
    # v1 moves in phase 2 and is still while phase 1e falls
    held = np.where(within < 0.6, v1[np.clip(cycle, 0, cycles)], v1[np.clip(cycle + 1, 0, cycles)])
    held = np.where(cycle < 0, 0.0, held)
    return design, v1, {
        "time": time,
        "clk": clock,
        "ph1e": early,
        "y": np.where(cycle < 0, 1.2, 1.2 * design["y"][index]),
        "vin": np.where(cycle < 0, 0.0, design["x"][index]),
        "v1": held,
        "v2": 0.1 * np.sin(time / PERIOD),
        "vs2": 0.99 * held,
    }


def grid_figures(design):
    return {"grid_cycles": design["step"].size, "grid_warmup": int(np.count_nonzero(~design["grid"]))}


def test_grid_transfer_recovers_a_known_settling_error():
    def error(step, v1):
        return -0.002 * step ** 3 + 1e-4 * v1

    design, v1, table = grid_case(error)
    lists, v2_peak = blocks.grid_transfer(grid_figures(design), table, 0.4)
    keep = design["grid"]
    step = np.array(lists["step"])
    assert step == pytest.approx(design["step"][keep], abs=1e-12)
    assert np.array(lists["v1"]) == pytest.approx(v1[:-1][keep], abs=1e-12)
    expected = [a * 1 / 3 + error(a, b) for a, b in zip(step, lists["v1"])]
    assert np.array(lists["update"]) == pytest.approx(expected, abs=1e-12)
    assert np.array(lists["sample_error"]) == pytest.approx(0.01 * v1[:-1][keep], abs=1e-12)
    assert v2_peak == pytest.approx(0.1, rel=1e-2)
    assert set(lists) == set(blocks.TRANSFER_KEYS)


def test_grid_transfer_fails_on_a_flipped_decision():
    design, _, table = grid_case()
    cycle = np.floor((table["time"] - FIRST) / PERIOD).astype(int)
    table["y"] = np.where(cycle == 30, -table["y"], table["y"])
    with pytest.raises(blocks.BlockError):
        blocks.grid_transfer(grid_figures(design), table, 0.4)


def test_grid_transfer_fails_on_a_stale_stimulus():
    design, _, table = grid_case()
    figures = grid_figures(design)
    figures["grid_cycles"] -= 2
    with pytest.raises(blocks.BlockError):
        blocks.grid_transfer(figures, table, 0.4)


def test_grid_transfer_fails_without_phase_1e():
    design, _, table = grid_case()
    table["ph1e"] = np.zeros_like(table["ph1e"])
    with pytest.raises((blocks.BlockError, MeasureError)):
        blocks.grid_transfer(grid_figures(design), table, 0.4)


# params.json

def charge_values():
    return {"a1": 0.331, "g": 2.1e-3, "a2": 0.496, "b2": 0.749, "trim_bit_v": [2e-3 * 2 ** b for b in range(6)],
            "offset_v": 1e-3, "ota1_gain": 1800.0, "ota2_gain": 410.0, "cs1_f": 2.6e-12, "offset_spread_v": 5e-5}


def comparator_values():
    return {"comparator_offset_v": -1e-4, "comparator_hysteresis_v": 2e-5}


def test_params_of_a_sample_load_in_the_model(tmp_path):
    env = blocks.environment(signoff_environ(tmp_path, "4"))
    values = blocks.params_dict(env, charge_values(), comparator_values(), None, None)
    assert list(values) == list(blocks.KEYS)
    path = blocks.write_params(str(tmp_path / "params.json"), values)
    assert set(json.load(open(path))) == set(params.KEYS)
    model = params.load(path)
    assert model.sample and model.seed == 4 and model.transfer is None and model.noise_vrms is None
    assert model.g == 2.1e-3 and model.trim_bit_v[5] == pytest.approx(0.064)


def test_params_of_a_corner_carry_noise_and_the_transfer(tmp_path):
    design, _, table = grid_case(lambda step, v1: -0.002 * step ** 3)
    lists, _ = blocks.grid_transfer(grid_figures(design), table, 0.4)
    env = blocks.environment(signoff_environ(tmp_path))
    values = blocks.params_dict(env, charge_values(), comparator_values(), 22e-6, lists)
    model = params.load(blocks.write_params(str(tmp_path / "params.json"), values))
    assert not model.sample and model.noise_vrms == 22e-6
    assert isinstance(model.transfer, transfer.Transfer)


def test_params_fail_on_a_missing_block_value(tmp_path):
    env = blocks.environment(signoff_environ(tmp_path))
    charge = charge_values()
    del charge["cs1_f"]
    with pytest.raises(blocks.BlockError):
        blocks.params_dict(env, charge, comparator_values(), 22e-6, None)
    comparator = comparator_values()
    comparator["comparator_offset_v"] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.params_dict(env, charge_values(), comparator, 22e-6, None)
