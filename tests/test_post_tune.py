# ----------------------------------------------------------------------------
# test_post_tune.py  tune bench figures on synthetic segment records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tests.signals import parse
from spicelib.raw.raw_write import RawWrite, Trace

from slatone.measure import MeasureError
from slatone.measure.rawfile import RawFileError, read_transient
from slatone.measure.stress import CORE_PAIRS, vectors_of
from slatone.post import tune
from slatone.post.tune import segments, tones

NS  = 1e-9
GHZ = 1e9
VDD = 1.2

FREQ_GHZ = 2e-4
POWER_DB = 0.05
MHZ      = 0.3


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


# ============================================================================
# Runs
# ============================================================================
# A run is a list of segments, each (end in ns, state). Every segment ends
# with the 3 ns window that is measured. As in the bench, a band alone steps
# through its codes at tune 0 and back at tune max, and a concurrent run
# takes one or two pairs through the four tune corners.

T_EN = 1.0


def state(lo_on, hi_on, lo_end, hi_end, pair):
    return {"lo_on": lo_on, "hi_on": hi_on, "lo_end": lo_end, "hi_end": hi_end, "pair": pair}


def single_run(band, codes, partner):
    ends, end = [], 18.0
    for slot in range(2 * len(codes)):
        if slot:
            end += 13.0 if slot == len(codes) else 7.0
        ends.append(end)
    run = []
    for slot, end in enumerate(ends):
        code = (codes + codes[::-1])[slot]
        tune_end = "min" if slot < len(codes) else "max"
        pair = (code, partner) if band == "lo" else (partner, code)
        run.append((end, state(band == "lo", band == "hi",
                               tune_end if band == "lo" else "min",
                               tune_end if band == "hi" else "min", pair)))
    return run


CORNERS = (("min", "min"), ("min", "max"), ("max", "max"), ("max", "min"))
SETTLE  = (0.0, 13.0, 13.0, 25.0)


def con_run(pairs):
    run, end = [], 11.0
    for corner, ((lo_end, hi_end), settle) in enumerate(zip(CORNERS, SETTLE)):
        order = pairs if corner % 2 == 0 else pairs[::-1]
        for index, pair in enumerate(order):
            end += 7.0 if corner == 0 or index else settle
            run.append((end, state(True, True, lo_end, hi_end, pair)))
    return run


RUNS = {"single_lo": single_run("lo", [0, 1, 2, 3], 2),
        "single_hi": single_run("hi", [0, 1, 2, 3], 2),
        "con_1":     con_run([(2, 2), (1, 2)]),
        "con_2":     con_run([(2, 1)])}

PAIRS = [(2, 2), (1, 2), (2, 1)]


def segment_name(found):
    if found["lo_on"] and found["hi_on"]:
        return f"con_{found['lo_end']}_{found['hi_end']}"
    band = "lo" if found["lo_on"] else "hi"
    return f"{band}_{found[band + '_end']}"


def segment_key(found):
    return ("con" if found["lo_on"] and found["hi_on"] else "single"), found["pair"]


def time_of(run):
    return 2e-12 * np.arange(int(round(run[-1][0] * NS / 2e-12)) + 1)


def levels(found):
    lo_code, hi_code = found["pair"]
    return {"v(en_lo_s)":    VDD * found["lo_on"],
            "v(en_hi_s)":    VDD * found["hi_on"],
            "v(vtune_lo_s)": VDD * (found["lo_end"] == "max"),
            "v(vtune_hi_s)": VDD * (found["hi_end"] == "max"),
            "v(cb_lo0_s)":   VDD * (lo_code % 2),
            "v(cb_lo1_s)":   VDD * (lo_code // 2),
            "v(cb_hi0_s)":   VDD * (hi_code % 2),
            "v(cb_hi1_s)":   VDD * (hi_code // 2)}


def source_corners(run):
    """PWL corners (ns, V) of every source, 0.1 ns edges at the segment ends."""
    corners = {}
    first = levels(run[0][1])
    for name, level in first.items():
        corners[name] = ([(0, 0.0), (T_EN, 0.0), (T_EN + 0.1, level)]
                         if name.startswith("v(en") else [(0, level)])
    for (end, found), (_, following) in zip(run, run[1:]):
        for name, level in levels(following).items():
            corners[name] += [(end, levels(found)[name]), (end + 0.1, level)]
    return corners


def pwl(points, time):
    corners, values = zip(*points)
    return np.interp(time, np.array(corners) * NS, values)


def sources(run, time=None):
    time = time_of(run) if time is None else time
    return {name: pwl(points, time) for name, points in source_corners(run).items()}


# ============================================================================
# Tones
# ============================================================================
# code -> condition of the other band -> (GHz at tune 0, GHz at tune max).
# The low band rises with the tune voltage and the high band falls. In low
# codes 0, 1 and 3 the worst condition differs between the two tune ends.
# The other band's code pulls each tone by PULL_GHZ a code step: the low tone
# rises as the high code falls, and the high tone falls with the low code.

LO = {
    0: {"hi_min": (4.62, 5.08), "hi_max": (4.64, 5.10), "hi_off": (4.63, 5.09)},
    1: {"hi_min": (4.74, 5.22), "hi_max": (4.76, 5.25), "hi_off": (4.75, 5.24)},
    2: {"hi_min": (4.86, 5.37), "hi_max": (4.88, 5.36), "hi_off": (4.85, 5.38)},
    3: {"hi_min": (4.97, 5.50), "hi_max": (4.99, 5.52), "hi_off": (4.96, 5.47)},
}
HI = {
    0: {"lo_min": (6.95, 6.38), "lo_max": (6.93, 6.36), "lo_off": (6.97, 6.39)},
    1: {"lo_min": (7.12, 6.52), "lo_max": (7.10, 6.50), "lo_off": (7.14, 6.53)},
    2: {"lo_min": (7.31, 6.64), "lo_max": (7.28, 6.62), "lo_off": (7.33, 6.65)},
    3: {"lo_min": (7.52, 6.80), "lo_max": (7.49, 6.78), "lo_off": (7.55, 6.81)},
}
PULL_GHZ = 0.01

# Worked by hand as min(high end - 5.3, 4.9 - low end) and min(high end - 7.2,
# 6.6 - low end) of the common range, each pair's pull added. A pair counts
# for a band only where that band ran alone beside the pair's other code.
PAIR_MARGIN = {
    "lo": {(2, 2): 20.0, (1, 2): -80.0},
    "hi": {(2, 2): -50.0, (2, 1): -100.0},
}

# each code alone beside code 2 of the other band, which pulls nothing
ALONE_MARGIN = {"lo": {0: -210.0, 1: -60.0, 2: 50.0, 3: -60.0},
                "hi": {0: -230.0, 1: -60.0, 2: -50.0, 3: -210.0}}

# low tone alone from 4.63 GHz (code 0 at tune 0) to 5.47 GHz (code 3 at tune max)
LO_RANGE_PCT = (5.47 - 4.63) / ((5.47 + 4.63) / 2) * 100

AMPLITUDE = {"lo_p": 0.20, "lo_n": 0.21, "hi_p": 0.16, "hi_n": 0.15}

# share of the other band's tone at an output
LEAK = 0.05


def segment_tones(found, lo_table=LO, hi_table=HI):
    """Frequency in Hz of each running band in a segment."""
    lo_code, hi_code = found["pair"]
    lo_pull = PULL_GHZ * (2 - hi_code)
    hi_pull = PULL_GHZ * (lo_code - 2)
    lo_max, hi_max = found["lo_end"] == "max", found["hi_end"] == "max"
    freqs = {}
    if found["lo_on"]:
        condition = f"hi_{found['hi_end']}" if found["hi_on"] else "hi_off"
        freqs["lo"] = (lo_table[lo_code][condition][lo_max] + lo_pull) * GHZ
    if found["hi_on"]:
        condition = f"lo_{found['lo_end']}" if found["lo_on"] else "lo_off"
        freqs["hi"] = (hi_table[hi_code][condition][hi_max] + hi_pull) * GHZ
    return freqs


def record(name, lo_table=LO, hi_table=HI, amplitudes=None, stress=None, time=None, run=None):
    """Sources, outputs and core nodes of one run.

    amplitudes: (pair, segment, output) -> V, in place of the usual
    amplitude, which also scales its leak to the other band's output on the
    same side. stress: core node -> V, a DC level against 0.6 V on every
    other node.
    """
    run = run or RUNS[name]
    time = time_of(run) if time is None else time
    amplitudes = amplitudes or {}
    vectors = sources(run, time)
    for output in AMPLITUDE:
        vectors[f"v(load_{output})"] = np.full(len(time), 0.9)

    # Each segment's tones start 1 ns after the edge that ends the previous
    # segment, well ahead of its measure window.
    start = 0.0
    for end, found in run:
        inside = (time >= start * NS) & (time < (end + 1) * NS)
        freqs = segment_tones(found, lo_table, hi_table)
        level = {output: amplitudes.get((found["pair"], segment_name(found), output), amplitude)
                 for output, amplitude in AMPLITUDE.items()}
        for output in AMPLITUDE:
            band, side = output.split("_")
            other = "hi" if band == "lo" else "lo"
            wave = vectors[f"v(load_{output})"]
            if band in freqs:
                wave[inside] += level[output] * np.cos(2 * np.pi * freqs[band] * time[inside])
            if band in freqs and other in freqs:
                wave[inside] += (LEAK * level[f"{other}_{side}"]
                                 * np.cos(2 * np.pi * freqs[other] * time[inside] + 1.0))
        start = end + 1

    for node in vectors_of(CORE_PAIRS):
        vectors[node] = np.full(len(time), 0.6)
    for node, level in (stress or {}).items():
        vectors[node] = np.full(len(time), level)
    return vectors


class FakeFolder:
    """Run folder whose raw files are synthetic records."""

    def __init__(self, records):
        self.records = records

    def glob(self, pattern):
        return [Path(f"tune_{name}.raw") for name in self.records]


def run_main(monkeypatch, capsys, records, runs=RUNS):
    def read(path, names):
        name = path.stem.removeprefix("tune_")
        vectors = records[name]
        return time_of(runs[name]), {node: vectors[node] for node in names}

    monkeypatch.setattr(tune, "read_transient", read)
    monkeypatch.setattr(tune, "Path", lambda folder: FakeFolder(records))
    monkeypatch.setenv("SIGNOFF_DIR", "tune_runs")
    tune.main()
    output = capsys.readouterr()
    values = parse(output.out)
    return values, output.err.splitlines()


# ============================================================================
# Segments
# ============================================================================

@pytest.mark.parametrize("name", RUNS)
def test_segment_windows(name):
    run = RUNS[name]
    found = segments(time_of(run), sources(run))
    expected = {}
    for end, segment in run:
        expected.setdefault(segment_key(segment), {})[segment_name(segment)] = end
    assert {key: set(windows) for key, windows in found.items()} == \
        {key: set(ends) for key, ends in expected.items()}
    for key, ends in expected.items():
        for name, end in ends.items():
            assert np.array(found[key][name]) / NS == pytest.approx([end - 3, end], abs=1e-9)


def test_stepped_codes_of_a_band_alone():
    found = segments(time_of(RUNS["single_lo"]), sources(RUNS["single_lo"]))
    assert set(found) == {("single", (code, 2)) for code in range(4)}
    assert found["single", (1, 2)]["lo_min"][1] / NS == pytest.approx(25.0)
    assert found["single", (1, 2)]["lo_max"][1] / NS == pytest.approx(66.0)


def bad_sources(kind):
    run = RUNS["con_2"]
    time = time_of(run)
    found = sources(run)
    corners = source_corners(run)
    if kind == "enable_stuck":
        found["v(en_lo_s)"] = np.full(len(time), VDD)
    elif kind == "tune_off_ground":
        found["v(vtune_hi_s)"] = found["v(vtune_hi_s)"] + 0.1
    elif kind == "tune_midway":
        found["v(vtune_lo_s)"] = pwl(corners["v(vtune_lo_s)"] + [(50, 1.2), (50.1, 0.6)], time)
    elif kind == "no_last_edge":
        found["v(vtune_hi_s)"] = pwl(corners["v(vtune_hi_s)"][:-1], time)
    elif kind == "nan":
        found["v(en_hi_s)"] = np.where(time > 50 * NS, np.nan, found["v(en_hi_s)"])
    return time, found


@pytest.mark.parametrize("kind, message", [
    ("enable_stuck", "high from the start"),
    ("tune_off_ground", "never reaches 0 V"),
    ("tune_midway", "at neither end"),
    ("no_last_edge", "has no segment con_max_min"),
    ("nan", None),
])
def test_bad_sources(kind, message):
    with pytest.raises(MeasureError, match=message):
        segments(*bad_sources(kind))


def test_segment_repeated():
    run = RUNS["con_2"]
    time = time_of(run)
    found = sources(run)
    found["v(vtune_lo_s)"] = pwl([(0, 0.0), (31, 0.0), (31.1, 1.2), (44, 1.2), (44.1, 0.0)], time)
    with pytest.raises(MeasureError, match="occurs twice"):
        segments(time, found)


# ============================================================================
# Tones in a window
# ============================================================================

@pytest.fixture(scope="module")
def nominal():
    return record("con_2")


LAST = (66 * NS, time_of(RUNS["con_2"])[-1])


# pair (2, 1) at vtune_lo max, vtune_hi 0, the low tone pulled up by 10 MHz
def test_concurrent_window(nominal):
    found = tones(time_of(RUNS["con_2"]), nominal, LAST, ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.38, abs=FREQ_GHZ)
    assert found["hi"].freq / GHZ == pytest.approx(7.10, abs=FREQ_GHZ)
    assert found["lo"].power_dbm == pytest.approx(dbm(0.20), abs=POWER_DB)
    assert found["hi"].power_dbm == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert found["lo"].reason is None and found["hi"].reason is None


def test_single_band_window():
    found = tones(time_of(RUNS["single_hi"]), record("single_hi"), (22 * NS, 25 * NS), ["hi"])
    assert set(found) == {"hi"}
    assert found["hi"].freq / GHZ == pytest.approx(7.14, abs=FREQ_GHZ)


# The weaker high output decides, and a dead band leaks nothing.

@pytest.mark.parametrize("stronger, amplitude, reason", [
    (0.0, 0.0, "no line inside the band"),
    (0.3, 3e-3, "line is 36.5 dB under the other tone"),
    (0.3, 1e-2, None),
], ids=["dead", "suppressed", "weak"])
def test_weak_tone_beside_strong_one(stronger, amplitude, reason):
    vectors = record("con_2", amplitudes={((2, 1), "con_max_min", "hi_p"): stronger,
                                          ((2, 1), "con_max_min", "hi_n"): amplitude})
    found = tones(time_of(RUNS["con_2"]), vectors, LAST, ["lo", "hi"])
    assert found["hi"].reason == reason
    if reason is None:
        assert found["hi"].freq / GHZ == pytest.approx(7.10, abs=FREQ_GHZ)
        assert found["hi"].power_dbm == pytest.approx(dbm(1e-2), abs=POWER_DB)
    else:
        assert found["hi"].freq is None
    assert found["lo"].freq / GHZ == pytest.approx(5.38, abs=FREQ_GHZ)
    assert found["lo"].reason is None


def test_tone_under_floor():
    vectors = record("single_lo", amplitudes={((1, 2), "lo_max", "lo_n"): 1e-4})
    found = tones(time_of(RUNS["single_lo"]), vectors, (63 * NS, 66 * NS), ["lo"])
    assert found["lo"].freq is None
    assert found["lo"].reason == "line at -70.0 dBm is under the -60 dBm floor"
    assert found["lo"].power_dbm == pytest.approx(dbm(1e-4), abs=POWER_DB)


def test_flat_output():
    # the low outputs sit at DC with 1 uV of noise while the low band is off
    time = time_of(RUNS["single_hi"])
    vectors = record("single_hi")
    noise = np.random.default_rng(5).normal(0, 1e-6, (2, len(time)))
    for side, wave in zip(("p", "n"), noise):
        vectors[f"v(load_lo_{side})"] = vectors[f"v(load_lo_{side})"] + wave
    found = tones(time, vectors, (70 * NS, 72.9 * NS), ["lo", "hi"])
    assert found["lo"].freq is None
    assert "floor" in found["lo"].reason
    assert found["hi"].freq is not None


def test_common_mode_line_leaves_the_tone(nominal):
    # A common-mode line 250 MHz away beats with the tone in opposite senses at
    # p and n, which moves a single output's reading by megahertz.
    time = time_of(RUNS["con_2"])
    vectors = dict(nominal)
    common = 0.06 * np.cos(2 * np.pi * 5.62 * GHZ * time)
    for side in ("p", "n"):
        vectors[f"v(load_lo_{side})"] = nominal[f"v(load_lo_{side})"] + common
    found = tones(time, vectors, LAST, ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.38, abs=FREQ_GHZ)


def test_noise_window_is_a_missing_tone(nominal):
    # 10 uV of noise on the low outputs, whose phase slope is meaningless
    time = time_of(RUNS["con_2"])
    vectors = dict(nominal)
    noise = np.random.default_rng(7).normal(0, 1e-5, (2, len(time)))
    vectors["v(load_lo_p)"] = 0.9 + noise[0]
    vectors["v(load_lo_n)"] = 0.9 + noise[1]
    found = tones(time, vectors, LAST, ["lo", "hi"])
    assert found["lo"].freq is None
    assert "floor" in found["lo"].reason
    assert found["hi"].freq is not None


# ============================================================================
# Figures
# ============================================================================
# Both bands take the pair (2, 2). The peak stress and the lowest bank node
# sit in different runs, swapped between the two cases.

LOW_NODE = "v(xdut.xhi.b1_n)"

CASES = {
    "stress_in_pair": dict(
        stress={"con_1": {"v(xdut.glo_p)": 2.05}, "single_hi": {LOW_NODE: 0.43}},
        stress_v=1.45, bank_v=0.43),
    "stress_alone": dict(
        stress={"single_hi": {"v(xdut.glo_p)": 2.22}, "con_1": {LOW_NODE: -0.31}},
        stress_v=1.62, bank_v=-0.31),
}


def records_of(runs=RUNS, amplitudes=None, stress=None):
    amplitudes, stress = amplitudes or {}, stress or {}
    return {name: record(name, amplitudes=amplitudes.get(name), stress=stress.get(name),
                         run=run)
            for name, run in runs.items()}


def expected_table(runs=RUNS):
    table = {}
    for run in runs.values():
        for _, found in run:
            kind, pair = segment_key(found)
            for band, freq in segment_tones(found).items():
                name = f"{kind}_lo{pair[0]}_hi{pair[1]}_{segment_name(found)}_f_{band}_ghz"
                table[name] = freq / GHZ
    return table


@pytest.mark.parametrize("name", CASES)
def test_figures(monkeypatch, capsys, name):
    case = CASES[name]
    weak = {"con_2": {((2, 1), "con_max_min", "lo_n"): 0.05}}
    values, notes = run_main(monkeypatch, capsys,
                             records_of(amplitudes=weak, stress=case["stress"]))

    assert values.pop("lo_cover_mhz") == pytest.approx(20.0, abs=MHZ)
    assert (values.pop("lo_cover_lo_code"), values.pop("lo_cover_hi_code")) == (2, 2)
    assert values.pop("hi_cover_mhz") == pytest.approx(-50.0, abs=MHZ)
    assert (values.pop("hi_cover_lo_code"), values.pop("hi_cover_hi_code")) == (2, 2)
    for band, margins in PAIR_MARGIN.items():
        for pair, margin in margins.items():
            name = f"{band}_pair_lo{pair[0]}_hi{pair[1]}_margin_mhz"
            assert values.pop(name) == pytest.approx(margin, abs=MHZ)
    for band, margins in ALONE_MARGIN.items():
        for code, margin in margins.items():
            name = f"{band}_code{code}_alone_margin_mhz"
            assert values.pop(name) == pytest.approx(margin, abs=MHZ)
    assert values.pop("lo_range_pct") == pytest.approx(LO_RANGE_PCT, abs=0.005)
    assert values.pop("vgd_peak_v") == pytest.approx(case["stress_v"])
    assert values.pop("bank_node_low_v") == pytest.approx(case["bank_v"])

    # weakest concurrent output in pair (2, 1), beside a 0.21 V low output
    assert values.pop("tune_weaker_tone_dbm") == pytest.approx(dbm(0.05), abs=POWER_DB)
    assert values.pop("tune_tone_diff_db") == pytest.approx(dbm(0.15) - dbm(0.05),
                                                            abs=POWER_DB)
    assert values == pytest.approx(expected_table(), abs=FREQ_GHZ)

    coexistence = [note for note in notes if "coexistence" in note]
    assert len(coexistence) == 4 * len(PAIRS)
    assert ("slatone.post.tune: coexistence lo 2 hi 2, vtune_lo max, vtune_hi min: "
            "lo 5.3700 GHz -4.0 dBm outside, hi 7.2800 GHz -6.5 dBm outside") in coexistence
    assert not [note for note in notes if "missing" in note or "undecided" in note]


def test_low_codes_alone_beside_their_high_code(monkeypatch, capsys):
    # the low codes of the pairs with high code 1 run alone beside it
    runs = dict(RUNS, single_pairs=single_run("lo", [2], 1))
    values, _ = run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)
    assert values["lo_pair_lo2_hi1_margin_mhz"] == pytest.approx(10.0, abs=MHZ)
    assert values["lo_cover_mhz"] == pytest.approx(20.0, abs=MHZ)
    assert values["single_lo2_hi1_lo_max_f_lo_ghz"] == pytest.approx(5.39, abs=FREQ_GHZ)


def test_missing_tone_fails_its_pair(monkeypatch, capsys):
    runs = dict(RUNS, single_pairs=single_run("lo", [2], 1))
    weak = {"con_1": {((2, 2), "con_min_max", "lo_p"): 1e-4,
                      ((2, 2), "con_min_max", "lo_n"): 1e-4}}
    values, notes = run_main(monkeypatch, capsys, records_of(runs=runs, amplitudes=weak),
                             runs=runs)

    # the pair with the high code 1 now serves the low code 2
    assert values["lo_pair_lo2_hi2_margin_mhz"] == tune.MISSING_MHZ
    assert values["lo_cover_mhz"] == pytest.approx(10.0, abs=MHZ)
    assert (values["lo_cover_lo_code"], values["lo_cover_hi_code"]) == (2, 1)
    assert "con_lo2_hi2_con_min_max_f_lo_ghz" not in values
    assert ("slatone.post.tune: pair lo 2 hi 2: lo tone missing with hi_max, "
            "counted as -1000 MHz") in notes
    assert ("slatone.post.tune: pair lo 2 hi 2, window con_min_max (42.0 to 45.0 ns): "
            "lo tone missing, no line inside the band") in notes


def test_code_not_run_concurrently_leaves_cover_undecided(monkeypatch, capsys):
    runs = dict(RUNS, con_1=con_run([(1, 2)]))
    values, notes = run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)

    # Pair (1, 2) alone counts for the low band and pair (2, 1) for the high
    # band, and the code 2 of each band covers better alone.
    assert "lo_cover_mhz" not in values and "hi_cover_mhz" not in values
    assert "slatone.post.tune: lo code 2 was not run concurrently and covers by 50.0 MHz " \
           "alone, more than the -80.0 MHz found, so lo_cover_mhz is undecided" in notes
    assert "slatone.post.tune: hi code 2 was not run concurrently and covers by -50.0 MHz " \
           "alone, more than the -100.0 MHz found, so hi_cover_mhz is undecided" in notes


def test_missing_tone_alone_leaves_range_out(monkeypatch, capsys):
    weak = {"single_lo": {((0, 2), "lo_min", "lo_p"): 1e-4, ((0, 2), "lo_min", "lo_n"): 1e-4}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=weak))
    assert "lo_range_pct" not in values
    assert "slatone.post.tune: lo code 0 has no tone alone, so lo_range_pct is not measured" \
        in notes
    assert values["lo_code0_alone_margin_mhz"] == tune.MISSING_MHZ


# ============================================================================
# Failures
# ============================================================================

def write_raw(path, vectors, time):
    raw = RawWrite()
    raw.add_trace(Trace("time", time))
    for name, wave in vectors.items():
        raw.add_trace(Trace(name, wave))
    raw.save(path)


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_no_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no single-band run tune_single_lo.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_single_run(monkeypatch, capsys):
    runs = {name: run for name, run in RUNS.items() if name != "single_hi"}
    with pytest.raises(SystemExit, match="no single-band run tune_single_hi.raw"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_code_never_alone(monkeypatch, capsys):
    runs = dict(RUNS, single_lo=single_run("lo", [0, 1, 2], 2))
    with pytest.raises(SystemExit, match=r"lo codes \[3\] never run alone"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_no_concurrent_run(monkeypatch, capsys):
    runs = {name: run for name, run in RUNS.items() if not name.startswith("con")}
    with pytest.raises(SystemExit, match="no concurrent run"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_segment_in_two_runs(monkeypatch, capsys):
    runs = dict(RUNS, con_2=con_run([(1, 2)]))
    with pytest.raises(SystemExit, match="occurs in two runs"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_unknown_raw_file(tmp_path):
    (tmp_path / "tune_lo0_hi2.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="no run of the tune bench"):
        tune.figures(tmp_path)


@pytest.fixture
def short_run(tmp_path):
    """First run as a raw file of its first 0.4 ns, every vector present."""
    time = time_of(RUNS["single_lo"])[:201]
    path = tmp_path / "tune_single_lo.raw"
    write_raw(path, record("single_lo", time=time), time)
    return path


def test_short_raw_file_is_read(short_run):
    read_transient(short_run, ["v(load_lo_p)", "v(en_lo_s)"])
    with pytest.raises(MeasureError, match="never switches"):
        tune.figures(short_run.parent)


def test_truncated_raw_file(short_run, monkeypatch, capsys):
    short_run.write_bytes(short_run.read_bytes()[:-500])
    with pytest.raises(RawFileError):
        tune.figures(short_run.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(short_run.parent))
    with pytest.raises(SystemExit, match="tune_single_lo.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_vector(tmp_path):
    time = time_of(RUNS["single_lo"])[:201]
    vectors = record("single_lo", time=time)
    del vectors["v(cb_hi1_s)"]
    write_raw(tmp_path / "tune_single_lo.raw", vectors, time)
    with pytest.raises(RawFileError, match=r"v\(cb_hi1_s\)"):
        tune.figures(tmp_path)
