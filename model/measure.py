"""Bitstream and conversion measurements for the Yards modulator."""

import argparse
import math
import os
import sys

import numpy as np

FULL_SCALE_V = 0.4
SPAN_V = 0.8
TRIM_STEP_MV = 128.0 / 63.0
TRIM_BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
CONVERT_COLUMNS = ("time", "clk", "bs", "cal_done", "vin", "idd") + TRIM_BITS
STARTUP_COLUMNS = ("time", "clk", "vdd", "vcm", "cm1", "cm2")
MIN_ROWS = 10


class MeasureError(Exception):
    pass


# Sinc2 average

def sinc2_weights(length):
    if length < 1:
        raise MeasureError(f"sinc2 window must hold at least one bit, got {length}")
    index = np.arange(length)
    return np.minimum(index + 1, length - index).astype(float)


def sinc2_mean(bits):
    """Triangle-weighted mean of a 0/1 bitstream, from -1 to +1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("sinc2 mean needs a non-empty one-dimensional bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream values must be 0 or 1")
    weights = sinc2_weights(bits.size)
    return float(np.sum(weights * (2.0 * bits - 1.0)) / np.sum(weights))


# Table reader

def _column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, columns=CONVERT_COLUMNS, min_rows=MIN_ROWS, scale="time"):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into named columns.

    scale names the analysis' own column (time, or frequency for an ac table),
    which must not fall.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = [_column_name(token) for token in lines[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; header has {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite in '{line.strip()}'")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    if scale not in header:
        raise MeasureError(f"{path}: no {scale} column; header has {' '.join(header)}")
    if np.any(np.diff(data[:, header.index(scale)]) < 0):
        raise MeasureError(f"{path}: {scale} column is not increasing")
    return {name: data[:, header.index(name)] for name in columns}


# Clock edges and sampling

def clock_edges(time, clock):
    """Rising and falling crossings of half the clock's high level, interpolated."""
    threshold = 0.5 * float(np.max(clock))
    if threshold <= 0:
        raise MeasureError("clock never goes high")
    above = clock >= threshold
    edges = {}
    for name, index in (("rising", np.nonzero(~above[:-1] & above[1:])[0]),
                        ("falling", np.nonzero(above[:-1] & ~above[1:])[0])):
        fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        edges[name] = time[index] + fraction * (time[index + 1] - time[index])
    return edges["rising"], edges["falling"]


def falling_edges(time, clock):
    return clock_edges(time, clock)[1]


def sample(time, values, instants):
    return np.interp(instants, time, values)


def time_average(time, values, start, stop):
    """Mean of a waveform between two instants, for a non-uniform time step."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging interval {start:g} to {stop:g} s lies outside the table")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return float(area / (stop - start))


# Convert bench

def input_step(time, vin):
    """Time of the input step, where vin first passes the mean of its first and last values."""
    first, last = float(vin[0]), float(vin[-1])
    if abs(last - first) < 1e-6:
        raise MeasureError("no input step found: vin starts and ends at the same level")
    middle = 0.5 * (first + last)
    crossed = (vin - middle) * np.sign(last - first) > 0
    return float(time[int(np.argmax(crossed))])


def convert_figures(table, settle=16, window=64):
    """Step error, sinc2 mean, supply current and trim code of a convert run."""
    if settle < 0 or window < 2:
        raise MeasureError(f"settle must be at least 0 and window at least 2, got {settle} and {window}")

    time = table["time"]
    edges = falling_edges(time, table["clk"])
    logic_high = 0.5 * float(np.max(table["clk"]))

    def digital(name, instants):
        return sample(time, table[name], instants) > logic_high

    step_time = input_step(time, table["vin"])

    # Calibration must finish before the step
    done = digital("cal_done", edges)
    if not np.any(done):
        raise MeasureError("cal_done never reads high")
    done_cycle = int(np.argmax(done))
    if edges[done_cycle] >= step_time:
        raise MeasureError(
            f"cal_done first reads high at {edges[done_cycle]:.4g} s, after the input step at {step_time:.4g} s"
        )

    # Measurement window after the step
    after = np.nonzero(edges > step_time)[0]
    if after.size < settle + window + 1:
        raise MeasureError(
            f"{after.size} clock cycles after the step, {settle + window + 1} needed for settle {settle} and window {window}"
        )
    chosen = after[settle:settle + window]
    stop_edge = after[settle + window]
    if not np.all(done[done_cycle:stop_edge + 1]):
        raise MeasureError("cal_done falls again before the end of the window")

    bits = digital("bs", edges[chosen]).astype(int)
    mean = sinc2_mean(bits)

    before = time < step_time
    in_window = (time >= edges[chosen[0]]) & (time <= edges[stop_edge])
    initial = float(np.median(table["vin"][before]))
    final = float(np.median(table["vin"][in_window]))
    target = final - initial

    code = 0
    for name in TRIM_BITS:
        code = 2 * code + int(digital(name, edges[chosen[:1]])[0])
    codes_seen = {
        sum(int(level) << (5 - position) for position, level in enumerate(row))
        for row in np.stack([digital(name, edges[chosen]) for name in TRIM_BITS], axis=1)
    }
    if len(codes_seen) != 1:
        raise MeasureError(f"trim code changes inside the window: {sorted(codes_seen)}")

    idd = time_average(time, table["idd"], edges[chosen[0]], edges[stop_edge])

    return {
        "step_error_pct": abs(mean * FULL_SCALE_V - target) / SPAN_V * 100.0,
        "sinc2_mean_v": mean * FULL_SCALE_V,
        "step_v": target,
        "idd_ma": idd * 1e3,
        "trim_code": code,
        "trim_mv": (2 * code - 63) * TRIM_STEP_MV / 2.0,
        "cal_done_cycle": done_cycle,
    }


# Startup bench

def startup_figures(table, supply_level=1.0, tolerance=0.03, hold=8):
    """Cycles from the supply reaching supply_level until both output common modes stay within tolerance of vcm."""
    time = table["time"]
    crossed = np.nonzero(table["vdd"] >= supply_level)[0]
    if crossed.size == 0:
        raise MeasureError(f"the supply never reaches {supply_level:g} V")
    start = float(time[crossed[0]])

    edges = falling_edges(time, table["clk"])
    edges = edges[edges >= start]
    if edges.size < hold + 2:
        raise MeasureError(f"{edges.size} clock cycles after the supply reaches {supply_level:g} V, too few to judge")
    period = float(np.median(np.diff(edges)))

    error = np.maximum(
        np.abs(sample(time, table["cm1"], edges) - sample(time, table["vcm"], edges)),
        np.abs(sample(time, table["cm2"], edges) - sample(time, table["vcm"], edges)),
    )
    outside = np.nonzero(error > tolerance)[0]
    first_good = 0 if outside.size == 0 else int(outside[-1]) + 1
    if edges.size - first_good < hold:
        raise MeasureError(
            f"common modes are not within {tolerance * 1e3:g} mV of vcm for the last {hold} cycles of the run"
        )

    return {
        "settle_cycles": (edges[first_good] - start) / period,
        "cm_error_end_mv": float(error[-1]) * 1e3,
    }


# Command line

def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    convert = commands.add_parser("convert", help="figures of the convert bench")
    convert.add_argument("file", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/convert.dat)")
    convert.add_argument("--settle", type=int, default=16, help="cycles skipped after the step")
    convert.add_argument("--window", type=int, default=64, help="cycles in the sinc2 window")
    startup = commands.add_parser("startup", help="figures of the startup bench")
    startup.add_argument("file", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/startup.dat)")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{arguments.command}.dat")

    try:
        if arguments.command == "convert":
            figures = convert_figures(read_table(path), arguments.settle, arguments.window)
        else:
            figures = startup_figures(read_table(path, STARTUP_COLUMNS))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
