"""Model against transistors at a fixed trim code, over three DC levels."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks, scenarios
from model import params as model_params
from model.measure import (FULL_SCALE_V, SPAN_V, TRIM_BITS, MeasureError, clock_edges,
                           print_figures, read_table, sample, sinc2_mean)

ROOT = Path(__file__).resolve().parents[1]
DECK_BODY = ROOT / "benches" / "agree.sp"
MODULATOR = ROOT / "cells" / "modulator.sp"
LOG_FILE = "agree.log"

# Stimulus shared by the deck and the model. The levels sit near both ends of
# +/-0.3 V and near zero, away from simple fractions of the reference, where a
# bitstream repeats with a short period and its mean hides small errors.
CODE = 32
LEVELS_V = (0.2913, 0.0127, -0.2887)
START_CYCLES = 32
SETTLE_CYCLES = 12
WINDOW = 64
MODEL_SEED = 1

# clock timing of benches/agree.sp, which the cycle count of the model relies on
PERIOD_S = 78.125e-9
FIRST_EDGE_S = 2 * PERIOD_S

AGREE_COLUMNS = ("time", "clk", "bit", "vin") + TRIM_BITS
LEVEL_TOLERANCE_V = 1e-4
# BIT is read mid-cycle, about 35 ns after the comparator fired, so a read away
# from both rails means the latch did not resolve
RAIL_FRACTION = 0.1


# Cycle timing

def window_cycles(level, start=START_CYCLES, settle=SETTLE_CYCLES, window=WINDOW):
    first = start + level * (settle + window) + settle
    return np.arange(first, first + window)


def read_instants(time_s, clock):
    """One read a cycle, at the falling clock edge that follows each rising edge.

    Cycle n starts at rising edge n, where the comparator fires. Its decision is
    held by the latch through phase 2, so the falling edge reads it settled.
    """
    rising, falling = clock_edges(time_s, clock)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising clock edges, at least 2 needed")
    period = float(np.median(np.diff(rising)))
    if abs(period - PERIOD_S) > 1e-3 * PERIOD_S:
        raise MeasureError(f"clock period {period:.6g} s, {PERIOD_S:.6g} s expected")
    if abs(rising[0] - FIRST_EDGE_S) > 0.05 * PERIOD_S:
        raise MeasureError(f"first rising clock edge at {rising[0]:.6g} s, {FIRST_EDGE_S:.6g} s expected")
    instants = []
    for index, edge in enumerate(rising):
        after = falling[falling > edge]
        if after.size == 0:
            break
        if index + 1 < rising.size and after[0] >= rising[index + 1]:
            raise MeasureError(f"no falling clock edge between rising edges {index} and {index + 1}")
        instants.append(after[0])
    return np.array(instants)


# Transistor side

def transistor_means(table, code=CODE, levels=LEVELS_V, start=START_CYCLES,
                     settle=SETTLE_CYCLES, window=WINDOW):
    """Sinc2 mean in volts of each level's window, from the agree deck's table."""
    time_s = table["time"]
    high = float(np.max(table["clk"]))
    reads = read_instants(time_s, table["clk"])
    last = window_cycles(len(levels) - 1, start, settle, window)[-1]
    if reads.size <= last:
        raise MeasureError(f"{reads.size} whole cycles in the table, {last + 1} needed")

    means = []
    for index, level in enumerate(levels):
        instants = reads[window_cycles(index, start, settle, window)]

        applied = sample(time_s, table["vin"], instants)
        if np.max(np.abs(applied - level)) > LEVEL_TOLERANCE_V:
            raise MeasureError(f"input reads {applied.min():.6g} to {applied.max():.6g} V "
                               f"in the window of level {index}, {level:g} V expected")

        drawn = 0
        for name in TRIM_BITS:
            bit = sample(time_s, table[name], instants)
            if np.all(bit > 0.5 * high):
                drawn = 2 * drawn + 1
            elif np.all(bit < 0.5 * high):
                drawn = 2 * drawn
            else:
                raise MeasureError(f"trim bit {name} changes in the window of level {index}")
        if drawn != code:
            raise MeasureError(f"trim code {drawn} in the window of level {index}, {code} expected")

        decision = sample(time_s, table["bit"], instants)
        unsettled = (decision > RAIL_FRACTION * high) & (decision < (1 - RAIL_FRACTION) * high)
        if np.any(unsettled):
            raise MeasureError(f"BIT reads {decision[unsettled][0]:.4g} V in the window of level {index}, "
                               "between the rails")
        means.append(sinc2_mean((decision > 0.5 * high).astype(int)) * FULL_SCALE_V)
    return means


# Comparison

def largest_difference_pct(transistor, model):
    """Largest difference of the two sets of means, in percent of the span, and its level."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise MeasureError(f"{transistor.size} transistor means against {model.size} model means")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a mean is not finite")
    difference = np.abs(transistor - model)
    worst = int(np.argmax(difference))
    return float(difference[worst]) / SPAN_V * 100.0, worst


# Decks

def write_deck(directory, header, netlist, code=CODE, levels=LEVELS_V, start=START_CYCLES,
               settle=SETTLE_CYCLES, window=WINDOW):
    level_params = " ".join(f"level{index}={level:.6g}" for index, level in enumerate(levels))
    lines = [
        "Yards agree: the modulator on transistors at a fixed trim code",
        f".include {header}",
        f".include {netlist}",
        f".include {MODULATOR}",
        f".param code={code}",
        f".param {level_params}",
        f".param start_cycles={start} settle_cycles={settle} window={window}",
        f".include {DECK_BODY}",
        ".end",
    ]
    path = Path(directory) / "agree.sp"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def model_means(params, code=CODE, levels=LEVELS_V, start=START_CYCLES, settle=SETTLE_CYCLES,
                window=WINDOW, seed=MODEL_SEED):
    means = scenarios.fixed_code_means(params, code, list(levels), settle, window, start, seed)
    means = np.asarray(means, dtype=float)
    if means.shape != (len(levels),):
        raise MeasureError(f"the model gave {means.size} means for {len(levels)} levels")
    return means


# Runs

def run_transient(env):
    """Write the agree deck into the run folder, run it and return its table."""
    deck = write_deck(env.folder, env.header, env.netlist)
    blocks.run_ngspice(env.folder, deck.name, LOG_FILE)
    return read_table(os.path.join(env.folder, "agree.dat"), AGREE_COLUMNS)


def agree_figures(env):
    """Model and transistor means of every level, the model first since its block
    decks take minutes where the transient takes a quarter of an hour or more."""
    params = model_params.load(blocks.run_blocks(env))
    predicted = model_means(params)

    started = time.monotonic()
    measured = transistor_means(run_transient(env))
    minutes = (time.monotonic() - started) / 60.0

    error_pct, worst = largest_difference_pct(measured, predicted)
    figures = {"error_pct": error_pct, "worst_level": worst}
    for index, level in enumerate(LEVELS_V):
        figures[f"level{index}_v"] = level
        figures[f"transistor{index}_v"] = measured[index]
        figures[f"model{index}_v"] = float(predicted[index])
    figures["transient_minutes"] = minutes
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agree", description=__doc__)
    parser.parse_args(argv)
    try:
        env = blocks.environment()
        if env.sample:
            raise MeasureError("the agree bench compares at a corner, not at a mismatch sample")
        figures = agree_figures(env)
    except (MeasureError, blocks.BlockError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
