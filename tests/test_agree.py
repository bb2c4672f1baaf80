"""Tests of the agree bench's reading of the transistor run and its comparison."""

import numpy as np
import pytest

from model import agree, measure

PERIOD = 78.125e-9
VDD = 1.2
ROWS_PER_CYCLE = 16
START, SETTLE, WINDOW = 8, 4, 64
LEVELS = (0.2913, 0.0127, -0.2887)
WEIGHT_SUM = 32 * 33


def window_patterns():
    """Bits of each window with a sinc2 mean worked out by hand, in volts."""
    ones = np.ones(WINDOW, dtype=int)
    middle = np.zeros(WINDOW, dtype=int)
    middle[16:48] = 1
    early = np.zeros(WINDOW, dtype=int)
    early[:16] = 1
    # middle: weights 17..32 and 32..17 are 784 of the 1056
    # early: weights 1..16 are 136 of the 1056
    expected = (0.4, 0.4 * (784 - 272) / WEIGHT_SUM, 0.4 * (136 - 920) / WEIGHT_SUM)
    return (ones, middle, early), expected


def write_agree_table(path, code=32, bit_level=None, vin_shift=0.0, flip_cycle=None, delay=2 * PERIOD):
    """Synthetic agree.dat, one decision a cycle, clock starting two periods in."""
    patterns, _ = window_patterns()
    cycles = START + 3 * (SETTLE + WINDOW) + 6
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, cycles)
    for index, pattern in enumerate(patterns):
        first = START + index * (SETTLE + WINDOW) + SETTLE
        bits[first:first + WINDOW] = pattern

    time = np.arange((cycles + 2) * ROWS_PER_CYCLE) * PERIOD / ROWS_PER_CYCLE
    clock_time = time - delay
    cycle = np.floor(clock_time / PERIOD + 1e-9).astype(int)
    phase = clock_time - cycle * PERIOD
    clk = np.where((cycle >= 0) & (phase < PERIOD / 2 - 1e-15), VDD, 0.0)
    # The latch settles an eighth of a cycle after the rising edge
    decided = np.floor(clock_time / PERIOD - 0.125 + 1e-9).astype(int).clip(0, cycles - 1)
    bit = VDD * bits[decided].astype(float)
    if bit_level is not None:
        bit[decided == START + SETTLE + 3] = bit_level

    vin = np.full_like(time, LEVELS[0])
    for index in (1, 2):
        first = START + index * (SETTLE + WINDOW)
        vin[clock_time >= (first - 0.25) * PERIOD] = LEVELS[index]
    vin = vin + vin_shift

    trim = [VDD * ((code >> shift) & 1) * np.ones_like(time) for shift in range(5, -1, -1)]
    if flip_cycle is not None:
        trim[5][cycle >= flip_cycle] = VDD - trim[5][cycle >= flip_cycle]
    table = np.column_stack([time, clk, bit, vin] + trim)
    np.savetxt(path, table, fmt="% .9e", header=" ".join(agree.AGREE_COLUMNS), comments="")
    return path


def means_of(path, code=32):
    table = measure.read_table(str(path), agree.AGREE_COLUMNS)
    return agree.transistor_means(table, code, LEVELS, START, SETTLE, WINDOW)


# Windows and means

def test_window_cycles_follow_the_schedule():
    assert agree.window_cycles(0, 32, 12, 64)[0] == 44
    assert agree.window_cycles(2, 32, 12, 64)[-1] == 259
    assert len(agree.window_cycles(1, 32, 12, 64)) == 64


def test_known_patterns_give_known_means(tmp_path):
    _, expected = window_patterns()
    means = means_of(write_agree_table(tmp_path / "agree.dat"))
    assert means == pytest.approx(expected, abs=1e-12)


def test_window_one_cycle_early_gives_another_mean(tmp_path):
    path = write_agree_table(tmp_path / "agree.dat")
    table = measure.read_table(str(path), agree.AGREE_COLUMNS)
    _, expected = window_patterns()
    shifted = agree.transistor_means(table, 32, LEVELS, START - 1, SETTLE, WINDOW)
    assert shifted[2] != pytest.approx(expected[2], abs=1e-3)


def test_late_clock_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="first rising clock edge"):
        means_of(write_agree_table(tmp_path / "agree.dat", delay=3 * PERIOD))


def test_unsettled_bit_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="between the rails"):
        means_of(write_agree_table(tmp_path / "agree.dat", bit_level=0.5 * VDD))


def test_wrong_input_level_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="input reads"):
        means_of(write_agree_table(tmp_path / "agree.dat", vin_shift=2e-3))


def test_other_trim_code_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="trim code 33"):
        means_of(write_agree_table(tmp_path / "agree.dat", code=33))


def test_trim_changing_in_a_window_fails(tmp_path):
    flip = START + SETTLE + 10
    with pytest.raises(measure.MeasureError, match="changes in the window"):
        means_of(write_agree_table(tmp_path / "agree.dat", flip_cycle=flip))


def test_short_run_fails(tmp_path):
    path = write_agree_table(tmp_path / "agree.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        means_of(path)


# Largest difference

def test_largest_difference_in_percent_of_span():
    error, worst = agree.largest_difference_pct([0.1, 0.0, -0.1], [0.1, 0.004, -0.1])
    assert error == pytest.approx(0.5)
    assert worst == 1


@pytest.mark.parametrize("transistor, model, worst", [
    ([0.102, 0.0, -0.1], [0.1, 0.0, -0.104], 2),
    ([0.104, 0.0, -0.1], [0.1, 0.0, -0.102], 0),
])
def test_largest_difference_picks_the_worst_in_both_orders(transistor, model, worst):
    error, index = agree.largest_difference_pct(transistor, model)
    assert error == pytest.approx(0.5)
    assert index == worst
    assert agree.largest_difference_pct(model, transistor) == (error, index)


def test_difference_of_mismatched_lengths_fails():
    with pytest.raises(measure.MeasureError, match="model means"):
        agree.largest_difference_pct([0.1, 0.0, -0.1], [0.1, 0.0])


def test_non_finite_mean_fails():
    with pytest.raises(measure.MeasureError, match="not finite"):
        agree.largest_difference_pct([0.1, 0.0, -0.1], [0.1, np.nan, -0.1])


# Missing or garbled tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        means_of(tmp_path / "agree.dat")


def test_garbled_table_fails(tmp_path):
    path = write_agree_table(tmp_path / "agree.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        means_of(path)


def test_table_without_bit_column_fails(tmp_path):
    path = write_agree_table(tmp_path / "agree.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" bit ", " bat ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing column"):
        means_of(path)


# Deck

def test_deck_sets_the_stimulus(tmp_path):
    deck = agree.write_deck(tmp_path, "/run/header.spice", "/run/cells.spice").read_text()
    assert deck.splitlines()[0].startswith("Yards agree")
    assert ".param code=32" in deck
    assert "level0=0.2913 level1=0.0127 level2=-0.2887" in deck
    assert "start_cycles=32 settle_cycles=12 window=64" in deck
    assert deck.index("header.spice") < deck.index("modulator.sp") < deck.index("agree.sp")


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agree.main([]) == 1
