# ----------------------------------------------------------------------------
# test_spectrum.py  line powers and intermodulation on synthetic tones
# ----------------------------------------------------------------------------
# Tones off the bin grid are held to 0.05 dB and 0.1 MHz.

import numpy as np
import pytest

from tests.signals import tones, uneven_time

from slatone.measure import MeasureError
from slatone.measure.spectrum import power_at, strongest_line, two_tone

POWER_DB = 0.05
FREQ_HZ  = 0.1e6


def dbm(amplitude, resistance=50.0):
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


def simulator_time(stop_ns=45.0, seed=7):
    return uneven_time(stop_ns, seed)


# ============================================================================
# Single lines
# ============================================================================

def test_dbm_scale():
    assert dbm(0.1) == pytest.approx(-10.0)


@pytest.mark.parametrize("bin_fraction", [0.0, 0.25, 0.5, 0.75])
def test_tone_off_the_bin_grid(bin_fraction):
    time = simulator_time()
    freq = 5.0e9 + bin_fraction * 50e6
    wave = tones(time, [(freq, 0.2, 0.4)], offset=0.3)
    found, power = strongest_line(time, wave, (4.0e9, 6.0e9))
    assert found == pytest.approx(freq, abs=FREQ_HZ)
    assert power == pytest.approx(dbm(0.2), abs=POWER_DB)


def test_resistance_and_window():
    time = simulator_time()
    wave = tones(time, [(7.03e9, 0.1, 0.0)])
    _, power = strongest_line(time, wave, (6.0e9, 8.5e9), window_ns=10, resistance=25)
    assert power == pytest.approx(-10.0 + 10 * np.log10(2), abs=POWER_DB)


def test_only_last_window_counts():
    time = simulator_time()
    amplitude = np.where(time < 20e-9, 0.4, 0.1)
    wave = amplitude * np.cos(2 * np.pi * 5.2e9 * time)
    _, power = strongest_line(time, wave, (4.0e9, 6.0e9))
    assert power == pytest.approx(dbm(0.1), abs=POWER_DB)


def test_power_at_known_frequency():
    time = simulator_time()
    wave = tones(time, [(5.1e9, 0.3, 0.0), (3.3e9, 0.002, 1.0)])
    assert power_at(time, wave, 3.3e9) == pytest.approx(dbm(0.002), abs=POWER_DB)


# ============================================================================
# Two tones
# ============================================================================

@pytest.mark.parametrize("lo, hi, imd_21, imd_12", [
    (0.30, 0.20, 3e-3, 1e-3),
    (0.20, 0.30, 1e-3, 3e-3),
], ids=["lo_stronger", "hi_stronger"])
def test_two_tone(lo, hi, imd_21, imd_12):
    time = simulator_time()
    f1, f2 = 5.0137e9, 6.9281e9
    wave = tones(time, [(f1, lo, 0.3), (f2, hi, 1.1),
                        (2 * f1 - f2, imd_21, 2.0), (2 * f2 - f1, imd_12, 0.7)])
    result = two_tone(time, wave)

    assert result.f1 == pytest.approx(f1, abs=FREQ_HZ)
    assert result.f2 == pytest.approx(f2, abs=FREQ_HZ)
    assert result.p1_dbm == pytest.approx(dbm(lo), abs=POWER_DB)
    assert result.p2_dbm == pytest.approx(dbm(hi), abs=POWER_DB)
    assert result.imd_21_dbm == pytest.approx(dbm(imd_21), abs=POWER_DB)
    assert result.imd_12_dbm == pytest.approx(dbm(imd_12), abs=POWER_DB)


# ============================================================================
# Failures
# ============================================================================

def test_short_record():
    time = simulator_time(stop_ns=15.0)
    wave = tones(time, [(5.1e9, 0.3, 0.0)])
    with pytest.raises(MeasureError, match="shorter"):
        strongest_line(time, wave, (4.0e9, 6.0e9))


def test_skirt_of_line_outside_band():
    time = simulator_time()
    wave = tones(time, [(6.05e9, 0.3, 0.0)])
    with pytest.raises(MeasureError, match="no line"):
        strongest_line(time, wave, (4.0e9, 6.0e9))


def test_silent_output():
    time = simulator_time()
    with pytest.raises(MeasureError):
        strongest_line(time, np.zeros_like(time), (4.0e9, 6.0e9))
