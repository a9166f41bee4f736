# ----------------------------------------------------------------------------
# rawfile.py  checked reader for ngspice transient raw files
# ----------------------------------------------------------------------------

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from slatone.measure import MeasureError


class RawFileError(MeasureError):
    """The raw file is missing, cut short or holds unusable data."""


def single_plot(path, kind, label):
    """The one plot of a raw file whose name starts with kind."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    # spicelib logs its own findings, the errors below say enough
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    # A file cut inside its header reads as holding no plot at all.
    plots = [plot for plot in raw.plots if plot.get_plot_name().lower().startswith(kind)]
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one {label} plot, found {len(plots)}")
    return path, plots[0]


def read_transient(path, names):
    """Return the time axis and a dict of the named vectors of a transient."""
    path, plot = single_plot(path, "transient", "transient")

    # An ascii file cut inside its last value still parses, as a wrong number.
    if plot.raw_type == "values:" and not path.read_bytes().endswith(b"\n"):
        raise RawFileError(f"{path}: ascii raw file is cut short")

    points = int(plot.get_raw_property("No. Points"))
    time = np.asarray(plot.get_axis(), dtype=float)
    if len(time) != points:
        raise RawFileError(f"{path}: {len(time)} points read, header says {points}")

    available = plot.get_trace_names()
    vectors = {}
    for name in names:
        if name not in available:
            raise RawFileError(f"{path}: no vector {name} (has {', '.join(available)})")
        wave = plot.get_wave(name)
        if np.iscomplexobj(wave):
            raise RawFileError(f"{path}: vector {name} is complex")
        vectors[name] = np.asarray(wave, dtype=float)

    # checks on the data
    for name, wave in {"time": time, **vectors}.items():
        if len(wave) != points:
            raise RawFileError(f"{path}: vector {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: vector {name} holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time axis runs backwards")

    return time, vectors


def read_ac(path, names):
    """Return the frequency axis and a dict of the named complex vectors of an AC run."""
    path, plot = single_plot(path, "ac", "AC")

    points = int(plot.get_raw_property("No. Points"))
    freqs = np.abs(np.asarray(plot.get_axis()))
    if len(freqs) != points:
        raise RawFileError(f"{path}: {len(freqs)} points read, header says {points}")

    available = plot.get_trace_names()
    vectors = {}
    for name in names:
        if name not in available:
            raise RawFileError(f"{path}: no vector {name} (has {', '.join(available)})")
        vectors[name] = np.asarray(plot.get_wave(name), dtype=complex)

    for name, wave in {"frequency": freqs, **vectors}.items():
        if len(wave) != points:
            raise RawFileError(f"{path}: vector {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: vector {name} holds NaN or inf")
    if np.any(np.diff(freqs) <= 0):
        raise RawFileError(f"{path}: frequency axis does not rise")

    return freqs, vectors
