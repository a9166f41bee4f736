# ----------------------------------------------------------------------------
# test_window.py  tone frequency and level in a 3 ns window
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.signals import tones, uneven_time

from slatone.measure import MeasureError
from slatone.measure.window import (FADE_DB, FLOOR_DBM, boxcar, demodulate, missing_reason,
                                    phase_tone, resample, strongest_bin)

START = 6e-9
STOP  = 9e-9
STEP  = 2e-12

LO_BAND = (4.0e9, 6.0e9)
HI_BAND = (6.0e9, 8.5e9)


def simulator_time(stop_ns=12.0, seed=5):
    return uneven_time(stop_ns, seed)


def uniform_grid(count=1500):
    return START + STEP * np.arange(count)


# ============================================================================
# Resampling
# ============================================================================

def test_resample_sine():
    time = simulator_time()
    grid, samples = resample(time, np.sin(2 * np.pi * 5.3e9 * time), START, STOP)
    assert grid[0] == START
    assert np.diff(grid) == pytest.approx(STEP, rel=1e-9)
    assert STOP - STEP * 1.001 < grid[-1] <= STOP
    assert np.max(np.abs(samples - np.sin(2 * np.pi * 5.3e9 * grid))) < 1e-5


def test_resample_other_step():
    time = simulator_time()
    grid, _ = resample(time, np.cos(2 * np.pi * 5.3e9 * time), START, STOP, step_ps=5.0)
    assert np.diff(grid) == pytest.approx(5e-12, rel=1e-9)


def test_resample_repeated_time_point():
    time = simulator_time()
    middle = len(time) // 2
    time = np.insert(time, middle, time[middle])
    wave = np.cos(2 * np.pi * 5.3e9 * time)
    grid, samples = resample(time, wave, START, STOP)
    assert np.max(np.abs(samples - np.cos(2 * np.pi * 5.3e9 * grid))) < 1e-5


def garble(kind):
    time = simulator_time()
    wave = np.cos(2 * np.pi * 5.3e9 * time)
    window = (START, STOP)
    if kind == "three_points":
        time, wave = time[:3], wave[:3]
    elif kind == "nan_wave":
        wave[len(wave) // 2] = np.nan
    elif kind == "inf_time":
        time = time.copy()
        time[-1] = np.inf
    elif kind == "short_wave":
        wave = wave[:-1]
    elif kind == "long_wave":
        wave = np.append(wave, 0.0)
    elif kind == "empty_window":
        window = (STOP, START)
    elif kind == "before_record":
        window = (-1e-9, 2e-9)
    elif kind == "after_record":
        window = (10e-9, 13e-9)
    return time, wave, window


@pytest.mark.parametrize("kind", ["three_points", "nan_wave", "inf_time", "short_wave",
                                  "long_wave", "empty_window", "before_record",
                                  "after_record"])
def test_resample_bad_record(kind):
    time, wave, window = garble(kind)
    with pytest.raises(MeasureError):
        resample(time, wave, *window)


# ============================================================================
# Moving average
# ============================================================================

def test_boxcar_whole_samples():
    expected = np.array([0.5] + [1.0] * 9 + [0.5]) / 10
    assert boxcar(20e-12, STEP) == pytest.approx(expected)


def test_boxcar_fractional_length():
    expected = np.array([0.75] + [1.0] * 9 + [0.75]) / 10.5
    assert boxcar(21e-12, STEP) == pytest.approx(expected)


@pytest.mark.parametrize("period", [200e-12, 193.7e-12])
def test_boxcar_nulls_its_period(period):
    grid = uniform_grid()
    kernel = boxcar(period, STEP)
    for harmonic in (1, 2):
        wave = np.cos(2 * np.pi * harmonic * grid / period + 0.4)
        assert np.max(np.abs(np.convolve(wave, kernel, mode="valid"))) < 1e-5

    # half the frequency is passed, not nulled
    wave = np.cos(np.pi * grid / period)
    assert np.max(np.abs(np.convolve(wave, kernel, mode="valid"))) > 0.5


# ============================================================================
# Coarse line
# ============================================================================
# A 3 ns window padded 32 times has bins 10.4 MHz apart.

@pytest.mark.parametrize("freq", [4.61e9, 5.0123e9, 5.87e9])
def test_strongest_bin_single_tone(freq):
    time = simulator_time()
    wave = tones(time, [(freq, 0.25, 0.3)], offset=0.6)
    line = strongest_bin(time, wave, LO_BAND, START, STOP)
    assert line.freq == pytest.approx(freq, abs=5.3e6)
    assert line.amplitude == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("lines, freq, amplitude", [
    ([(4.4e9, 0.30, 0.0), (7.6e9, 0.10, 1.0)], 4.4e9, 0.30),
    ([(4.4e9, 0.10, 0.0), (7.6e9, 0.30, 1.0)], 7.6e9, 0.30),
], ids=["lower_stronger", "upper_stronger"])
def test_strongest_bin_picks_larger_line(lines, freq, amplitude):
    time = simulator_time()
    line = strongest_bin(time, tones(time, lines), (4.0e9, 8.5e9), START, STOP)
    assert line.freq == pytest.approx(freq, abs=5.3e6)
    assert line.amplitude == pytest.approx(amplitude, rel=1e-2)


def test_strongest_bin_ignores_line_outside_band():
    time = simulator_time()
    wave = tones(time, [(5.2e9, 0.05, 0.0), (7.1e9, 0.30, 0.0)])
    line = strongest_bin(time, wave, LO_BAND, START, STOP)
    assert line.freq == pytest.approx(5.2e9, abs=5.3e6)
    assert line.amplitude == pytest.approx(0.05, rel=1e-2)


def test_strongest_bin_skirt_on_band_edge():
    time = simulator_time()
    line = strongest_bin(time, tones(time, [(6.3e9, 0.3, 0.0)]), LO_BAND, START, STOP)
    assert line.freq is None
    assert line.amplitude < 0.3


@pytest.mark.parametrize("band", [(6.0e9, 4.0e9), (0.0, 6.0e9), (4.0e9, 300e9)],
                         ids=["swapped", "from_zero", "past_nyquist"])
def test_strongest_bin_bad_band(band):
    time = simulator_time()
    with pytest.raises(MeasureError, match="band"):
        strongest_bin(time, tones(time, [(5.2e9, 0.3, 0.0)]), band, START, STOP)


def test_strongest_bin_bad_record():
    time, wave, window = garble("nan_wave")
    with pytest.raises(MeasureError):
        strongest_bin(time, wave, LO_BAND, *window)


# ============================================================================
# Demodulation
# ============================================================================

def test_baseband_of_one_tone():
    grid = uniform_grid()
    freq, amplitude, phase = 5.3e9, 0.2, 0.7
    centres, baseband = demodulate(grid, tones(grid, [(freq, amplitude, phase)], 0.6), freq)
    kernel = len(boxcar(1 / freq, STEP))
    assert len(baseband) == len(grid) - kernel + 1
    assert centres[0] == pytest.approx(START + (kernel - 1) * STEP / 2, abs=1e-15)
    assert np.max(np.abs(baseband - amplitude / 2 * np.exp(1j * phase))) < 1e-5


def test_baseband_sits_on_filter_centres():
    grid = uniform_grid()
    freq = 5.3e9
    amplitude = 0.1 + 0.05 * (grid - START) / 1e-9
    centres, baseband = demodulate(grid, amplitude * np.cos(2 * np.pi * freq * grid), freq)
    # The image of a ramped tone ripples by 0.75 mV, a centre half a filter
    # off would shift the mean by 4.7 mV.
    expected = 0.1 + 0.05 * (centres - START) / 1e-9
    assert np.mean(2 * np.abs(baseband) - expected) == pytest.approx(0.0, abs=1e-5)


def test_notch_removes_other_tone_and_products():
    grid = uniform_grid()
    low, high = 5.1037e9, 6.8791e9
    wave = tones(grid, [(low, 0.2, 0.3), (high, 0.3, 1.1),
                        (2 * low - high, 3e-3, 2.0), (2 * high - low, 2e-3, 0.7)])
    _, plain = demodulate(grid, wave, low)
    _, notched = demodulate(grid, wave, low, notch=high)
    assert np.ptp(np.abs(plain)) > 0.1

    # what remains is the other tone's image at the sum frequency
    assert np.ptp(np.abs(notched)) < 2.5e-3
    assert abs(notched.mean() - 0.1 * np.exp(0.3j)) < 1e-5


def test_notch_on_the_tone():
    grid = uniform_grid()
    with pytest.raises(MeasureError, match="notch"):
        demodulate(grid, tones(grid, [(5.3e9, 0.2, 0.0)]), 5.3e9, notch=5.3e9)


def test_window_too_short_for_filter():
    grid = uniform_grid(100)
    with pytest.raises(MeasureError, match="too short"):
        demodulate(grid, tones(grid, [(5.3e9, 0.2, 0.0)]), 5.3e9)


# ============================================================================
# Phase slope
# ============================================================================
# The coarse estimate is given 4 MHz off, about what a padded bin leaves.

@pytest.mark.parametrize("freq, offset", [(4.7311e9, 4e6), (5.2e9, -4e6), (7.55e9, 4e6)])
def test_phase_tone_single(freq, offset):
    time = simulator_time()
    wave = tones(time, [(freq, 0.25, 1.3)], offset=0.6)
    tone = phase_tone(time, wave, START, STOP, freq + offset)
    assert tone.freq == pytest.approx(freq, abs=1e3)
    assert tone.amplitude == pytest.approx(0.25, rel=1e-4)
    assert tone.fade_db == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.2, 0.3), (0.3, 0.2)], ids=["high_stronger",
                                                                    "low_stronger"])
def test_phase_tone_two_tones(low, high):
    time = simulator_time()
    f_low, f_high = 5.1037e9, 6.8791e9
    wave = tones(time, [(f_low, low, 0.3), (f_high, high, 1.1),
                        (2 * f_low - f_high, 3e-3, 2.0), (2 * f_high - f_low, 2e-3, 0.7)])
    coarse_low, coarse_high = f_low + 4e6, f_high - 4e6

    tone = phase_tone(time, wave, START, STOP, coarse_low, notch=coarse_high)
    assert tone.freq == pytest.approx(f_low, abs=0.2e6)
    assert tone.amplitude == pytest.approx(low, rel=1e-3)

    tone = phase_tone(time, wave, START, STOP, coarse_high, notch=coarse_low)
    assert tone.freq == pytest.approx(f_high, abs=0.2e6)
    assert tone.amplitude == pytest.approx(high, rel=1e-3)


@pytest.mark.parametrize("decay_ns", [5.0, -8.0], ids=["fading", "growing"])
def test_phase_tone_fade(decay_ns):
    time = simulator_time()
    freq = 5.3e9
    wave = 0.2 * np.exp(-(time - START) / (decay_ns * 1e-9)) * np.cos(2 * np.pi * freq * time)
    tone = phase_tone(time, wave, START, STOP, freq + 3e6)

    # Means of an exponential over two equal spans differ by its growth
    # between the spans' starts, here the first and the last third.
    count = len(resample(time, wave, START, STOP)[0]) - len(boxcar(1 / freq, STEP)) + 1
    apart = (count - count // 3) * STEP
    expected = 20 * np.log10(np.exp(apart / (decay_ns * 1e-9)))
    assert np.sign(tone.fade_db) == np.sign(decay_ns)
    assert tone.fade_db == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("coarse", [0.0, -5.3e9, 300e9])
def test_phase_tone_bad_coarse(coarse):
    time = simulator_time()
    with pytest.raises(MeasureError, match="coarse"):
        phase_tone(time, tones(time, [(5.3e9, 0.2, 0.0)]), START, STOP, coarse)


def test_phase_tone_silent_window():
    time = simulator_time()
    with pytest.raises(MeasureError, match="no signal"):
        phase_tone(time, np.zeros_like(time), START, STOP, 5.3e9)


def test_phase_tone_bad_record():
    time, wave, window = garble("nan_wave")
    with pytest.raises(MeasureError):
        phase_tone(time, wave, *window, 5.3e9)


# ============================================================================
# Missing tone
# ============================================================================

def test_running_tone():
    assert missing_reason(-5.0, 0.5, -4.0) is None


def test_floor():
    assert missing_reason(FLOOR_DBM + 1) is None
    assert "floor" in missing_reason(FLOOR_DBM - 1)


def test_under_other_tone_both_orders():
    assert "under the other tone" in missing_reason(-40.0, 0.0, -5.0)
    assert missing_reason(-5.0, 0.0, -40.0) is None
    assert missing_reason(-30.0, 0.0, -5.0) is None


def test_fade():
    assert "fades" in missing_reason(-5.0, FADE_DB + 1)
    assert missing_reason(-5.0, FADE_DB - 1) is None
    assert missing_reason(-5.0, -10.0) is None


@pytest.mark.parametrize("levels", [(np.nan, 0.0, None), (-5.0, np.nan, None),
                                    (-5.0, 0.0, np.inf), (-np.inf, 0.0, None)])
def test_levels_not_finite(levels):
    with pytest.raises(MeasureError, match="not finite"):
        missing_reason(*levels)


@pytest.mark.parametrize("noise", [0.0, 1e-15, 1e-12])
def test_phase_tone_flat_window(noise):
    time = simulator_time()
    wave = 0.9 + noise * np.random.default_rng(2).standard_normal(len(time))
    with pytest.raises(MeasureError):
        phase_tone(time, wave, START, STOP, 5.3e9)
