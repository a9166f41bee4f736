# ----------------------------------------------------------------------------
# loop.py  open-loop gains with the amplitude loops settled
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.gateloop import GATE_BAND, loop_matrices, peak_gain
from slatone.measure.rawfile import read_ac, read_transient
from slatone.measure.spectrum import line_phasor, uniform_window

WINDOW_NS = 4.0
SETTLED   = 0.03
STATES    = (0, 1)

# swings of the loop benches' sweep, in V of gate swing
SWEEP_V = ("0.6", "1.0", "1.4", "1.8")

# small and swept tone of each mode, and the mode of each band's row
MODES = {0: ("lo", "hi"), 1: ("hi", "lo")}
BANDS = {"lo": 0, "hi": 1}

VECTORS = ["v(glo_p)", "v(glo_n)", "v(drvlo_p)", "v(drvlo_n)",
           "v(ghi_p)", "v(ghi_n)", "v(drvhi_p)", "v(drvhi_n)"]


# ============================================================================
# One run
# ============================================================================

def gain(time, vectors, core, freq, end=None):
    """Winding over drive at freq, at one core's gates, in the window ending at end."""
    keep = slice(None) if end is None else time <= end

    def phasor(name):
        wave = vectors[f"v({name}_p)"] - vectors[f"v({name}_n)"]
        return line_phasor(*uniform_window(time[keep], wave[keep], WINDOW_NS), freq)

    drive = phasor(f"drv{core}")
    if not abs(drive) > 0:
        raise MeasureError(f"{core} core has no drive at {freq:.6g} Hz")
    return abs(phasor(f"g{core}") / drive)


def crossing(swings, gains):
    """Swing where a falling gain passes one, by log-linear interpolation."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) != len(swings) or not np.all(np.isfinite(gains) & (gains > 0)):
        raise MeasureError(f"gain {np.round(gains, 3).tolist()} over {len(swings)} swings "
                           f"is not a positive finite sweep")
    above = np.flatnonzero(gains >= 1)
    below = np.flatnonzero(gains < 1)
    if len(above) == 0 or len(below) == 0 or below[0] < above[-1]:
        raise MeasureError(f"gain {np.round(gains, 3).tolist()} does not fall through one once")
    first, second = above[-1], below[0]
    share = np.log(gains[first]) / (np.log(gains[first]) - np.log(gains[second]))
    return swings[first] + share * (swings[second] - swings[first])


def settled_gain(time, vectors, core, freq):
    """Gain of the last window, once it agrees with the window before it.

    The running core's amplitude loop must have settled, so the gains of the
    last two windows must agree within SETTLED.
    """
    late = gain(time, vectors, core, freq)
    early = gain(time, vectors, core, freq, end=time[-1] - WINDOW_NS * 1e-9)
    if not abs(late - early) <= SETTLED * late:
        raise MeasureError(f"{core} gain moves from {early:.4g} to {late:.4g} over the last "
                           f"two {WINDOW_NS} ns windows, the amplitude loop has not settled")
    return late


# ============================================================================
# Gate-loop mode
# ============================================================================

def largest_real_part(freqs, matrices, band=GATE_BAND):
    """Largest real part of any return-ratio eigenvalue inside band.

    Returns (real part, frequency, magnitude, phase in degrees). The loop
    closes where an eigenvalue reaches +1, so at a zero-phase crossing the
    real part is the gain there, and elsewhere it bounds that gain from
    above.
    """
    freqs = np.asarray(freqs, dtype=float)
    matrices = np.asarray(matrices, dtype=complex)
    if len(freqs) != len(matrices) or matrices.shape[1:] != (2, 2):
        raise MeasureError(f"{len(freqs)} frequencies for loop matrices of shape "
                           f"{matrices.shape}")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(matrices))):
        raise MeasureError("loop matrices hold NaN or inf")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points inside {band[0] / 1e9:.3g} to "
                           f"{band[1] / 1e9:.3g} GHz")

    values = np.linalg.eigvals(matrices[inside])
    index, column = np.unravel_index(np.argmax(values.real), values.shape)
    value = values[index, column]
    return value.real, freqs[inside][index], abs(value), np.degrees(np.angle(value))


def gate_loop(run_dir, values):
    """Worst gate-loop figures over both amplitude-loop states."""
    worst, peaks, axis = [], [], None
    for state in STATES:
        runs = {}
        for driven in ("lo", "hi"):
            freqs, vectors = read_ac(Path(run_dir) / f"gate_{state}_{driven}.raw", VECTORS)
            runs[driven] = {name: vectors[f"v({name}_p)"] - vectors[f"v({name}_n)"]
                            for name in ("glo", "ghi", "drvlo", "drvhi")}
            if axis is None:
                axis = freqs
            elif len(freqs) != len(axis) or not np.allclose(freqs, axis):
                raise MeasureError(f"gate_{state}_{driven}.raw has another frequency axis")
        matrices = loop_matrices(runs)
        peaks.append(peak_gain(axis, matrices))
        worst.append(largest_real_part(axis, matrices))

    gain, freq, size, phase = max(worst)
    values["gate_loop_gain"] = gain
    values["gate_loop_ghz"] = freq / 1e9
    values["gate_loop_mag"] = size
    values["gate_loop_deg"] = phase

    gain, freq, phase = max(peaks)
    values["gate_loop_peak"] = gain
    values["gate_loop_peak_ghz"] = freq / 1e9
    values["gate_loop_peak_deg"] = phase


# ============================================================================
# Figures
# ============================================================================

def sweep_runs(run_dir, mode, band):
    """Raw files of one mode's sweep, in order of swing.

    A whole-circuit run takes any sweep of three or more swings. A band run
    must hold exactly the swings of SWEEP_V, because a lost file would still
    leave a crossing to interpolate.
    """
    runs = list(Path(run_dir).glob(f"loop_{mode}_*.raw"))
    if band is None:
        if len(runs) < 3:
            raise MeasureError(f"mode {mode} has {len(runs)} runs, not a sweep")
    else:
        found = {path.stem.split("_", 2)[2] for path in runs}
        if found != set(SWEEP_V):
            missing = [f"loop_{mode}_{swing}.raw" for swing in SWEEP_V if swing not in found]
            extra = sorted(f"loop_{mode}_{swing}.raw" for swing in found - set(SWEEP_V))
            raise MeasureError(f"mode {mode} sweep lacks {', '.join(missing) or 'nothing'} "
                               f"and holds {', '.join(extra) or 'nothing'} beyond it")
    return sorted(runs, key=lambda path: float(path.stem.split("_")[2]))


def sweep(run_dir, mode, freqs, values, band=None):
    """Swept tone's running swing and the small tone's gain there."""
    small, big = MODES[mode]
    swings, own, other = [], [], []
    for path in sweep_runs(run_dir, mode, band):
        time, vectors = read_transient(path, VECTORS)
        swings.append(float(path.stem.split("_")[2]))
        own.append(settled_gain(time, vectors, big, freqs[big]))
        other.append(gain(time, vectors, small, freqs[small]))
        tag = path.stem.split("_")[2].replace(".", "p")
        values[f"gain_{big}_at_{tag}"] = own[-1]
        values[f"gain_{small}_against_{big}_{tag}"] = other[-1]
    swings, own, other = map(np.array, (swings, own, other))
    running = crossing(swings, own)
    values[f"swing_{big}_v"] = running
    values[f"gain_{small}_running_{big}"] = np.interp(running, swings, other)


def figures(run_dir, log_text, notes, band=None):
    if band is not None and band not in BANDS:
        raise MeasureError(f"no band {band!r}, only {' or '.join(BANDS)}")

    freqs = {}
    for tone in ("lo", "hi"):
        found = re.search(rf"^f_{tone}_loop_hz = (\S+)", log_text, re.M)
        if not found:
            raise MeasureError(f"the deck printed no f_{tone}_loop_hz")
        try:
            freqs[tone] = float(found[1])
        except ValueError:
            freqs[tone] = np.nan
        if not (np.isfinite(freqs[tone]) and freqs[tone] > 0):
            raise MeasureError(f"the deck printed f_{tone}_loop_hz = {found[1]}")

    values = {}
    if band is not None:
        sweep(run_dir, BANDS[band], freqs, values, band)
        return values

    for mode in MODES:
        sweep(run_dir, mode, freqs, values)
    values["gain_min"] = min(values["gain_lo_running_hi"], values["gain_hi_running_lo"])

    gate_loop(run_dir, values)
    return values


def main(args=()):
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None
    try:
        if len(args) > 1:
            raise MeasureError(f"one band at most, not {' '.join(args)}")
        band = args[0] if args else None
        if run_dir is None:
            raise MeasureError("SIGNOFF_DIR is not set")
        log = run_dir / "run.log"
        text = log.read_text() if log.exists() else sys.stdin.read()
        notes = []
        values = figures(run_dir, text, notes, band)
    except (MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"loop: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
