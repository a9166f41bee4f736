# ----------------------------------------------------------------------------
# cover.py  band cover and tuning range over coarse codes
# ----------------------------------------------------------------------------

import math

from slatone.measure import MeasureError

LO_COVER = (4.9e9, 5.3e9)
HI_COVER = (6.6e9, 7.2e9)


# table: code -> condition of the other band -> (f at tune 0 V, f at tune max) in Hz
def check_table(table):
    if not table:
        raise MeasureError("cover table holds no code")
    conditions = None
    for code, rows in table.items():
        if conditions is None:
            conditions = set(rows)
        if not rows or set(rows) != conditions:
            raise MeasureError(f"code {code} has conditions {sorted(rows)}, "
                               f"expected {sorted(conditions)}")
        for condition, ends in rows.items():
            if len(ends) != 2 or not all(math.isfinite(f) and f > 0 for f in ends):
                raise MeasureError(f"code {code} {condition}: bad tune ends {ends}")


# ============================================================================
# Cover
# ============================================================================

def common_range(rows):
    """Frequencies reached in every condition: highest low end, lowest high end."""
    low = max(min(ends) for ends in rows.values())
    high = min(max(ends) for ends in rows.values())
    return low, high


def cover_margin_mhz(common, band):
    """Margin of a range over a band, negative when the band is missed."""
    low, high = common
    lower_edge, upper_edge = band
    return min(high - upper_edge, lower_edge - low) / 1e6


def best_code(table, band):
    """Code with the largest cover margin, the lowest code on a tie."""
    check_table(table)
    margins = {code: cover_margin_mhz(common_range(rows), band)
               for code, rows in table.items()}
    code = max(sorted(margins), key=lambda code: margins[code])
    return code, margins[code]


# ============================================================================
# Tuning range
# ============================================================================

def tuning_range_pct(table):
    """Range over all codes and tune ends, of its centre, worst condition."""
    check_table(table)
    conditions = next(iter(table.values()))
    ranges = []
    for condition in conditions:
        freqs = [f for rows in table.values() for f in rows[condition]]
        ranges.append((max(freqs) - min(freqs)) / ((max(freqs) + min(freqs)) / 2) * 100)
    return min(ranges)
