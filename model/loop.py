"""Difference equations of the Yards loop, vectorised over a batch of runs."""

import math

import numpy as np

from model import calibration

OSR = 64
CLOCK_HZ = 12.8e6
REFERENCE_LINE_OHM = 10.0
REFERENCE_CAP_F = 10e-9

# Reference droop. In phase 2 each Cs1 bottom plate moves from its sampled
# input to a reference, so VREFP gives and VREFN takes back the charge
# Cs1*(vref - y*x)/2, which comes from the 10 nF across the pins. The lines
# (10 ohm each, 20 ohm round the loop) then recharge it with tau = 20 ohm *
# 10 nF = 200 ns. Cs1 keeps the reference it sees where phase 2 ends, half a
# period (39 ns) later, so with d the deficit below vref before phase 2:
#     d_end[n]  = (d[n] + Cs1*(vref - y[n]*x[n]) / (2*Cref)) * exp(-T/(2*tau))
#     d[n+1]    = d_end[n] * exp(-T/(2*tau))
#     droop[n]  = d_end[n] / vref
# The trim array and Cd2 draw reference charge too, and are left out.
HALF_PERIOD_DECAY = math.exp(-0.5 / CLOCK_HZ / (2 * REFERENCE_LINE_OHM * REFERENCE_CAP_F))


def trim_table(params):
    """Input-referred trim of every code, zero at code 32."""
    codes = np.arange(64)
    middle = calibration.MID_CODE
    return sum(((codes >> bit & 1) - (middle >> bit & 1)) * params.trim_bit_v[bit] for bit in range(6))


def pole(gain, ratio):
    """Pole of a delaying integrator whose OTA has DC gain `gain`, with the
    capacitors on its summing node in the transfer phase `ratio` times Ci."""
    return 1.0 if math.isinf(gain) else (gain + 1) / (gain + 1 + ratio)


def run(params, x, seed, code=None, res_en=True, window=None, release_edge=0,
        v1_start=0.0, v2_start=0.0, y_start=-1.0):
    """Run the loop over the cycles of x, shape (cycles, batch) or broadcastable to it.

    With window None the trim stays at `code` and the resonator at `res_en`.
    With a window (WIN, 0 to 3) the calibration logic runs in the loop: RST_N
    is released before edge release_edge, the logic samples y[n-1] on edge n,
    and the TRIM and RES_EN it sets there act on cycle n's update.

    seed is one integer for the whole batch or one per column, so a column run
    alone with its own seed gets the same noise as in a batch. Returns arrays of
    shape (cycles, batch): "y", "v1", "v2" (before each cycle's update), "code"
    and "res_en" as they act on each cycle, and with the logic also "cal_done"
    and "bs" after each edge.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 2:
        raise ValueError("x must have shape (cycles, batch)")
    starts = [np.asarray(value, dtype=float) for value in (v1_start, v2_start, y_start)]
    sizes = [x.shape[1], np.size(seed)] + [value.size for value in starts]
    batch = max(sizes)
    if any(size not in (1, batch) for size in sizes):
        raise ValueError(f"x, seed and the start states disagree on the batch size: {sizes}")
    cycles = x.shape[0]
    x = np.broadcast_to(x, (cycles, batch))
    if not np.all(np.isfinite(x)):
        raise ValueError("x holds a value that is not finite")

    # white input noise, the in-band rms spread over the whole Nyquist band
    noise = np.zeros((cycles, batch))
    if params.noise_vrms:
        rms = params.noise_vrms * math.sqrt(OSR)
        if np.ndim(seed) == 0:
            noise[:] = np.random.default_rng(int(seed)).normal(0.0, rms, (cycles, batch))
        else:
            for column, column_seed in enumerate(np.broadcast_to(seed, (batch,))):
                noise[:, column] = np.random.default_rng(int(column_seed)).normal(0.0, rms, cycles)

    trims = trim_table(params)
    vref, a1, a2, b2, g = params.vref, params.a1, params.a2, params.b2, params.g
    settling = params.transfer
    leak1 = pole(params.ota1_gain, a1 + g) if settling is None else 1.0
    leak2 = pole(params.ota2_gain, a2 * (1 + b2))
    jump = params.cs1_f / (2 * REFERENCE_CAP_F)
    offset = params.comparator_offset_v
    hysteresis = params.comparator_hysteresis_v / 2

    calibrating = window is not None
    if calibrating:
        logic = calibration.reset(batch)
    else:
        if code is None or not np.all((np.asarray(code) >= 0) & (np.asarray(code) <= 63)):
            raise ValueError(f"a fixed trim code from 0 to 63 is needed without the logic, got {code}")
        codes = np.broadcast_to(np.asarray(code, dtype=int), (batch,))
        enabled = np.broadcast_to(np.asarray(res_en, dtype=bool), (batch,))

    v1 = np.broadcast_to(starts[0], (batch,)).copy()
    v2 = np.broadcast_to(starts[1], (batch,)).copy()
    y = np.broadcast_to(starts[2], (batch,)).copy()
    v1_before = v1.copy()
    deficit = np.zeros(batch)
    kinds = {"y": float, "v1": float, "v2": float, "code": int, "res_en": bool}
    if calibrating:
        kinds.update(cal_done=bool, bs=bool)
    trace = {name: np.empty((cycles, batch), dtype=kind) for name, kind in kinds.items()}

    for n in range(cycles):
        # comparator, with hysteresis about the last decision
        bit_before = y > 0
        y = np.where(v2 + offset + hysteresis * y > 0, 1.0, -1.0)

        # logic edge n samples the decision of cycle n - 1
        if calibrating:
            if n >= release_edge:
                logic = calibration.clock(logic, bit_before, window)
            codes, enabled = logic["trim"], logic["res_en"]
            trace["cal_done"][n] = logic["cal_done"]
            trace["bs"][n] = logic["bs"]

        # reference droop
        deficit_end = (deficit + jump * (vref - y * x[n])) * HALF_PERIOD_DECAY
        deficit = deficit_end * HALF_PERIOD_DECAY

        # first integrator
        step = x[n] + noise[n] + params.offset_v + trims[codes] - y * (vref - deficit_end)
        if settling is None:
            update = a1 * step + (leak1 - 1.0) * v1
            error = 0.0
        else:
            update = settling.update(step, v1)
            error = settling.sample_error(v1, v1 - v1_before)

        trace["y"][n], trace["v1"][n], trace["v2"][n] = y, v1, v2
        trace["code"][n], trace["res_en"][n] = codes, enabled

        # both integrators from the values before the edge
        v1_before = v1
        v1, v2 = (v1 + update - np.where(enabled, g, 0.0) * v2,
                  leak2 * v2 + a2 * ((v1 - error) - b2 * y * vref))

        if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
            raise ValueError(f"the loop state is not finite after cycle {n}")
    return trace
