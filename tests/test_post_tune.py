# ----------------------------------------------------------------------------
# test_post_tune.py  tune bench figures on synthetic segment records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.signals import parse
from spicelib.raw.raw_write import RawWrite, Trace

from slatone.measure import MeasureError
from slatone.measure.rawfile import RawFileError, read_transient
from slatone.measure.stress import CORE_PAIRS, vectors_of
from slatone.post import tune
from slatone.post.tune import Tone, margins, range_pct, segments, tones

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
# Corners of the tune bench sources in ns, with vdd and vtune_max at 1.2 V.
# Each segment ends with the 3 ns window that is measured.

EN_LO   = [(0, 0.0), (1, 0.0), (1.1, 1.2), (98, 1.2), (98.1, 0.0)]
EN_HI   = [(0, 0.0), (1, 0.0), (1.1, 1.2), (64, 1.2), (64.1, 0.0), (98, 0.0), (98.1, 1.2)]
TUNE_LO = [(0, 0.0), (26, 0.0), (26.1, 1.2), (73, 1.2), (73.1, 0.0)]
TUNE_HI = [(0, 0.0), (13, 0.0), (13.1, 1.2), (39, 1.2), (39.1, 0.0), (109, 0.0), (109.1, 1.2)]

# segment -> end in ns
SEGMENT_END = {"con_min_min": 13, "con_min_max": 26, "con_max_max": 39, "con_max_min": 64,
               "lo_max": 73, "lo_min": 98, "hi_min": 109, "hi_max": 122}

TIME = 2e-12 * np.arange(61001)


def pwl(points):
    corners, values = zip(*points)
    return np.interp(TIME, np.array(corners) * NS, values)


SOURCES = {"v(en_lo_s)": pwl(EN_LO), "v(en_hi_s)": pwl(EN_HI),
           "v(vtune_lo_s)": pwl(TUNE_LO), "v(vtune_hi_s)": pwl(TUNE_HI)}


# ============================================================================
# Tones
# ============================================================================
# code -> condition of the other band -> (GHz at tune 0, GHz at tune max).
# The low band rises with the tune voltage and the high band falls. In low
# codes 0, 1 and 3 the worst condition differs between the two tune ends.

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

# Worked by hand from the tables, as min(high end - 5.3, 4.9 - low end) and
# min(high end - 7.2, 6.6 - low end) of the common range.
LO_MARGIN = {0: -220.0, 1: -80.0, 2: 20.0, 3: -90.0}
HI_MARGIN = {0: -270.0, 1: -100.0, 2: -50.0, 3: -210.0}

# narrowest condition hi_off: 4.63 to 5.47 GHz
LO_RANGE_PCT = 0.84 / 5.05 * 100

# without hi_off the narrowest is hi_max: 4.64 to 5.52 GHz
LO_RANGE_WITHOUT_OFF_PCT = 0.88 / 5.08 * 100


RUNS = [(0, 2), (1, 2), (2, 2), (3, 2), (2, 0), (2, 1), (2, 3)]
AMPLITUDE = {"lo_p": 0.20, "lo_n": 0.21, "hi_p": 0.16, "hi_n": 0.15}

# share of the other band's tone at an output
LEAK = 0.05


def run_name(run):
    return f"lo{run[0]}_hi{run[1]}"


def segment_tones(run, segment, lo_table=LO, hi_table=HI):
    """Frequency in Hz of each running band in a segment."""
    lo_code, hi_code = run
    kind, *ends = segment.split("_")
    if kind == "con":
        lo_end, hi_end = ends
        return {"lo": lo_table[lo_code][f"hi_{hi_end}"][lo_end == "max"] * GHZ,
                "hi": hi_table[hi_code][f"lo_{lo_end}"][hi_end == "max"] * GHZ}
    if kind == "lo":
        return {"lo": lo_table[lo_code]["hi_off"][ends[0] == "max"] * GHZ}
    return {"hi": hi_table[hi_code]["lo_off"][ends[0] == "max"] * GHZ}


def record(run, lo_table=LO, hi_table=HI, amplitudes=None, stress=None, time=None):
    """Sources, outputs and core nodes of one run.

    amplitudes: (segment, output) -> V, in place of the usual amplitude,
    which also scales its leak to the other band's output on the same side.
    stress: core node -> V, a DC level against 0.6 V on every other node.
    """
    time = TIME if time is None else time
    amplitudes = amplitudes or {}
    vectors = {name: np.interp(time, TIME, wave) for name, wave in SOURCES.items()}
    for output in AMPLITUDE:
        vectors[f"v(load_{output})"] = np.full(len(time), 0.9)

    # Each segment's tones start 1 ns after the edge that ends the previous
    # segment, well ahead of the next measure window.
    start = 0.0
    for segment, end in SEGMENT_END.items():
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


def fake_reader(records):
    def read(path, names):
        vectors = records[path.stem.removeprefix("tune_")]
        return TIME, {name: vectors[name] for name in names}
    return read


def run_main(monkeypatch, capsys, records):
    monkeypatch.setattr(tune, "read_transient", fake_reader(records))
    monkeypatch.setenv("SIGNOFF_DIR", "tune_runs")
    tune.main()
    output = capsys.readouterr()
    values = parse(output.out)
    return values, output.err.splitlines()


def swapped(table, first, second):
    return {**table, first: table[second], second: table[first]}


# ============================================================================
# Segments
# ============================================================================

def test_segment_windows():
    found = segments(TIME, SOURCES)
    assert set(found) == set(SEGMENT_END)
    for name, end in SEGMENT_END.items():
        assert np.array(found[name]) / NS == pytest.approx([end - 3, end], abs=1e-9)


def bad_sources(kind):
    sources = dict(SOURCES)
    if kind == "enable_stuck":
        sources["v(en_lo_s)"] = np.full(len(TIME), 1.2)
    elif kind == "tune_off_ground":
        sources["v(vtune_hi_s)"] = sources["v(vtune_hi_s)"] + 0.1
    elif kind == "tune_midway":
        sources["v(vtune_lo_s)"] = pwl(TUNE_LO[:3] + [(73, 1.2), (73.1, 0.6)])
    elif kind == "no_last_edge":
        sources["v(vtune_hi_s)"] = pwl(TUNE_HI[:-1])
    elif kind == "enable_twice":
        sources["v(en_hi_s)"] = pwl(EN_HI[:3])
    elif kind == "nan":
        sources["v(en_hi_s)"] = np.where(TIME > 50 * NS, np.nan, SOURCES["v(en_hi_s)"])
    return sources


@pytest.mark.parametrize("kind, message", [
    ("enable_stuck", "never switches"),
    ("tune_off_ground", "never reaches 0 V"),
    ("tune_midway", "at neither end"),
    ("no_last_edge", "no segment hi_max"),
    ("enable_twice", "occurs twice"),
    ("nan", None),
])
def test_bad_sources(kind, message):
    with pytest.raises(MeasureError, match=message):
        segments(TIME, bad_sources(kind))


# ============================================================================
# Tones in a window
# ============================================================================

@pytest.fixture(scope="module")
def nominal():
    return record((2, 2))


def test_concurrent_window(nominal):
    found = tones(TIME, nominal, (61 * NS, 64 * NS), ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)
    assert found["hi"].freq / GHZ == pytest.approx(7.28, abs=FREQ_GHZ)
    assert found["lo"].power_dbm == pytest.approx(dbm(0.20), abs=POWER_DB)
    assert found["hi"].power_dbm == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert found["lo"].reason is None and found["hi"].reason is None


def test_single_band_window(nominal):
    found = tones(TIME, nominal, (106 * NS, 109 * NS), ["hi"])
    assert set(found) == {"hi"}
    assert found["hi"].freq / GHZ == pytest.approx(7.33, abs=FREQ_GHZ)


# The weaker high output decides, and a dead band leaks nothing.

@pytest.mark.parametrize("stronger, amplitude, reason", [
    (0.0, 0.0, "no line inside the band"),
    (0.3, 3e-3, "line is 36.5 dB under the other tone"),
    (0.3, 1e-2, None),
], ids=["dead", "suppressed", "weak"])
def test_weak_tone_beside_strong_one(stronger, amplitude, reason):
    vectors = record((2, 2), amplitudes={("con_max_min", "hi_p"): stronger,
                                         ("con_max_min", "hi_n"): amplitude})
    found = tones(TIME, vectors, (61 * NS, 64 * NS), ["lo", "hi"])
    assert found["hi"].reason == reason
    if reason is None:
        assert found["hi"].freq / GHZ == pytest.approx(7.28, abs=FREQ_GHZ)
        assert found["hi"].power_dbm == pytest.approx(dbm(1e-2), abs=POWER_DB)
    else:
        assert found["hi"].freq is None
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)
    assert found["lo"].reason is None


def test_tone_under_floor():
    vectors = record((2, 2), amplitudes={("lo_min", "lo_n"): 1e-4})
    found = tones(TIME, vectors, (95 * NS, 98 * NS), ["lo"])
    assert found["lo"].freq is None
    assert found["lo"].reason == "line at -70.0 dBm is under the -60 dBm floor"
    assert found["lo"].power_dbm == pytest.approx(dbm(1e-4), abs=POWER_DB)


def test_flat_output(nominal):
    # the low outputs sit at DC while the low band is off
    found = tones(TIME, nominal, (106 * NS, 109 * NS), ["lo", "hi"])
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
    found = tones(TIME, vectors, (61 * NS, 64 * NS), ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(5.37, abs=FREQ_GHZ)



# ============================================================================
# Cover and range
# ============================================================================

def tone_table(table, missing=()):
    """code -> condition -> ends as Tones, None for a (code, condition, end) in missing."""
    return {code: {condition: tuple(Tone(None, -70.0, "under the floor")
                                    if (code, condition, end) in missing
                                    else Tone(freq * GHZ, -5.0, None)
                                    for end, freq in enumerate(ends))
                   for condition, ends in rows.items()}
            for code, rows in table.items()}


@pytest.mark.parametrize("band, table, expected", [
    ("lo", LO, LO_MARGIN),
    ("hi", HI, HI_MARGIN),
    ("lo", swapped(LO, 1, 2), swapped(LO_MARGIN, 1, 2)),
    ("hi", swapped(HI, 2, 3), swapped(HI_MARGIN, 2, 3)),
], ids=["lo", "hi", "lo_swapped", "hi_swapped"])
def test_margins(band, table, expected):
    assert margins(tone_table(table), band) == pytest.approx(expected, abs=1e-6)


def test_margin_of_code_with_missing_tone():
    found = margins(tone_table(LO, missing={(2, "hi_max", 0)}), "lo")
    assert found == pytest.approx({**LO_MARGIN, 2: tune.MISSING_MHZ})


def test_range():
    notes = []
    assert range_pct(tone_table(LO), notes) == pytest.approx(LO_RANGE_PCT)
    assert notes == []


def test_range_leaves_out_condition():
    notes = []
    found = range_pct(tone_table(LO, missing={(3, "hi_off", 1)}), notes)
    assert found == pytest.approx(LO_RANGE_WITHOUT_OFF_PCT)
    assert notes == ["lo_range_pct leaves out hi_off, where a low tone is missing"]


def test_range_with_every_condition_missing():
    missing = {(0, condition, 0) for condition in ("hi_min", "hi_max", "hi_off")}
    with pytest.raises(MeasureError, match="no condition"):
        range_pct(tone_table(LO, missing=missing), [])


# ============================================================================
# Figures
# ============================================================================
# In the first case a low output is the weakest of all, 9.5 dB under the
# high tone beside it, and the high tail sees the largest stress. In the
# second case a high output is the weakest, the low pair has the largest
# stress, and the best low and high codes move to 1 and 3.

CASES = {
    "lo_weaker": dict(
        lo_table=LO, hi_table=HI,
        amplitudes={(3, 2): {("con_max_min", "lo_n"): 0.05}},
        stress={(1, 2): {"v(xdut.glo_p)": 2.05}, (2, 3): {"v(xdut.ntail_hi)": -1.02}},
        lo_margin=LO_MARGIN, hi_margin=HI_MARGIN,
        weaker=0.05, diff_db=dbm(0.15) - dbm(0.05), stress_v=1.62),
    "hi_weaker": dict(
        lo_table=swapped(LO, 1, 2), hi_table=swapped(HI, 2, 3),
        amplitudes={(2, 0): {("con_min_max", "hi_p"): 0.08}},
        stress={(1, 2): {"v(xdut.glo_p)": 2.22}, (2, 3): {"v(xdut.ntail_hi)": -0.85}},
        lo_margin=swapped(LO_MARGIN, 1, 2), hi_margin=swapped(HI_MARGIN, 2, 3),
        weaker=0.08, diff_db=dbm(0.20) - dbm(0.08), stress_v=1.62),
}


@pytest.mark.parametrize("name", CASES)
def test_figures(monkeypatch, capsys, name):
    case = CASES[name]
    lo_table, hi_table = case["lo_table"], case["hi_table"]
    records = {run_name(run): record(run, lo_table, hi_table,
                                     case["amplitudes"].get(run), case["stress"].get(run))
               for run in RUNS}
    values, notes = run_main(monkeypatch, capsys, records)
    assert notes == []

    assert values.pop("lo_cover_mhz") == pytest.approx(20.0, abs=MHZ)
    assert values.pop("hi_cover_mhz") == pytest.approx(-50.0, abs=MHZ)
    for band in ("lo", "hi"):
        for code, margin in case[f"{band}_margin"].items():
            assert values.pop(f"{band}_code{code}_margin_mhz") == pytest.approx(margin, abs=MHZ)
    assert values.pop("lo_range_pct") == pytest.approx(LO_RANGE_PCT, abs=0.005)
    assert values.pop("vgd_peak_v") == pytest.approx(case["stress_v"])
    assert values.pop("tune_weaker_tone_dbm") == pytest.approx(dbm(case["weaker"]), abs=POWER_DB)
    assert values.pop("tune_tone_diff_db") == pytest.approx(case["diff_db"], abs=POWER_DB)

    expected = {f"{run_name(run)}_{segment}_f_{band}_ghz": freq / GHZ
                for run in RUNS for segment in SEGMENT_END
                for band, freq in segment_tones(run, segment, lo_table, hi_table).items()}
    assert values == pytest.approx(expected, abs=FREQ_GHZ)


def test_figures_with_missing_tone(monkeypatch, capsys):
    weak = {("lo_max", "lo_p"): 1e-4, ("lo_max", "lo_n"): 1e-4}
    records = {run_name(run): record(run, amplitudes=weak if run == (0, 2) else None)
               for run in RUNS}
    values, notes = run_main(monkeypatch, capsys, records)

    assert values["lo_code0_margin_mhz"] == tune.MISSING_MHZ
    assert values["lo_cover_mhz"] == pytest.approx(20.0, abs=MHZ)
    assert values["lo_range_pct"] == pytest.approx(LO_RANGE_WITHOUT_OFF_PCT, abs=0.005)
    assert "lo0_hi2_lo_max_f_lo_ghz" not in values
    assert values["lo0_hi2_lo_min_f_lo_ghz"] == pytest.approx(4.63, abs=FREQ_GHZ)
    assert notes == [
        "slatone.post.tune: run lo0_hi2, window lo_max (70.0 to 73.0 ns): lo tone missing, "
        "line at -70.0 dBm is under the -60 dBm floor",
        "slatone.post.tune: lo_range_pct leaves out hi_off, where a low tone is missing",
    ]


# ============================================================================
# Failures
# ============================================================================

def write_raw(path, vectors, time):
    raw = RawWrite()
    raw.add_trace(Trace("time", time))
    for name, wave in vectors.items():
        raw.add_trace(Trace(name, wave))
    raw.save(path)


@pytest.fixture
def short_run(tmp_path):
    """First run as a raw file of its first 0.4 ns, every vector present."""
    time = TIME[:201]
    write_raw(tmp_path / "tune_lo0_hi2.raw", record((0, 2), time=time), time)
    return tmp_path / "tune_lo0_hi2.raw"


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_no_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such raw file"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_short_raw_file_is_read(short_run):
    read_transient(short_run, ["v(load_lo_p)", "v(en_lo_s)"])
    with pytest.raises(MeasureError, match="never switches"):
        tune.figures(short_run.parent)


def test_truncated_raw_file(short_run, monkeypatch, capsys):
    short_run.write_bytes(short_run.read_bytes()[:-500])
    with pytest.raises(RawFileError):
        tune.figures(short_run.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(short_run.parent))
    with pytest.raises(SystemExit, match="tune_lo0_hi2.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_vector(tmp_path):
    time = TIME[:201]
    vectors = record((0, 2), time=time)
    del vectors["v(vtune_hi_s)"]
    write_raw(tmp_path / "tune_lo0_hi2.raw", vectors, time)
    with pytest.raises(RawFileError, match=r"v\(vtune_hi_s\)"):
        tune.figures(tmp_path)


def test_noise_window_is_a_missing_tone(nominal):
    # 10 uV of noise on the low outputs, whose phase slope is meaningless
    vectors = dict(nominal)
    noise = np.random.default_rng(7).normal(0, 1e-5, (2, len(TIME)))
    vectors["v(load_lo_p)"] = 0.9 + noise[0]
    vectors["v(load_lo_n)"] = 0.9 + noise[1]
    found = tones(TIME, vectors, (61 * NS, 64 * NS), ["lo", "hi"])
    assert found["lo"].freq is None
    assert "floor" in found["lo"].reason
    assert found["hi"].freq is not None
