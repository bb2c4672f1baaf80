"""Plot the model's residual offset after calibration against DC input (doc/offset_sweep.png).

The sweep is the model bench's, with its seed, at 64 and 32 cycles per bit.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, calibration, params as parameters, scenarios  # noqa: E402

LIMIT_MV = 3.0
WINDOWS = ((bench.WINDOW_64, "tab:blue", "limit"), (bench.WINDOW_32, "tab:orange", "stretch limit"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default="build/ci-ab8e5cd/spec/model/ff_hot/params.json",
                        help="params.json of the corner, written by the model bench")
    parser.add_argument("--run", default="CI run at ab8e5cd", help="name of the run in the title")
    parser.add_argument("--output", default="doc/offset_sweep.png")
    arguments = parser.parse_args(argv)

    try:
        model = parameters.load(arguments.params)
        sweeps = [scenarios.offset_sweep(model, window, bench.SWEEP_SEED) for window, _, _ in WINDOWS]
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_offset: {arguments.params}: {error}", file=sys.stderr)
        return 1

    figure, panels = plt.subplots(len(WINDOWS), 1, figsize=(9, 5.5), sharex=True, sharey=True)
    for axes, sweep, (window, color, limit) in zip(panels, sweeps, WINDOWS):
        cycles = int(calibration.trial_length(window))
        worst = sweep["worst_residual_mv"]
        at = sweep["worst_input_mv"]
        print(f"{model.corner} WIN {window} ({cycles} cycles per bit): worst residual {worst:.4f} mV "
              f"at {at:+.2f} mV input")

        # Every input starts from its own random state, so neighbours can land on
        # different codes, and dots read better than a line.
        axes.plot(sweep["inputs_mv"], sweep["residuals_mv"], ".", markersize=1.5, color=color,
                  label=f"{cycles} cycles per bit (WIN {window})")
        index = int(abs(sweep["inputs_mv"] - at).argmin())
        axes.plot(at, sweep["residuals_mv"][index], "o", markersize=6, markerfacecolor="none", color="black",
                  label=f"worst, {worst:.2f} mV at {at:+.2f} mV input")
        axes.axhline(LIMIT_MV, color="tab:red", linestyle="--", linewidth=1, label=f"{limit}, {LIMIT_MV:g} mV")
        axes.axhline(-LIMIT_MV, color="tab:red", linestyle="--", linewidth=1)
        axes.set_ylabel("residual (mV)")
        axes.grid(alpha=0.3)
        axes.legend(loc="lower left", fontsize=8, ncol=3)

    axes.set_xlim(-scenarios.SWEEP_LIMIT_MV, scenarios.SWEEP_LIMIT_MV)
    axes.set_ylim(-8, 8)
    axes.set_xlabel("DC input (mV)")
    panels[0].set_title(f"Residual offset after calibration, model, {model.corner}, {arguments.run}: "
                        f"pre-trim offset {model.offset_v * 1e3:+.2f} mV, seed {bench.SWEEP_SEED}, "
                        f"{sweep['inputs_mv'].size} inputs", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=100)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
