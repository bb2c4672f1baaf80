"""Tests of the bitstream and convert measurements."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure, settle

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 78.125e-9
VDD = 1.2


def first_order_bits(level, count):
    """Ideal first-order modulator on a DC input, level in units of full scale."""
    state = 0.0
    bits = []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += level - (2 * bit - 1)
    return np.array(bits)


def write_convert_table(path, bits, vin_before=0.04, vin_after=0.14, step_cycle=40,
                        done_cycle=20, code=41, idd_window=(0.7e-3, 5e-3), settle=16, window=64):
    """Synthetic convert.dat, one bit per clock cycle, 16 rows per cycle."""
    cycles = len(bits)
    # The table opens two rows before the first rising edge, as a pulse source would
    time = (np.arange(cycles * 16) - 2) * PERIOD / 16
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    clk = np.where((time - cycle * PERIOD) < PERIOD / 2 - 1e-15, VDD, 0.0)
    # BS is registered on the rising edge, so it changes an eighth of a cycle later
    registered = np.floor(time / PERIOD - 0.125 + 1e-9).astype(int).clip(0)
    bs = VDD * np.asarray(bits)[registered]
    cal_done = np.where(time >= (done_cycle + 0.125) * PERIOD, VDD, 0.0)
    vin = np.where(time >= (step_cycle + 0.25) * PERIOD, vin_after, vin_before)
    start = step_cycle + settle
    inside = (time >= start * PERIOD) & (time <= (start + window + 1) * PERIOD)
    idd = np.where(inside, idd_window[0], idd_window[1])
    trim = [VDD * ((code >> shift) & 1) * np.ones_like(time) for shift in range(5, -1, -1)]
    table = np.column_stack([time, clk, bs, cal_done, vin, idd] + trim)
    header = " ".join(measure.CONVERT_COLUMNS)
    np.savetxt(path, table, fmt="% .9e", header=header, comments="")
    return path


# Sinc2 average

def test_weights_are_a_triangle():
    weights = measure.sinc2_weights(16)
    assert weights.tolist() == [1, 2, 3, 4, 5, 6, 7, 8, 8, 7, 6, 5, 4, 3, 2, 1]
    assert measure.sinc2_weights(64).sum() == 32 * 33


def test_mean_of_first_order_stream():
    bits = first_order_bits(0.25, 64)
    assert measure.sinc2_mean(bits) == pytest.approx(0.25, abs=1e-2)


def test_swapped_polarity_gives_opposite_sign():
    bits = first_order_bits(0.25, 64)
    assert measure.sinc2_mean(1 - bits) == pytest.approx(-0.25, abs=1e-2)


def test_weights_favour_the_middle():
    early = np.zeros(64, dtype=int)
    early[:8] = 1
    middle = np.zeros(64, dtype=int)
    middle[28:36] = 1
    assert measure.sinc2_mean(middle) > measure.sinc2_mean(early)


# Reader

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "convert.dat"
    write_convert_table(path, first_order_bits(0.25, 140))
    text = path.read_text().replace(" idd ", " iss ", 1)
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="missing column"):
        measure.read_table(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "convert.dat"
    write_convert_table(path, first_order_bits(0.25, 140))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        measure.read_table(path)


def test_too_few_rows_fails(tmp_path):
    path = tmp_path / "convert.dat"
    write_convert_table(path, first_order_bits(0.25, 140))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(measure.MeasureError, match="data rows"):
        measure.read_table(path)


def test_command_line_fails_on_garbage(tmp_path):
    path = tmp_path / "convert.dat"
    path.write_text("time clk bs\nthis is not a table\n")
    result = subprocess.run([sys.executable, "-m", "model.measure", "convert", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing column" in result.stderr
    assert "step_error_pct" not in result.stdout


# Convert figures

def window_bits(window_pattern, step_cycle=40, settle=16, cycles=140):
    """Zeros everywhere except the measurement window, so a shifted window shows."""
    bits = np.zeros(cycles, dtype=int)
    start = step_cycle + settle
    bits[start:start + len(window_pattern)] = window_pattern
    return bits


def test_step_error_above_target(tmp_path):
    # Ones for n < 48: mean (1056 - 2*136)/1056, so 0.29697 V against 0.1 V
    pattern = np.r_[np.ones(48, dtype=int), np.zeros(16, dtype=int)]
    path = write_convert_table(tmp_path / "convert.dat", window_bits(pattern))
    figures = measure.convert_figures(measure.read_table(path))
    assert figures["sinc2_mean_v"] == pytest.approx(0.4 * 784 / 1056, abs=1e-9)
    assert figures["step_v"] == pytest.approx(0.1, abs=1e-12)
    assert figures["step_error_pct"] == pytest.approx(24.6212, abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(0.7, abs=1e-9)
    assert figures["trim_code"] == 41
    assert figures["trim_mv"] == pytest.approx(19.3016, abs=1e-3)
    assert figures["cal_done_cycle"] == 20


def test_step_error_below_target(tmp_path):
    # Ones for n >= 48 only: mean -784/1056, so -0.29697 V against 0.1 V
    pattern = np.r_[np.zeros(48, dtype=int), np.ones(16, dtype=int)]
    path = write_convert_table(tmp_path / "convert.dat", window_bits(pattern), code=22)
    figures = measure.convert_figures(measure.read_table(path))
    assert figures["step_error_pct"] == pytest.approx(49.6212, abs=1e-3)
    assert figures["trim_code"] == 22
    assert figures["trim_mv"] == pytest.approx(-19.3016, abs=1e-3)


def test_step_error_of_a_good_conversion(tmp_path):
    bits = first_order_bits(0.25, 140)
    path = write_convert_table(tmp_path / "convert.dat", bits)
    figures = measure.convert_figures(measure.read_table(path))
    assert figures["step_error_pct"] < 1.0
    swapped = write_convert_table(tmp_path / "swapped.dat", 1 - bits)
    assert measure.convert_figures(measure.read_table(swapped))["step_error_pct"] > 20.0


def test_falling_step_is_found(tmp_path):
    bits = first_order_bits(-0.25, 140)
    path = write_convert_table(tmp_path / "convert.dat", bits, vin_before=0.04, vin_after=-0.06)
    figures = measure.convert_figures(measure.read_table(path))
    assert figures["step_v"] == pytest.approx(-0.1, abs=1e-12)
    assert figures["step_error_pct"] < 1.0


def test_late_calibration_fails(tmp_path):
    path = write_convert_table(tmp_path / "convert.dat", first_order_bits(0.25, 140), done_cycle=45)
    with pytest.raises(measure.MeasureError, match="after the input step"):
        measure.convert_figures(measure.read_table(path))


def test_short_run_fails(tmp_path):
    path = write_convert_table(tmp_path / "convert.dat", first_order_bits(0.25, 100))
    with pytest.raises(measure.MeasureError, match="clock cycles after the step"):
        measure.convert_figures(measure.read_table(path))


def test_command_line_prints_figures(tmp_path):
    bits = first_order_bits(0.25, 140)
    path = write_convert_table(tmp_path / "convert.dat", bits)
    result = subprocess.run([sys.executable, "-m", "model.measure", "convert", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ("step_error_pct", "sinc2_mean_v", "idd_ma", "trim_code", "trim_mv", "cal_done_cycle"):
        assert name in names


# Startup bench

def write_startup_table(path, settle_cycle, ramp=2e-6, cycles=60, vcm=0.55, offset=0.2, second_late=0):
    """Synthetic startup.dat: a supply ramp, then common modes that jump to vcm at a chosen cycle."""
    time = np.arange(int((ramp + cycles * PERIOD) / (PERIOD / 16))) * PERIOD / 16
    vdd = np.minimum(time / ramp, 1.0) * VDD
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.0, 0.0)
    reach = ramp * 1.0 / VDD
    good_one = time >= reach + settle_cycle * PERIOD
    good_two = time >= reach + (settle_cycle + second_late) * PERIOD
    cm1 = np.where(good_one, vcm + 0.01, vcm + offset)
    cm2 = np.where(good_two, vcm - 0.01, vcm - offset)
    table = np.column_stack([time, clk, vdd, np.full_like(time, vcm), cm1, cm2])
    np.savetxt(path, table, fmt="% .9e", header=" ".join(measure.STARTUP_COLUMNS), comments="")
    return path


def test_startup_counts_cycles_from_one_volt(tmp_path):
    path = write_startup_table(tmp_path / "startup.dat", settle_cycle=12)
    figures = measure.startup_figures(measure.read_table(path, measure.STARTUP_COLUMNS))
    assert figures["settle_cycles"] == pytest.approx(12.5, abs=1.0)


def test_startup_waits_for_the_later_loop_in_both_orders(tmp_path):
    late_second = write_startup_table(tmp_path / "a.dat", settle_cycle=5, second_late=20)
    figures = measure.startup_figures(measure.read_table(late_second, measure.STARTUP_COLUMNS))
    assert figures["settle_cycles"] == pytest.approx(25.5, abs=1.0)

    table = measure.read_table(late_second, measure.STARTUP_COLUMNS)
    table["cm1"], table["cm2"] = table["cm2"], table["cm1"]
    assert measure.startup_figures(table)["settle_cycles"] == pytest.approx(25.5, abs=1.0)


def test_startup_that_never_settles_fails(tmp_path):
    path = write_startup_table(tmp_path / "startup.dat", settle_cycle=58)
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.startup_figures(measure.read_table(path, measure.STARTUP_COLUMNS))


def test_startup_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time clk vdd vcm cm1 cm2\n" + "0 1 x 0.55 0.5 0.5\n" * 20)
    result = subprocess.run([sys.executable, "-m", "model.measure", "startup", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


# Settle bench

def settle_sequence(count, seed=7):
    """Input and decisions of a busy loop: x within -3 dBFS, y random."""
    generator = np.random.default_rng(seed)
    x = 0.28 * np.sin(2 * np.pi * 0.03 * np.arange(count) + 0.4)
    y = np.where(generator.random(count) > 0.5, 1.0, -1.0)
    return x, y


def write_settle_table(path, x, y, update, sum_error=None, tail=None, kink=None,
                       sample_error=None, edge_kick=0.0, rows_per_cycle=256):
    """Synthetic settle.dat. Cycle n holds v1 = sum of the earlier updates through
    phase 1 and moves to the new value early in phase 2, so every sample lands on a
    flat part of each waveform. A tail is left on v1 from late phase 2 of its cycle
    into early phase 1 of the next, and is gone by the end of that phase 1. A kink
    sits on v1 late in phase 1 and is gone by the time phase 1e falls, 0.8% of a
    period after the clock. The Cs2 bottom plates follow v1 less the sample error,
    and the edge of phase 1e kicks them for a short while as it falls."""
    count = len(x)
    if sum_error is None:
        sum_error = np.zeros(count)
    if tail is None:
        tail = np.zeros(count)
    if kink is None:
        kink = np.zeros(count)
    if sample_error is None:
        sample_error = np.zeros(count)
    # The clock starts two periods in and runs one period past the last cycle
    total = (count + 3) * rows_per_cycle
    time = np.arange(total) * PERIOD / rows_per_cycle
    phase = time / PERIOD - 2.0
    cycle = np.floor(phase + 1e-9).astype(int)
    within = phase - cycle
    clk = np.where((cycle >= 0) & (cycle <= count) & (within < 0.5 - 1e-9), VDD, 0.0)
    ph1e = np.where((cycle >= 0) & (cycle <= count) & (within < 0.508), VDD, 0.0)
    index = np.clip(cycle, 0, count - 1)
    state = np.concatenate(([0.0], np.cumsum(update)))
    v1 = np.where((cycle >= 0) & (within >= 0.625), state[np.clip(cycle + 1, 0, count)], state[np.clip(cycle, 0, count)])
    tail = np.asarray(tail)
    v1 = v1 + np.where((cycle >= 0) & (cycle < count) & (within >= 0.625), tail[index], 0.0)
    v1 = v1 + np.where((cycle >= 1) & (within < 0.25), tail[np.clip(cycle - 1, 0, count - 1)], 0.0)
    v1 = v1 + np.where((cycle >= 0) & (within >= 0.4) & (within < 0.504), np.asarray(kink)[index], 0.0)
    vs2 = v1 - np.where(cycle >= 0, np.asarray(sample_error)[index], 0.0)
    vs2 = vs2 + np.where((cycle >= 0) & (within >= 0.507) & (within < 0.510), edge_kick, 0.0)
    q = np.where(y[index] > 0, VDD, 0.0)
    # The input of cycle n is applied from the middle of phase 2 of cycle n - 1
    next_index = np.clip(cycle + 1, 0, count - 1)
    vin = np.where(within >= 0.75, x[next_index], x[index])
    # The summing-node error of cycle n lasts from late phase 2 into the next phase 1
    sum_error = np.asarray(sum_error)
    vsum = np.where(within >= 0.625, sum_error[index], 0.0)
    vsum = np.where((within < 0.125) & (cycle >= 1), sum_error[np.clip(cycle - 1, 0, count - 1)], vsum)
    table = np.column_stack([time, clk, ph1e, q, vin, v1, vs2, vsum])
    np.savetxt(path, table, fmt="% .12e", header=" ".join(settle.SETTLE_COLUMNS), comments="")
    return path


def orthogonal_residual(x, y, rms, seed=3):
    """A sequence of exactly the given rms with no part along x, y or a constant."""
    noise = np.random.default_rng(seed).standard_normal(len(x))
    basis = np.column_stack([x, y, np.ones_like(x)])
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def settle_of(path, skip=0):
    return settle.settle_figures(measure.read_table(path, settle.SETTLE_COLUMNS), skip=skip)


def test_settle_finds_a_known_residual(tmp_path):
    x, y = settle_sequence(100)
    update = 0.329 * x - 0.1316 * y + 0.4e-3 + orthogonal_residual(x, y, 0.03e-3)
    figures = settle_of(write_settle_table(tmp_path / "settle.dat", x, y, update))
    assert figures["residual_mv"] == pytest.approx(0.03, rel=0.01)
    assert figures["gain_x"] == pytest.approx(0.329, rel=1e-3)
    assert figures["gain_y_v"] == pytest.approx(-0.1316, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["cycles_fitted"] == 100


def test_settle_of_a_linear_update_is_zero(tmp_path):
    x, y = settle_sequence(80)
    figures = settle_of(write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * x - 0.133 * y))
    assert figures["residual_mv"] < 1e-6


def test_settle_sees_a_cubic_term(tmp_path):
    x, y = settle_sequence(100)
    step = x - 0.4 * y
    linear = 0.33 * step
    clean = settle_of(write_settle_table(tmp_path / "clean.dat", x, y, linear))
    slewed = settle_of(write_settle_table(tmp_path / "slewed.dat", x, y, linear - 0.002 * step ** 3))
    assert clean["residual_mv"] < 1e-6
    # 2 mV/V^3 on steps up to 0.68 V leaves tenths of a millivolt after the fit
    assert slewed["residual_mv"] > 0.05


def test_settle_reads_v1_where_the_second_integrator_samples(tmp_path):
    x, y = settle_sequence(100)
    step = x - 0.4 * y
    # 0.1% of each step still settling at the end of phase 2 and gone by the end of phase 1
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * step, tail=1e-3 * 0.33 * step)
    figures = settle_of(path)
    assert figures["residual_mv"] < 1e-6
    assert figures["residual_ph2_mv"] > 0.05


def test_settle_reads_v1_at_the_fall_of_phase_1e(tmp_path):
    x, y = settle_sequence(100)
    step = x - 0.4 * y
    # A kink odd in the step that is still on v1 at the clock edge and gone when phase 1e falls
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * step, kink=2e-3 * step ** 3)
    assert settle_of(path)["residual_mv"] < 1e-6
    table = measure.read_table(path, settle.SETTLE_COLUMNS)
    table["ph1e"] = table["clk"]
    assert settle.settle_figures(table, skip=0)["residual_mv"] > 0.05


def test_settle_picks_the_largest_sample_error_in_both_orders(tmp_path):
    x, y = settle_sequence(40)
    update = 0.33 * x - 0.133 * y
    first_large = np.zeros(40)
    first_large[12], first_large[30] = -4.7e-3, 1.0e-3
    figures = settle_of(write_settle_table(tmp_path / "a.dat", x, y, update, sample_error=first_large))
    assert figures["sample_err_mv"] == pytest.approx(4.7, rel=1e-6)
    second_large = np.zeros(40)
    second_large[12], second_large[30] = 1.0e-3, -4.7e-3
    figures = settle_of(write_settle_table(tmp_path / "b.dat", x, y, update, sample_error=second_large))
    assert figures["sample_err_mv"] == pytest.approx(4.7, rel=1e-6)


def test_settle_reads_the_sample_error_before_the_edge_kick(tmp_path):
    x, y = settle_sequence(40)
    update = 0.33 * x - 0.133 * y
    error = np.full(40, 0.3e-3)
    path = write_settle_table(tmp_path / "settle.dat", x, y, update, sample_error=error,
                              edge_kick=3e-3, rows_per_cycle=1024)
    assert settle_of(path)["sample_err_mv"] == pytest.approx(0.3, rel=1e-6)
    table = measure.read_table(path, settle.SETTLE_COLUMNS)
    table["ph1e"] = np.roll(table["ph1e"], 4)
    assert settle.settle_figures(table, skip=0)["sample_err_mv"] > 1.0


def test_settle_sample_error_along_v1_is_fitted_out(tmp_path):
    x, y = settle_sequence(100)
    update = 0.33 * x - 0.133 * y
    state = np.concatenate(([0.0], np.cumsum(update)))[:-1]
    figures = settle_of(write_settle_table(tmp_path / "a.dat", x, y, update, sample_error=0.02 * state + 1e-4))
    assert figures["sample_err_mv"] == pytest.approx(1e3 * np.max(np.abs(0.02 * state + 1e-4)), rel=1e-6)
    assert figures["sample_err_fit_mv"] < 1e-6
    bumps = 1e-3 * np.tanh(state / 0.05) * np.exp(-(state / 0.1) ** 2)
    figures = settle_of(write_settle_table(tmp_path / "b.dat", x, y, update, sample_error=bumps))
    assert figures["sample_err_fit_mv"] > 0.1


def test_settle_without_phase_1e_fails(tmp_path):
    x, y = settle_sequence(40)
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * x - 0.133 * y)
    table = measure.read_table(path, settle.SETTLE_COLUMNS)
    table["ph1e"] = np.full_like(table["clk"], 1.2)
    with pytest.raises(measure.MeasureError, match="phase 1e"):
        settle.settle_figures(table, skip=0)


def test_settle_separates_the_leak_of_finite_gain(tmp_path):
    x, y = settle_sequence(100)
    state, update = 0.0, []
    for level, decision in zip(x, y):
        step = 0.33 * level - 0.133 * decision - 1e-3 * state
        update.append(step)
        state += step
    figures = settle_of(write_settle_table(tmp_path / "settle.dat", x, y, np.array(update)))
    assert figures["residual_mv"] > 0.02
    assert figures["residual_state_mv"] < 1e-6
    assert figures["leak"] == pytest.approx(1e-3, rel=1e-3)


def test_settle_skips_the_first_cycles(tmp_path):
    x, y = settle_sequence(60)
    update = 0.33 * x - 0.133 * y
    update[:5] += 0.01
    path = write_settle_table(tmp_path / "settle.dat", x, y, update)
    assert settle_of(path, skip=0)["residual_mv"] > 1.0
    skipped = settle_of(path, skip=5)
    assert skipped["residual_mv"] < 1e-6
    assert skipped["cycles_fitted"] == 55


def test_settle_picks_the_largest_summing_error_in_both_orders(tmp_path):
    x, y = settle_sequence(40)
    update = 0.33 * x - 0.133 * y
    first_large = np.zeros(40)
    first_large[10], first_large[30] = -2.5e-3, 1.0e-3
    figures = settle_of(write_settle_table(tmp_path / "a.dat", x, y, update, first_large))
    assert figures["sum_err_mv"] == pytest.approx(2.5, rel=1e-6)
    second_large = np.zeros(40)
    second_large[10], second_large[30] = 1.0e-3, -2.5e-3
    figures = settle_of(write_settle_table(tmp_path / "b.dat", x, y, update, second_large))
    assert figures["sum_err_mv"] == pytest.approx(2.5, rel=1e-6)


def test_settle_with_a_constant_decision_fails(tmp_path):
    x, _ = settle_sequence(40)
    y = np.ones(40)
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * x - 0.133 * y)
    with pytest.raises(measure.MeasureError, match="independently"):
        settle_of(path)


def test_settle_with_too_few_cycles_fails(tmp_path):
    x, y = settle_sequence(12)
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * x - 0.133 * y)
    with pytest.raises(measure.MeasureError, match="at least"):
        settle_of(path)


def test_settle_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.settle", str(tmp_path / "settle.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_settle_command_fails_on_garbled_file(tmp_path):
    x, y = settle_sequence(40)
    path = write_settle_table(tmp_path / "settle.dat", x, y, 0.33 * x - 0.133 * y)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "model.settle", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_settle_command_prints_figures(tmp_path):
    x, y = settle_sequence(60)
    update = 0.33 * x - 0.133 * y + orthogonal_residual(x, y, 0.02e-3)
    path = write_settle_table(tmp_path / "settle.dat", x, y, update)
    result = subprocess.run([sys.executable, "-m", "model.settle", str(path), "--skip", "0"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(0.02, rel=0.01)
