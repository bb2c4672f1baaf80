"""Plot a convert run: trim search, bitstream average and supply current.

Writes a PNG for the documents from the convert.dat table of one run.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="convert.dat written by benches/convert.sp")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="convert bench")
    arguments = parser.parse_args(argv)

    table = measure.read_table(arguments.table)
    time = table["time"]
    edges = measure.falling_edges(time, table["clk"])
    high = 0.5 * float(np.max(table["clk"]))
    cycle_time = edges * 1e6

    bits = (measure.sample(time, table["bs"], edges) > high).astype(int)
    code = np.zeros(edges.size, dtype=int)
    for name in measure.TRIM_BITS:
        code = 2 * code + (measure.sample(time, table[name], edges) > high).astype(int)

    # running 64-cycle sinc2 mean, referred to the input in mV
    weights = measure.sinc2_weights(64)
    signed = 2.0 * bits - 1.0
    running = np.convolve(signed, weights[::-1], mode="valid") / weights.sum()
    running_time = cycle_time[63:]
    vin = measure.sample(time, table["vin"], edges) * 1e3

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].step(cycle_time, code, where="post")
    axes[0].set_ylabel("trim code")
    axes[0].set_ylim(-2, 65)

    axes[1].plot(cycle_time, vin - 40.0, label="input less 40 mV")
    axes[1].plot(running_time, running * measure.FULL_SCALE_V * 1e3, label="64-cycle sinc2 mean of BS")
    axes[1].set_ylabel("mV")
    axes[1].legend(loc="upper left", fontsize=8)

    idd = np.array([measure.time_average(time, table["idd"], a, b) for a, b in zip(edges[:-1], edges[1:])])
    axes[2].plot(cycle_time[1:], idd * 1e3)
    axes[2].set_ylabel("IDD per cycle (mA)")
    axes[2].set_xlabel("time (us)")

    figure.suptitle(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
