# ----------------------------------------------------------------------------
# test_spur.py  spur search on synthetic two-tone records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.signals import tones, uneven_time

from slatone.measure import MeasureError
from slatone.measure.spur import strongest_spur

F_LO = 5.2155e9
F_HI = 6.981e9
GATE_SPUR = 3 * F_LO + F_HI

POWER_DB = 0.05
FREQ_HZ  = 0.1e6


def dbm(amplitude, resistance=50.0):
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


def record(lines, stop_ns=45.0, seed=11):
    time = uneven_time(stop_ns, seed)
    return time, tones(time, lines, offset=0.6)


# ============================================================================
# Known spur
# ============================================================================

@pytest.mark.parametrize("order", [(F_LO, F_HI), (F_HI, F_LO)], ids=["lo_hi", "hi_lo"])
def test_spur_found_at_its_level(order):
    time, wave = record([(F_LO, 0.20, 0.3), (F_HI, 0.05, 1.1),
                         (GATE_SPUR, 4e-3, 0.5), (2 * F_LO - F_HI, 1e-3, 2.0)])
    freq, power = strongest_spur(time, wave, order)
    assert freq == pytest.approx(GATE_SPUR, abs=FREQ_HZ)
    assert power == pytest.approx(dbm(4e-3), abs=POWER_DB)


@pytest.mark.parametrize("order", [(F_LO, F_HI), (F_HI, F_LO)], ids=["lo_hi", "hi_lo"])
def test_harmonics_are_excluded(order):
    # Harmonics 30 times the spur stand beside it, and a product half its size.
    time, wave = record([(F_LO, 0.20, 0.3), (F_HI, 0.15, 1.1),
                         (2 * F_LO, 0.06, 0.2), (3 * F_HI, 0.06, 0.9), (4 * F_LO, 0.06, 1.4),
                         (F_HI - F_LO, 2e-3, 0.4), (F_LO + F_HI, 1e-3, 0.8)])
    freq, power = strongest_spur(time, wave, order)
    assert freq == pytest.approx(F_HI - F_LO, abs=FREQ_HZ)
    assert power == pytest.approx(dbm(2e-3), abs=POWER_DB)


def test_line_outside_the_band_is_ignored():
    time, wave = record([(F_LO, 0.20, 0.3), (F_HI, 0.15, 1.1),
                         (0.5e9, 0.05, 0.0), (32.0e9, 0.05, 0.0), (12.1e9, 1e-3, 0.7)])
    freq, power = strongest_spur(time, wave, (F_LO, F_HI))
    assert freq == pytest.approx(12.1e9, abs=FREQ_HZ)
    assert power == pytest.approx(dbm(1e-3), abs=POWER_DB)


# ============================================================================
# Failures
# ============================================================================

def test_short_record():
    time, wave = record([(F_LO, 0.2, 0.0)], stop_ns=15.0)
    with pytest.raises(MeasureError, match="shorter"):
        strongest_spur(time, wave, (F_LO, F_HI))


@pytest.mark.parametrize("bad", [(), (F_LO, 0.0), (F_LO, float("nan"))])
def test_bad_tones(bad):
    time, wave = record([(F_LO, 0.2, 0.0)])
    with pytest.raises(MeasureError, match="positive"):
        strongest_spur(time, wave, bad)


def test_band_past_the_resampled_spectrum():
    time, wave = record([(F_LO, 0.2, 0.0)])
    with pytest.raises(MeasureError, match="not usable"):
        strongest_spur(time, wave, (F_LO, F_HI), band=(1e9, 150e9))
