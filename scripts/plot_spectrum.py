"""Plot the model's output spectrum of one corner (doc/spectrum_ss_hot.png).

The tone, settling cycles, start state, trim code and window are those of the
model bench's SNDR figure, for the first of its seeds.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, loop, params as parameters, scenarios, spectrum  # noqa: E402

# scenarios.sndr_db runs the same loop, so the two figures agree to rounding
SNDR_TOLERANCE_DB = 1e-9


def bitstream(model, seed):
    """Decisions after settling, as scenarios.sndr_db runs them for one seed."""
    start = scenarios.start_states(np.random.default_rng((seed, scenarios.START_STREAM)), 1)
    n = np.arange(scenarios.SETTLE_CYCLES + spectrum.POINTS) - scenarios.SETTLE_CYCLES
    x = scenarios.AMPLITUDE_V * np.sin(2 * np.pi * scenarios.TONE_BIN * n / spectrum.POINTS)
    trace = loop.run(model, x[:, None], seed=[seed], code=scenarios.best_code(model), res_en=True, **start)
    return trace["y"][scenarios.SETTLE_CYCLES:, 0]


def dbfs(bits):
    """Windowed spectrum up to fs/2, 0 dBFS being a full-scale sine on a bin."""
    window = spectrum.blackman_harris()
    power = np.abs(np.fft.rfft(spectrum.bipolar(bits) * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default="build/ci-ab8e5cd/spec/model/ss_hot/params.json",
                        help="params.json of the corner, written by the model bench")
    parser.add_argument("--run", default="CI run at ab8e5cd", help="name of the run in the title")
    parser.add_argument("--output", default="doc/spectrum_ss_hot.png")
    arguments = parser.parse_args(argv)

    try:
        model = parameters.load(arguments.params)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_spectrum: {arguments.params}: {error}", file=sys.stderr)
        return 1
    if model.sample:
        print(f"plot_spectrum: {arguments.params} is a mismatch sample, which has no SNDR", file=sys.stderr)
        return 1

    # The bench's own function is run as well, so a change to its scenario cannot
    # leave this plot drawing a different run.
    seed = bench.SNDR_SEEDS[0]
    try:
        bits = bitstream(model, seed)
        sndr = spectrum.sndr_db(bits, scenarios.TONE_BIN, 0.0)
        reference = scenarios.sndr_db(model, (seed,))
    except ValueError as error:
        print(f"plot_spectrum: {arguments.params}: {error}", file=sys.stderr)
        return 1
    if abs(sndr - reference) > SNDR_TOLERANCE_DB:
        print(f"plot_spectrum: SNDR {sndr:.4f} dB of the plotted run, {reference:.4f} dB by scenarios.sndr_db",
              file=sys.stderr)
        return 1
    print(f"{model.corner} seed {seed}: SNDR {sndr:.2f} dB (the bench's figure is the mean over seeds "
          f"{', '.join(str(value) for value in bench.SNDR_SEEDS)})")

    # bin 0 has no place on a log axis
    level = dbfs(bits)[1:]
    frequency = np.arange(1, level.size + 1) * loop.CLOCK_HZ / spectrum.POINTS
    band_hz = loop.CLOCK_HZ / (2 * spectrum.OSR)

    figure, axes = plt.subplots(figsize=(9, 5.5))
    axes.semilogx(frequency, level, linewidth=0.5, color="tab:blue", label=f"seed {seed}, SNDR {sndr:.2f} dB")
    axes.axvspan(frequency[0], band_hz, color="tab:green", alpha=0.08, label="100 kHz band")
    axes.axvline(band_hz, color="tab:green", linewidth=1)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS, per bin)")
    axes.grid(which="major", alpha=0.3)
    axes.legend(loc="upper left", fontsize=9)
    tone_hz = scenarios.TONE_BIN * loop.CLOCK_HZ / spectrum.POINTS
    axes.set_title(f"Output spectrum, model, {model.corner}, {arguments.run}: "
                   f"-3 dBFS tone at {tone_hz / 1e3:.1f} kHz, {spectrum.POINTS} points, Blackman-Harris",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
