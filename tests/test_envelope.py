# ----------------------------------------------------------------------------
# test_envelope.py  start-up timer on switched synthetic tones
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.envelope import startup_time, tone_envelope

LO_SEARCH = (4.0e9, 6.0e9)
HI_SEARCH = (6.0e9, 8.5e9)
TIMER_S   = 20e-12


def simulator_time(stop_ns=50.0, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2.0e-12, int(stop_ns / 1.2e-3))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop_ns * 1e-9]


def switched_tone(time, freq, amplitude, start, rise):
    """Tone that rises as 1 - exp(-(t - start) / rise) from start."""
    grow = np.where(time > start, 1 - np.exp(-(time - start) / rise), 0.0)
    return amplitude * grow * np.cos(2 * np.pi * freq * time + 0.5)


def rise_time(delay, rise, level=0.9):
    return delay + rise * np.log(1 / (1 - level))


# ============================================================================
# Two tones enabled apart
# ============================================================================
# The low tone starts 1 ns after its edge at 4 ns, the high tone 0.5 ns
# after its edge at 18 ns, each with its own rise and amplitude.

LO_EDGE, LO_START, LO_RISE, LO_AMPLITUDE = 4e-9, 5e-9, 1.5e-9, 0.30
HI_EDGE, HI_START, HI_RISE, HI_AMPLITUDE = 18e-9, 18.5e-9, 2.5e-9, 0.12


@pytest.fixture(scope="module")
def record():
    time = simulator_time()
    wave = (switched_tone(time, 5.07e9, LO_AMPLITUDE, LO_START, LO_RISE)
            + switched_tone(time, 6.83e9, HI_AMPLITUDE, HI_START, HI_RISE))
    return time, wave


def test_low_tone_delay(record):
    grid, envelope = tone_envelope(*record, LO_SEARCH)
    delay = startup_time(grid, envelope, LO_EDGE)
    assert delay == pytest.approx(rise_time(LO_START - LO_EDGE, LO_RISE), abs=TIMER_S)


def test_high_tone_delay(record):
    grid, envelope = tone_envelope(*record, HI_SEARCH)
    delay = startup_time(grid, envelope, HI_EDGE)
    assert delay == pytest.approx(rise_time(HI_START - HI_EDGE, HI_RISE), abs=TIMER_S)


@pytest.mark.parametrize("band, amplitude", [(LO_SEARCH, LO_AMPLITUDE),
                                             (HI_SEARCH, HI_AMPLITUDE)])
def test_envelope_scale(record, band, amplitude):
    grid, envelope = tone_envelope(*record, band)
    assert envelope[grid > 45e-9].mean() == pytest.approx(amplitude, rel=0.005)


def test_other_tone_rejected(record):
    grid, envelope = tone_envelope(*record, HI_SEARCH)
    running = (grid > 10e-9) & (grid < 16e-9)
    assert envelope[running].max() < 1e-3 * LO_AMPLITUDE


def test_lower_level_is_earlier(record):
    grid, envelope = tone_envelope(*record, LO_SEARCH)
    delay = startup_time(grid, envelope, LO_EDGE, level=0.5)
    assert delay == pytest.approx(rise_time(LO_START - LO_EDGE, LO_RISE, 0.5), abs=TIMER_S)


# ============================================================================
# Failures
# ============================================================================

def test_edge_of_the_other_band(record):
    grid, envelope = tone_envelope(*record, LO_SEARCH)
    with pytest.raises(MeasureError, match="running already"):
        startup_time(grid, envelope, HI_EDGE)


def test_tone_still_rising():
    time = simulator_time()
    wave = switched_tone(time, 5.07e9, 0.3, 35e-9, 5e-9)
    grid, envelope = tone_envelope(time, wave, LO_SEARCH)
    with pytest.raises(MeasureError, match="still moves"):
        startup_time(grid, envelope, 34e-9)


def test_edge_outside_record(record):
    grid, envelope = tone_envelope(*record, LO_SEARCH)
    with pytest.raises(MeasureError, match="no settled record"):
        startup_time(grid, envelope, grid[-1] - 1e-9)
    with pytest.raises(MeasureError, match="no settled record"):
        startup_time(grid, envelope, grid[0] - 1e-9)
