"""Offset calibration logic, bit-true with rtl/yards_cal.sv and vectorised over a batch.

Each call of clock() is one rising CLK edge with RST_N high. Every register
takes its next value from the values before the edge, as the RTL's
non-blocking assignments do. The bit passed in is BIT as sampled on that edge,
which is the comparator's decision of the cycle before.
"""

import numpy as np

IDLE, SETTLE, TRIAL, DONE = range(4)
SYNC_EDGES = 2
SETTLE_CYCLES = 30

# Edges from the release of RST_N to the first trial: the synchroniser, the
# edge that latches WIN, and the settle cycles
START_EDGES = SYNC_EDGES + 1 + SETTLE_CYCLES
MID_CODE = 0b100000
THRESHOLDS = np.array([0, 0, 2, 10])


def trial_length(window):
    return 16 << np.asarray(window)


def reset(batch):
    """Register values while RST_N is low."""
    return {
        "sync": np.zeros(batch, dtype=int),
        "state": np.full(batch, IDLE),
        "window": np.zeros(batch, dtype=int),
        "count": np.zeros(batch, dtype=int),
        "bit_index": np.full(batch, 5),
        "total": np.zeros(batch, dtype=int),
        "trim": np.full(batch, MID_CODE),
        "res_en": np.zeros(batch, dtype=bool),
        "cal_done": np.zeros(batch, dtype=bool),
        "bs": np.zeros(batch, dtype=bool),
    }


def clock(logic, bit, win):
    """Registers after one rising edge, from BIT and WIN sampled on it."""
    bit = np.broadcast_to(np.asarray(bit, dtype=bool), logic["state"].shape)
    win = np.broadcast_to(np.asarray(win, dtype=int), logic["state"].shape)
    if np.any((win < 0) | (win > 3)):
        raise ValueError(f"WIN must be 0 to 3, got {np.unique(win)}")
    state, count, window = logic["state"], logic["count"], logic["window"]
    after = {name: values.copy() for name, values in logic.items()}
    after["bs"] = bit.copy()

    # Reset synchroniser, and IDLE latches WIN once it has passed
    after["sync"] = np.minimum(logic["sync"] + 1, SYNC_EDGES)
    idle = (state == IDLE) & (logic["sync"] == SYNC_EDGES)
    after["window"][idle] = win[idle]
    after["count"][idle] = 0
    after["state"][idle] = SETTLE

    # SETTLE counts its edges
    settle = state == SETTLE
    settled = settle & (count == SETTLE_CYCLES - 1)
    after["count"][settle] = np.where(settled, 0, count + 1)[settle]
    after["total"][settled] = 0
    after["bit_index"][settled] = 5
    after["trim"][settled] = MID_CODE
    after["state"][settled] = TRIAL

    # TRIAL sums the triangle-weighted bits and decides on its last sample
    trial = state == TRIAL
    length = trial_length(window)
    weight = np.where(count < length // 2, count + 1, length - count)
    next_total = logic["total"] + np.where(bit, weight, -weight)
    last = trial & (count == length - 1)
    running = trial & ~last
    after["count"][running] = count[running] + 1
    after["total"][running] = next_total[running]

    index = logic["bit_index"]
    clear = last & (next_total > THRESHOLDS[window])
    after["trim"][clear] &= ~(1 << index[clear])
    after["count"][last] = 0
    after["total"][last] = 0
    finished = last & (index == 0)
    after["res_en"][finished] = True
    after["cal_done"][finished] = True
    after["state"][finished] = DONE
    moving = last & (index > 0)
    after["trim"][moving] |= 1 << (index[moving] - 1)
    after["bit_index"][moving] = index[moving] - 1
    return after


def replay(bits, win, release_edge=0, rst_n=None):
    """TRIM, RES_EN, CAL_DONE and BS after every edge for a given BIT sequence.

    bits holds BIT as sampled on each rising edge, shape (edges,) or (edges,
    batch), as 0/1 or booleans, and win is WIN, one value or one per edge. RST_N
    is released before edge release_edge, so the registers keep their reset
    values through the edges before it.

    rst_n, where given, is the level of RST_N at every edge and takes the place
    of release_edge. An edge that sees it low leaves every register at its reset
    value, as the asynchronous reset does, so a reset can be asserted and
    released again in mid-calibration.
    """
    bits = np.asarray(bits)
    if bits.ndim == 1:
        bits = bits[:, None]
    if bits.ndim != 2 or bits.shape[0] == 0:
        raise ValueError("bits must be a non-empty sequence of edges")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not 0 <= release_edge <= bits.shape[0]:
        raise ValueError(f"release edge {release_edge} is outside the {bits.shape[0]} edges")
    if rst_n is None:
        rst_n = np.arange(bits.shape[0]) >= release_edge
    elif release_edge:
        raise ValueError("give either release_edge or rst_n, not both")
    rst_n = np.asarray(rst_n)
    if rst_n.shape != (bits.shape[0],) or not np.all((rst_n == 0) | (rst_n == 1)):
        raise ValueError(f"rst_n must be one 0 or 1 for each of the {bits.shape[0]} edges")
    win = np.asarray(win, dtype=int)
    if win.ndim == 0:
        win = np.full(bits.shape[0], win)
    if win.shape[0] != bits.shape[0]:
        raise ValueError(f"{win.shape[0]} WIN values for {bits.shape[0]} edges")

    logic = reset(bits.shape[1])
    names = ("trim", "res_en", "cal_done", "bs")
    trace = {name: np.empty(bits.shape, dtype=logic[name].dtype) for name in names}
    for edge in range(bits.shape[0]):
        if rst_n[edge]:
            logic = clock(logic, bits[edge].astype(bool), win[edge])
        else:
            logic = reset(bits.shape[1])
        for name in names:
            trace[name][edge] = logic[name]
    return trace
