# ----------------------------------------------------------------------------
# test_post_startup.py  startup post script on synthetic enable sequences
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from tests import signals
from tests.signals import assert_fails, parse

from slatone.measure import MeasureError
from slatone.measure.stress import CORE_PAIRS, vectors_of
from slatone.post.startup import PAIRS, figures, measure_record, record_name

ROOT = Path(__file__).resolve().parents[1]

F_LO      = 5.11e9
F_HI      = 7.05e9
VDD       = 1.2
STOP_NS   = {"lo_then_hi": 47.0, "hi_then_lo": 47.0, "both": 24.0}
TONES_NS  = 44.0
FIRST_NS  = 1.0
ADDED_NS  = 24.0
EDGE_NS   = 0.1
LEAK      = 0.05
NOISE_V   = 20e-6
TIMER_NS  = 0.02
STRESS_V  = 1.234

CONCURRENT = ("both_lo", "both_hi", "hi_added_lo", "hi_added_hi", "lo_added_lo", "lo_added_hi")


# ============================================================================
# Tone shapes
# ============================================================================
# A starting tone rises as 1 - exp(-t / rise) from delay after its edge. A
# running tone drops to low times its final amplitude at delay after the
# other band's edge and recovers with its rise.

@dataclass
class Start:
    delay_ns:  float
    rise_ns:   float = 2.0
    amplitude: float = 0.09

    def t90_ns(self):
        return self.delay_ns + self.rise_ns * np.log(10)


@dataclass
class Dip:
    delay_ns:  float
    rise_ns:   float = 1.2
    low:       float = 0.4
    amplitude: float = 0.085

    def t90_ns(self):
        return self.delay_ns + self.rise_ns * np.log((1 - self.low) / 0.1)


def envelope(time, edge, start, added=None, dip=None):
    begin = edge + start.delay_ns * 1e-9
    grow = start.amplitude * np.where(time > begin,
                                      1 - np.exp(-(time - begin) / (start.rise_ns * 1e-9)), 0.0)
    if dip is None:
        return grow
    at = added + dip.delay_ns * 1e-9
    recover = dip.amplitude * (1 - (1 - dip.low) * np.exp(-(time - at) / (dip.rise_ns * 1e-9)))
    return np.where(time < at, grow, recover)


# ============================================================================
# Synthetic records
# ============================================================================
# Every case has its own delay, and the n output lags or leads the p output
# by a case's own skew, so that a swapped edge, band or side moves a figure
# by far more than the timer's tolerance.

DELAYS_NS = {
    "mid":   {"lo_alone": 3.0, "hi_added_lo": 0.6, "hi_added_hi": 4.4, "hi_alone": 2.6,
              "lo_added_hi": 1.1, "lo_added_lo": 5.2, "both_lo": 6.0, "both_hi": 3.7},
    "hard": {"lo_alone": 3.8, "hi_added_lo": 0.9, "hi_added_hi": 5.0, "hi_alone": 2.2,
              "lo_added_hi": 0.7, "lo_added_lo": 4.6, "both_lo": 5.5, "both_hi": 6.8},
}
SKEWS_NS = {"lo_alone": 0.4, "hi_added_lo": -0.3, "hi_added_hi": -0.5, "hi_alone": 0.3,
            "lo_added_hi": 0.5, "lo_added_lo": -0.4, "both_lo": 0.3, "both_hi": -0.3}

RISES_NS = {"lo": 1.4, "hi": 1.2}


def default_shapes(pair):
    """Shape of every tone of a pair, by case and side."""
    shapes = {}
    for case, delay in DELAYS_NS[pair].items():
        band = case[:2] if case.endswith("alone") else case[-2:]
        running = case in ("hi_added_lo", "lo_added_hi")
        for side, offset in (("p", 0.0), ("n", SKEWS_NS[case])):
            shape = (Dip(delay + offset) if running
                     else Start(delay + offset, rise_ns=RISES_NS[band]))
            shapes[case, side] = shape
    return shapes


def expected_ns(shapes, case):
    return max(shapes[case, side].t90_ns() for side in ("p", "n"))


def simulator_time(seed, stop_ns):
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, int(stop_ns / 3.9e-3))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop_ns * 1e-9], stop_ns * 1e-9)


def enable(time, edge_ns):
    return np.interp(time, [0, edge_ns * 1e-9, (edge_ns + EDGE_NS) * 1e-9, 1],
                     [0, 0, VDD, VDD])


def record(sequence, shapes, seed=1, stress=0.0, stop_ns=None):
    """Time axis and vectors of one sequence, edges from FIRST_NS and ADDED_NS."""
    time = simulator_time(seed, stop_ns or STOP_NS[sequence])

    # tones timed from each edge's half swing
    first, added = ((edge + EDGE_NS / 2) * 1e-9 for edge in (FIRST_NS, ADDED_NS))
    if sequence == "lo_then_hi":
        edges = {"lo": FIRST_NS, "hi": ADDED_NS}
        tones = {side: {"lo": envelope(time, first, shapes["lo_alone", side],
                                       added, shapes["hi_added_lo", side]),
                        "hi": envelope(time, added, shapes["hi_added_hi", side])}
                 for side in ("p", "n")}
    elif sequence == "hi_then_lo":
        edges = {"lo": ADDED_NS, "hi": FIRST_NS}
        tones = {side: {"hi": envelope(time, first, shapes["hi_alone", side],
                                       added, shapes["lo_added_hi", side]),
                        "lo": envelope(time, added, shapes["lo_added_lo", side])}
                 for side in ("p", "n")}
    else:
        edges = {"lo": FIRST_NS, "hi": FIRST_NS}
        tones = {side: {band: envelope(time, first, shapes[f"both_{band}", side])
                        for band in ("lo", "hi")}
                 for side in ("p", "n")}

    # own tone, a leak of the other one and a noise floor at every output
    rng = np.random.default_rng(seed + 100)
    freqs = {"lo": F_LO, "hi": F_HI}
    vectors = {}
    for band, other in (("lo", "hi"), ("hi", "lo")):
        for phase, side in enumerate(("p", "n")):
            vectors[f"v(load_{band}_{side})"] = (
                tones[side][band] * np.cos(2 * np.pi * freqs[band] * time + np.pi * phase)
                + LEAK * tones[side][other] * np.cos(2 * np.pi * freqs[other] * time + 0.3)
                + rng.normal(0, NOISE_V, len(time)))
    for band, edge_ns in edges.items():
        vectors[f"v(en_{band}_s)"] = enable(time, edge_ns)

    # nominal codes at mid-tune
    for band in ("lo", "hi"):
        vectors[f"v(cb_{band}0_s)"] = np.zeros_like(time)
        vectors[f"v(cb_{band}1_s)"] = np.full(len(time), VDD)
        vectors[f"v(vtune_{band}_s)"] = np.full(len(time), 0.6)

    # a quiet core, with one gate-drain peak where asked
    for name in vectors_of(CORE_PAIRS):
        vectors[name] = np.zeros_like(time)
    vectors["v(xdut.glo_p)"] = stress * np.sin(2 * np.pi * F_LO * time) ** 2
    return time, vectors


def write_raw(path, time, vectors):
    """Binary raw file as ngspice writes it."""
    names = ["time", *vectors]
    header = ["Title: synthetic startup record", "Date: Thu Jan  1 00:00:00  1970",
              "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_bench(folder, shapes=None, stress=None):
    """The six records of the bench, by pair and sequence."""
    shapes = shapes or {pair: default_shapes(pair) for pair in PAIRS}
    stress = stress or {("hard", "both"): STRESS_V, ("mid", "lo_then_hi"): 0.9 * STRESS_V}
    for seed, pair in enumerate(PAIRS):
        for sequence in ("lo_then_hi", "hi_then_lo", "both"):
            # the record from off at the hardest corner also holds the tones
            stop_ns = TONES_NS if (pair, sequence) == ("hard", "both") else None
            time, vectors = record(sequence, shapes[pair], seed=seed + 1,
                                   stress=stress.get((pair, sequence), 0.0), stop_ns=stop_ns)
            write_raw(folder / record_name(pair, sequence), time, vectors)
    return shapes


# ============================================================================
# Timing
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    shapes = write_bench(folder)
    values, _ = figures(folder)
    return shapes, values


@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("case", list(DELAYS_NS["mid"]))
def test_case_delay(bench, pair, case):
    shapes, values = bench
    assert values[f"t90_{pair}_{case}_ns"] == pytest.approx(expected_ns(shapes[pair], case),
                                                            abs=TIMER_NS)


def test_headline_figures(bench):
    shapes, values = bench
    def worst(cases):
        return max(expected_ns(shapes[pair], case) for pair in PAIRS for case in cases)

    assert values["t90_lo_ns"] == pytest.approx(worst(["lo_alone"]), abs=TIMER_NS)
    assert values["t90_hi_ns"] == pytest.approx(worst(["hi_alone"]), abs=TIMER_NS)
    assert values["t90_con_ns"] == pytest.approx(worst(CONCURRENT), abs=TIMER_NS)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)


def test_tones_at_the_hardest_corner(bench):
    # both tones short of the corner (5.3 with 6.6 GHz), 5.11 and 7.05 GHz
    _, values = bench
    assert values["hard_lo_margin_mhz"] == pytest.approx(-190.0, abs=0.5)
    assert values["hard_hi_margin_mhz"] == pytest.approx(-450.0, abs=0.5)
    assert values["corner_margin_mhz"] == pytest.approx(-450.0, abs=0.5)
    assert values["hard_weaker_tone_dbm"] == pytest.approx(10 * np.log10(0.09**2 / 0.1), abs=0.1)
    assert "mid_weaker_tone_dbm" not in values


def test_running_tone_without_dip():
    shapes = default_shapes("mid")
    for side in ("p", "n"):
        shapes["hi_added_lo", side] = Dip(0.5, low=0.95)
    timings = measure_record(*record("lo_then_hi", shapes), "lo_then_hi")
    assert timings["hi_added_lo"].ns == 0.0
    assert timings["hi_added_lo"].reason is None


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("slower", ["p", "n"])
def test_worse_output(slower):
    shapes = default_shapes("mid")
    shapes["lo_alone", "p"] = Start(2.0)
    shapes["lo_alone", "n"] = Start(2.0)
    shapes["lo_alone", slower] = Start(3.5)
    timings = measure_record(*record("lo_then_hi", shapes), "lo_then_hi")
    assert timings["lo_alone"].ns == pytest.approx(Start(3.5).t90_ns(), abs=TIMER_NS)


def slowed(case, pair, extra_ns):
    shapes = {name: default_shapes(name) for name in PAIRS}
    for side in ("p", "n"):
        shapes[pair][case, side] = replace(shapes[pair][case, side],
                                           delay_ns=shapes[pair][case, side].delay_ns + extra_ns)
    return shapes


@pytest.mark.parametrize("figure, case", [("t90_lo_ns", "lo_alone"),
                                          ("t90_hi_ns", "hi_alone")])
@pytest.mark.parametrize("pair", PAIRS)
def test_worse_pair(tmp_path, figure, case, pair):
    shapes = write_bench(tmp_path, slowed(case, pair, 5.0))
    values, _ = figures(tmp_path)
    assert values[figure] == pytest.approx(expected_ns(shapes[pair], case), abs=TIMER_NS)


# A slowed tone rises in 1 ns, so that it settles well inside the short
# records, and a dip is delayed further because it recovers sooner.
@pytest.mark.parametrize("case, pair", [(case, PAIRS[index % 2])
                                        for index, case in enumerate(CONCURRENT)])
def test_worst_concurrent(tmp_path, case, pair):
    extra_ns = 8.0 if case in ("hi_added_lo", "lo_added_hi") else 4.0
    shapes = slowed(case, pair, extra_ns)
    for side in ("p", "n"):
        shapes[pair][case, side] = replace(shapes[pair][case, side], rise_ns=1.0)
    shapes = write_bench(tmp_path, shapes)
    values, _ = figures(tmp_path)
    assert values["t90_con_ns"] == pytest.approx(expected_ns(shapes[pair], case),
                                                 abs=TIMER_NS)


@pytest.mark.parametrize("where", [("mid", "hi_then_lo"), ("hard", "lo_then_hi")])
def test_worst_stress(tmp_path, where):
    write_bench(tmp_path, stress={where: STRESS_V, ("mid", "both"): 0.8 * STRESS_V})
    values, _ = figures(tmp_path)
    assert values["vgd_peak_v"] == pytest.approx(STRESS_V, rel=1e-3)


# ============================================================================
# Tones that never settle
# ============================================================================
# Each is timed as the whole record after its edge, which no limit passes.

@pytest.mark.parametrize("sequence, case, shape, left_ns", [
    ("lo_then_hi", "hi_added_hi", Start(0.0, amplitude=0.0), STOP_NS["lo_then_hi"] - ADDED_NS),
    ("hi_then_lo", "lo_added_hi", Dip(1.0, low=0.0, amplitude=0.0),
     STOP_NS["hi_then_lo"] - ADDED_NS),
    ("both", "both_lo", Start(0.0, amplitude=0.0), STOP_NS["both"] - FIRST_NS),
    ("hi_then_lo", "lo_added_lo", Start(18.0, rise_ns=5.0), STOP_NS["hi_then_lo"] - ADDED_NS),
], ids=["never_starts", "stops", "never_starts_from_off", "still_rising"])
def test_tone_not_settled(sequence, case, shape, left_ns):
    shapes = default_shapes("mid")
    for side in ("p", "n"):
        shapes[case, side] = shape
    timings = measure_record(*record(sequence, shapes), sequence)
    assert timings[case].ns == pytest.approx(left_ns - EDGE_NS / 2, abs=0.01)
    assert timings[case].reason


def test_missing_tone_sets_the_figure(tmp_path):
    shapes = {pair: default_shapes(pair) for pair in PAIRS}
    for side in ("p", "n"):
        shapes["mid"]["hi_added_hi", side] = Start(0.0, amplitude=0.0)
    write_bench(tmp_path, shapes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    left = STOP_NS["lo_then_hi"] - ADDED_NS - EDGE_NS / 2
    assert values["t90_mid_hi_added_hi_ns"] == pytest.approx(left, abs=0.01)
    assert values["t90_con_ns"] == pytest.approx(left, abs=0.01)
    assert "hi_added_hi" in result.stderr


# ============================================================================
# Failures
# ============================================================================

def run_post(folder):
    return signals.run_post("startup", folder)


def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_missing_raw_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / record_name("hard", "hi_then_lo")).unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_truncated_raw_file(tmp_path):
    write_bench(tmp_path)
    raw = tmp_path / record_name("mid", "both")
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "startup_mid_both.raw")


def test_short_record_for_the_tones(tmp_path):
    write_bench(tmp_path)
    time, vectors = record("both", default_shapes("hard"), seed=2, stop_ns=30.0)
    write_raw(tmp_path / record_name("hard", "both"), time, vectors)
    with pytest.raises(MeasureError, match="needs 40 ns for the tones"):
        figures(tmp_path)


def test_short_record():
    time, vectors = record("both", default_shapes("mid"))
    keep = time <= 20e-9
    with pytest.raises(MeasureError, match="needs 24"):
        measure_record(time[keep], {name: wave[keep] for name, wave in vectors.items()}, "both")


@pytest.mark.parametrize("sequence", ["lo_then_hi", "hi_then_lo", "both"])
def test_edges_out_of_order(sequence):
    other = {"lo_then_hi": "hi_then_lo", "hi_then_lo": "lo_then_hi", "both": "lo_then_hi"}
    shapes = default_shapes("mid")
    with pytest.raises(MeasureError, match="expected"):
        measure_record(*record(other[sequence], shapes), sequence)
