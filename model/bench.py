"""The model bench: block simulations of this corner or sample, then the model's figures."""

import argparse
import os
import sys

import numpy as np

from model import blocks, params as parameters, scenarios

SNDR_SEEDS = (1, 2, 3)
SWEEP_SEED = 1
CONVERT_SEED = 1

# window codes of the calibration logic, 16 * 2^WIN cycles per bit
WINDOW_64 = 2
WINDOW_32 = 1


def settling_figures(settling, grid):
    """Size of the settling error E over the grid cycles, as the model carries it,
    and what a straight line in the step and v1 leaves of the update."""
    v1, step, update = (np.asarray(grid[key], dtype=float) for key in ("v1", "step", "update"))
    error = settling.error(step, v1)
    basis = np.column_stack([step, v1, np.ones_like(step)])
    residual = update - basis @ np.linalg.lstsq(basis, update, rcond=None)[0]
    sample_error = np.asarray(grid["sample_error"], dtype=float)
    return {
        "settle_error_mv": 1e3 * float(np.sqrt(np.mean(error ** 2))),
        "settle_error_peak_mv": 1e3 * float(np.max(np.abs(error))),
        "settle_fit_mv": 1e3 * settling.update_residual_v,
        "settle_linear_residual_mv": 1e3 * float(np.sqrt(np.mean(residual ** 2))),
        "sample_error_peak_mv": 1e3 * float(np.max(np.abs(sample_error))),
    }


def block_figures(values, extra):
    figures = {
        "a1": values["a1"],
        "g": values["g"],
        "a2": values["a2"],
        "b2": values["b2"],
        "cs1_pf": values["cs1_f"] * 1e12,
        "ota1_gain_db": 20 * np.log10(values["ota1_gain"]),
        "ota2_gain_db": 20 * np.log10(values["ota2_gain"]),
        "comparator_offset_mv": values["comparator_offset_v"] * 1e3,
        "comparator_hysteresis_mv": extra["comparator_hysteresis_read_v"] * 1e3,
        "comparator_step_mv": extra["comparator_step_v"] * 1e3,
        "offset_spread_mv": extra["offset_spread_v"] * 1e3,
    }
    figures.update({f"trim_bit{bit}_mv": value * 1e3 for bit, value in enumerate(values["trim_bit_v"])})
    if values["noise_vrms"] is not None:
        figures["noise_uvrms"] = values["noise_vrms"] * 1e6
    if "grid_v2_peak_v" in extra:
        figures["grid_v2_peak_v"] = extra["grid_v2_peak_v"]
    return figures


def model_figures(model, values):
    """The model's figures. A sample has only the offsets."""
    figures = {
        "offset_mv": scenarios.offset_sweep(model, WINDOW_64, SWEEP_SEED)["worst_residual_mv"],
        "offset32_mv": scenarios.offset_sweep(model, WINDOW_32, SWEEP_SEED)["worst_residual_mv"],
        "pretrim_offset_mv": model.offset_v * 1e3,
    }
    if not model.sample:
        figures["sndr_db"] = scenarios.sndr_db(model, SNDR_SEEDS)
        figures["convert_error_pct"] = scenarios.convert_error_pct(model, CONVERT_SEED)
        figures.update(settling_figures(model.transfer, values["transfer"]))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.parse_args(argv)

    try:
        env = blocks.environment()
        values, extra = blocks.simulate_blocks(env)
        path = blocks.write_params(os.path.join(env.folder, blocks.PARAMS_FILE), values)
        model = parameters.load(path)
        if env.sample:
            print(f"note: mismatch sample {env.seed}: every block deck draws its own devices with a seed of "
                  "its own, so the blocks of this sample are independent draws")
            print("note: settling and noise are left out at a mismatch sample, whose only row is the offset")
        print("note: the model's figures come from the block parameters in params.json of this run")
        print_figures(block_figures(values, extra))
        print_figures(model_figures(model, values))
    except (blocks.BlockError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
