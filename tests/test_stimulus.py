# ----------------------------------------------------------------------------
# test_stimulus.py  steady spans and edges of PWL sources
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from slatone.measure import MeasureError
from slatone.measure.stimulus import edge_time, plateaus

NS = 1e-9


def simulator_time(corners, stop_ns=30.0, seed=11):
    """Uneven steps of 0.5 to 2 ns with every PWL corner on the axis."""
    steps = np.random.default_rng(seed).uniform(0.5, 2.0, int(stop_ns))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.union1d(time[time < stop_ns], [stop_ns, *corners])
    return time * NS


def pwl(time, points):
    """PWL source of (time in ns, value) corners, held past the last one."""
    corners, values = zip(*points)
    return np.interp(time, np.array(corners) * NS, values)


# ============================================================================
# Plateaus
# ============================================================================
# The enable rises at 5 ns, the tune pin rises at 12 ns and falls at 20 ns,
# each edge 100 ps long.

ENABLE = [(0, 0.0), (5, 0.0), (5.1, 1.2)]
TUNE   = [(0, 0.0), (12, 0.0), (12.1, 0.6), (20, 0.6), (20.1, 0.0)]
CORNERS = [corner for points in (ENABLE, TUNE) for corner, _ in points]


@pytest.fixture
def sources():
    time = simulator_time(CORNERS)
    return time, pwl(time, ENABLE), pwl(time, TUNE)


def in_ns(spans):
    return np.array(spans).reshape(-1, 2) / NS


def test_plateaus_of_two_sources(sources):
    time, enable, tune = sources
    expected = np.array([(0, 5), (5.1, 12), (12.1, 20), (20.1, 30)])
    assert in_ns(plateaus(time, [enable, tune], 1 * NS)) == pytest.approx(expected, abs=1e-9)
    assert in_ns(plateaus(time, [tune, enable], 1 * NS)) == pytest.approx(expected, abs=1e-9)


def test_plateaus_of_one_source(sources):
    time, enable, _ = sources
    expected = np.array([(0, 5), (5.1, 30)])
    assert in_ns(plateaus(time, [enable], 1 * NS)) == pytest.approx(expected, abs=1e-9)


def test_shortest_span(sources):
    time, enable, tune = sources
    spans = plateaus(time, [enable, tune], 7.5 * NS)
    assert in_ns(spans) == pytest.approx(np.array([(12.1, 20), (20.1, 30)]), abs=1e-9)


def test_tolerance(sources):
    time, enable, tune = sources
    ripple = 1e-7 * np.sin(time / NS)
    step = np.where(time > 25 * NS, 1e-4, 0.0)
    assert len(plateaus(time, [enable + ripple, tune], 1 * NS)) == 4
    spans = plateaus(time, [enable + step, tune], 1 * NS)
    assert len(spans) == 5
    assert spans[3][0] == pytest.approx(20.1 * NS)
    assert 24 * NS < spans[3][1] < 25 * NS < spans[4][0]


def test_source_that_never_rests(sources):
    time, enable, _ = sources
    assert plateaus(time, [enable, time / NS], 1 * NS) == []


@pytest.mark.parametrize("kind", ["no_source", "one_point", "short_source", "nan", "inf_time",
                                  "backwards"])
def test_plateaus_bad_record(sources, kind):
    time, enable, tune = sources
    waves = [enable, tune]
    if kind == "no_source":
        waves = []
    elif kind == "one_point":
        time, waves = time[:1], [enable[:1]]
    elif kind == "short_source":
        waves = [enable, tune[:-1]]
    elif kind == "nan":
        tune = tune.copy()
        tune[len(tune) // 2] = np.nan
        waves = [enable, tune]
    elif kind == "inf_time":
        time = time.copy()
        time[-1] = np.inf
    elif kind == "backwards":
        time = time.copy()
        time[[5, 6]] = time[[6, 5]]
    with pytest.raises(MeasureError):
        plateaus(time, waves, 1 * NS)


# ============================================================================
# Edge
# ============================================================================
# Half of a 0.3 V to 1.5 V swing is 0.9 V, reached 50 ps into the edge.

@pytest.mark.parametrize("rise_ns", [0.1, 2.0])
def test_edge_time(rise_ns):
    points = [(0, 0.3), (10, 0.3), (10 + rise_ns, 1.5)]
    time = simulator_time([10, 10 + rise_ns])
    assert edge_time(time, pwl(time, points)) == pytest.approx((10 + rise_ns / 2) * NS,
                                                               abs=1e-15)


def test_edge_on_a_sample():
    time = np.array([0, 1, 2, 3, 4]) * NS
    assert edge_time(time, [0.0, 0.0, 0.6, 1.2, 1.2]) == pytest.approx(2 * NS)


@pytest.mark.parametrize("points, message", [
    ([(0, 1.2), (10, 1.2), (10.1, 0.0)], "0 rising and 1 falling"),
    ([(0, 0.0), (10, 0.0), (10.1, 1.2), (15, 1.2), (15.1, 0.0)], "1 rising and 1 falling"),
    ([(0, 0.0), (5, 0.0), (5.1, 1.2), (10, 1.2), (10.1, 0.0), (15, 0.0), (15.1, 1.2)],
     "2 rising and 1 falling"),
    ([(0, 0.6)], "no edge"),
], ids=["falling", "pulse", "two_pulses", "flat"])
def test_not_one_rising_edge(points, message):
    time = simulator_time([corner for corner, _ in points])
    with pytest.raises(MeasureError, match=message):
        edge_time(time, pwl(time, points))


def test_edge_bad_record():
    points = [(0, 0.0), (10, 0.0), (10.1, 1.2)]
    time = simulator_time([10, 10.1])
    wave = pwl(time, points)
    wave[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        edge_time(time, wave)
    with pytest.raises(MeasureError, match="length"):
        edge_time(time, wave[:-1])
