"""Tests of the bitstream and convert measurements."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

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
