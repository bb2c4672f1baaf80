"""Tests of the behavioural model: parameters, settling transfer, loop, calibration, spectrum and scenarios."""

import dataclasses
import json
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from model import calibration, loop, params, scenarios, spectrum, transfer

ROOT = Path(__file__).resolve().parents[1]


# Spectrum

def dithered_bits(amplitude, tone_bin, phase, seed):
    """sign(A*sin + u) with u uniform in [-1, 1], whose mean is exactly the tone.

    Its error has power 1 - A^2/2 spread evenly over the Nyquist band, so the
    SNDR in a band of 1/OSR is (A^2/2) / ((1 - A^2/2)/OSR).
    """
    n = np.arange(spectrum.POINTS)
    tone = amplitude * np.sin(2 * np.pi * tone_bin * n / spectrum.POINTS + phase)
    dither = np.random.default_rng(seed).uniform(-1, 1, spectrum.POINTS)
    return np.where(tone + dither > 0, 1.0, -1.0)


def expected_dithered_sndr(amplitude):
    signal = amplitude ** 2 / 2
    # the measure leaves out the 4 DC bins and the tone's 7, of the 512 bins in band
    counted = (spectrum.BAND_BINS - spectrum.DC_BINS - 2 * spectrum.SIGNAL_BINS - 1) / spectrum.BAND_BINS
    return 10 * math.log10(signal / ((1 - signal) / spectrum.OSR * counted))


@pytest.mark.parametrize("amplitude", [0.3, 0.7])
def test_sndr_of_a_dithered_tone(amplitude):
    bits = dithered_bits(amplitude, 103, 0.4, seed=7)
    assert spectrum.sndr_db(bits, 103, 0.4) == pytest.approx(expected_dithered_sndr(amplitude), abs=0.5)


def test_sndr_accepts_zero_one_bits():
    bits = dithered_bits(0.5, 211, 1.0, seed=3)
    assert spectrum.sndr_db((bits + 1) / 2, 211, 1.0) == pytest.approx(spectrum.sndr_db(bits, 211, 1.0))


def test_swapped_polarity_is_caught():
    bits = dithered_bits(0.5, 103, 0.0, seed=1)
    spectrum.sndr_db(bits, 103, 0.0)
    with pytest.raises(ValueError, match="positive sign"):
        spectrum.sndr_db(-bits, 103, 0.0)
    with pytest.raises(ValueError, match="positive sign"):
        spectrum.sndr_db((1 - bits) / 2, 103, 0.0)


def test_wrong_phase_is_caught():
    bits = dithered_bits(0.5, 103, 0.0, seed=1)
    with pytest.raises(ValueError, match="positive sign"):
        spectrum.sndr_db(bits, 103, np.pi / 2)


@pytest.mark.parametrize("garble", ["none", "empty", "short", "two", "mixed", "nan", "matrix"])
def test_garbled_bitstreams_fail(garble):
    bits = dithered_bits(0.5, 103, 0.0, seed=1)
    garbled = {
        "none": None,
        "empty": [],
        "short": bits[:-1],
        "two": np.where(bits > 0, 2.0, 0.0),
        "mixed": np.concatenate(([0.0], bits[1:])),
        "nan": np.concatenate(([np.nan], bits[1:])),
        "matrix": bits.reshape(2, -1),
    }[garble]
    with pytest.raises(ValueError):
        spectrum.sndr_db(garbled, 103, 0.0)


@pytest.mark.parametrize("tone_bin", [0, 5, 510, 103.0, 2000])
def test_tone_outside_the_band_fails(tone_bin):
    with pytest.raises(ValueError, match="tone bin"):
        spectrum.sndr_db(dithered_bits(0.5, 103, 0.0, seed=1), tone_bin, 0.0)


# Parameters

def netlist_squares(path, prefixes):
    """Side in um and count of the cap_cmim squares of each instance prefix."""
    text = (ROOT / path).read_text()
    found = {}
    for prefix in prefixes:
        sides = re.findall(rf"^{prefix}\d*\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text,
                           flags=re.MULTILINE)
        assert sides, f"no {prefix} capacitors in {path}"
        assert all(width == length for width, length in sides)
        assert len({width for width, _ in sides}) == 1
        found[prefix] = (float(sides[0][0]), len(sides))
    return found


def test_capacitor_sizes_match_the_netlists():
    first = netlist_squares("cells/integ1.sp", ["xcsp", "xcip", "xcgp"])
    second = netlist_squares("cells/integ2.sp", ["xcsp", "xcip", "xcdp"])
    assert first["xcsp"] == params.CS1
    assert first["xcip"] == params.CI1
    assert first["xcgp"] == params.CG
    assert second["xcsp"] == params.CS2
    assert second["xcip"] == params.CI2
    assert second["xcdp"] == params.CD2


def test_ideal_ratios():
    ideal = params.ideal()
    # a 1.14 um square is 2.13 fF with its perimeter, not 1.95 fF
    assert params.cmim_f(1.14, 1) == pytest.approx(2.13e-15, abs=0.005e-15)
    assert ideal.a1 == pytest.approx(1 / 3)
    assert ideal.g == pytest.approx(1.689e-3, rel=1e-3)
    assert ideal.a2 == pytest.approx(0.4985, rel=1e-3)
    assert ideal.b2 == pytest.approx(0.7496, rel=1e-3)
    assert ideal.trim_bit_v[0] == pytest.approx(2.0317e-3, rel=1e-4)
    assert ideal.trim_bit_v[5] == pytest.approx(32 * 2.0317e-3, rel=1e-4)
    assert params.ideal(g=0.0).g == 0.0


def synthetic_slew(step):
    """A slewing OTA: from 0.4 V of step the error grows exponentially with
    the excess, 0.8 mV at the largest grid step, against the step's sign."""
    excess = np.maximum(np.abs(step) - 0.4, 0.0)
    return -np.sign(step) * 0.8e-3 * (np.exp(excess / 0.1) - 1) / (np.exp(0.28 / 0.1) - 1)


def synthetic_kink(v1):
    """0.1 mV that turns flat beyond |v1| = 0.12 V, where the sampling gates conduct."""
    return 0.1e-3 * np.clip(v1 / 0.12, -1, 1)


SYNTHETIC_MEMORY = -1e-4


def synthetic_sample_error(v1, previous_update):
    return 2e-3 * np.clip(v1 / 0.12, -1, 1) + 0.01 * previous_update


@dataclasses.dataclass
class SyntheticSettling:
    a1: float

    def error(self, step, v1, previous_step=0.0):
        return synthetic_slew(step) + synthetic_kink(v1) + SYNTHETIC_MEMORY * np.asarray(previous_step)

    def update(self, step, v1, previous_step=0.0):
        return self.a1 * step + self.error(step, v1, previous_step)

    def sample_error(self, v1, previous_update):
        return synthetic_sample_error(v1, previous_update)


def grid_samples(settling, a1):
    """Drive the design grid through a settling function as the block deck would."""
    grid = transfer.design_grid(a1)
    v1, previous, previous_step = 0.0, 0.0, 0.0
    rows = []
    for step in grid["step"]:
        update = settling.update(step, v1, previous_step)
        rows.append((v1, step, update, settling.sample_error(v1, previous)))
        previous, previous_step = update, step
        v1 += update
    columns = np.array(rows)[grid["grid"]].T
    return dict(zip(params.TRANSFER_KEYS, columns))


def params_document(**changes):
    ideal = params.ideal()
    document = {
        "corner": "tt", "seed": None, "sample": False, "vref": 0.4, "a1": ideal.a1, "g": ideal.g,
        "a2": ideal.a2, "b2": ideal.b2, "trim_bit_v": list(ideal.trim_bit_v), "offset_v": 1.5e-3,
        "ota1_gain": 1800.0, "ota2_gain": 900.0, "comparator_offset_v": 2e-3,
        "comparator_hysteresis_v": 0.5e-3, "noise_vrms": 22e-6, "cs1_f": 2.5e-12,
        "transfer": {key: values.tolist()
                     for key, values in grid_samples(SyntheticSettling(ideal.a1), ideal.a1).items()},
    }
    document.update(changes)
    return document


def write_json(path, document):
    path.write_text(json.dumps(document))
    return path


def test_load_reads_every_key(tmp_path):
    loaded = params.load(write_json(tmp_path / "params.json", params_document()))
    assert loaded.corner == "tt" and loaded.seed is None and loaded.sample is False
    assert loaded.offset_v == 1.5e-3 and loaded.ota2_gain == 900.0 and loaded.cs1_f == 2.5e-12
    assert loaded.trim_bit_v == params.ideal().trim_bit_v
    assert isinstance(loaded.transfer, transfer.Transfer)


def test_load_of_a_mismatch_sample(tmp_path):
    loaded = params.load(write_json(tmp_path / "params.json",
                                    params_document(sample=True, seed=4, noise_vrms=None, transfer=None)))
    assert loaded.transfer is None and loaded.noise_vrms is None and loaded.seed == 4


@pytest.mark.parametrize("changes, name", [
    ({"a1": "0.33"}, "a1"),
    ({"vref": True}, "vref"),
    ({"offset_v": float("nan")}, "offset_v"),
    ({"ota1_gain": float("inf")}, "ota1_gain"),
    ({"seed": 1.5}, "seed"),
    ({"sample": 0}, "sample"),
    ({"corner": ""}, "corner"),
    ({"trim_bit_v": [2e-3] * 5}, "trim_bit_v"),
    ({"trim_bit_v": [2e-3] * 5 + [None]}, "trim_bit_v"),
    ({"noise_vrms": None}, "noise_vrms"),
    ({"transfer": None}, "transfer"),
    ({"a2": -0.5}, "a2"),
    ({"extra": 1}, "extra"),
])
def test_load_rejects_a_bad_value(tmp_path, changes, name):
    with pytest.raises(ValueError, match=name):
        params.load(write_json(tmp_path / "params.json", params_document(**changes)))


def test_load_rejects_a_missing_key(tmp_path):
    document = params_document()
    del document["b2"]
    with pytest.raises(ValueError, match="b2"):
        params.load(write_json(tmp_path / "params.json", document))


def test_load_rejects_a_broken_transfer(tmp_path):
    document = params_document()
    document["transfer"]["update"] = document["transfer"]["update"][:-1]
    with pytest.raises(ValueError, match="differ in length"):
        params.load(write_json(tmp_path / "params.json", document))
    document = params_document()
    document["transfer"]["step"][3] = float("nan")
    with pytest.raises(ValueError, match="transfer step"):
        params.load(write_json(tmp_path / "params.json", document))


def test_load_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        params.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "a1": 0.33')
    with pytest.raises(ValueError, match="not valid JSON"):
        params.load(garbled)


# Settling transfer

def test_design_grid_shape():
    grid = transfer.design_grid(1 / 3)
    steps = grid["step"][grid["grid"]]
    assert grid["grid"].sum() == 40 and (~grid["grid"]).sum() == transfer.WARMUP_CYCLES
    assert np.all(np.abs(steps) <= 0.68 + 1e-9)
    assert np.allclose(grid["x"] - grid["y"] * transfer.VREF, grid["step"])
    assert np.all(np.abs(grid["x"]) <= transfer.VREF)
    for size in (0.05, 0.15, 0.3, 0.45, 0.6, 0.68):
        assert np.any(np.isclose(steps, size)) and np.any(np.isclose(steps, -size))
    # the transitions bring v1 to the levels
    levels = [level for level, _ in transfer.GRID]
    assert np.allclose(grid["v1"][grid["grid"]][::2], levels)


def test_transfer_recovers_a_slew_limit_and_a_kink():
    """Recovered within 1 uV at the grid cycles and 0.03 mV anywhere in the knot
    range, about 4% of the largest error, which the curved slew leaves between knots."""
    a1 = 1 / 3
    synthetic = SyntheticSettling(a1)
    samples = grid_samples(synthetic, a1)
    fitted = transfer.fit(a1=a1, **samples)

    on_grid = fitted.error(samples["step"], samples["v1"]) - synthetic.error(samples["step"], samples["v1"])
    assert np.max(np.abs(on_grid)) < 1e-6
    step, v1 = np.meshgrid(np.linspace(-0.68, 0.68, 273), np.linspace(-0.4, 0.4, 161))
    between = fitted.error(step, v1) - synthetic.error(step, v1)
    assert np.max(np.abs(between)) < 0.03e-3
    assert np.max(np.abs(synthetic.error(step, v1))) > 0.8e-3
    assert fitted.memory == pytest.approx(SYNTHETIC_MEMORY, rel=1e-3)
    previous = np.linspace(-0.2, 0.2, v1.size).reshape(v1.shape)
    assert np.allclose(fitted.sample_error(v1, previous), synthetic_sample_error(v1, previous), atol=1e-9)


def test_transfer_lowers_sndr_as_the_synthetic_does():
    ideal = params.ideal()
    fitted = transfer.fit(a1=ideal.a1, **grid_samples(SyntheticSettling(ideal.a1), ideal.a1))
    clean = scenarios.sndr_db(ideal)
    drop = clean - scenarios.sndr_db(dataclasses.replace(ideal, transfer=SyntheticSettling(ideal.a1)))
    recovered = clean - scenarios.sndr_db(dataclasses.replace(ideal, transfer=fitted))
    assert drop > 3.0
    assert recovered == pytest.approx(drop, abs=1.0)


def test_transfer_fit_fails_on_a_poor_grid():
    a1 = 1 / 3
    samples = grid_samples(SyntheticSettling(a1), a1)
    with pytest.raises(ValueError, match="samples for 26 knot values"):
        transfer.fit(a1=a1, **{key: values[:12] for key, values in samples.items()})
    kept = np.abs(samples["step"]) <= 0.6 + 1e-9
    with pytest.raises(ValueError, match="between the knots"):
        transfer.fit(a1=a1, **{key: values[kept] for key, values in samples.items()})
    kept = ~np.isclose(samples["step"], 0.57, atol=0.01)
    with pytest.raises(ValueError, match="do not determine"):
        transfer.fit(a1=a1, **{key: values[kept] for key, values in samples.items()})
    broken = dict(samples, update=np.where(np.arange(40) == 5, np.inf, samples["update"]))
    with pytest.raises(ValueError, match="not finite"):
        transfer.fit(a1=a1, **broken)
    with pytest.raises(ValueError, match="differ in length"):
        transfer.fit(a1=a1, **dict(samples, v1=samples["v1"][:-1]))


def test_transfer_has_no_constant():
    a1 = 1 / 3
    samples = grid_samples(SyntheticSettling(a1), a1)
    shifted = transfer.fit(a1=a1, **dict(samples, update=samples["update"] + 0.5e-3))
    assert shifted.error(0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


# Loop

def test_trim_table():
    ideal = params.ideal()
    table = loop.trim_table(ideal)
    assert table[32] == 0.0
    assert table[33] == pytest.approx(ideal.trim_bit_v[0])
    assert table[0] == pytest.approx(-ideal.trim_bit_v[5])
    assert table[63] == pytest.approx(sum(ideal.trim_bit_v[:5]))
    assert np.all(np.diff(table) > 0)


def test_loop_follows_its_equations():
    ideal = params.ideal(ota2_gain=400.0)
    cycles = 300
    x = 0.1 * np.sin(np.arange(cycles) / 7.0)[:, None]
    trace = scenarios.calibrate(ideal, x, 0, 5, seed=1, cycles=cycles)
    y, v1, v2 = trace["y"][:, 0], trace["v1"][:, 0], trace["v2"][:, 0]
    trim = loop.trim_table(ideal)[trace["code"][:, 0]]
    step = x[:, 0] + ideal.offset_v + trim - y * ideal.vref
    resonator = np.where(trace["res_en"][:, 0], ideal.g, 0.0) * v2
    assert np.allclose(v1[1:], (v1 + ideal.a1 * step - resonator)[:-1], atol=1e-12)
    leak = loop.pole(400.0, ideal.a2 * (1 + ideal.b2))
    assert np.allclose(v2[1:], (leak * v2 + ideal.a2 * (v1 - ideal.b2 * y * ideal.vref))[:-1], atol=1e-12)
    assert np.all(y == np.where(v2 > 0, 1.0, -1.0))
    # the logic samples the decision of the cycle before
    assert np.all(trace["bs"][6:, 0] == (y[5:-1] > 0))


def test_loop_mean_follows_a_dc_input():
    for level in (0.13, -0.21):
        trace = loop.run(params.ideal(), np.full((8192, 1), level), seed=1, code=32, res_en=False)
        assert np.mean(trace["y"][1024:]) * 0.4 == pytest.approx(level + params.ideal().offset_v, abs=0.5e-3)


def test_reference_droop():
    """Cs1 = 250 pF makes the droop large enough to read on a DC mean.

    With the resonator off, the mean step is zero, so vref*E[y] - x = E[y*d_end].
    From the droop's state equation, with k = Cs1/(2*Cref), r = exp(-T/(2*tau))
    and R the bitstream's autocorrelation,
        E[y*d_end] = r*k*sum over m >= 0 of r^(2m) * (vref*E[y] - x*R(m)).
    """
    level, vref = 0.2, 0.4
    big = params.ideal(offset_v=0.0, cs1_f=250e-12)
    y = loop.run(big, np.full((16384, 1), level), seed=1, code=32, res_en=False)["y"][2048:, 0]
    mean = np.mean(y)
    r, k = loop.HALF_PERIOD_DECAY, 250e-12 / (2 * loop.REFERENCE_CAP_F)
    lags = np.arange(60)
    correlation = np.array([np.mean(y[lag:] * y[:y.size - lag]) for lag in lags])
    expected = r * k * np.sum(r ** (2 * lags) * (vref * mean - level * correlation))
    assert vref * mean - level == pytest.approx(expected, rel=0.05)
    assert vref * mean - level > 3e-3

    flat = params.ideal(offset_v=0.0)
    y = loop.run(flat, np.full((16384, 1), level), seed=1, code=32, res_en=False)["y"][2048:, 0]
    assert abs(vref * np.mean(y) - level) < 0.1e-3


def test_noise_is_seeded_per_column():
    noisy = params.ideal(noise_vrms=30e-6)
    x = np.full((500, 1), 0.05)
    together = loop.run(noisy, x, seed=[4, 9], code=32)["v1"]
    alone = loop.run(noisy, x, seed=9, code=32)["v1"][:, 0]
    assert np.array_equal(together[:, 1], alone)
    assert not np.array_equal(together[:, 0], together[:, 1])


def test_comparator_offset_and_hysteresis():
    shifted = params.ideal(comparator_offset_v=0.01, comparator_hysteresis_v=0.004)
    trace = loop.run(shifted, np.zeros((200, 1)), seed=1, code=32)
    y, v2 = trace["y"][:, 0], trace["v2"][:, 0]
    before = np.concatenate(([-1.0], y[:-1]))
    assert np.all(y == np.where(v2 + 0.01 + 0.002 * before > 0, 1.0, -1.0))


def test_loop_rejects_bad_runs():
    with pytest.raises(ValueError, match="trim code"):
        loop.run(params.ideal(), np.zeros((10, 1)), seed=1, code=64)
    with pytest.raises(ValueError, match="batch"):
        loop.run(params.ideal(), np.zeros((10, 3)), seed=[1, 2], code=32)
    with pytest.raises(ValueError, match="not finite"):
        loop.run(params.ideal(), np.full((10, 1), np.nan), seed=1, code=32)


# Calibration logic

def bits_for_sum(length, total, first=None):
    """A trial's bits whose triangle-weighted sum is exactly total, optionally
    with its first bit fixed."""
    weights = np.minimum(np.arange(length) + 1, length - np.arange(length))
    target = (total + weights.sum()) // 2
    assert (total + weights.sum()) % 2 == 0
    bits = np.zeros(length, dtype=int)
    if first is not None:
        bits[0] = first
        target -= weights[0] * first
    for index in np.argsort(-weights, kind="stable"):
        if index == 0 and first is not None:
            continue
        if weights[index] <= target:
            bits[index] = 1
            target -= weights[index]
    assert target == 0
    assert np.sum(weights * (2 * bits - 1)) == total
    return bits


def first_trial(window, trial_bits, release_edge=0):
    """Edges from reset through the first trial, then zeros to the end of the calibration."""
    length = 16 << window
    edges = release_edge + calibration.START_EDGES + 6 * length
    bits = np.zeros(edges, dtype=int)
    start = release_edge + calibration.START_EDGES
    bits[start:start + length] = trial_bits
    return bits, start + length - 1


@pytest.mark.parametrize("window, threshold", [(0, 0), (1, 0), (2, 2), (3, 10)])
def test_threshold_of_each_window(window, threshold):
    length = 16 << window
    for total, kept in ((threshold, True), (threshold + 2, False)):
        bits, decision = first_trial(window, bits_for_sum(length, total))
        trace = calibration.replay(bits, window)
        assert trace["trim"][decision - 1, 0] == 0b100000
        assert trace["trim"][decision, 0] == (0b110000 if kept else 0b010000)


def test_first_sample_has_weight_one():
    """Flipping only the first sample of a 64-cycle trial moves its sum by 2,
    so with T = 2 the bit stays from 0 to 2 and is cleared from 2 to 4."""
    for total, kept in ((0, True), (2, False)):
        bits, decision = first_trial(2, bits_for_sum(64, total, first=0))
        flipped = bits.copy()
        flipped[decision - 63] = 1
        assert calibration.replay(bits, 2)["trim"][decision, 0] == 0b110000
        assert bool(calibration.replay(flipped, 2)["trim"][decision, 0] & 0b100000) == kept


def test_window_is_latched_after_the_synchroniser():
    edges = calibration.START_EDGES + 6 * 64 + 10
    win = np.full(edges, 0)
    win[calibration.SYNC_EDGES] = 2
    trace = calibration.replay(np.zeros(edges, dtype=int), win)
    done = np.flatnonzero(trace["cal_done"][:, 0])
    assert done[0] == calibration.START_EDGES + 6 * 64 - 1
    # WIN moves before release and during the search, and only the value at the latch edge counts
    win = np.full(edges + 3, 3)
    win[3 + calibration.SYNC_EDGES] = 1
    trace = calibration.replay(np.zeros(edges + 3, dtype=int), win, release_edge=3)
    assert np.flatnonzero(trace["cal_done"][:, 0])[0] == 3 + calibration.START_EDGES + 6 * 32 - 1


def test_calibration_timing_and_outputs():
    release = 5
    start = release + calibration.START_EDGES
    decisions = start + 32 * np.arange(1, 7) - 1
    bits = np.ones(decisions[-1] + 4, dtype=int)
    trace = calibration.replay(bits, 1, release_edge=release)
    trim = trace["trim"][:, 0]

    assert np.all(trim[:decisions[0]] == 0b100000)
    # a stream of ones means too much trim, so every trial clears its bit and sets the next
    assert [int(trim[edge]) for edge in decisions] == [16, 8, 4, 2, 1, 0]
    assert [int(trim[edge - 1]) for edge in decisions] == [32, 16, 8, 4, 2, 1]
    assert not np.any(trace["res_en"][:decisions[-1]]) and not np.any(trace["cal_done"][:decisions[-1]])
    assert np.all(trace["res_en"][decisions[-1]:]) and np.all(trace["cal_done"][decisions[-1]:])
    assert np.all(trace["bs"][:release, 0] == 0) and np.all(trace["bs"][release:, 0] == 1)


def test_logic_in_the_loop_matches_the_replay():
    ideal = params.ideal()
    x = np.full((1, 5), 1e-3) * np.array([[-30.0, -7.0, 0.5, 12.0, 41.0]])
    trace = scenarios.calibrate(ideal, x, 1, 3, seed=1, y_start=1.0)
    sampled = np.vstack([np.ones((1, 5)), trace["y"][:-1] > 0]).astype(int)
    replayed = calibration.replay(sampled, 1, release_edge=3)
    for name in ("trim", "res_en", "cal_done", "bs"):
        key = "code" if name == "trim" else name
        assert np.array_equal(replayed[name], trace[key])


def test_replay_rejects_garbled_bits():
    with pytest.raises(ValueError):
        calibration.replay([0, 1, 2], 0)
    with pytest.raises(ValueError):
        calibration.replay([], 0)
    with pytest.raises(ValueError):
        calibration.replay([0, 1, 1], [0, 1])


def test_replay_with_reset_levels():
    edges = 300
    bits = np.random.default_rng(5).integers(0, 2, edges)
    levels = np.arange(edges) >= 4
    released = calibration.replay(bits, 1, release_edge=4)
    for name, values in calibration.replay(bits, 1, rst_n=levels).items():
        assert np.array_equal(values, released[name])

    # a reset in mid-calibration starts again from the next release, with the WIN seen there
    levels[120:123] = False
    win = np.where(np.arange(edges) < 120, 1, 0)
    again = calibration.replay(bits, win, rst_n=levels)
    fresh = calibration.replay(bits[123:], 0)
    assert np.all(again["trim"][120:123] == 0b100000) and not np.any(again["bs"][120:123])
    for name, values in fresh.items():
        assert np.array_equal(again[name][123:], values)


def test_replay_rejects_bad_reset_levels():
    with pytest.raises(ValueError):
        calibration.replay([0, 1, 1], 0, rst_n=[1, 1])
    with pytest.raises(ValueError):
        calibration.replay([0, 1, 1], 0, rst_n=[0, 2, 1])
    with pytest.raises(ValueError):
        calibration.replay([0, 1, 1], 0, release_edge=1, rst_n=[0, 1, 1])


# Scenarios

@pytest.mark.parametrize("values, index", [([2.0, -3.0], 1), ([-3.0, 2.0], 0), ([3.0, -2.0], 0),
                                           ([-2.0, 3.0], 1), ([1.0, -1.0], 0)])
def test_worst_is_the_largest_magnitude(values, index):
    assert scenarios.worst(values) == index


def test_worst_rejects_empty_and_non_finite():
    with pytest.raises(ValueError):
        scenarios.worst([])
    with pytest.raises(ValueError):
        scenarios.worst([1.0, np.nan])


def test_best_code():
    assert scenarios.best_code(params.ideal()) in (31, 32)
    assert scenarios.best_code(params.ideal(offset_v=10e-3)) == 27
    assert scenarios.best_code(params.ideal(offset_v=-10e-3)) == 37


def test_r1_ideal_loop_reaches_75_db():
    assert scenarios.sndr_db(params.ideal(), seeds=range(1, 7)) >= 75.0
    textbook = params.ideal(g=0.0, b2=2 / 3)
    assert scenarios.sndr_db(textbook, seeds=range(1, 7)) < 71.0


def test_r2_rounding_ends_on_code_52():
    trace = scenarios.calibrate(params.ideal(), np.full((1, 1), -42.35e-3), 2, 0, seed=1)
    assert trace["code"][-1, 0] == 52


def test_offset_sweep_of_the_ideal_loop():
    sweep = scenarios.offset_sweep(params.ideal(), 2, seed=1)
    assert sweep["inputs_mv"].size == 5001
    assert sweep["inputs_mv"][1] - sweep["inputs_mv"][0] == pytest.approx(0.02)
    index = scenarios.worst(sweep["residuals_mv"])
    assert sweep["worst_residual_mv"] == pytest.approx(abs(sweep["residuals_mv"][index]))
    assert np.all(np.abs(sweep["residuals_mv"]) <= sweep["worst_residual_mv"])
    # no rounding does better than half a step, and the plan reads 2.2 to 2.6 mV
    assert 1.016 < sweep["worst_residual_mv"] <= 2.6
    assert sweep["pre_trim_offset_mv"] == pytest.approx(1.016, abs=1e-3)


def test_offset_sweep_sees_the_offset():
    plain = scenarios.offset_sweep(params.ideal(), 1, seed=2)
    shifted = scenarios.offset_sweep(params.ideal(offset_v=10e-3 + params.TRIM_UNIT_V / 2), 1, seed=2)
    assert np.median(plain["codes"] - shifted["codes"]) == 5
    assert shifted["pre_trim_offset_mv"] == pytest.approx(11.016, abs=1e-3)


def test_convert_scenario_on_the_ideal_loop():
    figures = scenarios.convert_figures(params.ideal(), seed=1)
    # +40 mV with +1 mV from the trim at code 32 needs about 20 units less trim
    assert 10 <= figures["trim_code"] <= 14
    assert figures["step_error_pct"] < 1.0
    assert figures["sinc2_mean_v"] == pytest.approx(0.1, abs=0.008)


def test_fixed_code_means():
    means = scenarios.fixed_code_means(params.ideal(), 32, [-0.1, 0.05, 0.2], 12, 64, 32, seed=1)
    assert np.allclose(means, np.array([-0.1, 0.05, 0.2]) + params.TRIM_UNIT_V / 2, atol=2e-3)
    with pytest.raises(ValueError):
        scenarios.fixed_code_means(params.ideal(), 32, [], 12, 64, 32, seed=1)


def test_scenarios_are_fast():
    ideal = params.ideal(noise_vrms=20e-6)
    start = time.process_time()
    scenarios.sndr_db(ideal)
    assert time.process_time() - start < 30
    start = time.process_time()
    scenarios.offset_sweep(ideal, 2, seed=1)
    assert time.process_time() - start < 5


# Outside reference

@pytest.mark.parametrize("level_db", [-3, -6])
def test_pydsm_reference(level_db):
    """The textbook loop against pydsm's simulateDSM with NTF (1 - z^-1)^2.

    The two loops take the input by different STFs, so their bitstreams differ,
    and a deterministic loop's SNDR moves by about 0.5 dB rms with the tone's
    phase, so both are averaged over 12 phases.
    """
    try:
        from pydsm.delsig import simulateDSM
    except ImportError as error:
        pytest.xfail(f"pydsm is not installed here: {error}")

    textbook = params.ideal(g=0.0, b2=2 * params.ideal().a1, offset_v=0.0)
    amplitude = 10 ** (level_db / 20)
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    n = np.arange(scenarios.SETTLE_CYCLES + spectrum.POINTS) - scenarios.SETTLE_CYCLES
    tones = amplitude * np.sin(2 * np.pi * scenarios.TONE_BIN * n[:, None] / spectrum.POINTS + phases)

    model_bits = loop.run(textbook, tones * textbook.vref, seed=1, code=32)["y"][scenarios.SETTLE_CYCLES:]
    model = [spectrum.sndr_db(model_bits[:, index], scenarios.TONE_BIN, phase) for index, phase in enumerate(phases)]
    reference = []
    for index, phase in enumerate(phases):
        bits = simulateDSM(tones[:, index], ([1, 1], [0, 0], 1))[0][scenarios.SETTLE_CYCLES:]
        reference.append(spectrum.sndr_db(bits, scenarios.TONE_BIN, phase))
    assert np.mean(model) == pytest.approx(np.mean(reference), abs=0.5)
