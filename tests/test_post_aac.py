# ----------------------------------------------------------------------------
# test_post_aac.py  ibias-step and trim figures on synthetic envelopes
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest
from scipy.optimize import brentq

from tests import signals
from tests.signals import assert_fails, parse, uneven_time
from tests.records import write_raw

from slatone.measure import MeasureError
from slatone.post import aac
from slatone.post.aac import DOWN_NS, STOP_NS, UP_NS, figures, step_response
from slatone.measure.trim import LOOPS, trim_figures, trim_vectors

F_LO   = 5.113e9
F_HI   = 6.871e9
PIN_V  = 0.467
STEP_V = 0.010

# ============================================================================
# Second-order steps
# ============================================================================
# A step of an underdamped second-order loop has a known overshoot, and its
# settling is found below by root finding on the closed form, independent
# of the sampled search in the post script.


def shape(after, zeta, freq):
    """Share of the step reached a time after its edge."""
    after = np.clip(after, 0, None)
    omega = 2 * np.pi * freq
    sigma, damped = zeta * omega, omega * np.sqrt(1 - zeta**2)
    return 1 - np.exp(-sigma * after) * (np.cos(damped * after)
                                         + sigma / damped * np.sin(damped * after))


def known_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


def known_settle(initial, final, zeta, freq, band=aac.BAND, span=20e-9):
    """Last exit from the band minus first entry into it, in ns."""
    def distance(after):
        return abs(initial + (final - initial) * shape(after, zeta, freq) - final) - band * final

    points = np.linspace(1e-13, span, 20001)
    signs = np.sign(distance(points))
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    roots = [brentq(distance, points[index], points[index + 1]) for index in changes]
    return (roots[-1] - roots[0]) * 1e9 if len(roots) > 1 else 0.0


GRID = np.arange(40e-9, 99e-9, 5e-12)
EDGE = UP_NS * 1e-9
STOP = DOWN_NS * 1e-9


def envelope_step(initial, final, zeta, freq):
    return initial + (final - initial) * shape(GRID - EDGE, zeta, freq)


@pytest.mark.parametrize("initial, final", [(0.113, 0.123), (0.123, 0.113)])
def test_second_order_step(initial, final):
    # The third peak of the ringing leaves the band and the fourth stays in.
    zeta, freq = 0.13, 0.4e9
    result = step_response(GRID, envelope_step(initial, final, zeta, freq), EDGE, STOP)
    assert result.overshoot_pct == pytest.approx(known_overshoot(zeta), rel=0.01)
    assert result.settle_ns == pytest.approx(known_settle(initial, final, zeta, freq), abs=0.02)
    assert 3.0 < result.settle_ns < 4.5
    assert result.step_pct == pytest.approx(100 * (final - initial) / initial, rel=1e-3)


def test_first_order_step_settles_on_entry():
    # It reaches 2% of 0.123 after 1.5 ns * ln(0.010 / 0.00246).
    after = np.clip(GRID - EDGE, 0, None)
    result = step_response(GRID, 0.113 + 0.010 * (1 - np.exp(-after / 1.5e-9)), EDGE, STOP)
    assert result.reach_ns == pytest.approx(1.5 * np.log(0.010 / (0.02 * 0.123)), abs=0.01)
    assert result.settle_ns == 0.0
    assert result.overshoot_pct == pytest.approx(0.0, abs=1e-3)
    assert result.final == pytest.approx(0.123, rel=1e-4)


def test_bump_after_entry_counts():
    # The envelope first enters the band at once and leaves it again from
    # 12 to 13 ns after the edge, by half the step.
    envelope = np.where(GRID > EDGE, 0.123, 0.113)
    envelope = envelope + 0.005 * ((GRID > EDGE + 12e-9) & (GRID < EDGE + 13e-9))
    result = step_response(GRID, envelope, EDGE, STOP)
    assert result.settle_ns == pytest.approx(13.0, abs=0.02)
    assert result.overshoot_pct == pytest.approx(50.0, rel=1e-3)


def test_undershoot_of_a_step_down():
    # A fall that dips 0.002 under its new level is an overshoot of 20%.
    envelope = np.where(GRID > EDGE, 0.113, 0.123)
    envelope = envelope - 0.002 * ((GRID > EDGE + 2e-9) & (GRID < EDGE + 3e-9))
    result = step_response(GRID, envelope, EDGE, STOP)
    assert result.overshoot_pct == pytest.approx(20.0, rel=1e-3)
    assert result.step_pct < 0


# ============================================================================
# Refused steps
# ============================================================================

def test_small_step_is_refused():
    with pytest.raises(MeasureError, match="too little"):
        step_response(GRID, envelope_step(0.113, 0.116, 0.5, 0.4e9), EDGE, STOP)


def test_ringing_before_the_step_is_refused():
    # start-up ringing of 1% at 8 ns period still under way at the edge
    ringing = 0.00113 * np.sin(2 * np.pi * GRID / 8e-9) * (GRID < EDGE)
    with pytest.raises(MeasureError, match="before its span, it has not settled"):
        step_response(GRID, envelope_step(0.113, 0.123, 0.5, 0.4e9) + ringing, EDGE, STOP)


def test_ringing_at_the_end_is_refused():
    ringing = 0.002 * np.sin(2 * np.pi * GRID / 8e-9) * (GRID > EDGE)
    with pytest.raises(MeasureError, match="at the end of its span"):
        step_response(GRID, envelope_step(0.113, 0.123, 0.5, 0.4e9) + ringing, EDGE, STOP)


def test_no_tone_is_refused():
    with pytest.raises(MeasureError, match="no running tone"):
        step_response(GRID, envelope_step(0.001, 0.002, 0.5, 0.4e9), EDGE, STOP)


def test_garbled_envelope_is_refused():
    envelope = envelope_step(0.113, 0.123, 0.5, 0.4e9)
    envelope[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        step_response(GRID, envelope, EDGE, STOP)
    with pytest.raises(MeasureError, match="length"):
        step_response(GRID, envelope[:-5], EDGE, STOP)
    with pytest.raises(MeasureError, match="does not fit"):
        step_response(GRID, envelope_step(0.113, 0.123, 0.5, 0.4e9), EDGE, 110e-9)


# ============================================================================
# Synthetic records
# ============================================================================
# Each output carries its own tone, whose envelope steps up at the ibias
# step and back at its return, and a smaller share of the other tone. The
# second-order steps differ by output, so that the worst can be told.

EASY = {"up": (0.6, 0.3e9), "down": (0.7, 0.3e9)}
SLOW = {"up": (0.2, 0.2e9), "down": (0.25, 0.2e9)}
LEVELS = {"lo": (0.113, 0.123), "hi": (0.097, 0.106)}


def tone_envelope_of(time, band, steps):
    low, high = LEVELS[band]
    up_zeta, up_freq = steps["up"]
    down_zeta, down_freq = steps["down"]
    rise = low + (high - low) * shape(time - UP_NS * 1e-9, up_zeta, up_freq)
    return rise - (high - low) * shape(time - DOWN_NS * 1e-9, down_zeta, down_freq)


# Each loop's filter sits at its own position between clamps of 0.3 and
# 0.9 V before each step, with a ripple at its tone that the means drop.
FLOOR_V   = 0.3
TOP_V     = 0.9
POSITIONS = {("lo", "up"): 0.40, ("lo", "down"): 0.55, ("hi", "up"): 0.20, ("hi", "down"): 0.93}


def trim_waves(time, positions=POSITIONS):
    freqs = {"lo": F_LO, "hi": F_HI}
    vectors = {}
    for band, instance in LOOPS.items():
        up, down = positions[band, "up"], positions[band, "down"]
        position = np.where(time < (UP_NS + DOWN_NS) / 2 * 1e-9, up, down)
        ripple = 0.002 * np.sin(2 * np.pi * freqs[band] * time)
        vectors[f"v(xdut.{instance}.vf)"] = FLOOR_V + (TOP_V - FLOOR_V) * position + ripple
        vectors[f"v(xdut.{instance}.vtop)"] = np.full(len(time), TOP_V)
        vectors[f"v(xdut.{instance}.vfloor)"] = np.full(len(time), FLOOR_V)
    return vectors


def record(steps, seed=1, stop_ns=STOP_NS, pin_step=STEP_V, trim=True):
    time = uneven_time(stop_ns, seed)
    time = np.append(time[time < stop_ns * 1e-9 - 0.5e-12], stop_ns * 1e-9)
    freqs = {"lo": F_LO, "hi": F_HI}
    vectors = {}
    for band, other in (("lo", "hi"), ("hi", "lo")):
        own = tone_envelope_of(time, band, steps[band])
        wave = (own * np.cos(2 * np.pi * freqs[band] * time)
                + 0.4 * LEVELS[other][0] * np.cos(2 * np.pi * freqs[other] * time + 0.3))
        vectors[f"v(load_{band}_p)"], vectors[f"v(load_{band}_n)"] = wave, -wave
    pin = PIN_V + pin_step * ((time > UP_NS * 1e-9) & (time < DOWN_NS * 1e-9))
    vectors[aac.PIN] = pin
    if trim:
        vectors.update(trim_waves(time))
    return time, vectors


def write_bench(folder, steps=None, drop=None, **options):
    steps = steps or {"lo": EASY, "hi": EASY}
    time, vectors = record(steps, **options)
    if drop:
        vectors.pop(drop)
    write_raw(folder / "aac_mid.raw", time, vectors)


def expected(steps, band, edge):
    low, high = LEVELS[band]
    initial, final = (low, high) if edge == "up" else (high, low)
    zeta, freq = steps[band][edge]
    return known_settle(initial, final, zeta, freq), known_overshoot(zeta)


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_worst_output(tmp_path, band):
    steps = {"lo": EASY, "hi": EASY, band: SLOW}
    write_bench(tmp_path, steps)
    values, notes = figures(tmp_path)
    assert notes == []

    settle = max(expected(steps, band, edge)[0] for edge in ("up", "down"))
    assert settle > 2.0
    assert values["settle_ns"] == pytest.approx(settle, abs=0.1)
    assert values["overshoot_pct"] == pytest.approx(known_overshoot(SLOW["up"][0]), rel=0.02)
    for side in aac.SIDES:
        for edge in ("up", "down"):
            settle, overshoot = expected(steps, band, edge)
            stem = f"mid_{band}_{side}_{edge}"
            assert values[f"{stem}_settle_ns"] == pytest.approx(settle, abs=0.1)
            assert values[f"{stem}_overshoot_pct"] == pytest.approx(overshoot, rel=0.02)
    assert len(values) == 2 + 4 * 2 * 2 * 2 + 3 + 4


def test_trim_positions(tmp_path):
    # The high loop's 0.93 before the step down is the nearest to a limit.
    write_bench(tmp_path)
    values, _ = figures(tmp_path)
    for (band, edge), position in POSITIONS.items():
        assert values[f"trim_{band}_{edge}_pos"] == pytest.approx(position, abs=1e-3)
    assert values["trim_lo_pos"] == pytest.approx(0.40, abs=1e-3)
    assert values["trim_hi_pos"] == pytest.approx(0.93, abs=1e-3)
    assert values["trim_margin_pct"] == pytest.approx(7.0, abs=0.1)


def test_main_prints_figures(tmp_path):
    write_bench(tmp_path)
    result = signals.run_post("aac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    settle = max(expected({"lo": EASY}, "lo", edge)[0] for edge in ("up", "down"))
    assert values["settle_ns"] == pytest.approx(settle, abs=0.1)
    assert values["overshoot_pct"] == pytest.approx(known_overshoot(EASY["up"][0]), rel=0.02)
    assert values["trim_margin_pct"] == pytest.approx(7.0, abs=0.1)


# A step that cannot be judged leaves the headline figures out, so their
# rows fail for want of a value, and the trim figures still print.
def test_too_small_step_leaves_no_settling(tmp_path, monkeypatch):
    monkeypatch.setitem(LEVELS, "hi", (0.097, 0.099))
    write_bench(tmp_path)
    result = signals.run_post("aac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert "settle_ns" not in values and "overshoot_pct" not in values
    assert "mid_lo_p_up_settle_ns" in values and "mid_hi_p_up_settle_ns" not in values
    assert values["trim_margin_pct"] == pytest.approx(7.0, abs=0.1)
    assert "too little to judge" in result.stderr
    assert "no settle_ns or overshoot_pct, 4 of 8 steps" in result.stderr


def test_moving_envelope_leaves_no_settling(tmp_path):
    slow = {"up": (0.05, 0.3e9), "down": (0.05, 0.3e9)}
    write_bench(tmp_path, {"lo": slow, "hi": EASY})
    values, notes = figures(tmp_path)
    assert "settle_ns" not in values
    assert any("it has not settled" in note for note in notes)


def test_loop_without_trim_nodes(tmp_path):
    write_bench(tmp_path, trim=False)
    result = signals.run_post("aac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert "settle_ns" in values
    assert not any(name.startswith("trim_") for name in values)
    assert "no trim figures" in result.stderr
    assert "no vector v(xdut.xaaclo.vf)" in result.stderr


# ============================================================================
# Failures
# ============================================================================

def run_post(folder):
    return signals.run_post("aac", folder)


def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_missing_raw_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "aac_mid.raw").unlink()
    assert_fails(run_post(tmp_path), "no such raw file")


def test_truncated_raw_file(tmp_path):
    write_bench(tmp_path)
    raw = tmp_path / "aac_mid.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post(tmp_path), "aac_mid.raw")


def test_missing_vector(tmp_path):
    write_bench(tmp_path, drop="v(load_hi_n)")
    assert_fails(run_post(tmp_path), "no vector v(load_hi_n)")


def test_short_record(tmp_path):
    write_bench(tmp_path, stop_ns=90.0)
    assert_fails(run_post(tmp_path), "needs 99.0 ns")


def test_pin_without_step(tmp_path):
    write_bench(tmp_path, pin_step=0.0)
    assert_fails(run_post(tmp_path), "no step seen")


# ============================================================================
# Deck
# ============================================================================

def test_edges_match_the_deck():
    deck = (signals.ROOT / "benches" / "aac.sp").read_text()
    params = dict(re.findall(r"\b(t_up|t_down)=(\d+)n\b", deck))
    stop = re.search(r"^set t_stop = (\d+)n$", deck, re.M)
    assert float(params["t_up"]) == UP_NS
    assert float(params["t_down"]) == DOWN_NS
    assert stop and float(stop[1]) == STOP_NS
    assert STOP_NS < 100


def test_deck_saves_the_trim():
    deck = (signals.ROOT / "benches" / "aac.sp").read_text()
    saved = re.search(r"^set trim = \((.*?) \)$", deck, re.M | re.S)
    assert saved and re.findall(r"v\([^)]*\)", saved[1]) == trim_vectors()
    assert re.search(r"^write aac_mid\.raw .*\$trim$", deck, re.M)


# ============================================================================
# Trim position
# ============================================================================

TRIM_EDGES = {"up": UP_NS * 1e-9, "down": DOWN_NS * 1e-9}


def trim_record(positions=POSITIONS):
    time = uneven_time(STOP_NS, 7)
    return time, trim_waves(time, positions)


@pytest.mark.parametrize("position, margin", [(1.0, 0.0), (0.0, 0.0), (1.03, -3.0),
                                              (-0.02, -2.0), (0.5, 50.0)],
                         ids=["top", "floor", "past_top", "under_floor", "middle"])
def test_trim_at_and_past_a_limit(position, margin):
    time, vectors = trim_record({**POSITIONS, ("hi", "up"): position})
    values = trim_figures(time, vectors, TRIM_EDGES)
    assert values["trim_hi_up_pos"] == pytest.approx(position, abs=1e-3)
    assert values["trim_margin_pct"] == pytest.approx(min(margin, 7.0), abs=0.1)


def test_trim_without_range_is_refused():
    time, vectors = trim_record()
    vectors["v(xdut.xaaclo.vtop)"] = vectors["v(xdut.xaaclo.vfloor)"].copy()
    with pytest.raises(MeasureError, match="leave no range"):
        trim_figures(time, vectors, TRIM_EDGES)


def test_trim_vector_missing_or_garbled():
    time, vectors = trim_record()
    vectors.pop("v(xdut.xaachi.vfloor)")
    with pytest.raises(MeasureError, match="no vector v\\(xdut.xaachi.vfloor\\)"):
        trim_figures(time, vectors, TRIM_EDGES)
    time, vectors = trim_record()
    vectors["v(xdut.xaachi.vf)"][5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        trim_figures(time, vectors, TRIM_EDGES)


def test_trim_edge_outside_the_record():
    time, vectors = trim_record()
    with pytest.raises(MeasureError, match="no samples"):
        trim_figures(time, vectors, {"up": -1e-9})
