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
# A run is a list of spans, each (end in ns, state), and every span ends
# with the window that is measured. As in the bench, the screens run the
# high band alone and then the low band alone, and the best pair (1, 1) runs
# concurrently from a set point inside both bands to the four tune corners. A span with both
# bands off stands for a band stopped for a tune fall or a code change.

T_EN = 1.0
OFF  = None


def state(lo_end, hi_end, pair):
    """Running bands' tune ends (None for an off band) and the codes."""
    return {"lo_end": lo_end, "hi_end": hi_end, "pair": pair}


def screen(hi_code, lo_visits):
    """High code alone at both ends, then the low visits, each (code, ends)."""
    run = [(18.0, state(OFF, "min", (lo_visits[0][0], hi_code))),
           (32.0, state(OFF, "max", (lo_visits[0][0], hi_code)))]
    end = 32.0
    for index, (code, ends) in enumerate(lo_visits):
        if index:
            end += 7.0
            run.append((end, state(OFF, OFF, (code, hi_code))))
        for tune_end in ends:
            end += 17.0 if tune_end == ends[0] else 14.0
            run.append((end, state(tune_end, OFF, (code, hi_code))))
    return run


def concurrent(pair, corners):
    """Both bands from off at their set points, then each corner in turn."""
    run, end = [(26.0, state("set", "set", pair))], 26.0
    for lo_end, hi_end in corners:
        end += 20.0
        run.append((end, state(lo_end, hi_end, pair)))
    return run


RUNS = {
    "screen_1": screen(2, [(1, ("min", "max")), (3, ("min",))]),
    "screen_2": screen(1, [(0, ("min", "max"))]),
    "con_1":    concurrent((1, 1), [("max", "max"), ("max", "min"), ("min", "min"),
                                    ("min", "max")]),
}


def time_of(run):
    return 2e-12 * np.arange(int(round(run[-1][0] * NS / 2e-12)) + 1)


def levels(found):
    lo_code, hi_code = found["pair"]
    tune = {"min": 0.0, "set": 0.25, "max": VDD, None: 0.0}
    return {"v(en_lo_s)":    VDD * (found["lo_end"] is not None),
            "v(en_hi_s)":    VDD * (found["hi_end"] is not None),
            "v(vtune_lo_s)": tune[found["lo_end"]],
            "v(vtune_hi_s)": tune[found["hi_end"]],
            "v(cb_lo0_s)":   VDD * (lo_code % 2),
            "v(cb_lo1_s)":   VDD * (lo_code // 2),
            "v(cb_hi0_s)":   VDD * (hi_code % 2),
            "v(cb_hi1_s)":   VDD * (hi_code // 2)}


def source_corners(run):
    """PWL corners (ns, V) of every source, 0.1 ns edges at the span ends."""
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
# code -> GHz at tune 0, the set point and tune max, each band alone. A higher
# code lowers both ends. Concurrently, the other band's tune end pulls each
# tone by PULL_GHZ.

LO = {0: (4.86, 5.20, 5.60), 1: (4.64, 5.08, 5.38), 2: (4.43, 4.86, 5.06),
      3: (4.25, 4.60, 4.85)}
HI = {0: (6.95, 7.30, 7.62), 1: (6.52, 6.95, 7.35), 2: (6.45, 6.80, 7.15),
      3: (6.20, 6.55, 6.90)}
PULL_GHZ = {"lo": {"min": -0.01, "set": 0.0, "max": 0.02},
            "hi": {"min": 0.015, "set": 0.0, "max": -0.01}}
INDEX = {"min": 0, "set": 1, "max": 2}

# Worked by hand. Low code 1 alone reaches 260 MHz under 4.9 GHz and 80 MHz
# over 5.3 GHz, code 0 40 MHz under 4.9 GHz, so code 1 is best. Beside high
# code 1 the high tune at 0 pulls its top down to 5.37 GHz and the high tune
# at max its bottom up to 4.66 GHz, so it covers by 70 MHz. High code 1 alone
# reaches 80 MHz under 6.6 GHz and 150 MHz over 7.2 GHz, code 2 misses
# 7.2 GHz by 50 MHz; beside low code 1 the low tune at 0 lifts its bottom to
# 6.535 GHz and the low tune at max lowers its top to 7.34 GHz, so it covers
# by 65 MHz.
LO_COVER_MHZ = 70.0
HI_COVER_MHZ = 65.0
ALONE_MARGIN = {"lo": {0: 40.0, 1: 80.0}, "hi": {1: 80.0, 2: -50.0}}

# low tone alone from 4.25 GHz (code 3 at tune 0) to 5.60 GHz (code 0 at max)
LO_RANGE_PCT = (5.60 - 4.25) / ((5.60 + 4.25) / 2) * 100

AMPLITUDE = {"lo_p": 0.20, "lo_n": 0.21, "hi_p": 0.16, "hi_n": 0.15}

# share of the other band's tone, and a product line at 2 f_lo - f_hi, at
# every output while both run
LEAK    = 0.05
PRODUCT = 2e-3


def segment_tones(found, table=None):
    """Frequency in Hz of each running band in a span."""
    table = table or {"lo": LO, "hi": HI}
    freqs = {}
    for band, other in (("lo", "hi"), ("hi", "lo")):
        end = found[f"{band}_end"]
        if end is None:
            continue
        code = found["pair"][0 if band == "lo" else 1]
        freq = table[band][code][INDEX[end]]
        if found[f"{other}_end"] is not None:
            freq += PULL_GHZ[band][found[f"{other}_end"]]
        freqs[band] = freq * GHZ
    return freqs


def record(name, amplitudes=None, freqs=None, stress=None, time=None, run=None,
           products=None):
    """Sources, outputs and core nodes of one run.

    amplitudes: (span index, output) -> V in place of the usual amplitude.
    freqs: (span index, band) -> Hz in place of the table. stress: core node
    -> V, a DC level against 0.6 V on every other node. products: span index
    -> V of the product line in place of PRODUCT.
    """
    run = run or RUNS[name]
    time = time_of(run) if time is None else time
    amplitudes, freqs, products = amplitudes or {}, freqs or {}, products or {}
    vectors = sources(run, time)
    for output in AMPLITUDE:
        vectors[f"v(load_{output})"] = np.full(len(time), 0.9)

    # Each span's tones start 1 ns after the edge that ends the span before.
    start = 0.0
    for index, (end, found) in enumerate(run):
        inside = (time >= start * NS) & (time < (end + 1) * NS)
        running = segment_tones(found)
        running.update({band: freq for (span, band), freq in freqs.items()
                        if span == index and band in running})
        level = {output: amplitudes.get((index, output), amplitude)
                 for output, amplitude in AMPLITUDE.items()}
        for output in AMPLITUDE:
            band, side = output.split("_")
            other = "hi" if band == "lo" else "lo"
            sign = 1 if side == "p" else -1
            wave = vectors[f"v(load_{output})"]
            if band in running:
                wave[inside] += (sign * level[output]
                                 * np.cos(2 * np.pi * running[band] * time[inside]))
            if band in running and other in running:
                wave[inside] += (sign * LEAK * level[f"{other}_{side}"]
                                 * np.cos(2 * np.pi * running[other] * time[inside] + 1.0))
                product = 2 * running["lo"] - running["hi"]
                wave[inside] += (sign * products.get(index, PRODUCT)
                                 * np.cos(2 * np.pi * product * time[inside] + 0.3))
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


def records_of(runs=RUNS, amplitudes=None, freqs=None, stress=None, products=None):
    amplitudes, freqs, stress = amplitudes or {}, freqs or {}, stress or {}
    products = products or {}
    return {name: record(name, amplitudes=amplitudes.get(name), freqs=freqs.get(name),
                         stress=stress.get(name), run=run, products=products.get(name))
            for name, run in runs.items()}


# ============================================================================
# Segments
# ============================================================================

@pytest.mark.parametrize("name", RUNS)
def test_segment_windows(name):
    run = RUNS[name]
    found = segments(time_of(run), sources(run))
    expected = [(end, item) for end, item in run if item["lo_end"] or item["hi_end"]]
    assert len(found) == len(expected)
    for (kind, pair, ends, window), (end, item) in zip(found, expected):
        assert pair == item["pair"]
        assert ends == {band: item[f"{band}_end"] for band in ("lo", "hi")
                        if item[f"{band}_end"]}
        assert kind == ("con" if len(ends) == 2 else "single")
        length = 5.0 if set(ends.values()) == {"set"} and kind == "con" else 3.0
        assert np.array(window) / NS == pytest.approx([end - length, end], abs=1e-9)


def test_code_change_while_off_starts_a_new_pair():
    found = segments(time_of(RUNS["screen_1"]), sources(RUNS["screen_1"]))
    assert [(pair, ends) for _, pair, ends, _ in found] == [
        ((1, 2), {"hi": "min"}), ((1, 2), {"hi": "max"}),
        ((1, 2), {"lo": "min"}), ((1, 2), {"lo": "max"}), ((3, 2), {"lo": "min"})]


def bad_sources(kind):
    run = RUNS["con_1"]
    time = time_of(run)
    found = sources(run)
    if kind == "enable_stuck":
        found["v(en_lo_s)"] = np.full(len(time), VDD)
    elif kind == "tune_off_ground":
        for name in ("v(vtune_lo_s)", "v(vtune_hi_s)"):
            found[name] = found[name] + 0.1
    elif kind == "nan":
        found["v(en_hi_s)"] = np.where(time > 50 * NS, np.nan, found["v(en_hi_s)"])
    return time, found


@pytest.mark.parametrize("kind, message", [
    ("enable_stuck", "high from the start"),
    ("tune_off_ground", "no tune source reaches 0 V"),
    ("nan", None),
])
def test_bad_sources(kind, message):
    with pytest.raises(MeasureError, match=message):
        segments(*bad_sources(kind))


# ============================================================================
# Tones in a window
# ============================================================================

@pytest.fixture(scope="module")
def nominal():
    return record("con_1")


# pair (1, 1) at both tunes 0, each tone pulled by the other's tune
LAST = (83 * NS, 86 * NS)


def test_concurrent_window(nominal):
    found = tones(time_of(RUNS["con_1"]), nominal, LAST, ["lo", "hi"])
    assert found["lo"].freq / GHZ == pytest.approx(4.63, abs=FREQ_GHZ)
    assert found["hi"].freq / GHZ == pytest.approx(6.535, abs=FREQ_GHZ)
    assert found["lo"].power_dbm == pytest.approx(dbm(0.20), abs=POWER_DB)
    assert found["hi"].power_dbm == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert found["lo"].reason is None and found["hi"].reason is None


@pytest.mark.parametrize("stronger, amplitude, reason", [
    (0.0, 0.0, "line at -122.4 dBm is under the -60 dBm floor"),
    (0.3, 3e-3, "line is 36.5 dB under the other tone"),
    (0.3, 1e-2, None),
], ids=["dead", "suppressed", "weak"])
def test_weak_tone_beside_strong_one(stronger, amplitude, reason):
    vectors = record("con_1", amplitudes={(3, "hi_p"): stronger, (3, "hi_n"): amplitude})
    found = tones(time_of(RUNS["con_1"]), vectors, LAST, ["lo", "hi"])
    assert found["hi"].reason == reason
    if reason is None:
        assert found["hi"].power_dbm == pytest.approx(dbm(1e-2), abs=POWER_DB)
    else:
        assert found["hi"].freq is None
    assert found["lo"].reason is None


def test_tone_under_floor():
    vectors = record("screen_2", amplitudes={(3, "lo_n"): 1e-4})
    found = tones(time_of(RUNS["screen_2"]), vectors, (59 * NS, 62 * NS), ["lo"])
    assert found["lo"].freq is None
    assert found["lo"].reason == "line at -70.0 dBm is under the -60 dBm floor"


# ============================================================================
# Figures
# ============================================================================
# The peak stress and the lowest bank node sit in different runs, swapped
# between the two cases.

LOW_NODE = "v(xdut.xhi.b1_n)"

CASES = {
    "stress_in_pair": dict(
        stress={"con_1": {"v(xdut.glo_p)": 2.05}, "screen_1": {LOW_NODE: 0.43}},
        stress_v=1.45, bank_v=0.43),
    "stress_alone": dict(
        stress={"screen_2": {"v(xdut.glo_p)": 2.22}, "con_1": {LOW_NODE: -0.31}},
        stress_v=1.62, bank_v=-0.31),
}


@pytest.mark.parametrize("name", CASES)
def test_figures(monkeypatch, capsys, name):
    case = CASES[name]
    values, notes = run_main(monkeypatch, capsys, records_of(stress=case["stress"]))

    assert values["lo_cover_mhz"] == pytest.approx(LO_COVER_MHZ, abs=MHZ)
    assert (values["lo_cover_lo_code"], values["lo_cover_hi_code"]) == (1, 1)
    assert values["lo_cover_alone_partner"] == 2
    assert values["hi_cover_mhz"] == pytest.approx(HI_COVER_MHZ, abs=MHZ)
    assert (values["hi_cover_lo_code"], values["hi_cover_hi_code"]) == (1, 1)
    assert values["hi_cover_alone_partner"] == 0
    for band, margins in ALONE_MARGIN.items():
        for code, margin in margins.items():
            assert values[f"{band}_code{code}_alone_margin_mhz"] == pytest.approx(margin, abs=MHZ)
    assert values["lo_range_pct"] == pytest.approx(LO_RANGE_PCT, abs=0.01)
    assert values["vgd_peak_v"] == pytest.approx(case["stress_v"])
    assert values["bank_node_low_v"] == pytest.approx(case["bank_v"])

    # only the set point lies in both bands
    assert values["tune_in_band_segments"] == 1
    assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert values["tune_tone_diff_db"] == pytest.approx(dbm(0.20) - dbm(0.15), abs=POWER_DB)
    assert values["tune_imd_rejection_db"] == pytest.approx(dbm(0.15) - dbm(PRODUCT), abs=0.2)
    assert values["con_1_con_max_min_f_lo_ghz"] == pytest.approx(5.37, abs=FREQ_GHZ)

    coexistence = [note for note in notes if "coexistence" in note]
    assert len(coexistence) == 5
    assert sum("in band, gates" in note for note in coexistence) == 1
    assert not [note for note in notes if "missing" in note or "undecided" in note]


# A weak tone in a corner moved to both bands sets the figures, in either
# band, and one just outside a band edge does not.

@pytest.mark.parametrize("span, freqs, band, gates", [
    (2, {"lo": 5.295, "hi": 6.605}, "lo", True),
    (2, {"lo": 5.305, "hi": 6.605}, "lo", False),
    (3, {"lo": 4.905, "hi": 7.195}, "hi", True),
    (3, {"lo": 4.905, "hi": 7.205}, "hi", False),
    (4, {"lo": 4.905, "hi": 6.605}, "hi", True),
    (4, {"lo": 4.895, "hi": 6.605}, "hi", False),
])
def test_band_edge_decides_gating(monkeypatch, capsys, span, freqs, band, gates):
    outputs = {(span, f"{band}_p"): 0.05, (span, f"{band}_n"): 0.05}
    moved = {(span, name): freq * GHZ for name, freq in freqs.items()}
    values, notes = run_main(monkeypatch, capsys,
                             records_of(amplitudes={"con_1": outputs}, freqs={"con_1": moved}))
    if gates:
        assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.05), abs=POWER_DB)
        assert values["tune_tone_diff_db"] > 9
        assert values["tune_in_band_segments"] == 2
    else:
        assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.15), abs=POWER_DB)
        assert values["tune_tone_diff_db"] < 3
        assert values["tune_in_band_segments"] == 1
        assert sum("outside, gates nothing" in note for note in notes) == 4


# The weaker tone and the larger difference are found whichever band and
# whichever in-band segment holds them.

@pytest.mark.parametrize("first, second", [
    ((0, "lo", 0.08), (4, "hi", 0.06)),
    ((0, "hi", 0.06), (4, "lo", 0.08)),
])
def test_worst_in_band_segment_in_either_order(monkeypatch, capsys, first, second):
    amplitudes = {}
    for span, band, level in (first, second):
        amplitudes[span, f"{band}_p"] = level
        amplitudes[span, f"{band}_n"] = level
    moved = {(4, "lo"): 5.1 * GHZ, (4, "hi"): 6.9 * GHZ}
    values, _ = run_main(monkeypatch, capsys,
                         records_of(amplitudes={"con_1": amplitudes}, freqs={"con_1": moved}))
    assert values["tune_in_band_segments"] == 2
    assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.06), abs=POWER_DB)
    other = {"lo": 0.20, "hi": 0.15}
    differences = [abs(dbm(other["hi" if band == "lo" else "lo"]) - dbm(level))
                   for _, band, level in (first, second)]
    assert values["tune_tone_diff_db"] == pytest.approx(max(differences), abs=POWER_DB)


@pytest.mark.parametrize("levels", [(6e-3, 1e-3), (1e-3, 6e-3)])
def test_strongest_product_in_either_segment(monkeypatch, capsys, levels):
    moved = {(4, "lo"): 5.1 * GHZ, (4, "hi"): 6.9 * GHZ}
    values, _ = run_main(monkeypatch, capsys,
                         records_of(freqs={"con_1": moved},
                                    products={"con_1": dict(zip((0, 4), levels))}))
    assert values["tune_imd_rejection_db"] == pytest.approx(dbm(0.15) - dbm(6e-3), abs=0.2)


def test_missing_tone_in_band_fails_the_rows(monkeypatch, capsys):
    dead = {"con_1": {(0, "hi_p"): 0.0, (0, "hi_n"): 0.0}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=dead))
    for name in ("tune_weaker_tone_dbm", "tune_tone_diff_db", "tune_imd_rejection_db"):
        assert name not in values
    assert any("a tone is missing in the in-band segment con_1, lo 1 hi 1, con_set_set" in note
               for note in notes)


def test_missing_tone_at_a_corner_outside_gates_nothing(monkeypatch, capsys):
    # high tone lost at vtune_lo 0 with vtune_hi max, where low code 1 alone
    # sits at 4.64 GHz, outside its band
    dead = {"con_1": {(4, "hi_p"): 0.0, (4, "hi_n"): 0.0}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=dead))
    assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert "hi_cover_mhz" not in values
    assert any("hi tone missing with lo_min" in note for note in notes)
    assert "hi_pair_lo1_hi1_margin_mhz" not in values


def test_run_without_in_band_segment_fails(monkeypatch, capsys):
    # the set point's low tone sits over 5.3 GHz
    values, notes = run_main(monkeypatch, capsys,
                             records_of(freqs={"con_1": {(0, "lo"): 5.35 * GHZ}}))
    assert "tune_weaker_tone_dbm" not in values
    assert any("con_1 has no in-band concurrent segment" in note for note in notes)


def test_second_run_without_in_band_segment_fails(monkeypatch, capsys):
    runs = dict(RUNS, con_2=concurrent((1, 1), [("min", "max")]))
    values, notes = run_main(monkeypatch, capsys,
                             records_of(runs=runs, freqs={"con_2": {(0, "lo"): 5.35 * GHZ}}),
                             runs=runs)
    assert "tune_weaker_tone_dbm" not in values
    assert any("con_2 has no in-band concurrent segment" in note for note in notes)


# ============================================================================
# High cover pair
# ============================================================================
# Where the best low code alone ends above 5.3 GHz, the bench runs the best
# high code again beside the next low code up, from off at both tunes 0
# through the four tune corners, with no set point. The high band is stopped
# for its tune fall, 4 ns too short for a segment, and added back to the
# running low band at the closest corner. Low code 2 never ran alone.

def corners(pair):
    return [(24.0, state("min", "min", pair)), (37.0, state("min", "max", pair)),
            (50.0, state("max", "max", pair)), (54.0, state("max", OFF, pair)),
            (74.0, state("max", "min", pair))]


COVER_RUNS = dict(RUNS, con_2=corners((2, 1)))

# high tone of pair (1, 1) stopped at vtune_lo max with vtune_hi 0
HI_STOPS = {"con_1": {(2, "hi_p"): 0.0, (2, "hi_n"): 0.0}}


def cover_main(monkeypatch, capsys, amplitudes=None, freqs=None):
    return run_main(monkeypatch, capsys,
                    records_of(runs=COVER_RUNS, amplitudes=amplitudes, freqs=freqs),
                    runs=COVER_RUNS)


def test_cover_run_segments():
    run = COVER_RUNS["con_2"]
    found = segments(time_of(run), sources(run))
    assert [(kind, pair, ends) for kind, pair, ends, _ in found] == [
        ("con", (2, 1), {"lo": "min", "hi": "min"}), ("con", (2, 1), {"lo": "min", "hi": "max"}),
        ("con", (2, 1), {"lo": "max", "hi": "max"}), ("con", (2, 1), {"lo": "max", "hi": "min"})]
    windows = [np.array(window) / NS for *_, window in found]
    assert windows == [pytest.approx([end - 3.0, end], abs=1e-9) for end in (24, 37, 50, 74)]


def test_high_cover_takes_the_second_pair(monkeypatch, capsys):
    values, notes = cover_main(monkeypatch, capsys, amplitudes=HI_STOPS)

    # beside low code 2 the high tone holds: 6.535 GHz at vtune_lo 0 and
    # 7.34 GHz at vtune_lo max bound it, as beside low code 1
    assert values["hi_cover_mhz"] == pytest.approx(HI_COVER_MHZ, abs=MHZ)
    assert (values["hi_cover_lo_code"], values["hi_cover_hi_code"]) == (2, 1)
    assert values["hi_cover_alone_partner"] == 0
    assert values["hi_pair_lo2_hi1_margin_mhz"] == pytest.approx(HI_COVER_MHZ, abs=MHZ)
    assert "hi_pair_lo1_hi1_margin_mhz" not in values
    assert any("pair lo 1 hi 1: hi tone missing with lo_max" in note for note in notes)

    # the low cover keeps the best low code's pair
    assert values["lo_cover_mhz"] == pytest.approx(LO_COVER_MHZ, abs=MHZ)
    assert (values["lo_cover_lo_code"], values["lo_cover_hi_code"]) == (1, 1)
    assert "lo_pair_lo2_hi1_margin_mhz" not in values

    # the cover run lies outside the bands, and only the set point gates
    coexistence = [note for note in notes if "coexistence" in note]
    assert len(coexistence) == 9
    assert sum("con_2, lo 2 hi 1" in note and "outside, gates nothing" in note
               for note in coexistence) == 4
    assert values["tune_in_band_segments"] == 1
    assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.15), abs=POWER_DB)
    assert values["con_2_con_max_min_f_lo_ghz"] == pytest.approx(5.05, abs=FREQ_GHZ)
    assert values["con_2_con_max_min_f_hi_ghz"] == pytest.approx(6.51, abs=FREQ_GHZ)
    assert not [note for note in notes if "undecided" in note]


# Both pairs complete: the high cover takes the better one and prints it.

@pytest.mark.parametrize("span, freq, pair, margin, other", [
    (0, 6.50, (2, 1), 80.0, HI_COVER_MHZ),
    (4, 6.58, (1, 1), HI_COVER_MHZ, 20.0),
], ids=["second_pair", "first_pair"])
def test_high_cover_takes_the_better_pair(monkeypatch, capsys, span, freq, pair, margin, other):
    values, _ = cover_main(monkeypatch, capsys, freqs={"con_2": {(span, "hi"): freq * GHZ}})
    assert values["hi_cover_mhz"] == pytest.approx(margin, abs=MHZ)
    assert (values["hi_cover_lo_code"], values["hi_cover_hi_code"]) == pair
    assert values["hi_pair_lo1_hi1_margin_mhz"] == pytest.approx(HI_COVER_MHZ, abs=MHZ)
    second = margin if pair == (2, 1) else other
    assert values["hi_pair_lo2_hi1_margin_mhz"] == pytest.approx(second, abs=MHZ)
    assert (values["lo_cover_lo_code"], values["lo_cover_hi_code"]) == (1, 1)


def test_high_tone_stopped_in_both_pairs(monkeypatch, capsys):
    dead = dict(HI_STOPS, con_2={(4, "hi_p"): 0.0, (4, "hi_n"): 0.0})
    values, notes = cover_main(monkeypatch, capsys, amplitudes=dead)
    assert "hi_cover_mhz" not in values
    assert any("a hi tone is missing in every pair with hi code 1" in note for note in notes)
    assert values["lo_cover_mhz"] == pytest.approx(LO_COVER_MHZ, abs=MHZ)
    # the high tone alone at tune 0 sits at 6.52 GHz, outside its band
    assert values["tune_in_band_segments"] == 1


def test_cover_run_segment_in_both_bands_gates(monkeypatch, capsys):
    # the closest corner moved into both bands, with a weak high tone
    moved = {"con_2": {(4, "lo"): 5.05 * GHZ, (4, "hi"): 6.65 * GHZ}}
    weak = {"con_2": {(4, "hi_p"): 0.05, (4, "hi_n"): 0.05}}
    values, notes = cover_main(monkeypatch, capsys, amplitudes=weak, freqs=moved)
    assert values["tune_in_band_segments"] == 2
    assert values["tune_weaker_tone_dbm"] == pytest.approx(dbm(0.05), abs=POWER_DB)
    assert any("con_2, lo 2 hi 1, con_max_min" in note and "in band, gates" in note
               for note in notes)
    # the pair then misses 6.6 GHz by 50 MHz, and the first pair covers
    assert (values["hi_cover_lo_code"], values["hi_cover_hi_code"]) == (1, 1)
    assert values["hi_pair_lo2_hi1_margin_mhz"] == pytest.approx(-50.0, abs=MHZ)


@pytest.mark.parametrize("span, hi_ghz, gates", [(0, 6.70, False), (2, 7.15, True)],
                         ids=["tune_0", "tune_max"])
def test_missing_low_tone_of_an_unscreened_code(monkeypatch, capsys, span, hi_ghz, gates):
    # Low code 2 never ran alone, and the high tone beside it is moved into
    # its band. At tune 0 code 1 alone (4.64 GHz) bounds it under 4.9 GHz; at
    # tune max only lower codes ran, which bound it from above, so its place
    # stays unknown and the segment counts in band.
    dead = {"con_2": {(span, "lo_p"): 0.0, (span, "lo_n"): 0.0}}
    moved = {"con_2": {(span, "hi"): hi_ghz * GHZ}}
    values, notes = cover_main(monkeypatch, capsys, amplitudes=dead, freqs=moved)
    if gates:
        assert "tune_weaker_tone_dbm" not in values
        assert any("a tone is missing in the in-band segment con_2, lo 2 hi 1, con_max_max"
                   in note for note in notes)
    else:
        assert values["tune_in_band_segments"] == 1
        assert any("con_2, lo 2 hi 1, con_min_min" in note and "outside, gates nothing" in note
                   for note in notes)
    assert values["hi_cover_mhz"] > 0


def test_corner_run_alone_decides_no_coexistence(monkeypatch, capsys):
    # without the set-point run no concurrent segment lies in both bands
    runs = {name: run for name, run in COVER_RUNS.items() if name != "con_1"}
    values, notes = run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)
    assert "tune_weaker_tone_dbm" not in values
    assert any("no concurrent segment lies in both bands" in note for note in notes)
    assert (values["hi_cover_lo_code"], values["hi_cover_hi_code"]) == (2, 1)
    assert "lo_cover_mhz" not in values


def segment_of(kind, pair, ends, freqs):
    return tune.Segment("run", kind, pair, ends, (0.0, 1.0),
                        {band: tune.Tone(freqs.get(band), -10.0, None if band in freqs else "gone")
                         for band in ends})


@pytest.mark.parametrize("alone, inside", [
    ({}, True),
    ({1: 5.25}, True),
    ({1: 5.35}, False),
    ({0: 5.20}, True),
    ({3: 4.95}, True),
    ({3: 5.32}, False),
    ({0: 5.40, 3: 4.95}, True),
], ids=["unknown", "own_inside", "own_outside", "lower_code_inside", "higher_code_inside",
        "higher_code_over", "both_inside"])
def test_missing_tone_placed_by_codes_alone(alone, inside):
    # low code 1 missing at vtune_lo max beside a high tone inside its band
    found = [segment_of("single", (code, 1), {"lo": "max"}, {"lo": freq * GHZ})
             for code, freq in alone.items()]
    segment = segment_of("con", (1, 1), {"lo": "max", "hi": "min"}, {"hi": 6.7 * GHZ})
    assert tune.in_band(segment, found + [segment]) == inside


def test_unscreened_code_leaves_cover_undecided(monkeypatch, capsys):
    # without the second screen, low code 0 and high code 0 stay unbounded
    runs = {name: run for name, run in RUNS.items() if name != "screen_2"}
    values, notes = run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)
    assert "lo_cover_mhz" not in values and "hi_cover_mhz" not in values
    assert any("lo code 0 was not screened and could cover by up to 260.0 MHz" in note
               for note in notes)
    assert "lo_range_pct" not in values


def test_code_with_a_missing_end_still_bounds_the_next(monkeypatch, capsys):
    # high code 2 alone gives no tone at tune 0, but its 7.15 GHz at tune max
    # still keeps code 3 under the 80 MHz of code 1
    dead = {"screen_1": {(0, "hi_p"): 0.0, (0, "hi_n"): 0.0}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=dead))
    assert "hi_code2_alone_margin_mhz" not in values
    assert values["hi_cover_mhz"] == pytest.approx(HI_COVER_MHZ, abs=MHZ)
    assert not [note for note in notes if "undecided" in note]


def test_tone_falling_with_tune_fails(monkeypatch, capsys):
    swapped = {"screen_2": {(2, "lo"): 5.60 * GHZ, (3, "lo"): 4.86 * GHZ}}
    with pytest.raises(SystemExit, match="lo code 0 falls from 5.6000 to 4.8600 GHz"):
        run_main(monkeypatch, capsys, records_of(freqs=swapped))


def test_missing_range_end(monkeypatch, capsys):
    dead = {"screen_1": {(5, "lo_p"): 1e-4, (5, "lo_n"): 1e-4}}
    values, notes = run_main(monkeypatch, capsys, records_of(amplitudes=dead))
    assert "lo_range_pct" not in values
    assert ("slatone.post.tune: lo code 3 has no tone alone at tune min, "
            "so lo_range_pct is not measured") in notes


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
    with pytest.raises(SystemExit, match="no screen run tune_screen_1.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_no_concurrent_run(monkeypatch, capsys):
    runs = {name: run for name, run in RUNS.items() if not name.startswith("con")}
    with pytest.raises(SystemExit, match="no concurrent run"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_concurrent_run_without_concurrent_segment(monkeypatch, capsys):
    runs = dict(RUNS, con_2=screen(1, [(0, ("min",))]))
    with pytest.raises(SystemExit, match="tune_con_2.raw holds no concurrent segment"):
        run_main(monkeypatch, capsys, records_of(runs=runs), runs=runs)


def test_unknown_raw_file(tmp_path):
    (tmp_path / "tune_lo0_hi2.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="no run of the tune bench"):
        tune.figures(tmp_path)


@pytest.fixture
def short_run(tmp_path):
    """First screen as a raw file of its first 0.4 ns, every vector present."""
    time = time_of(RUNS["screen_1"])[:201]
    path = tmp_path / "tune_screen_1.raw"
    write_raw(path, record("screen_1", time=time), time)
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
    with pytest.raises(SystemExit, match="tune_screen_1.raw"):
        tune.main()
    assert capsys.readouterr().out == ""


def test_missing_vector(tmp_path):
    time = time_of(RUNS["screen_1"])[:201]
    vectors = record("screen_1", time=time)
    del vectors["v(cb_hi1_s)"]
    write_raw(tmp_path / "tune_screen_1.raw", vectors, time)
    with pytest.raises(RawFileError, match=r"v\(cb_hi1_s\)"):
        tune.figures(tmp_path)
