"""Tests of the calibrate bench's figures on known trim arrays."""

import math

import pytest

from model import blocks, calibrate, params


def ideal_charge(**changes):
    loop = params.ideal()
    charge = {"a1": loop.a1, "g": loop.g, "a2": loop.a2, "b2": loop.b2, "offset_v": 0.0,
              "trim_bit_v": list(loop.trim_bit_v)}
    charge.update(changes)
    return charge


def test_binary_trim_meets_the_row():
    # The ideal loop leaves 2.2 to 2.6 mV at 64 cycles per bit
    figures = calibrate.calibration_figures(ideal_charge())
    assert 2.0 < figures["cal_offset_mv"] < 2.7
    assert figures["trim_bit4_mv"] == pytest.approx(16 * 128 / 63)


def test_pre_trim_offset_keeps_its_sign():
    assert calibrate.calibration_figures(ideal_charge(offset_v=5e-3))["cal_pretrim_mv"] == pytest.approx(5.0)
    assert calibrate.calibration_figures(ideal_charge(offset_v=-5e-3))["cal_pretrim_mv"] == pytest.approx(-5.0)


def test_heavy_bit_opens_a_gap():
    steps = list(params.ideal().trim_bit_v)
    steps[4] *= 1.14
    figures = calibrate.calibration_figures(ideal_charge(trim_bit_v=steps))
    assert figures["cal_offset_mv"] > 5.0
    assert figures["cal_worst_code"] in (15, 16, 47, 48)


def test_missing_value_fails():
    charge = ideal_charge()
    del charge["a1"]
    with pytest.raises(blocks.BlockError, match="no a1"):
        calibrate.calibration_figures(charge)


def test_short_trim_list_fails():
    with pytest.raises(blocks.BlockError, match="5 trim steps"):
        calibrate.calibration_figures(ideal_charge(trim_bit_v=list(params.ideal().trim_bit_v)[:5]))


def test_non_finite_value_fails():
    with pytest.raises(blocks.BlockError, match="not finite"):
        calibrate.calibration_figures(ideal_charge(offset_v=math.nan))


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert calibrate.main([]) == 1
