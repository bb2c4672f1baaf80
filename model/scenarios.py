"""Scenarios of the model bench: SNDR, the offset sweep, the convert step and fixed-code means."""

import numpy as np

from model import calibration, loop, spectrum
from model.measure import FULL_SCALE_V, SPAN_V, sinc2_mean

# SNDR
AMPLITUDE_V = 0.4 * 10 ** (-3 / 20)
TONE_BIN = 103
SETTLE_CYCLES = 512

# Random start states are drawn within the range the ideal loop reaches with
# 50 mV of DC and the resonator off (|v1| up to 0.24 V, |v2| up to 0.19 V)
START_V1 = 0.24
START_V2 = 0.19
START_STREAM = 1

# Offset sweep
SWEEP_STEP_MV = 0.02
SWEEP_LIMIT_MV = 50.0

# Convert bench: release between edges 32 and 33, input step after cycle 262
CONVERT_RELEASE_EDGE = 33
CONVERT_WIN = 1
CONVERT_DC_V = 0.04
CONVERT_STEP_V = 0.1
CONVERT_STEP_CYCLE = 263
CONVERT_SETTLE = 16
CONVERT_WINDOW = 64


def best_code(params):
    """Trim code that leaves the smallest offset by the trim values alone."""
    return int(np.argmin(np.abs(params.offset_v + loop.trim_table(params))))


def worst(values):
    """Index of the value of largest magnitude, the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst needs finite values")
    return int(np.argmax(np.abs(values)))


def start_states(generator, count):
    return {
        "v1_start": generator.uniform(-START_V1, START_V1, count),
        "v2_start": generator.uniform(-START_V2, START_V2, count),
        "y_start": np.where(generator.random(count) < 0.5, -1.0, 1.0),
    }


def sndr_db(params, seeds=(1, 2, 3)):
    """Mean SNDR over the seeds for a -3 dBFS tone near 20 kHz, resonator on,
    trim at best_code.

    Each seed sets the noise and the start state of its own run. A noise-free
    loop's figure moves by about 0.4 dB rms with the start state alone, so the
    seeds average that too.
    """
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ValueError("at least one seed is needed")
    states = [start_states(np.random.default_rng((seed, START_STREAM)), 1) for seed in seeds]
    start = {name: np.concatenate([state[name] for state in states]) for name in states[0]}
    n = np.arange(SETTLE_CYCLES + spectrum.POINTS) - SETTLE_CYCLES
    x = AMPLITUDE_V * np.sin(2 * np.pi * TONE_BIN * n / spectrum.POINTS)
    trace = loop.run(params, x[:, None], seed=seeds, code=best_code(params), res_en=True, **start)
    bits = trace["y"][SETTLE_CYCLES:]
    return float(np.mean([spectrum.sndr_db(bits[:, column], TONE_BIN, 0.0) for column in range(len(seeds))]))


def calibrate(params, x_v, window_code, release_edge, seed, cycles=None, **start):
    """The loop with the logic from reset, over `cycles` (default: until the last
    decision). x_v has shape (cycles, batch) or (1, batch)."""
    length = int(calibration.trial_length(window_code))
    last_edge = release_edge + calibration.START_EDGES + 6 * length - 1
    cycles = last_edge + 1 if cycles is None else cycles
    x = np.asarray(x_v, dtype=float)
    x = np.broadcast_to(x, (cycles, x.shape[1]))
    trace = loop.run(params, x, seed=seed, window=window_code, release_edge=release_edge, **start)
    if not np.all(trace["cal_done"][min(last_edge, cycles - 1)]):
        raise ValueError(f"the calibration has not finished by edge {last_edge}")
    return trace


def offset_sweep(params, window_code, seed):
    """Residual offset after calibration for DC inputs from -50 to +50 mV in 0.02 mV steps.

    Every input starts from its own random v1, v2 and last decision, drawn with
    the seed, and the logic is released before edge 0. The residual is
    x + offset_v + trim(final code).
    """
    if window_code not in (0, 1, 2, 3):
        raise ValueError(f"window code must be 0 to 3, got {window_code}")
    count = int(round(2 * SWEEP_LIMIT_MV / SWEEP_STEP_MV)) + 1
    inputs_mv = np.linspace(-SWEEP_LIMIT_MV, SWEEP_LIMIT_MV, count)

    start = start_states(np.random.default_rng((seed, START_STREAM)), count)
    trace = calibrate(params, inputs_mv[None, :] * 1e-3, window_code, 0, seed, **start)

    codes = trace["code"][-1]
    residuals_mv = inputs_mv + 1e3 * (params.offset_v + loop.trim_table(params)[codes])
    index = worst(residuals_mv)
    return {
        "worst_residual_mv": float(abs(residuals_mv[index])),
        "worst_input_mv": float(inputs_mv[index]),
        "pre_trim_offset_mv": 1e3 * params.offset_v,
        "inputs_mv": inputs_mv,
        "codes": codes,
        "residuals_mv": residuals_mv,
    }


def convert_figures(params, seed):
    """The convert bench on the model: code, sinc2 mean and step error."""
    cycles = CONVERT_STEP_CYCLE + CONVERT_SETTLE + CONVERT_WINDOW + 2
    x = np.where(np.arange(cycles) < CONVERT_STEP_CYCLE, CONVERT_DC_V, CONVERT_DC_V + CONVERT_STEP_V)
    trace = calibrate(params, x[:, None], CONVERT_WIN, CONVERT_RELEASE_EDGE, seed, cycles=cycles)
    if not trace["cal_done"][CONVERT_STEP_CYCLE - 1, 0]:
        raise ValueError("the calibration has not finished before the input step")

    # BS read at the falling edges of cycles 279 to 342 holds y of cycles 278 to 341
    first = CONVERT_STEP_CYCLE + CONVERT_SETTLE - 1
    bits = (trace["y"][first:first + CONVERT_WINDOW, 0] > 0).astype(int)
    mean_v = sinc2_mean(bits) * FULL_SCALE_V
    return {
        "step_error_pct": abs(mean_v - CONVERT_STEP_V) / SPAN_V * 100.0,
        "sinc2_mean_v": mean_v,
        "trim_code": int(trace["code"][-1, 0]),
    }


def convert_error_pct(params, seed):
    return convert_figures(params, seed)["step_error_pct"]


def fixed_code_means(params, code, levels_v, settle_cycles, window, start_cycles, seed):
    """Sinc2 means in volts for DC levels held in turn at a fixed trim code, resonator on.

    The loop starts from rest with the first level applied. Level i holds from
    cycle start_cycles + i*(settle_cycles + window) (level 0 from cycle 0), and
    its mean is taken over the decisions y of the `window` cycles that follow
    its first settle_cycles cycles.
    """
    levels = np.asarray(levels_v, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty list of finite voltages")
    if settle_cycles < 0 or start_cycles < 0 or window < 2:
        raise ValueError("settle and start cycles must not be negative and the window must be at least 2")
    period = settle_cycles + window
    cycles = start_cycles + levels.size * period
    held = np.clip((np.arange(cycles) - start_cycles) // period, 0, levels.size - 1)
    trace = loop.run(params, levels[held][:, None], seed=seed, code=code, res_en=True)

    means = []
    for index in range(levels.size):
        first = start_cycles + index * period + settle_cycles
        bits = (trace["y"][first:first + window, 0] > 0).astype(int)
        means.append(sinc2_mean(bits) * FULL_SCALE_V)
    return np.array(means)
