# ----------------------------------------------------------------------------
# test_gateloop.py  gate-loop gain on synthetic return matrices
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.gateloop import loop_matrices, zero_phase_gain

FREQS = np.linspace(12e9, 30e9, 721)
BASIS = np.array([[1.0, 0.4 + 0.2j], [-0.3j, 1.0]])


def locus(gain, f_zero, slope_deg_per_ghz=-12.0):
    """Eigenvalue of the given magnitude whose phase falls through zero at f_zero."""
    phase = np.radians(slope_deg_per_ghz * (FREQS - f_zero) / 1e9)
    return gain * np.exp(0.03 * (FREQS - f_zero) / 1e9 + 1j * phase)


def matrices(first, second):
    diagonal = np.zeros((len(FREQS), 2, 2), dtype=complex)
    diagonal[:, 0, 0], diagonal[:, 1, 1] = first, second
    return BASIS @ diagonal @ np.linalg.inv(BASIS)


# ============================================================================
# Crossings
# ============================================================================

@pytest.mark.parametrize("swap", [False, True])
def test_worst_crossing(swap):
    loci = [locus(0.42, 21.3e9), locus(0.21, 15.5e9)]
    if swap:
        loci.reverse()
    gain, freq = zero_phase_gain(FREQS, matrices(*loci))
    assert gain == pytest.approx(0.42, rel=1e-3)
    assert freq == pytest.approx(21.3e9, abs=5e6)


def test_crossing_at_180_degrees_is_ignored():
    # The first locus passes through -1 times its gain, not through zero phase.
    gain, freq = zero_phase_gain(FREQS, matrices(-locus(0.9, 20e9), locus(0.3, 25e9)))
    assert gain == pytest.approx(0.3, rel=1e-3)
    assert freq == pytest.approx(25e9, abs=5e6)


def test_no_crossing_fails():
    flat = 0.5 * np.exp(1j * np.radians(40.0)) * np.ones(len(FREQS))
    with pytest.raises(MeasureError, match="no loop phase"):
        zero_phase_gain(FREQS, matrices(flat, -flat))


def test_crossing_outside_the_band_fails():
    with pytest.raises(MeasureError, match="no loop phase"):
        zero_phase_gain(FREQS, matrices(locus(0.4, 31e9), locus(0.4, 40e9)),
                        band=(12e9, 30e9))


def test_nan_fails():
    bad = matrices(locus(0.4, 21e9), locus(0.2, 15e9))
    bad[100, 0, 0] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        zero_phase_gain(FREQS, bad)


# ============================================================================
# Return matrices
# ============================================================================

def test_matrices_from_runs():
    truth = matrices(locus(0.4, 21e9), locus(0.2, 15e9))
    drive = 0.5 + 0.1j
    runs = {driven: {"drvlo": np.full(len(FREQS), drive if driven == "lo" else 0),
                     "drvhi": np.full(len(FREQS), drive if driven == "hi" else 0),
                     "glo": truth[:, 0, column] * drive,
                     "ghi": truth[:, 1, column] * drive}
            for column, driven in enumerate(("lo", "hi"))}
    assert np.allclose(loop_matrices(runs), truth)


def test_missing_run_fails():
    with pytest.raises(MeasureError, match="each core"):
        loop_matrices({"lo": {}})


def test_zero_drive_fails():
    zeros = np.zeros(len(FREQS), dtype=complex)
    runs = {driven: {"drvlo": zeros, "drvhi": zeros, "glo": zeros, "ghi": zeros}
            for driven in ("lo", "hi")}
    with pytest.raises(MeasureError, match="drive"):
        loop_matrices(runs)


def test_crossing_on_a_grid_point():
    gain, freq = zero_phase_gain(FREQS, matrices(locus(0.37, FREQS[300]), locus(0.1, 40e9)))
    assert gain == pytest.approx(0.37, rel=1e-6)
    assert freq == pytest.approx(FREQS[300], abs=1e3)
