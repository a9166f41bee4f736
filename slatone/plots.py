# ----------------------------------------------------------------------------
# plots.py  datasheet curves from sign-off run folders
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from slatone.measure import MeasureError  # noqa: E402
from slatone.measure.envelope import tone_envelope  # noqa: E402
from slatone.measure.rawfile import read_transient  # noqa: E402
from slatone.measure.spectrum import HI_BAND, LO_BAND  # noqa: E402

BANDS = {"lo": LO_BAND, "hi": HI_BAND}
SIZE  = (6.0, 3.2)
DPI   = 100


# ============================================================================
# Start-up envelopes
# ============================================================================

def startup_plot(run_dir, target, label):
    sequences = ("lo_then_hi", "hi_then_lo", "both")
    figure, axes = plt.subplots(1, len(sequences), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, sequence in zip(axes, sequences):
        path = Path(run_dir) / f"startup_mid_{sequence}.raw"
        names = [f"v(load_{band}_p)" for band in BANDS]
        time, vectors = read_transient(path, names)
        for band, search in BANDS.items():
            grid, envelope = tone_envelope(time, vectors[f"v(load_{band}_p)"], search)
            axis.plot(grid * 1e9, envelope * 1e3, label=f"{band} tone")
        axis.set_title(sequence.replace("_", " "), fontsize=9)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("amplitude at 50 ohm (mV)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Start-up at mid-tune, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


# ============================================================================
# Loop gain against swing
# ============================================================================

def loop_plot(run_dir, target, label):
    text = (Path(run_dir) / "post.log").read_text()
    values = {name: float(value)
              for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)}
    if "gain_min" not in values:
        raise MeasureError(f"{run_dir}/post.log holds no loop figures")

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for small, big in (("lo", "hi"), ("hi", "lo")):
        tags = sorted((key.split("_at_")[1] for key in values
                       if key.startswith(f"gain_{big}_at_")),
                      key=lambda tag: float(tag.replace("p", ".")))
        swings = [float(tag.replace("p", ".")) for tag in tags]
        axis.plot(swings, [values[f"gain_{big}_at_{tag}"] for tag in tags], "o-",
                  label=f"{big} tone, own gain")
        axis.plot(swings, [values[f"gain_{small}_against_{big}_{tag}"] for tag in tags],
                  "s--", label=f"{small} tone against it")
    axis.axhline(1.0, color="black", linewidth=0.8)
    axis.set_xlabel("large tone's gate swing (V differential)", fontsize=8)
    axis.set_ylabel("open-loop gain (V/V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Loop gain against swing, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("kind", choices=("startup", "loop"))
    parser.add_argument("run_dir")
    parser.add_argument("target")
    parser.add_argument("--label", default="tt, extracted cores")
    arguments = parser.parse_args()
    plot = startup_plot if arguments.kind == "startup" else loop_plot
    try:
        plot(arguments.run_dir, arguments.target, arguments.label)
    except (MeasureError, OSError) as error:
        sys.exit(f"slatone.plots: {error}")


if __name__ == "__main__":
    main()
