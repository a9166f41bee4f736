# ----------------------------------------------------------------------------
# plots.py  datasheet curves from sign-off run folders
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from scipy.signal.windows import blackmanharris

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from slatone.datasheet import (CODES, default_config, read_config, read_model,  # noqa: E402
                               screen_frequencies)
from slatone.measure import MeasureError  # noqa: E402
from slatone.measure.cover import HI_COVER, LO_COVER  # noqa: E402
from slatone.measure.envelope import tone_envelope  # noqa: E402
from slatone.measure.rawfile import read_transient  # noqa: E402
from slatone.measure.spectrum import (HI_BAND, LO_BAND, PADDING, RESISTANCE,  # noqa: E402
                                      WINDOW_NS, uniform_window)
from slatone.model.leeson import phase_noise_dbchz  # noqa: E402

BANDS       = {"lo": LO_BAND, "hi": HI_BAND}
SIZE        = (6.0, 3.2)
DPI         = 100
SPAN_HZ     = (1e9, 30e9)
OFFSET_HZ   = (1e4, 1e8)
RANGE_DB    = 100.0
PN_AGREE_DB = 0.5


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


# ============================================================================
# Output spectrum
# ============================================================================

def output_spectrum(time, wave, window_ns=WINDOW_NS):
    """Line power in dBm into 50 ohm against frequency, from the windowed
    transform of the last window_ns, so that a line reads its own power."""
    grid, samples = uniform_window(time, wave, window_ns)
    window = blackmanharris(len(samples), sym=False)
    size = PADDING * len(samples)
    amplitude = 2 * np.abs(np.fft.rfft(window * samples, size)) / np.sum(window)
    freqs = np.fft.rfftfreq(size, grid[1] - grid[0])
    power = 10 * np.log10(np.maximum(amplitude, 1e-12) ** 2 / (2 * RESISTANCE) / 1e-3)
    return freqs, power


def spectrum_plot(run_dir, target, label):
    names = [f"v(load_{band}_p)" for band in BANDS]
    time, vectors = read_transient(Path(run_dir) / "main.raw", names)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    peak = -np.inf
    for band in BANDS:
        freqs, power = output_spectrum(time, vectors[f"v(load_{band}_p)"])
        inside = (freqs >= SPAN_HZ[0]) & (freqs <= SPAN_HZ[1])
        axis.plot(freqs[inside] / 1e9, power[inside], linewidth=0.7, label=f"out_{band}_p")
        peak = max(peak, power[inside].max())
    axis.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    axis.set_ylim(peak - RANGE_DB, peak + 5)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("line power into 50 ohm (dBm)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Concurrent output spectrum, last {WINDOW_NS:g} ns\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


# ============================================================================
# Model records
# ============================================================================

def model_records(run_dir, config):
    """model.json of every corner of the configuration, none left out."""
    found, missing = {}, []
    for corner in config.corner_names():
        path = Path(run_dir) / "spec" / "model" / corner / "model.json"
        if path.is_file():
            found[corner] = read_model(path, corner)
        else:
            missing.append(corner)
    if missing:
        raise MeasureError(f"{run_dir}: no model.json of the model bench at {', '.join(missing)}")
    return found


def screen_tones(run_dir, corner):
    """Single-band frequencies of the tune bench's screens, by band, code and tune end."""
    path = Path(run_dir) / "spec" / "tune" / corner / "post.log"
    if not path.is_file():
        return {}
    tones = {}
    for (band, code, _, end), freq in screen_frequencies(path, path.read_text()).items():
        tones.setdefault((band, code, end), []).append(freq)
    return tones


# ============================================================================
# Frequency against tune
# ============================================================================

def tune_plot(run_dir, target, label, config_path=None):
    config = read_config(config_path or default_config(run_dir))
    models = model_records(run_dir, config)

    figure, axes = plt.subplots(1, len(models), figsize=SIZE, dpi=DPI, sharey=True,
                                squeeze=False)
    marked = False
    for axis, (corner, data) in zip(axes[0], models.items()):
        for low, high in (LO_COVER, HI_COVER):
            axis.axhspan(low / 1e9, high / 1e9, color="0.85", linewidth=0)
        for band in BANDS:
            for code in CODES:
                points = sorted((point["vtune"], point["f_hz"]) for point in data["tune"]
                                if point["band"] == band and point["code"] == code)
                if len(points) < 2:
                    raise MeasureError(f"{corner}: model.json gives {len(points)} tune points "
                                       f"for {band} code {code}")
                tune, freq = np.array(points).T
                axis.plot(tune, freq / 1e9, color=f"C{code}", linewidth=0.9)

        # the tune bench's screens, each band alone at both tune ends
        ends = {"min": 0.0, "max": config.tune_max(corner)}
        for (band, code, end), freqs in screen_tones(run_dir, corner).items():
            if ends[end] is None:
                raise MeasureError(f"{corner}: the configuration gives no vtune_max")
            axis.plot([ends[end]] * len(freqs), np.array(freqs) / 1e9, "o", markersize=3.5,
                      markerfacecolor="none", color=f"C{code}")
            marked = True
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("tune (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)

    handles = [plt.Line2D([], [], color=f"C{code}", label=f"code {code}, model")
               for code in CODES]
    if marked:
        handles.append(plt.Line2D([], [], linestyle="none", marker="o", markerfacecolor="none",
                                  color="0.3", label=f"transients, {config.netlist()}, "
                                                     f"band alone (tune bench)"))
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.legend(handles=handles, fontsize=6, loc="lower center", ncol=3, frameon=False)
    figure.suptitle(f"Frequency against tune, model, {label}", fontsize=9)
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    figure.savefig(target)


# ============================================================================
# Phase noise
# ============================================================================

def phase_noise_plot(run_dir, target, label, config_path=None):
    config = read_config(config_path or default_config(run_dir))
    models = model_records(run_dir, config)
    offsets = np.logspace(np.log10(OFFSET_HZ[0]), np.log10(OFFSET_HZ[1]), 161)

    figure, axes = plt.subplots(1, len(BANDS), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, band in zip(axes, BANDS):
        for corner, data in models.items():
            tone = data["tones"][band]
            curve = phase_noise_dbchz(offsets, tone["f_model_hz"], tone["q_loaded"],
                                      tone["noise_factor"], tone["signal_w"],
                                      data["temp_c"] + 273.15)

            # The curve must pass through the bench's own figure at 1 MHz.
            at_1mhz = float(np.interp(6.0, np.log10(offsets), curve))
            if abs(at_1mhz - tone["pn_1mhz_dbchz"]) > PN_AGREE_DB:
                raise MeasureError(f"{corner} {band}: Leeson gives {at_1mhz:.1f} dBc/Hz at "
                                   f"1 MHz, model.json {tone['pn_1mhz_dbchz']:.1f}")
            axis.semilogx(offsets, curve, linewidth=0.9, label=corner)

        limits = [row for row in config.rows if row.figure == f"model.pn_{band}_dbchz"]
        for row in limits:
            axis.plot(1e6, row.high, "k_" if row.stretch else "kx", markersize=8,
                      label=f"{row.name}, {row.limit()}")
        axis.set_title(f"{band} tone", fontsize=8)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=6)
    axes[0].set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    figure.suptitle(f"Estimated phase noise, model estimate (Leeson), {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def default_label(kind, run_dir, config_path):
    """Run and netlist for a title: the run folder for tune and phase_noise,
    and for spectrum also the bench, corner and the configuration's netlist."""
    if kind in ("tune", "phase_noise"):
        return f"sign-off run {run_dir}"
    if kind != "spectrum":
        return "tt, extracted cores"
    folder = Path(run_dir)
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        raise MeasureError(f"{run_dir} is not a folder RUN/spec/BENCH/CORNER, give --label")
    config = read_config(config_path or default_config(folder.parents[2]))
    return (f"{folder.parent.name} bench at {folder.name}, {config.netlist()}, "
            f"sign-off run {folder.parents[2]}")


def main():
    kinds = {"startup": startup_plot, "loop": loop_plot, "spectrum": spectrum_plot,
             "tune": tune_plot, "phase_noise": phase_noise_plot}
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("kind", choices=kinds)
    parser.add_argument("run_dir", help="a bench's corner folder for startup, loop and "
                                        "spectrum, the whole run folder for tune and phase_noise")
    parser.add_argument("target")
    parser.add_argument("--label", help="run and netlist for the title")
    parser.add_argument("--config", help="sign-off configuration, signoff/NAME.toml for a run "
                                         "folder named NAME where not given")
    arguments = parser.parse_args()

    try:
        label = arguments.label or default_label(arguments.kind, arguments.run_dir,
                                                 arguments.config)
        if arguments.kind in ("tune", "phase_noise"):
            kinds[arguments.kind](arguments.run_dir, arguments.target, label, arguments.config)
        else:
            kinds[arguments.kind](arguments.run_dir, arguments.target, label)
    except (MeasureError, OSError) as error:
        sys.exit(f"slatone.plots: {error}")


if __name__ == "__main__":
    main()
