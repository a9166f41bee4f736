# ----------------------------------------------------------------------------
# test_rectangle.py  tones and settings at the rectangle corners
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.signals import tones, uneven_time

from slatone.measure import MeasureError
from slatone.measure.rectangle import (CORNERS, MISSING, band_tone, corner_figures,
                                       corner_margin_mhz, setting, tone_figures)

STOP_NS = 45.0
VDD     = 1.2
F_LO    = 5.337e9
F_HI    = 6.561e9

# peak volts at each output: own tone, leak of the other one, both products
LO_V    = {"p": 0.20, "n": 0.18}
HI_V    = {"p": 0.15, "n": 0.16}
LEAK    = 0.02
PRODUCT = {"lo": 1.5e-3, "hi": 4e-3}

POWER_DB = 0.05
FREQ_HZ  = 0.2e6


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


# ============================================================================
# Synthetic record
# ============================================================================

def record(f_lo=F_LO, f_hi=F_HI, lo_v=LO_V, hi_v=HI_V, code_lo=1, code_hi=3, tune_lo=0.47,
           tune_hi=0.91, product=PRODUCT, seed=3):
    """Both bands from off at one setting, tones steady over the whole record."""
    time = uneven_time(STOP_NS, seed)
    products = (2 * f_lo - f_hi, 2 * f_hi - f_lo)
    vectors = {}
    for band, own, other, levels in (("lo", f_lo, f_hi, lo_v), ("hi", f_hi, f_lo, hi_v)):
        for phase, side in enumerate(("p", "n")):
            lines = [(own, levels[side], np.pi * phase), (other, LEAK, 0.4)]
            lines += [(freq, product[band], 1.1 * index) for index, freq in enumerate(products)]
            vectors[f"v(load_{band}_{side})"] = tones(time, lines)

    for band, code, tune in (("lo", code_lo, tune_lo), ("hi", code_hi, tune_hi)):
        vectors[f"v(cb_{band}0_s)"] = np.full(len(time), VDD * (code % 2))
        vectors[f"v(cb_{band}1_s)"] = np.full(len(time), VDD * (code // 2))
        vectors[f"v(vtune_{band}_s)"] = np.full(len(time), tune)
        vectors[f"v(en_{band}_s)"] = np.interp(time, [0, 1e-9, 1.1e-9, 1], [0, 0, VDD, VDD])
    return time, vectors


@pytest.fixture(scope="module")
def nominal():
    return record()


# ============================================================================
# Setting
# ============================================================================

@pytest.mark.parametrize("code_lo, code_hi", [(0, 3), (1, 2), (2, 1), (3, 0)])
def test_setting(code_lo, code_hi):
    _, vectors = record(code_lo=code_lo, code_hi=code_hi)
    assert setting(vectors, "lo") == (code_lo, pytest.approx(0.47))
    assert setting(vectors, "hi") == (code_hi, pytest.approx(0.91))


def broken(vectors, name, change):
    vectors = dict(vectors)
    if change == "absent":
        del vectors[name]
    elif change == "moves":
        vectors[name] = vectors[name] + np.linspace(0, 0.1, len(vectors[name]))
    elif change == "nan":
        vectors[name] = np.where(np.arange(len(vectors[name])) == 50, np.nan, vectors[name])
    elif change == "never_enabled":
        vectors[name] = np.zeros(len(vectors[name]))
    return vectors


@pytest.mark.parametrize("name, change, message", [
    ("v(cb_lo1_s)", "absent", "no vector v\\(cb_lo1_s\\)"),
    ("v(vtune_lo_s)", "moves", "moves during the record"),
    ("v(cb_lo0_s)", "moves", "moves during the record"),
    ("v(cb_lo0_s)", "nan", "NaN or inf"),
    ("v(en_lo_s)", "never_enabled", "never rises"),
])
def test_setting_refused(nominal, name, change, message):
    with pytest.raises(MeasureError, match=message):
        setting(broken(nominal[1], name, change), "lo")


# ============================================================================
# Margin
# ============================================================================

@pytest.mark.parametrize("freq, aim, above, margin", [
    (5.33e9, 5.3e9, True, 30.0),
    (5.29e9, 5.3e9, True, -10.0),
    (4.87e9, 4.9e9, False, 30.0),
    (4.95e9, 4.9e9, False, -50.0),
])
def test_corner_margin(freq, aim, above, margin):
    assert corner_margin_mhz(freq, aim, above) == pytest.approx(margin)


@pytest.mark.parametrize("freq", [0.0, -5e9, np.nan, np.inf])
def test_unusable_frequency(freq):
    with pytest.raises(MeasureError, match="unusable"):
        corner_margin_mhz(freq, 5.3e9, True)


# ============================================================================
# Tones
# ============================================================================

def test_band_tone(nominal):
    freq, power = band_tone(*nominal, "hi")
    assert freq == pytest.approx(F_HI, abs=FREQ_HZ)
    assert power == pytest.approx(dbm(min(HI_V.values())), abs=POWER_DB)


def test_line_under_the_floor(nominal):
    time, vectors = nominal
    vectors = dict(vectors)
    vectors["v(load_lo_p)"] = tones(time, [(F_LO, 2e-4, 0.0)])
    with pytest.raises(MeasureError, match="lo outputs hold no tone"):
        band_tone(time, vectors, "lo")


def test_outputs_disagree(nominal):
    time, vectors = nominal
    vectors = dict(vectors)
    vectors["v(load_lo_n)"] = tones(time, [(F_LO + 40e6, LO_V["n"], 0.0)])
    with pytest.raises(MeasureError, match="lo outputs disagree"):
        band_tone(time, vectors, "lo")


def test_tone_figures(nominal):
    found = tone_figures(*nominal)
    weaker = dbm(min(HI_V.values()))
    assert found.f_lo == pytest.approx(F_LO, abs=FREQ_HZ)
    assert found.f_hi == pytest.approx(F_HI, abs=FREQ_HZ)
    assert found.weaker_dbm == pytest.approx(weaker, abs=POWER_DB)
    assert found.diff_db == pytest.approx(dbm(min(LO_V.values())) - weaker, abs=POWER_DB)
    assert found.imd_db == pytest.approx(weaker - dbm(max(PRODUCT.values())), abs=POWER_DB)


# ============================================================================
# Corner figures
# ============================================================================

def test_corner_figures(nominal):
    values, reason = corner_figures(*nominal, "lo5p3_hi6p6")
    assert reason is None
    assert values["f_lo_ghz"] == pytest.approx(F_LO / 1e9, abs=FREQ_HZ / 1e9)
    assert values["f_hi_ghz"] == pytest.approx(F_HI / 1e9, abs=FREQ_HZ / 1e9)
    assert values["lo_margin_mhz"] == pytest.approx(37.0, abs=FREQ_HZ / 1e6)
    assert values["hi_margin_mhz"] == pytest.approx(39.0, abs=FREQ_HZ / 1e6)
    assert set(values) == set(MISSING)


@pytest.mark.parametrize("corner, lo_mhz, hi_mhz", [
    ("lo4p9_hi6p6", -437.0, 39.0),
    ("lo4p9_hi7p2", -437.0, -639.0),
    ("lo5p3_hi7p2", 37.0, -639.0),
])
def test_margin_sense_of_each_corner(nominal, corner, lo_mhz, hi_mhz):
    values, _ = corner_figures(*nominal, corner)
    assert values["lo_margin_mhz"] == pytest.approx(lo_mhz, abs=FREQ_HZ / 1e6)
    assert values["hi_margin_mhz"] == pytest.approx(hi_mhz, abs=FREQ_HZ / 1e6)


def test_missing_tone_fails_every_row():
    # The high band never starts, so its outputs hold only the low tone's
    # leak, and there are no products.
    dead = record(hi_v={"p": 0.0, "n": 0.0}, product={"lo": 0.0, "hi": 0.0})
    values, reason = corner_figures(*dead, "lo5p3_hi6p6")
    assert "no two tones" in reason
    assert values == MISSING
    assert values["weaker_tone_dbm"] < -15 and values["tone_diff_db"] > 6
    assert values["imd_rejection_db"] < 20
    assert values["lo_margin_mhz"] < 0 and values["hi_margin_mhz"] < 0


def test_stray_line_in_place_of_a_tone():
    # A line far under the tone in the high band is taken as its tone, which
    # fails the power, balance and margin rows by itself.
    values, reason = corner_figures(*record(hi_v={"p": 0.0, "n": 0.0}), "lo5p3_hi6p6")
    assert reason is None
    assert values["f_hi_ghz"] == pytest.approx((2 * F_HI - F_LO) / 1e9, abs=FREQ_HZ / 1e9)
    assert values["weaker_tone_dbm"] == pytest.approx(dbm(PRODUCT["hi"]), abs=POWER_DB)
    assert values["tone_diff_db"] > 6
    assert values["hi_margin_mhz"] < 0


def test_unknown_corner(nominal):
    with pytest.raises(MeasureError, match="no rectangle corner"):
        corner_figures(*nominal, "lo5p0_hi7p0")


def test_every_corner_named():
    assert set(CORNERS) == {"lo4p9_hi6p6", "lo4p9_hi7p2", "lo5p3_hi6p6", "lo5p3_hi7p2"}
