"""Trim calibration of the ideal loop on the capacitors measured at the corner."""

import argparse
import sys

import numpy as np

from model import blocks, scenarios
from model import params as model_params
from model.measure import print_figures

# 64 cycles per trim bit, the window of the offset rows
WINDOW_CODE = 2
SWEEP_SEED = 1
CAPACITOR_KEYS = ("a1", "g", "a2", "b2", "offset_v")


def calibration_figures(charge, seed=SWEEP_SEED):
    """Worst residual of the offset sweep on the ideal loop with the charge deck's
    capacitor ratios, trim steps and pre-trim offset. OTA gains, noise, settling
    and reference droop stay ideal."""
    missing = [key for key in CAPACITOR_KEYS + ("trim_bit_v",) if key not in charge]
    if missing:
        raise blocks.BlockError(f"the charge deck gave no {', '.join(missing)}")
    measured = {key: float(charge[key]) for key in CAPACITOR_KEYS}
    steps = tuple(float(step) for step in charge["trim_bit_v"])
    if len(steps) != blocks.TRIM_BITS:
        raise blocks.BlockError(f"{len(steps)} trim steps, {blocks.TRIM_BITS} expected")
    if not all(np.isfinite(value) for value in (*measured.values(), *steps)):
        raise blocks.BlockError(f"a charge deck value is not finite: {measured}, {steps}")
    params = model_params.ideal(trim_bit_v=steps, **measured)
    sweep = scenarios.offset_sweep(params, WINDOW_CODE, seed)
    worst = int(np.argmin(np.abs(sweep["inputs_mv"] - sweep["worst_input_mv"])))
    figures = {
        "cal_offset_mv": sweep["worst_residual_mv"],
        "cal_pretrim_mv": sweep["pre_trim_offset_mv"],
        "cal_worst_input_mv": sweep["worst_input_mv"],
        "cal_worst_code": int(sweep["codes"][worst]),
    }
    for bit, step in enumerate(params.trim_bit_v):
        figures[f"trim_bit{bit}_mv"] = step * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.calibrate", description=__doc__)
    parser.parse_args(argv)
    try:
        charge = blocks.run_charge_deck(blocks.environment())
        figures = calibration_figures(charge)
    except (blocks.BlockError, ValueError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
