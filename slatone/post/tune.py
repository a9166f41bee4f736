# ----------------------------------------------------------------------------
# tune.py  band cover, tuning range and coexistence of the tune bench
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.cover import HI_COVER, LO_COVER, common_range, cover_margin_mhz
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, dbm, power_at
from slatone.measure.stimulus import plateaus
from slatone.measure.stress import (BANK_NODES, CORE_PAIRS, lowest_bank_voltage, peak_stress,
                                    vectors_of)
from slatone.measure.window import FLOOR_DBM, missing_reason, phase_tone, strongest_bin
from slatone.post import report

CODES       = (0, 1, 2, 3)
WINDOW_NS   = 3.0
SET_NS      = 5.0
SHORTEST_NS = 5.0
LEVEL_V     = 1e-3
MISSING_MHZ = -1000.0

SIDES   = ("p", "n")
BANDS   = {"lo": LO_BAND, "hi": HI_BAND}
COVERS  = {"lo": LO_COVER, "hi": HI_COVER}
OTHER   = {"lo": "hi", "hi": "lo"}
ENDS    = ("min", "max")
SOURCES = ("v(en_lo_s)", "v(en_hi_s)", "v(vtune_lo_s)", "v(vtune_hi_s)")
BITS    = tuple(f"v(cb_{band}{bit}_s)" for band in BANDS for bit in (0, 1))
OUTPUTS = tuple(f"v(load_{band}_{side})" for band in BANDS for side in SIDES)

# Screens run each band alone. The best pair runs concurrently from an
# in-band set point, and a further pair may run concurrently through the
# tune corners only, for the cover of one band.
RUN_FILE = re.compile(r"tune_(screen_[1-9]|con_[1-9])\.raw")


@dataclass
class Tone:
    freq:      float | None
    power_dbm: float
    reason:    str | None


@dataclass
class Segment:
    run:    str
    kind:   str
    pair:   tuple
    ends:   dict
    window: tuple
    tones:  dict
    imd_db: float | None = None

    @property
    def name(self):
        if self.kind == "con":
            return f"con_{self.ends['lo']}_{self.ends['hi']}"
        band = next(iter(self.ends))
        return f"{band}_{self.ends[band]}"

    def label(self):
        return (f"{self.run}, lo {self.pair[0]} hi {self.pair[1]}, {self.name} "
                f"({self.window[0] * 1e9:.1f} to {self.window[1] * 1e9:.1f} ns)")


# ============================================================================
# Segments
# ============================================================================

def levels(wave, name):
    low, high = wave.min(), wave.max()
    if not high - low > 0.5:
        raise MeasureError(f"{name} never switches")
    return low, high


def code_at(vectors, band, index, high):
    bit0, bit1 = (vectors[f"v(cb_{band}{bit}_s)"][index] for bit in (0, 1))
    return 2 * int(bit1 > high / 2) + int(bit0 > high / 2)


def segments(time, vectors):
    """Still spans with a band running, as (kind, pair, tune ends, window)."""
    en_lo, en_hi, tune_lo, tune_hi = (vectors[name] for name in SOURCES)

    # Both enables share one threshold, because a run may keep one of them low.
    low, high = levels(np.concatenate([en_lo, en_hi]), "v(en_lo_s) or v(en_hi_s)")
    threshold = (low + high) / 2
    for wave, name in zip((en_lo, en_hi), SOURCES):
        if wave[0] > threshold:
            raise MeasureError(f"{name} is high from the start")
    bottom, top = levels(np.concatenate([tune_lo, tune_hi]), "v(vtune_lo_s) or v(vtune_hi_s)")
    if abs(bottom) > LEVEL_V:
        raise MeasureError("no tune source reaches 0 V")

    # any level between the ends is a set point chosen by the bench
    def tune_end(wave, index):
        value = wave[index]
        for end, level in (("min", bottom), ("max", top)):
            if abs(value - level) <= LEVEL_V:
                return end
        return "set"

    found = []
    spans = plateaus(time, [vectors[name] for name in SOURCES + BITS], SHORTEST_NS * 1e-9)
    for start, stop in spans:
        index = (time.searchsorted(start) + time.searchsorted(stop)) // 2
        running = [band for band, wave in zip(BANDS, (en_lo, en_hi)) if wave[index] > threshold]
        if not running:
            continue
        ends = {band: tune_end(wave, index)
                for band, wave in zip(BANDS, (tune_lo, tune_hi)) if band in running}
        kind = "con" if len(running) == 2 else "single"
        pair = (code_at(vectors, "lo", index, high), code_at(vectors, "hi", index, high))
        length = SET_NS if kind == "con" and set(ends.values()) == {"set"} else WINDOW_NS
        found.append((kind, pair, ends, (stop - length * 1e-9, stop)))

    if not found:
        raise MeasureError(f"no segment of at least {SHORTEST_NS} ns")
    return found


# ============================================================================
# Tones in a window
# ============================================================================

def tones(time, vectors, window, bands):
    """Tone of each running band, at its own outputs."""
    def wave(band, side):
        return vectors[f"v(load_{band}_{side})"]

    lines = {band: [strongest_bin(time, wave(band, side), BANDS[band], *window)
                    for side in SIDES]
             for band in bands}
    # A line under the floor is noise, whose phase slope gives no frequency.
    coarse = {band: sum(line.freq for line in found) / len(found)
              for band, found in lines.items()
              if all(line.freq is not None and dbm(line.amplitude) >= FLOOR_DBM
                     for line in found)}

    # weaker output's power, of the band's largest bin where no line stands
    measured, powers, differential = {}, {}, {}
    for band in bands:
        if band in coarse:
            measured[band] = [phase_tone(time, wave(band, side), *window, line.freq,
                                         coarse.get(OTHER[band]))
                              for side, line in zip(SIDES, lines[band])]
            powers[band] = min(dbm(tone.amplitude) for tone in measured[band])

            # Frequency from the differential output, because a common-mode
            # line near the tone (7.4 GHz at ff_cold) beats with it in
            # opposite senses at p and n.
            differential[band] = phase_tone(time, wave(band, "p") - wave(band, "n"), *window,
                                            coarse[band], coarse.get(OTHER[band]))
        else:
            powers[band] = min(dbm(line.amplitude) for line in lines[band])

    result = {}
    for band in bands:
        if band in measured:
            reasons = [missing_reason(dbm(tone.amplitude), tone.fade_db, powers.get(OTHER[band]))
                       for tone in measured[band]]
            low, high = BANDS[band]
            reasons += ["phase slope leaves the band, no steady tone"
                        for tone in measured[band] + [differential[band]]
                        if not low <= tone.freq <= high]
            reason = next((reason for reason in reasons if reason), None)
        else:
            reason = missing_reason(powers[band]) or "no line inside the band"
        if reason:
            result[band] = Tone(None, powers[band], reason)
            continue

        result[band] = Tone(differential[band].freq, powers[band], None)
    return result


def imd_rejection_db(time, vectors, window, found):
    """Weaker tone over the larger third-order product at any output, in one window."""
    stop = time.searchsorted(window[1], side="right")
    span_ns = (window[1] - window[0]) * 1e9
    f_lo, f_hi = found["lo"].freq, found["hi"].freq

    def power(name, freq):
        return power_at(time[:stop], vectors[name][:stop], freq, span_ns)

    weaker = min(power(f"v(load_{band}_{side})", found[band].freq)
                 for band in BANDS for side in SIDES)
    products = [power(name, freq) for name in OUTPUTS
                for freq in (2 * f_lo - f_hi, 2 * f_hi - f_lo)]
    return weaker - max(products)


def measure_run(path, run):
    """Segments with their tones, peak stress and lowest bank node of one run."""
    names = sorted(set(OUTPUTS + SOURCES + BITS) | set(vectors_of(CORE_PAIRS)) | set(BANK_NODES))
    time, vectors = read_transient(path, names)
    stress = peak_stress(vectors)
    bank = lowest_bank_voltage(vectors)

    found = []
    for kind, pair, ends, window in segments(time, vectors):
        segment = Segment(run, kind, pair, ends, window,
                          tones(time, vectors, window, list(ends)))
        if kind == "con" and all(tone.freq for tone in segment.tones.values()):
            segment.imd_db = imd_rejection_db(time, vectors, window, segment.tones)
        found.append(segment)
    return found, stress, bank


# ============================================================================
# Runs
# ============================================================================

def read_runs(run_dir):
    """Every segment of the folder's runs, with the peak stress and lowest bank
    node of each run."""
    found, stresses, banks, names = [], [], [], set()
    for path in sorted(Path(run_dir).glob("tune_*.raw")):
        match = RUN_FILE.fullmatch(path.name)
        if not match:
            raise MeasureError(f"{path.name} is no run of the tune bench")
        names.add(match[1])
        segments_of_run, stress, bank = measure_run(path, match[1])
        found += segments_of_run
        stresses.append(stress)
        banks.append(bank)

    if not any(name.startswith("screen") for name in names):
        raise MeasureError("no screen run tune_screen_1.raw")
    if not any(name.startswith("con") for name in names):
        raise MeasureError("no concurrent run")
    for name in sorted(names):
        if name.startswith("con") and not any(segment.run == name and segment.kind == "con"
                                              for segment in found):
            raise MeasureError(f"tune_{name}.raw holds no concurrent segment")
    return found, stresses, banks


def code_of(pair, band):
    return pair[0] if band == "lo" else pair[1]


# ============================================================================
# Cover and range
# ============================================================================
# A higher code adds capacitance and lowers both ends of a band's range, so
# every code above a screened code misses the upper edge by at least as much
# as that code at tune max, and every code below it the lower edge as that
# code at tune 0. The best code is the one with the largest single-band
# margin, as the screens choose it.

def alone_ranges(found, band, code):
    """(f at tune 0, f at tune max) of a code alone, keyed by run and pair,
    for each that ran it at both ends, None where a tone is missing."""
    ranges = {}
    groups = {}
    for segment in found:
        if (segment.kind == "single" and band in segment.ends
                and code_of(segment.pair, band) == code):
            key = (segment.run, segment.pair)
            groups.setdefault(key, {})[segment.ends[band]] = segment.tones[band].freq
    for (run, pair), ends in groups.items():
        if set(ENDS) <= set(ends):
            freqs = tuple(ends[end] for end in ENDS)
            if None not in freqs and freqs[0] >= freqs[1]:
                raise MeasureError(f"{run}: {band} code {code} falls from "
                                   f"{freqs[0] / 1e9:.4f} to {freqs[1] / 1e9:.4f} GHz "
                                   f"as its tune rises")
            ranges[run, pair] = None if None in freqs else freqs
    return ranges


def side_margins(freqs, band):
    """Margins beyond the lower and the upper edge of a range."""
    low, high = min(freqs), max(freqs)
    lower_edge, upper_edge = COVERS[band]
    return (lower_edge - low) / 1e6, (high - upper_edge) / 1e6


def alone_margin(found, band, code):
    """Best single-band margin of a code over the partners it ran beside, with
    the partner, or None when it never ran alone at both ends."""
    ranges = alone_ranges(found, band, code)
    if not ranges:
        return None
    margins = {key: MISSING_MHZ if freqs is None else min(side_margins(freqs, band))
               for key, freqs in ranges.items()}
    key = max(sorted(margins), key=lambda key: margins[key])
    return margins[key], key


def upper_bound(found, band, code):
    """Largest single-band margin an unscreened code could have, from the tones
    of the codes on either side of it alone at the facing tune end (the tone
    rises with the tune voltage), None without any."""
    lower_edge, upper_edge = COVERS[band]
    bounds = []
    for segment in found:
        if segment.kind != "single" or band not in segment.ends:
            continue
        other, end = code_of(segment.pair, band), segment.ends[band]
        freq = segment.tones[band].freq
        if freq is None:
            continue
        if other < code and end == "max":
            bounds.append((freq - upper_edge) / 1e6)
        if other > code and end == "min":
            bounds.append((lower_edge - freq) / 1e6)
    return min(bounds) if bounds else None


def pair_cover(found, band, pair, notes):
    """Margin of a band's code in a concurrent pair, worst over the other band's
    tune ends and single-band mode, with the single-band partner."""
    other = OTHER[band]
    conditions = {}
    for other_end in ENDS:
        ends = {}
        for segment in found:
            if (segment.kind == "con" and segment.pair == pair
                    and segment.ends[other] == other_end and segment.ends[band] in ENDS):
                ends.setdefault(segment.ends[band], []).append(segment.tones[band].freq)
        if set(ends) != set(ENDS):
            return None
        conditions[f"{other}_{other_end}"] = [tuple(choice) for choice in
                                              product(ends["min"], ends["max"])]

    alone = alone_margin(found, band, code_of(pair, band))
    if alone is None:
        notes.append(f"pair lo {pair[0]} hi {pair[1]}: {band} code {code_of(pair, band)} "
                     f"never ran alone at both tune ends")
        return None
    _, (run, partner) = alone
    conditions[f"{other}_off"] = [alone_ranges(found, band, code_of(pair, band))[run, partner]]

    for condition, choices in conditions.items():
        if any(freqs is None or None in freqs for freqs in choices):
            notes.append(f"pair lo {pair[0]} hi {pair[1]}: {band} tone missing with "
                         f"{condition}, so the pair gives no {band} cover")
            return MISSING_MHZ, partner

    # every combination of repeated windows, the worst counting
    margins = [cover_margin_mhz(common_range(dict(zip(conditions, combination))), COVERS[band])
               for combination in product(*conditions.values())]
    return min(margins), partner


def band_cover(found, band, values, notes):
    """Cover of the band's best code, the one with the largest single-band
    margin, in the concurrent pair that suits it best."""
    alone = {}
    for code in CODES:
        result = alone_margin(found, band, code)
        if result is not None:
            alone[code] = result[0]
            if result[0] != MISSING_MHZ:
                values[f"{band}_code{code}_alone_margin_mhz"] = result[0]
    if not alone:
        notes.append(f"no {band} code ran alone at both tune ends, "
                     f"so {band}_cover_mhz is undecided")
        return
    code = max(sorted(alone), key=lambda code: alone[code])

    # A code that was not screened is bounded by its screened neighbours.
    for other in CODES:
        if other in alone:
            continue
        bound = upper_bound(found, band, other)
        if bound is None or bound > alone[code]:
            text = "no bound" if bound is None else f"up to {bound:.1f} MHz"
            notes.append(f"{band} code {other} was not screened and could cover by {text} "
                         f"alone, more than the {alone[code]:.1f} MHz of code {code}, "
                         f"so {band}_cover_mhz is undecided")
            return

    best = None
    for pair in sorted({segment.pair for segment in found if segment.kind == "con"}):
        if code_of(pair, band) != code:
            continue
        result = pair_cover(found, band, pair, notes)
        if result is None:
            continue
        margin, partner = result
        if margin != MISSING_MHZ:
            values[f"{band}_pair_lo{pair[0]}_hi{pair[1]}_margin_mhz"] = margin
        if best is None or margin > best[0]:
            best = (margin, pair, partner)
    if best is None:
        notes.append(f"no concurrent pair holds {band} code {code} at all four tune corners, "
                     f"so {band}_cover_mhz is undecided")
        return

    margin, pair, partner = best
    if margin == MISSING_MHZ:
        notes.append(f"a {band} tone is missing in every pair with {band} code {code}, "
                     f"so {band}_cover_mhz is undecided")
        return
    values[f"{band}_cover_mhz"] = margin
    values[f"{band}_cover_lo_code"] = pair[0]
    values[f"{band}_cover_hi_code"] = pair[1]
    values[f"{band}_cover_alone_partner"] = code_of(partner, OTHER[band])


def range_pct(found, notes):
    """Low-band range over every code and vtune_lo, alone, of its centre. Code 3
    at tune 0 and code 0 at tune max are its ends and must be present."""
    alone = [segment for segment in found if segment.kind == "single" and "lo" in segment.ends]
    ends = {(3, "min"): [], (0, "max"): []}
    for segment in alone:
        key = (segment.pair[0], segment.ends["lo"])
        if key in ends:
            ends[key].append(segment.tones["lo"].freq)
    for (code, end), freqs in ends.items():
        if not freqs or None in freqs:
            notes.append(f"lo code {code} has no tone alone at tune {end}, "
                         f"so lo_range_pct is not measured")
            return None
    freqs = [segment.tones["lo"].freq for segment in alone if segment.tones["lo"].freq]
    low, high = min(freqs), max(freqs)
    return (high - low) / ((high + low) / 2) * 100


# ============================================================================
# Coexistence
# ============================================================================

def in_band(segment, found):
    """Whether both tones of a concurrent segment lie in their bands. A missing
    tone is placed where its code ran alone at the same tune end. A code that
    never ran alone there is bounded by the codes on either side alone at that
    end, since a higher code lowers the tone, and placed outside only when a
    bound lies beyond a band edge. A missing tone counts as in band where its
    place is unknown or at a set point, so it cannot pass unseen."""
    places = []
    for band in BANDS:
        low, high = COVERS[band]
        freq = segment.tones[band].freq
        if freq is None:
            end, code = segment.ends[band], code_of(segment.pair, band)
            alone = {}
            for other in found:
                if (other.kind == "single" and other.ends.get(band) == end
                        and other.tones[band].freq):
                    alone.setdefault(code_of(other.pair, band), []).append(
                        other.tones[band].freq)
            if end == "set":
                places.append(True)
            elif code in alone:
                places.append(any(low <= value <= high for value in alone[code]))
            else:
                # tones of the lower codes lie above this code's, of the higher below
                above = [value for other, freqs in alone.items() if other < code
                         for value in freqs]
                below = [value for other, freqs in alone.items() if other > code
                         for value in freqs]
                places.append(not ((above and min(above) < low)
                                   or (below and max(below) > high)))
            continue
        places.append(low <= freq <= high)
    return all(places)


def coexistence(found, values, notes):
    """Table of every concurrent segment; the in-band ones gate tone power,
    balance and intermodulation. A run started at a set point aims inside
    both bands and must reach them; a run through the tune corners only,
    for a band's cover, need not."""
    gating, runs = [], {}
    aimed = {segment.run for segment in found
             if segment.kind == "con" and set(segment.ends.values()) == {"set"}}
    for segment in found:
        if segment.kind != "con":
            continue
        inside = in_band(segment, found)
        if segment.run in aimed:
            runs[segment.run] = runs.get(segment.run, False) or inside
        cells = []
        for band in BANDS:
            tone = segment.tones[band]
            if tone.freq is None:
                cells.append(f"{band} missing ({tone.reason})")
                continue
            cells.append(f"{band} {tone.freq / 1e9:.4f} GHz {tone.power_dbm:.1f} dBm")
            values[f"{segment.run}_{segment.name}_f_{band}_ghz"] = tone.freq / 1e9
        imd = "" if segment.imd_db is None else f", products {segment.imd_db:.1f} dB under"
        notes.append(f"coexistence {segment.label()}: " + ", ".join(cells) + imd
                     + (", in band, gates" if inside else ", outside, gates nothing"))
        if inside:
            gating.append(segment)

    empty = sorted(run for run, inside in runs.items() if not inside)
    if empty:
        notes.append(f"{', '.join(empty)} has no in-band concurrent segment, "
                     f"so the coexistence figures are undecided")
        return
    if not gating:
        notes.append("no concurrent segment lies in both bands, "
                     "so the coexistence figures are undecided")
        return
    missing = [segment for segment in gating
               if any(tone.freq is None for tone in segment.tones.values())]
    if missing:
        notes.append("a tone is missing in the in-band segment "
                     + "; ".join(segment.label() for segment in missing)
                     + ", so the coexistence figures are undecided")
        return

    values["tune_weaker_tone_dbm"] = min(min(tone.power_dbm for tone in segment.tones.values())
                                         for segment in gating)
    values["tune_tone_diff_db"] = max(abs(segment.tones["lo"].power_dbm
                                          - segment.tones["hi"].power_dbm)
                                      for segment in gating)
    values["tune_imd_rejection_db"] = min(segment.imd_db for segment in gating)
    values["tune_in_band_segments"] = len(gating)


# ============================================================================
# Figures
# ============================================================================

def figures(run_dir):
    (found, stresses, banks), notes = read_runs(run_dir), []
    for segment in found:
        for band, tone in segment.tones.items():
            if tone.reason:
                notes.append(f"{segment.label()}: {band} tone missing, {tone.reason}")

    values = {}
    for band in BANDS:
        band_cover(found, band, values, notes)
    lo_range = range_pct(found, notes)
    if lo_range is not None:
        values["lo_range_pct"] = lo_range

    stress, device = max(stresses)
    bank, node = min(banks)
    values["vgd_peak_v"] = stress
    values["bank_node_low_v"] = bank
    notes.append(f"peak stress {stress:.3f} V at {device}, lowest bank node {bank:.3f} V "
                 f"at {node}")

    # single-band frequency table
    for segment in found:
        if segment.kind == "single":
            band = next(iter(segment.ends))
            tone = segment.tones[band]
            if tone.freq is not None:
                values[f"{segment.run}_lo{segment.pair[0]}_hi{segment.pair[1]}_{segment.name}"
                       f"_f_{band}_ghz"] = tone.freq / 1e9

    coexistence(found, values, notes)
    return values, notes


def main():
    report("tune", figures)


if __name__ == "__main__":
    main()
