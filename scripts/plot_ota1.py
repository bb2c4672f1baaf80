"""Plot the first OTA's differential loop gain and phase (doc/ota1_loop.png).

Reads the ota1_loop.dat table that benches/ota1.sp writes into the run folder
of every corner. The corner is taken from the folder name, as signoff lays out
its runs (OUT/spec/ota1/CORNER/ota1_loop.dat).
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

COLUMNS = ("frequency", "dm1_db", "phdm1", "dm2_db", "phdm2", "cm1_db", "phcm1", "cm2_db", "phcm2")
MIN_ROWS = 10
LOOPS = (("dm1_db", "phdm1", "clock phase 1", "-"), ("dm2_db", "phdm2", "clock phase 2", "--"))
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple")

TableError = measure.MeasureError


def read_loop_table(path):
    """Columns of an ota1_loop.dat table (wrdata with wr_singlescale and wr_vecnames)."""
    table = measure.read_table(str(path), COLUMNS, MIN_ROWS, scale="frequency")
    if np.any(table["frequency"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
        raise TableError(f"{path}: frequency column is not positive and increasing")
    return table


def unity_gain(frequency, gain_db, phase_deg):
    """Frequency of the first fall through 0 dB and the phase margin there.

    Both are interpolated linearly in frequency and in magnitude, as ngspice's
    meas does, so they match the bench's printed figures.
    """
    magnitude = 10 ** (np.asarray(gain_db) / 20)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise TableError("the loop gain never falls through 0 dB")
    first = falls[0]
    fraction = (magnitude[first] - 1) / (magnitude[first] - magnitude[first + 1])
    crossing = frequency[first] + fraction * (frequency[first + 1] - frequency[first])
    return float(crossing), float(180.0 + np.interp(crossing, frequency, phase_deg))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="+", help="ota1_loop.dat of each corner")
    parser.add_argument("--netlist", default="extracted integ1", help="netlist named in the title")
    parser.add_argument("--run", required=True, help="name of the run in the title")
    parser.add_argument("--output", default="doc/ota1_loop.png")
    arguments = parser.parse_args(argv)
    if len(arguments.tables) > len(COLORS):
        parser.error(f"at most {len(COLORS)} tables")

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True)
    corners = []
    for path, color in zip(arguments.tables, COLORS):
        corner = Path(path).parent.name
        corners.append(corner)
        try:
            table = read_loop_table(path)
            margins = [(name,) + unity_gain(table["frequency"], table[gain], table[phase])
                       for gain, phase, name, _ in LOOPS]
        except TableError as error:
            print(f"plot_ota1: {path}: {error}", file=sys.stderr)
            return 1

        for (gain, phase, name, style), (_, ugf, margin) in zip(LOOPS, margins):
            print(f"{corner} {name}: unity gain at {ugf / 1e6:.2f} MHz, phase margin {margin:.2f} deg")
            label = f"{corner}, {name}: {ugf / 1e6:.1f} MHz, PM {margin:.1f} deg"
            gain_axes.semilogx(table["frequency"], table[gain], style, color=color, linewidth=1, label=label)
            phase_axes.semilogx(table["frequency"], table[phase], style, color=color, linewidth=1)
            gain_axes.plot(ugf, 0.0, "o", color=color, markersize=4)
            phase_axes.plot(ugf, margin - 180.0, "o", color=color, markersize=4)
            phase_axes.vlines(ugf, -180.0, margin - 180.0, color=color, linewidth=1)

    gain_axes.axhline(0.0, color="black", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_ylim(-60, 80)
    gain_axes.grid(which="major", alpha=0.3)
    gain_axes.legend(loc="lower left", fontsize=8)

    phase_axes.axhline(-180.0, color="black", linewidth=0.6)
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_ylim(-360, 135)
    phase_axes.set_yticks(range(-360, 136, 90))
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(table["frequency"][0], table["frequency"][-1])
    phase_axes.grid(which="major", alpha=0.3)

    gain_axes.set_title(f"First OTA differential loop gain (Middlebrook), {arguments.netlist}, "
                        f"{' and '.join(corners)}, {arguments.run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
