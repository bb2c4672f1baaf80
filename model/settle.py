"""Linearity of the first integrator's per-cycle update, from the settle bench."""

import argparse
import os
import sys

import numpy as np

from model.measure import MeasureError, clock_edges, print_figures, read_table, sample

SETTLE_COLUMNS = ("time", "clk", "ph1e", "bit", "vin", "v1", "vs2", "vsum")
SKIP_CYCLES = 22
MIN_CYCLES = 20

# The falling edge of phase 1e kicks the Cs2 bottom plates by a few millivolts
# through the top-plate switches' gate charge, and that charge flows back through
# the sampling gates within about 0.1 ns. It is the same for every sample, so the
# drop over the sampling gates is read this long before the edge, where only the
# current of a Cs2 still charging remains.
EDGE_GUARD = 0.2e-9


def sampling_instants(time, early, falling, period):
    """The fall of phase 1e that belongs to each falling clock edge.

    Phase 1e falls a fraction of a nanosecond after the clock, so each one is
    looked for within a quarter period of its clock edge.
    """
    _, early_falling = clock_edges(time, early)
    instants = []
    for edge in falling:
        near = early_falling[np.abs(early_falling - edge) < 0.25 * period]
        if near.size != 1:
            raise MeasureError(f"{near.size} falls of phase 1e near the clock edge at {edge:.6g} s, 1 expected")
        instants.append(near[0])
    return np.array(instants)


def cycle_samples(table):
    """Input, decision and v1 of every whole cycle.

    Cycle n runs from rising edge n (phase 1) through falling edge n (phase 2)
    to rising edge n + 1. The input is read at the end of phase 1, the decision
    a quarter period into phase 2, and the summing node at the end of phase 2.
    v1 and the second integrator's sample (the Cs2 bottom plates) are read where
    phase 1e falls, and v1 once more at the rising edges, the end of phase 2.
    """
    time = table["time"]
    rising, falling = clock_edges(time, table["clk"])
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising clock edges, at least 2 needed")
    period = float(np.median(np.diff(rising)))
    falling = np.array([falling[np.searchsorted(falling, edge)] for edge in rising
                        if np.searchsorted(falling, edge) < falling.size])
    count = min(falling.size - 1, rising.size - 1)
    if count < 1 or np.any(falling[:count + 1] <= rising[:count + 1]) or \
            np.any(falling[:count] >= rising[1:count + 1]):
        raise MeasureError("clock edges do not alternate")
    start, end, middle = rising[:count], rising[1:count + 1], falling[:count]
    sampled = sampling_instants(time, table["ph1e"], falling[:count + 1], period)

    level = 0.5 * float(np.max(table["clk"]))
    decision = sample(time, table["bit"], middle + 0.25 * period) > level
    return {
        "x": sample(time, table["vin"], middle),
        "y": np.where(decision, 1.0, -1.0),
        "v1_before": sample(time, table["v1"], sampled[:count]),
        "v1_after": sample(time, table["v1"], sampled[1:count + 1]),
        "sample_error": sample(time, table["v1"] - table["vs2"], sampled[:count] - EDGE_GUARD),
        "v1_before_ph2": sample(time, table["v1"], start),
        "v1_after_ph2": sample(time, table["v1"], end),
        "sum_error": sample(time, table["vsum"], end),
    }


def fit_update(x, y, update, state=None):
    """Least-squares fit of the update against input, decision and a constant,
    and against the state v1 before the update where one is given."""
    x, y, update = (np.asarray(values, dtype=float) for values in (x, y, update))
    if not x.size == y.size == update.size:
        raise MeasureError("input, decision and update differ in length")
    if x.size < MIN_CYCLES:
        raise MeasureError(f"{x.size} cycles to fit, at least {MIN_CYCLES} needed")
    columns = [x, y, np.ones_like(x)]
    if state is not None:
        state = np.asarray(state, dtype=float)
        if state.size != x.size:
            raise MeasureError("state and update differ in length")
        columns.append(state)
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("input and decision do not vary independently, so the fit is not defined")
    coefficients, _, _, _ = np.linalg.lstsq(basis, update, rcond=None)
    residual = update - basis @ coefficients
    return coefficients, residual


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the largest from")
    return float(values[int(np.argmax(np.abs(values)))])


def settle_figures(table, skip=SKIP_CYCLES):
    cycles = cycle_samples(table)
    if skip < 0:
        raise MeasureError(f"skip must be at least 0, got {skip}")
    kept = slice(skip, None)
    x, y = cycles["x"][kept], cycles["y"][kept]
    update = (cycles["v1_after"] - cycles["v1_before"])[kept]
    (gain_x, gain_y, offset), residual = fit_update(x, y, update)

    # Read at the end of phase 2, v1 still carries the part of each step that settles
    # during the next phase 1, and it shows again with the opposite sign in the next
    # update. The second integrator never samples that part, so it is printed only.
    update_ph2 = (cycles["v1_after_ph2"] - cycles["v1_before_ph2"])[kept]
    _, residual_ph2 = fit_update(x, y, update_ph2)
    # Finite gain leaks a fraction of v1 every cycle. That term is linear too, so the
    # fit with v1 as a fourth input shows how much of the residual it explains.
    state = cycles["v1_before"][kept]
    (_, _, _, leak), residual_state = fit_update(x, y, update, state)
    sum_error = largest_magnitude(cycles["sum_error"][kept])

    # The second integrator's own sample falls short of v1 by the drop over its
    # switches. Its part along v1 only scales a2, so the rest is printed beside it.
    sample_error = cycles["sample_error"][kept]
    basis = np.column_stack([cycles["v1_before"][kept], np.ones_like(sample_error)])
    sample_residual = sample_error - basis @ np.linalg.lstsq(basis, sample_error, rcond=None)[0]
    return {
        "residual_mv": float(np.sqrt(np.mean(residual ** 2))) * 1e3,
        "residual_peak_mv": float(np.max(np.abs(residual))) * 1e3,
        "residual_state_mv": float(np.sqrt(np.mean(residual_state ** 2))) * 1e3,
        "residual_ph2_mv": float(np.sqrt(np.mean(residual_ph2 ** 2))) * 1e3,
        "leak": float(-leak),
        "sum_err_mv": abs(sum_error) * 1e3,
        "sample_err_mv": abs(largest_magnitude(sample_error)) * 1e3,
        "sample_err_fit_mv": float(np.sqrt(np.mean(sample_residual ** 2))) * 1e3,
        "gain_x": float(gain_x),
        "gain_y_v": float(gain_y),
        "offset_mv": float(offset) * 1e3,
        "cycles_fitted": int(x.size),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.settle", description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/settle.dat)")
    parser.add_argument("--skip", type=int, default=SKIP_CYCLES, help="cycles dropped at the start")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "settle.dat")

    try:
        figures = settle_figures(read_table(path, SETTLE_COLUMNS), arguments.skip)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
