# ----------------------------------------------------------------------------
# gateloop.py  loop gain of the gate-loop mode, both gates opened
# ----------------------------------------------------------------------------

import numpy as np

from slatone.measure import MeasureError

GATE_BAND = (12e9, 30e9)


def loop_matrices(runs):
    """2 x 2 return matrices from two AC runs, one a driven core.

    runs maps the driven core ("lo", "hi") to a dict of differential phasors
    {"glo": ..., "ghi": ..., "drvlo": ..., "drvhi": ...}. Entry [i, j] is the
    winding voltage at core i over the drive at core j.
    """
    cores = ("lo", "hi")
    if set(runs) != set(cores):
        raise MeasureError(f"need a run driving each core, have {sorted(runs)}")
    length = len(runs["lo"]["glo"])
    matrices = np.zeros((length, 2, 2), dtype=complex)
    for column, driven in enumerate(cores):
        phasors = runs[driven]
        drive = np.asarray(phasors[f"drv{driven}"], dtype=complex)
        if len(drive) != length or not np.all(np.abs(drive) > 0):
            raise MeasureError(f"the {driven} core's drive is missing or zero")
        for row, core in enumerate(cores):
            winding = np.asarray(phasors[f"g{core}"], dtype=complex)
            if len(winding) != length:
                raise MeasureError(f"g{core} of the {driven} run has {len(winding)} points, "
                                   f"expected {length}")
            matrices[:, row, column] = winding / drive
    return matrices


def tracked_eigenvalues(matrices):
    """Eigenvalues of each matrix, each column following one locus."""
    loci = np.zeros(matrices.shape[:2], dtype=complex)
    for index, matrix in enumerate(matrices):
        values = np.linalg.eigvals(matrix)
        if index > 0:
            previous = loci[index - 1]
            straight = np.abs(values - previous).sum()
            swapped = np.abs(values[::-1] - previous).sum()
            if swapped < straight:
                values = values[::-1]
        loci[index] = values
    return loci


def zero_phase_gain(freqs, matrices, band=GATE_BAND):
    """Largest |eigenvalue| where a locus crosses zero phase inside band.

    Returns (gain, frequency). A crossing is a sign change of the imaginary
    part with a positive real part, interpolated linearly in frequency. A
    point exactly on the real axis counts as under it, so it is found once.
    """
    freqs = np.asarray(freqs, dtype=float)
    if len(freqs) < 3 or len(freqs) != len(matrices):
        raise MeasureError(f"{len(freqs)} frequencies for {len(matrices)} matrices")
    if not np.all(np.isfinite(matrices)):
        raise MeasureError("loop matrices hold NaN or inf")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    freqs, matrices = freqs[inside], matrices[inside]
    if len(freqs) < 3:
        raise MeasureError(f"fewer than 3 points inside {band[0] / 1e9:.3g} to "
                           f"{band[1] / 1e9:.3g} GHz")

    crossings = []
    for locus in tracked_eigenvalues(matrices).T:
        above = locus.imag > 0
        for index in np.flatnonzero(above[:-1] != above[1:]):
            first, second = locus[index], locus[index + 1]
            share = first.imag / (first.imag - second.imag) if first.imag != second.imag else 0.0
            value = first + share * (second - first)
            if value.real > 0:
                freq = freqs[index] + share * (freqs[index + 1] - freqs[index])
                crossings.append((abs(value), freq))
    if not crossings:
        raise MeasureError(f"no loop phase crosses zero in {band[0] / 1e9:.3g} to "
                           f"{band[1] / 1e9:.3g} GHz")
    return max(crossings)


def peak_gain(freqs, matrices, band=GATE_BAND):
    """Largest |eigenvalue| inside band, its frequency and phase in degrees."""
    freqs = np.asarray(freqs, dtype=float)
    if len(freqs) != len(matrices) or not np.all(np.isfinite(matrices)):
        raise MeasureError("loop matrices do not match the frequencies or hold NaN")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if not np.any(inside):
        raise MeasureError("no point inside the gate-loop band")
    loci = tracked_eigenvalues(matrices[inside])
    index, column = np.unravel_index(np.argmax(np.abs(loci)), loci.shape)
    value = loci[index, column]
    return abs(value), freqs[inside][index], np.degrees(np.angle(value))
