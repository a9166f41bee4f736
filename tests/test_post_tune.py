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
from slatone.post.tune import KINDS, segments, tones

NS  = 1e-9
GHZ = 1e9

FREQ_GHZ = 2e-4
POWER_DB = 0.05
MHZ      = 0.3


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


# ============================================================================
# Stimulus
# ============================================================================
# Corners of the tune bench sources in ns, with vdd and vtune_max at 1.2 V,
# for a single-band run and a concurrent run. Each segment ends with the
# 3 ns window that is measured.

SOURCE_CORNERS = {
    "single": {"v(en_lo_s)":    [(0, 0.0), (1, 0.0), (1.1, 1.2), (31, 1.2), (31.1, 0.0)],
               "v(en_hi_s)":    [(0, 0.0), (31, 0.0), (31.1, 1.2)],
               "v(vtune_lo_s)": [(0, 0.0), (18, 0.0), (18.1, 1.2)],
               "v(vtune_hi_s)": [(0, 0.0), (48, 0.0), (48.1, 1.2)]},
    "con":    {"v(en_lo_s)":    [(0, 0.0), (1, 0.0), (1.1, 1.2)],
               "v(en_hi_s)":    [(0, 0.0), (1, 0.0), (1.1, 1.2)],
               "v(vtune_lo_s)": [(0, 0.0), (31, 0.0), (31.1, 1.2)],
               "v(vtune_hi_s)": [(0, 0.0), (18, 0.0), (18.1, 1.2), (44, 1.2), (44.1, 0.0)]},
}

# segment -> end in ns
SEGMENT_END = {
    "single": {"lo_min": 18, "lo_max": 31, "hi_min": 48, "hi_max": 61},
    "con":    {"con_min_min": 18, "con_min_max": 31, "con_max_max": 44, "con_max_min": 69},
}

TIME = 2e-12 * np.arange(34501)
TIMES = {"single": TIME[:30501], "con": TIME}


def pwl(points, time=TIME):
    corners, values = zip(*points)
    return np.interp(time, np.array(corners) * NS, values)


SOURCES = {kind: {name: pwl(points, TIMES[kind]) for name, points in corners.items()}
           for kind, corners in SOURCE_CORNERS.items()}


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
# 6.6 - low end) of the common range, each pair's pull added.
PAIR_MARGIN = {
    "lo": {(2, 2): 20.0, (2, 1): 10.0, (1, 2): -80.0},
    "hi": {(2, 2): -50.0, (1, 2): -40.0, (2, 1): -100.0},
}

# each code alone in its run (k, k)
ALONE_MARGIN = {"lo": {0: -190.0, 1: -50.0, 2: 50.0, 3: -50.0},
                "hi": {0: -250.0, 1: -70.0, 2: -50.0, 3: -220.0}}

# low tone alone from 4.65 GHz (code 0 at tune 0, pulled up 20 MHz) to
# 5.46 GHz (code 3 at tune max, pulled down 10 MHz)
LO_RANGE_PCT = (5.46 - 4.65) / ((5.46 + 4.65) / 2) * 100

SINGLES = [("single", (code, code)) for code in range(4)]
PAIRS = [(2, 2), (1, 2), (2, 1)]
RUNS = SINGLES + [(kind, pair) for pair in PAIRS for kind in ("con", "single")
                  if (kind, pair) not in SINGLES]

AMPLITUDE = {"lo_p": 0.20, "lo_n": 0.21, "hi_p": 0.16, "hi_n": 0.15}

# share of the other band's tone at an output
LEAK = 0.05


def run_name(run):
    kind, (lo_code, hi_code) = run
    return f"{kind}_lo{lo_code}_hi{hi_code}"


def segment_tones(run, segment, lo_table=LO, hi_table=HI):
    """Frequency in Hz of each running band in a segment."""
    _, (lo_code, hi_code) = run
    lo_pull = PULL_GHZ * (2 - hi_code)
    hi_pull = PULL_GHZ * (lo_code - 2)
    kind, *ends = segment.split("_")
    if kind == "con":
        lo_end, hi_end = ends
        return {"lo": (lo_table[lo_code][f"hi_{hi_end}"][lo_end == "max"] + lo_pull) * GHZ,
                "hi": (hi_table[hi_code][f"lo_{lo_end}"][hi_end == "max"] + hi_pull) * GHZ}
    if kind == "lo":
        return {"lo": (lo_table[lo_code]["hi_off"][ends[0] == "max"] + lo_pull) * GHZ}
    return {"hi": (hi_table[hi_code]["lo_off"][ends[0] == "max"] + hi_pull) * GHZ}


def record(run, lo_table=LO, hi_table=HI, amplitudes=None, stress=None, time=None):
    """Sources, outputs and core nodes of one run.

    amplitudes: (segment, output) -> V, in place of the usual amplitude,
    which also scales its leak to the other band's output on the same side.
    stress: core node -> V, a DC level against 0.6 V on every other node.
    """
    kind = run[0]
    time = TIMES[kind] if time is None else time
    amplitudes = amplitudes or {}
    vectors = {name: np.interp(time, TIMES[kind], wave) for name, wave in SOURCES[kind].items()}
    for output in AMPLITUDE:
        vectors[f"v(load_{output})"] = np.full(len(time), 0.9)

    # Each segment's tones start 1 ns after the edge that ends the previous
    # segment, well ahead of the next measure window.
    start = 0.0
    for segment, end in SEGMENT_END[kind].items():
        inside = (time >= start * NS) & (time < (end + 1) * NS)
        found = segment_tones(run, segment, lo_table, hi_table)
        level = {output: amplitudes.get((segment, output), amplitude)
                 for output, amplitude in AMPLITUDE.items()}
        for output in AMPLITUDE:
            band, side = output.split("_")
            other = "hi" if band == "lo" else "lo"
            wave = vectors[f"v(load_{output})"]
            if band in found:
                wave[inside] += level[output] * np.cos(2 * np.pi * found[band] * time[inside])
            if band in found and other in found:
                wave[inside] += (LEAK * level[f"{other}_{side}"]
                                 * np.cos(2 * np.pi * found[other] * time[inside] + 1.0))
        start = end + 1

    for name in vectors_of(CORE_PAIRS):
        vectors[name] = np.full(len(time), 0.6)
    for name, level in (stress or {}).items():
        vectors[name] = np.full(len(time), level)
    return vectors


class FakeFolder:
    """Run folder whose raw files are synthetic records."""

    def __init__(self, records):
        self.records = records

    def glob(self, pattern):
        return [Path(f"tune_{name}.raw") for name in self.records]


def run_main(monkeypatch, capsys, records):
    def read(path, names):
        name = path.stem.removeprefix("tune_")
        vectors = records[name]
        return TIMES[name.split("_")[0]], {name: vectors[name] for name in names}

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

@pytest.mark.parametrize("kind", ["single", "con"])
def test_segment_windows(kind):
    found = segments(TIMES[kind], SOURCES[kind], KINDS[kind])
    assert set(found) == set(SEGMENT_END[kind])
    for name, end in SEGMENT_END[kind].items():
        assert np.array(found[name]) / NS == pytest.approx([end - 3, end], abs=1e-9)


def bad_sources(kind):
    sources = dict(SOURCES["con"])
    corners = SOURCE_CORNERS["con"]
    if kind == "enable_stuck":
        sources["v(en_lo_s)"] = np.full(len(TIME), 1.2)
    elif kind == "tune_off_ground":
        sources["v(vtune_hi_s)"] = sources["v(vtune_hi_s)"] + 0.1
    elif kind == "tune_midway":
        sources["v(vtune_lo_s)"] = pwl(corners["v(vtune_lo_s)"] + [(50, 1.2), (50.1, 0.6)])
    elif kind == "no_last_edge":
        sources["v(vtune_hi_s)"] = pwl(corners["v(vtune_hi_s)"][:-1])
    elif kind == "nan":
        sources["v(en_hi_s)"] = np.where(TIME > 50 * NS, np.nan, sources["v(en_hi_s)"])
    return sources


@pytest.mark.parametrize("kind, message", [
    ("enable_stuck", "never switches"),
    ("tune_off_ground", "never reaches 0 V"),
    ("tune_midway", "at neither end"),
    ("no_last_edge", "no segment con_max_min"),
    ("nan", None),
])
def test_bad_sources(kind, message):
    with pytest.raises(MeasureError, match=message):
        segments(TIME, bad_sources(kind), KINDS["con"])


def test_segment_repeated():
    sources = dict(SOURCES["con"])
    sources["v(vtune_lo_s)"] = pwl([(0, 0.0), (31, 0.0), (31.1, 1.2), (44, 1.2), (44.1, 0.0)])
    with pytest.raises(MeasureError, match="occurs twice"):
        segments(TIME, sources, KINDS["con"])


# ============================================================================
# Tones in a window
# ============================================================================

@pytest.fixture(scope="module")
def nominal():
    return record(("con", (2, 2)))


def test_concurrent_window(nominal):
    found = tones(TIME, nominal, (66 * NS, TIME[-1]), ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)
    assert found["hi"].freq / GHZ == pytest.approx(7.28, abs=FREQ_GHZ)
    assert found["lo"].power_dbm == pytest.approx(dbm(0.20), abs=POWER_DB)
    assert found["hi"].power_dbm == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert found["lo"].reason is None and found["hi"].reason is None


def test_single_band_window():
    found = tones(TIMES["single"], record(("single", (2, 2))), (45 * NS, 48 * NS), ["hi"])
    assert set(found) == {"hi"}
    assert found["hi"].freq / GHZ == pytest.approx(7.33, abs=FREQ_GHZ)


# The weaker high output decides, and a dead band leaks nothing.

@pytest.mark.parametrize("stronger, amplitude, reason", [
    (0.0, 0.0, "no line inside the band"),
    (0.3, 3e-3, "line is 36.5 dB under the other tone"),
    (0.3, 1e-2, None),
], ids=["dead", "suppressed", "weak"])
def test_weak_tone_beside_strong_one(stronger, amplitude, reason):
    vectors = record(("con", (2, 2)), amplitudes={("con_max_min", "hi_p"): stronger,
                                                  ("con_max_min", "hi_n"): amplitude})
    found = tones(TIME, vectors, (66 * NS, TIME[-1]), ["lo", "hi"])
    assert found["hi"].reason == reason
    if reason is None:
        assert found["hi"].freq / GHZ == pytest.approx(7.28, abs=FREQ_GHZ)
        assert found["hi"].power_dbm == pytest.approx(dbm(1e-2), abs=POWER_DB)
    else:
        assert found["hi"].freq is None
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)
    assert found["lo"].reason is None


def test_tone_under_floor():
    vectors = record(("single", (2, 2)), amplitudes={("lo_max", "lo_n"): 1e-4})
    found = tones(TIMES["single"], vectors, (28 * NS, 31 * NS), ["lo"])
    assert found["lo"].freq is None
    assert found["lo"].reason == "line at -70.0 dBm is under the -60 dBm floor"
    assert found["lo"].power_dbm == pytest.approx(dbm(1e-4), abs=POWER_DB)


def test_flat_output():
    # the low outputs sit at DC while the low band is off
    found = tones(TIMES["single"], record(("single", (2, 2))), (58 * NS, TIMES["single"][-1]), ["lo", "hi"])
    assert found["lo"].freq is None
    assert "floor" in found["lo"].reason
    assert found["hi"].freq is not None


def test_common_mode_line_leaves_the_tone(nominal):
    # A common-mode line 250 MHz away beats with the tone in opposite senses at
    # p and n, which moves a single output's reading by megahertz.
    vectors = dict(nominal)
    common = 0.06 * np.cos(2 * np.pi * 5.62 * GHZ * TIME)
    for side in ("p", "n"):
        vectors[f"v(load_lo_{side})"] = nominal[f"v(load_lo_{side})"] + common
    found = tones(TIME, vectors, (66 * NS, TIME[-1]), ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)


def test_noise_window_is_a_missing_tone(nominal):
    # 10 uV of noise on the low outputs, whose phase slope is meaningless
    vectors = dict(nominal)
    noise = np.random.default_rng(7).normal(0, 1e-5, (2, len(TIME)))
    vectors["v(load_lo_p)"] = 0.9 + noise[0]
    vectors["v(load_lo_n)"] = 0.9 + noise[1]
    found = tones(TIME, vectors, (66 * NS, TIME[-1]), ["lo", "hi"])
    assert found["lo"].freq is None
    assert "floor" in found["lo"].reason
    assert found["hi"].freq is not None


# ============================================================================
# Figures
# ============================================================================
# The low band's best pair is (2, 2), the high band's (1, 2), so each band
# takes its own pair. The peak stress and the lowest bank node sit in
# different runs, swapped between the two cases.

LOW_NODE = "v(xdut.xhi.b1_n)"

CASES = {
    "stress_in_pair": dict(
        stress={("con", (1, 2)): {"v(xdut.glo_p)": 2.05},
                ("single", (3, 3)): {LOW_NODE: 0.43}},
        stress_v=1.45, bank_v=0.43),
    "stress_alone": dict(
        stress={("single", (3, 3)): {"v(xdut.glo_p)": 2.22},
                ("con", (1, 2)): {LOW_NODE: -0.31}},
        stress_v=1.62, bank_v=-0.31),
}


def records_of(runs=RUNS, amplitudes=None, stress=None):
    amplitudes, stress = amplitudes or {}, stress or {}
    return {run_name(run): record(run, amplitudes=amplitudes.get(run), stress=stress.get(run))
            for run in runs}


@pytest.mark.parametrize("name", CASES)
def test_figures(monkeypatch, capsys, name):
    case = CASES[name]
    weak = {("con", (2, 1)): {("con_max_min", "lo_n"): 0.05}}
    values, notes = run_main(monkeypatch, capsys,
                             records_of(amplitudes=weak, stress=case["stress"]))

    assert values.pop("lo_cover_mhz") == pytest.approx(20.0, abs=MHZ)
    assert (values.pop("lo_cover_lo_code"), values.pop("lo_cover_hi_code")) == (2, 2)
    assert values.pop("hi_cover_mhz") == pytest.approx(-40.0, abs=MHZ)
    assert (values.pop("hi_cover_lo_code"), values.pop("hi_cover_hi_code")) == (1, 2)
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

    expected = {f"{run_name(run)}_{segment}_f_{band}_ghz": freq / GHZ
                for run in RUNS for segment in SEGMENT_END[run[0]]
                for band, freq in segment_tones(run, segment).items()}
    assert values == pytest.approx(expected, abs=FREQ_GHZ)

    coexistence = [note for note in notes if "coexistence" in note]
    assert len(coexistence) == 4 * len(PAIRS)
    assert ("slatone.post.tune: coexistence lo 2 hi 2, vtune_lo max, vtune_hi min: "
            "lo 5.3700 GHz -4.0 dBm outside, hi 7.2800 GHz -6.5 dBm outside") in coexistence
    assert not [note for note in notes if "missing" in note or "undecided" in note]


def test_missing_tone_fails_its_pair(monkeypatch, capsys):
    weak = {("con", (2, 2)): {("con_min_max", "lo_p"): 1e-4, ("con_min_max", "lo_n"): 1e-4}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=weak))

    # the pair with the high code 1 now serves the low code 2
    assert values["lo_pair_lo2_hi2_margin_mhz"] == tune.MISSING_MHZ
    assert values["lo_cover_mhz"] == pytest.approx(10.0, abs=MHZ)
    assert (values["lo_cover_lo_code"], values["lo_cover_hi_code"]) == (2, 1)
    assert "con_lo2_hi2_con_min_max_f_lo_ghz" not in values
    assert ("slatone.post.tune: pair lo 2 hi 2: lo tone missing with hi_max, "
            "counted as -1000 MHz") in notes
    assert ("slatone.post.tune: run con_lo2_hi2, window con_min_max (28.0 to 31.0 ns): "
            "lo tone missing, no line inside the band") in notes


def test_code_not_run_concurrently_leaves_cover_undecided(monkeypatch, capsys):
    runs = [run for run in RUNS if run[1] != (2, 2) or run[0] == "single"]
    runs = [run for run in runs if run != ("con", (2, 1))]
    values, notes = run_main(monkeypatch, capsys, records_of(runs=runs))

    # only pair (1, 2) is concurrent, and low code 2 covers by 50 MHz alone
    assert "lo_cover_mhz" not in values
    assert "slatone.post.tune: lo code 2 was not run concurrently and covers by 50.0 MHz " \
           "alone, more than the -80.0 MHz found, so lo_cover_mhz is undecided" in notes
    assert values["hi_cover_mhz"] == pytest.approx(-40.0, abs=MHZ)


def test_missing_tone_alone_leaves_range_out(monkeypatch, capsys):
    weak = {("single", (0, 0)): {("lo_min", "lo_p"): 1e-4, ("lo_min", "lo_n"): 1e-4}}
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
    with pytest.raises(SystemExit, match="no single-band run single_lo0_hi0"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_single_run(monkeypatch, capsys):
    runs = [run for run in RUNS if run != ("single", (2, 1))]
    with pytest.raises(SystemExit, match="con_lo2_hi1 has no single-band run"):
        run_main(monkeypatch, capsys, records_of(runs=runs))


def test_unknown_raw_file(tmp_path):
    (tmp_path / "tune_lo0_hi2.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="no run of the tune bench"):
        tune.figures(tmp_path)


@pytest.fixture
def short_run(tmp_path):
    """First run as a raw file of its first 0.4 ns, every vector present."""
    time = TIME[:201]
    path = tmp_path / "tune_single_lo0_hi0.raw"
    write_raw(path, record(("single", (0, 0)), time=time), time)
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
    with pytest.raises(SystemExit, match="tune_single_lo0_hi0.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_vector(tmp_path):
    time = TIME[:201]
    vectors = record(("single", (0, 0)), time=time)
    del vectors["v(vtune_hi_s)"]
    write_raw(tmp_path / "tune_single_lo0_hi0.raw", vectors, time)
    with pytest.raises(RawFileError, match=r"v\(vtune_hi_s\)"):
        tune.figures(tmp_path)
