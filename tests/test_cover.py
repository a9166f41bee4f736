# ----------------------------------------------------------------------------
# test_cover.py  band cover margins and tuning range
# ----------------------------------------------------------------------------

import pytest

from slatone.measure import MeasureError
from slatone.measure.cover import (LO_COVER, best_code, common_range,
                                   cover_margin_mhz, tuning_range_pct)

GHZ = 1e9


def ends(low, high):
    return (low * GHZ, high * GHZ)


# ============================================================================
# Common range and margin
# ============================================================================
# The highest low end and the lowest high end come from different
# conditions, and both orders of the tune ends are given.

def test_common_range_takes_worst_ends():
    rows = {"other_0v":  ends(4.86, 5.36),
            "other_1v2": ends(5.33, 4.88),
            "other_off": ends(4.85, 5.34)}
    low, high = common_range(rows)
    assert low == pytest.approx(4.88 * GHZ)
    assert high == pytest.approx(5.33 * GHZ)


@pytest.mark.parametrize("common, margin", [
    (ends(4.88, 5.33), 20.0),
    (ends(4.85, 5.31), 10.0),
    (ends(4.87, 5.36), 30.0),
    (ends(4.95, 5.40), -50.0),
    (ends(4.80, 5.25), -50.0),
    (ends(5.00, 5.10), -200.0),
])
def test_cover_margin(common, margin):
    assert cover_margin_mhz(common, LO_COVER) == pytest.approx(margin)


# ============================================================================
# Best code
# ============================================================================

TABLE = {
    3: {"other_0v": ends(4.70, 5.12), "other_1v2": ends(4.71, 5.14), "other_off": ends(4.69, 5.13)},
    4: {"other_0v": ends(4.84, 5.37), "other_1v2": ends(4.87, 5.35), "other_off": ends(4.86, 5.36)},
    5: {"other_0v": ends(4.89, 5.45), "other_1v2": ends(4.88, 5.44), "other_off": ends(4.86, 5.46)},
    6: {"other_0v": ends(5.05, 5.60), "other_1v2": ends(5.06, 5.62), "other_off": ends(5.04, 5.61)},
}


def test_best_code():
    # code 4 covers by min(5.35 - 5.3, 4.9 - 4.87), code 5 by min(5.44 - 5.3, 4.9 - 4.89)
    assert best_code(TABLE, LO_COVER) == (4, pytest.approx(30.0))


def test_best_code_reversed_order():
    table = {code: TABLE[code] for code in sorted(TABLE, reverse=True)}
    assert best_code(table, LO_COVER) == (4, pytest.approx(30.0))


def test_best_code_moves_with_worst_condition():
    table = dict(TABLE)
    table[4] = {**TABLE[4], "other_off": ends(4.86, 5.305)}
    assert best_code(table, LO_COVER) == (5, pytest.approx(10.0))


def test_band_missed_by_every_code():
    code, margin = best_code(TABLE, (4.5 * GHZ, 5.9 * GHZ))
    assert margin < 0
    assert (code, margin) == (5, pytest.approx(-460.0))


def test_tie_goes_to_lowest_code():
    table = {7: TABLE[4], 2: TABLE[4]}
    assert best_code(table, LO_COVER)[0] == 2


# ============================================================================
# Tuning range
# ============================================================================

def test_tuning_range_is_worst_condition():
    table = {1: {"other_0v": ends(4.5, 5.0), "other_off": ends(4.6, 5.0)},
             2: {"other_0v": ends(5.0, 5.5), "other_off": ends(5.0, 5.4)}}
    assert tuning_range_pct(table) == pytest.approx(0.8 / 5.0 * 100)
    swapped = {1: {"other_0v": ends(4.6, 5.0), "other_off": ends(4.5, 5.0)},
               2: {"other_0v": ends(5.0, 5.4), "other_off": ends(5.0, 5.5)}}
    assert tuning_range_pct(swapped) == pytest.approx(0.8 / 5.0 * 100)


def test_tuning_range_of_table():
    # low end 4.69 GHz (code 3, single band), high end 5.61 GHz (code 6, single band)
    expected = min((5.61 - 4.69) / 5.15, (5.60 - 4.70) / 5.15, (5.62 - 4.71) / 5.165) * 100
    assert tuning_range_pct(TABLE) == pytest.approx(expected)


# ============================================================================
# Failures
# ============================================================================

@pytest.mark.parametrize("table", [
    {},
    {4: {}},
    {4: {"other_0v": ends(4.8, 5.4)}, 5: {"other_1v2": ends(4.8, 5.4)}},
    {4: {"other_0v": (4.8e9, float("nan"))}},
    {4: {"other_0v": (0.0, 5.4e9)}},
])
def test_bad_table(table):
    with pytest.raises(MeasureError):
        best_code(table, LO_COVER)
    with pytest.raises(MeasureError):
        tuning_range_pct(table)
