# ----------------------------------------------------------------------------
# test_post_loop.py  open-loop gain figures on synthetic two-tone runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.signals import assert_fails, parse, run_post
from spicelib.raw.raw_write import RawWrite, Trace

from slatone.measure import MeasureError
from slatone.measure.gateloop import zero_phase_gain
from slatone.measure.rawfile import RawFileError, read_ac
from slatone.post import loop
from slatone.post.loop import crossing, gain, largest_real_part, settled_gain

F_LO    = 5.0712e9
F_HI    = 6.9345e9
SMALL_V = 0.05
SWINGS  = ("0.3", "0.45", "0.6", "0.8", "1.0", "1.2")
LOG     = f"f_lo_loop_hz = {F_LO:.6e}\nf_hi_loop_hz = {F_HI:.6e}\n"

# share of each tone at the other core's drive
R_HL = -0.365
R_LH = 0.274

TIME = 2e-12 * np.arange(4001)


def tone(freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * TIME + phase)


def differential(name, difference, common):
    return {f"v({name}_p)": common + difference / 2, f"v({name}_n)": common - difference / 2}


def core_record(core, drive, winding):
    """Both ends of one core's drive and winding from their differences.

    Each carries a common-mode tone of its own, so a sum of the ends in
    place of their difference reads a wrong gain.
    """
    return {**differential(f"drv{core}", drive, 0.6 + tone(F_LO, 0.04) + tone(F_HI, 0.03)),
            **differential(f"g{core}", winding, 0.7 + tone(F_LO, 0.01) + tone(F_HI, 0.05))}


# ============================================================================
# Gain
# ============================================================================
# The low core's winding carries 0.8 of its drive, the high core's 1.6, each
# with some of the other tone beside it.

@pytest.fixture
def two_cores():
    low = core_record("lo", tone(F_LO, 0.2) + tone(F_HI, 0.3 * R_HL),
                      tone(F_LO, 0.16, 0.9) + tone(F_HI, 0.02))
    high = core_record("hi", tone(F_HI, 0.1) + tone(F_LO, 0.2 * R_LH),
                       tone(F_HI, 0.16, -2.1) + tone(F_LO, 0.03))
    return {**low, **high}


def test_gain_of_each_core(two_cores):
    assert gain(TIME, two_cores, "lo", F_LO) == pytest.approx(0.8, rel=1e-3)
    assert gain(TIME, two_cores, "hi", F_HI) == pytest.approx(1.6, rel=1e-3)


def test_gain_at_other_tone(two_cores):
    assert gain(TIME, two_cores, "lo", F_HI) == pytest.approx(0.02 / (0.3 * -R_HL), rel=1e-3)


def test_gain_reads_last_window(two_cores):
    early = TIME < 3.5e-9
    two_cores["v(glo_p)"] = np.where(early, 0.0, two_cores["v(glo_p)"])
    assert gain(TIME, two_cores, "lo", F_LO) == pytest.approx(0.8, rel=1e-3)


def test_unsettled_gain_fails(two_cores):
    # the winding grows by 10% from the first 4 ns to the last
    growth = np.where(TIME < 4e-9, 1.0, 1.1)
    for side in ("p", "n"):
        two_cores[f"v(glo_{side})"] = 0.7 + (two_cores[f"v(glo_{side})"] - 0.7) * growth
    with pytest.raises(MeasureError, match="not settled"):
        settled_gain(TIME, two_cores, "lo", F_LO)


def test_settled_gain(two_cores):
    assert settled_gain(TIME, two_cores, "hi", F_HI) == pytest.approx(1.6, rel=1e-3)


def test_gain_without_drive(two_cores):
    two_cores["v(drvlo_n)"] = two_cores["v(drvlo_p)"]
    with pytest.raises(MeasureError):
        gain(TIME, two_cores, "lo", F_LO)


# ============================================================================
# Crossing
# ============================================================================
# A gain that falls exponentially with the swing is a straight line in log,
# so the interpolated crossing is exact.

def falling(swings, slope, crossing_v):
    return np.exp(-slope * (np.asarray(swings) - crossing_v))


@pytest.mark.parametrize("crossing_v", [0.52, 0.31, 1.1])
def test_crossing(crossing_v):
    swings = np.array(SWINGS, dtype=float)
    assert crossing(swings, falling(swings, 1.5, crossing_v)) == pytest.approx(crossing_v)


def test_crossing_on_a_run():
    swings = np.array([0.1, 0.2, 0.3])
    assert crossing(swings, np.array([1.5, 1.0, 0.7])) == pytest.approx(0.2)


@pytest.mark.parametrize("gains", [
    [2.0, 1.6, 1.3, 1.1],
    [0.9, 0.8, 0.6, 0.5],
    [0.5, 0.8, 1.2, 1.5],
    [1.5, 0.8, 1.2, 0.5],
    [1.5, np.nan, 0.8, 0.5],
    [1.5, 1.2, 0.0, 0.5],
], ids=["never_below", "never_above", "rising", "twice", "nan", "zero"])
def test_no_single_crossing(gains):
    with pytest.raises(MeasureError):
        crossing(np.array([0.1, 0.2, 0.3, 0.4]), np.array(gains))


def test_crossing_lengths_differ():
    with pytest.raises(MeasureError):
        crossing(np.array([0.1, 0.2, 0.3, 0.4]), np.array([1.5, 1.2, 0.8]))


# ============================================================================
# Synthetic sweep
# ============================================================================
# In each mode the swept tone's own gain falls through one at a known swing,
# and the small tone's gain falls linearly with that swing. The lower of the
# two running gains moves between the cases.

OWN = {0: (1.5, 0.52), 1: (1.2, 0.71)}


def running_gain(mode, swing, other):
    start, slope = other[mode]
    return start - slope * swing


def write_run(folder, mode, swing_text, other, crossings=OWN):
    swing = float(swing_text)
    own = falling(swing, *crossings[mode])
    small = running_gain(mode, swing, other)
    if mode == 0:
        low = core_record("lo", tone(F_LO, SMALL_V) + tone(F_HI, R_HL * swing),
                          tone(F_LO, small * SMALL_V, 0.4) + tone(F_HI, 0.1 * swing))
        high = core_record("hi", tone(F_HI, swing) + tone(F_LO, R_LH * SMALL_V),
                           tone(F_HI, own * swing, -0.3) + tone(F_LO, 0.02))
    else:
        low = core_record("lo", tone(F_LO, swing) + tone(F_HI, R_HL * SMALL_V),
                          tone(F_LO, own * swing, 0.2) + tone(F_HI, 0.02))
        high = core_record("hi", tone(F_HI, SMALL_V) + tone(F_LO, R_LH * swing),
                           tone(F_HI, small * SMALL_V, -1.0) + tone(F_LO, 0.1 * swing))

    raw = RawWrite()
    raw.add_trace(Trace("time", TIME))
    for name in loop.VECTORS:
        raw.add_trace(Trace(name, {**low, **high}[name]))
    path = folder / f"loop_{mode}_{swing_text}.raw"
    raw.save(path)
    return path


# ============================================================================
# Gate-loop runs
# ============================================================================
# Each state's return matrix has one locus of constant gain through zero
# phase, 0.31 with the amplitude loops at start-up and 0.44 at their top
# current, and one of 0.8 turning about 180 degrees, which never reaches
# the positive real axis.

GATE_FREQS = np.linspace(12e9, 30e9, 721)
GATE = {0: (0.31, 20.5e9), 1: (0.44, 21.4e9)}
BASIS = np.array([[1.0, 0.3j], [0.2, 1.0]])


def turning(gain, freq, slope_deg_per_ghz=-12.0, growth=0.0):
    """Locus whose phase falls through zero at freq, where its size is gain."""
    offset = (GATE_FREQS - freq) / 1e9
    return gain * np.exp(growth * offset + 1j * np.radians(slope_deg_per_ghz * offset))


def mixed(first, second):
    diagonal = np.zeros((len(GATE_FREQS), 2, 2), dtype=complex)
    diagonal[:, 0, 0], diagonal[:, 1, 1] = first, second
    return BASIS @ diagonal @ np.linalg.inv(BASIS)


def gate_matrices(state):
    return mixed(turning(*GATE[state]), -turning(0.8, 22e9, slope_deg_per_ghz=-9.0))


def gate_vectors(matrices, driven):
    column = ("lo", "hi").index(driven)
    vectors = {}
    for core, row in (("lo", 0), ("hi", 1)):
        drive = np.full(len(GATE_FREQS), 0.5 if core == driven else 0.0, dtype=complex)
        vectors[f"v(drv{core}_p)"], vectors[f"v(drv{core}_n)"] = drive / 2 + 1, 1 - drive / 2
        winding = matrices[:, row, column] * 0.5
        vectors[f"v(g{core}_p)"], vectors[f"v(g{core}_n)"] = winding / 2, -winding / 2
    return vectors


def fake_ac(states=GATE):
    def read(path, names):
        state, driven = path.stem.split("_")[1:]
        if int(state) not in states:
            raise RawFileError(f"{path}: no such raw file")
        vectors = gate_vectors(gate_matrices(int(state)), driven)
        return GATE_FREQS, {name: vectors[name] for name in names}
    return read


def write_gate_runs(folder):
    for state in GATE:
        for driven in ("lo", "hi"):
            raw = RawWrite(plot_name="AC Analysis", fastacces=False)
            raw.add_trace(Trace("frequency", GATE_FREQS.astype(complex), whattype="frequency",
                                numerical_type="complex"))
            vectors = gate_vectors(gate_matrices(state), driven)
            for name in loop.VECTORS:
                raw.add_trace(Trace(name, vectors[name], numerical_type="complex"))
            raw.save(folder / f"gate_{state}_{driven}.raw")


@pytest.fixture(autouse=True)
def gate_runs(monkeypatch):
    monkeypatch.setattr(loop, "read_ac", fake_ac())


def figures(folder, log):
    return loop.figures(folder, log, [])


def write_sweep(folder, other, log=LOG):
    for mode in (0, 1):
        for swing_text in SWINGS:
            write_run(folder, mode, swing_text, other)
    (folder / "run.log").write_text(log)


def run_main(monkeypatch, capsys, folder, *args):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = loop.main(args)
    output = capsys.readouterr()
    values = parse(output.out)
    return status, values, output.err


# ============================================================================
# Figures
# ============================================================================

@pytest.mark.parametrize("other, weaker", [
    ({0: (1.9, 0.8), 1: (2.1, 0.9)}, "gain_hi_running_lo"),
    ({0: (1.9, 0.8), 1: (2.3, 0.9)}, "gain_lo_running_hi"),
], ids=["hi_weaker", "lo_weaker"])
def test_figures(tmp_path, monkeypatch, capsys, other, weaker):
    write_sweep(tmp_path, other)
    status, values, _ = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0

    swing_hi, swing_lo = OWN[0][1], OWN[1][1]
    running = {"gain_lo_running_hi": running_gain(0, swing_hi, other),
               "gain_hi_running_lo": running_gain(1, swing_lo, other)}
    assert values["swing_hi_v"] == pytest.approx(swing_hi, abs=1e-3)
    assert values["swing_lo_v"] == pytest.approx(swing_lo, abs=1e-3)
    for name, value in running.items():
        assert values[name] == pytest.approx(value, rel=1e-3)
    assert values["gain_min"] == pytest.approx(running[weaker], rel=1e-3)

    for swing_text in SWINGS:
        swing, tag = float(swing_text), swing_text.replace(".", "p")
        assert values[f"gain_hi_at_{tag}"] == pytest.approx(falling(swing, *OWN[0]), rel=1e-3)
        assert values[f"gain_lo_at_{tag}"] == pytest.approx(falling(swing, *OWN[1]), rel=1e-3)
        assert values[f"gain_lo_against_hi_{tag}"] == pytest.approx(
            running_gain(0, swing, other), rel=1e-3)
        assert values[f"gain_hi_against_lo_{tag}"] == pytest.approx(
            running_gain(1, swing, other), rel=1e-3)
    assert values["gate_loop_gain"] == pytest.approx(0.44, rel=2e-3)
    assert values["gate_loop_ghz"] == pytest.approx(21.4, abs=0.02)
    assert values["gate_loop_deg"] == pytest.approx(0.0, abs=0.2)
    assert values["gate_loop_peak"] == pytest.approx(0.8, rel=1e-6)
    assert len(values) == 4 * len(SWINGS) + 12


@pytest.mark.parametrize("rotated_state", [0, 1])
def test_gate_loop_without_crossing(tmp_path, monkeypatch, capsys, rotated_state):
    # In one state each winding returns half its drive at 40 degrees, which
    # never crosses zero phase, and its real part of 0.383 is the figure,
    # over the other state's crossing of 0.31 or 0.44.
    write_sweep(tmp_path, OTHER)
    honest = fake_ac()

    def rotated(path, names):
        freqs, vectors = honest(path, names)
        if path.stem.startswith(f"gate_{rotated_state}"):
            for core in ("lo", "hi"):
                for side in ("p", "n"):
                    vectors[f"v(g{core}_{side})"] = (0.5 * np.exp(1j * np.radians(40.0))
                                                     * vectors[f"v(drv{core}_{side})"])
        return freqs, vectors

    monkeypatch.setattr(loop, "read_ac", rotated)
    status, values, error = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0 and error == ""
    other = GATE[1 - rotated_state][0]
    assert values["gate_loop_gain"] == pytest.approx(max(0.5 * np.cos(np.radians(40.0)), other),
                                                     rel=1e-3)


def test_gate_loop_in_left_half_plane(tmp_path, monkeypatch, capsys):
    # Both loci stay near 180 degrees, so the figure is negative.
    write_sweep(tmp_path, OTHER)
    left = mixed(-turning(1.37, 21e9, slope_deg_per_ghz=-3.0),
                 -turning(0.4, 20e9, slope_deg_per_ghz=4.0))

    def read(path, names):
        vectors = gate_vectors(left, path.stem.split("_")[2])
        return GATE_FREQS, {name: vectors[name] for name in names}

    monkeypatch.setattr(loop, "read_ac", read)
    status, values, _ = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert values["gate_loop_gain"] == pytest.approx(-0.4 * np.cos(np.radians(4.0 * 10)),
                                                     rel=1e-3)
    assert values["gate_loop_peak"] == pytest.approx(1.37, rel=1e-3)
    assert abs(values["gate_loop_peak_deg"]) > 170


def test_gate_loop_run_missing(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, OTHER)
    monkeypatch.setattr(loop, "read_ac", fake_ac(states={0: GATE[0]}))
    status, values, error = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0 and values == {}
    assert "gate_1_lo.raw" in error


def test_gate_loop_from_raw_files(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, OTHER)
    write_gate_runs(tmp_path)
    monkeypatch.setattr(loop, "read_ac", read_ac)
    status, values, _ = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert values["gate_loop_gain"] == pytest.approx(0.44, rel=2e-3)


def test_gate_loop_raw_file_truncated(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, OTHER)
    write_gate_runs(tmp_path)
    path = tmp_path / "gate_0_hi.raw"
    path.write_bytes(path.read_bytes()[:-700])
    monkeypatch.setattr(loop, "read_ac", read_ac)
    status, values, error = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0 and values == {}
    assert "gate_0_hi.raw" in error


def test_gate_loop_garbled_run(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, OTHER)
    honest = fake_ac()

    def garbled(path, names):
        freqs, vectors = honest(path, names)
        if path.stem == "gate_1_hi":
            vectors["v(ghi_p)"][200] = np.nan
        return freqs, vectors

    monkeypatch.setattr(loop, "read_ac", garbled)
    status, values, error = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0 and values == {}
    assert "NaN" in error


# ============================================================================
# Largest real part
# ============================================================================

@pytest.mark.parametrize("swap", [False, True])
def test_real_part_at_crossing(swap):
    loci = [turning(0.42, 21.3e9), turning(0.21, 15.5e9)]
    if swap:
        loci.reverse()
    real, freq, size, phase = largest_real_part(GATE_FREQS, mixed(*loci))
    assert real == pytest.approx(0.42, rel=1e-4)
    assert freq == pytest.approx(21.3e9, abs=25e6)
    assert size == pytest.approx(0.42, rel=1e-6)
    assert phase == pytest.approx(0.0, abs=0.3)


def test_real_part_bounds_the_crossing():
    # A locus that grows with frequency peaks in real part past its crossing.
    matrices = mixed(turning(0.44, 21.4e9, growth=0.05), turning(0.1, 40e9))
    crossing_gain, _ = zero_phase_gain(GATE_FREQS, matrices)
    real, _, _, _ = largest_real_part(GATE_FREQS, matrices)
    assert crossing_gain == pytest.approx(0.44, rel=1e-3)
    assert 0.44 < real < 0.46


def test_real_part_at_180_degrees_is_negative():
    real, _, _, phase = largest_real_part(GATE_FREQS, mixed(-turning(0.9, 21e9, -2.0),
                                                            -turning(0.5, 18e9, -2.0)))
    assert real == pytest.approx(-0.5 * np.cos(np.radians(2.0 * 12)), rel=1e-3)
    assert abs(phase) > 150


def test_real_part_outside_the_band_is_ignored():
    # The crossing at 31 GHz lies beyond the band, whose top stays 5 degrees short.
    matrices = mixed(turning(0.9, 31e9, slope_deg_per_ghz=-5.0), -turning(0.2, 20e9))
    real, freq, _, _ = largest_real_part(GATE_FREQS, matrices)
    assert freq == pytest.approx(30e9)
    assert real == pytest.approx(0.9 * np.cos(np.radians(5.0)), rel=1e-4)


@pytest.mark.parametrize("fault, message", [
    ("nan", "NaN"),
    ("short", "frequencies"),
    ("band", "fewer than 3"),
])
def test_real_part_refuses(fault, message):
    freqs, matrices = GATE_FREQS, gate_matrices(1)
    if fault == "nan":
        matrices[300, 1, 0] = np.nan
    elif fault == "short":
        matrices = matrices[:-1]
    else:
        freqs = freqs + 20e9
    with pytest.raises(MeasureError, match=message):
        largest_real_part(freqs, matrices)


# ============================================================================
# Failures
# ============================================================================

OTHER = {0: (1.9, 0.8), 1: (2.1, 0.9)}


def test_no_run_folder(monkeypatch, capsys):
    status, values, error = run_main(monkeypatch, capsys, None)
    assert status != 0 and values == {}
    assert "SIGNOFF_DIR" in error


@pytest.mark.parametrize("log, message", [
    (f"f_lo_loop_hz = {F_LO:.6e}\n", "f_hi_loop_hz"),
    (f"f_lo_loop_hz = {F_LO:.6e}\nf_hi_loop_hz = failed\n", "f_hi_loop_hz"),
    (f"f_lo_loop_hz = nan\nf_hi_loop_hz = {F_HI:.6e}\n", "f_lo_loop_hz"),
], ids=["missing", "not_a_number", "nan"])
def test_bad_log(tmp_path, log, message):
    write_sweep(tmp_path, OTHER)
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, log)


def test_too_few_runs(tmp_path):
    write_sweep(tmp_path, OTHER)
    for swing_text in SWINGS[2:]:
        (tmp_path / f"loop_1_{swing_text}.raw").unlink()
    with pytest.raises(MeasureError, match="mode 1 has 2 runs"):
        figures(tmp_path, LOG)


def test_truncated_raw_file(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, OTHER)
    path = tmp_path / "loop_1_0.45.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawFileError):
        figures(tmp_path, LOG)
    status, values, error = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0 and values == {}
    assert "loop_1_0.45.raw" in error


def test_missing_vector(tmp_path, monkeypatch):
    write_sweep(tmp_path, OTHER)
    monkeypatch.setattr(loop, "VECTORS", loop.VECTORS[:-1])
    write_run(tmp_path, 0, "0.3", OTHER)
    monkeypatch.undo()
    with pytest.raises(RawFileError, match=r"v\(drvhi_n\)"):
        figures(tmp_path, LOG)


def test_sweep_stops_short_of_crossing(tmp_path):
    write_sweep(tmp_path, OTHER)
    for swing_text in SWINGS[2:]:
        (tmp_path / f"loop_0_{swing_text}.raw").unlink()
    write_run(tmp_path, 0, "0.5", OTHER)
    with pytest.raises(MeasureError, match="does not fall through one"):
        figures(tmp_path, LOG)


# ============================================================================
# Band runs
# ============================================================================
# A drawn core's bench sweeps its own mode only, at the deck's four swings,
# and runs no gate-loop analysis. The crossings and the small tone's gains
# differ between the modes, so a swapped mode or band reads another figure.

BAND_OWN   = {0: (1.5, 1.12), 1: (1.2, 0.83)}
BAND_OTHER = {0: (2.4, 0.6), 1: (3.1, 1.1)}
BAND_ROW   = {"lo": (0, "gain_lo_running_hi", "swing_hi_v"),
              "hi": (1, "gain_hi_running_lo", "swing_lo_v")}


def write_band(folder, mode, log=LOG):
    for swing_text in loop.SWEEP_V:
        write_run(folder, mode, swing_text, BAND_OTHER, BAND_OWN)
    (folder / "run.log").write_text(log)


@pytest.fixture
def no_gate_runs(monkeypatch):
    def refuse(path, names):
        raise AssertionError(f"a band run read {path.name}")
    monkeypatch.setattr(loop, "read_ac", refuse)


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_band_figures(tmp_path, band):
    mode, row, swing_name = BAND_ROW[band]
    small, big = loop.MODES[mode]
    write_band(tmp_path, mode)
    result = run_post("loop", tmp_path, band)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)

    swing = BAND_OWN[mode][1]
    assert values[swing_name] == pytest.approx(swing, abs=1e-3)
    assert values[row] == pytest.approx(running_gain(mode, swing, BAND_OTHER), rel=1e-3)
    for swing_text in loop.SWEEP_V:
        tag = swing_text.replace(".", "p")
        assert values[f"gain_{big}_at_{tag}"] == pytest.approx(
            falling(float(swing_text), *BAND_OWN[mode]), rel=1e-3)
        assert values[f"gain_{small}_against_{big}_{tag}"] == pytest.approx(
            running_gain(mode, float(swing_text), BAND_OTHER), rel=1e-3)
    assert len(values) == 2 * len(loop.SWEEP_V) + 2


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_band_ignores_other_mode(tmp_path, monkeypatch, capsys, no_gate_runs, band):
    mode, row, _ = BAND_ROW[band]
    write_band(tmp_path, mode)
    status, alone, error = run_main(monkeypatch, capsys, tmp_path, band)
    assert status == 0 and error == ""

    # the other mode's sweep, with a crossing of its own, changes nothing
    for swing_text in loop.SWEEP_V:
        write_run(tmp_path, 1 - mode, swing_text, OTHER, {1 - mode: (1.5, 0.9)})
    status, both, _ = run_main(monkeypatch, capsys, tmp_path, band)
    assert status == 0 and both == alone
    assert "gain_min" not in alone and not any(name.startswith("gate_") for name in alone)


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_band_sweep_file_missing(tmp_path, monkeypatch, capsys, no_gate_runs, band):
    mode = BAND_ROW[band][0]
    write_band(tmp_path, mode)
    (tmp_path / f"loop_{mode}_1.4.raw").unlink()
    status, values, error = run_main(monkeypatch, capsys, tmp_path, band)
    assert status != 0 and values == {}
    assert f"loop_{mode}_1.4.raw" in error


def test_band_sweep_file_extra(tmp_path, monkeypatch, capsys, no_gate_runs):
    write_band(tmp_path, 0)
    write_run(tmp_path, 0, "2.2", BAND_OTHER, BAND_OWN)
    status, values, error = run_main(monkeypatch, capsys, tmp_path, "lo")
    assert status != 0 and values == {}
    assert "loop_0_2.2.raw" in error


def test_band_without_its_sweep(tmp_path):
    write_band(tmp_path, 1)
    assert_fails(run_post("loop", tmp_path, "lo"), "loop_0_0.6.raw")


def test_band_raw_file_truncated(tmp_path, monkeypatch, capsys, no_gate_runs):
    write_band(tmp_path, 1)
    path = tmp_path / "loop_1_1.0.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    status, values, error = run_main(monkeypatch, capsys, tmp_path, "hi")
    assert status != 0 and values == {}
    assert "loop_1_1.0.raw" in error


@pytest.mark.parametrize("log, message", [
    (f"f_lo_loop_hz = {F_LO:.6e}\n", "f_hi_loop_hz"),
    (f"f_lo_loop_hz = failed\nf_hi_loop_hz = {F_HI:.6e}\n", "f_lo_loop_hz"),
], ids=["missing", "not_a_number"])
def test_band_bad_log(tmp_path, monkeypatch, capsys, no_gate_runs, log, message):
    write_band(tmp_path, 0, log)
    status, values, error = run_main(monkeypatch, capsys, tmp_path, "lo")
    assert status != 0 and values == {}
    assert message in error


@pytest.mark.parametrize("args, message", [
    (("mid",), "no band 'mid'"),
    (("lo", "hi"), "one band at most"),
], ids=["unknown", "two"])
def test_band_arguments(tmp_path, monkeypatch, capsys, no_gate_runs, args, message):
    write_band(tmp_path, 0)
    status, values, error = run_main(monkeypatch, capsys, tmp_path, *args)
    assert status != 0 and values == {}
    assert message in error
