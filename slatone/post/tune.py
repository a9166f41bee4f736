# ----------------------------------------------------------------------------
# tune.py  band cover, tuning range and stress of the tune bench
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slatone.measure import MeasureError
from slatone.measure.cover import (HI_COVER, LO_COVER, check_table, common_range,
                                   cover_margin_mhz, tuning_range_pct)
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, dbm
from slatone.measure.stimulus import plateaus
from slatone.measure.stress import (BANK_NODES, CORE_PAIRS, lowest_bank_voltage, peak_stress,
                                    vectors_of)
from slatone.measure.window import FLOOR_DBM, missing_reason, phase_tone, strongest_bin
from slatone.post import report

CODES       = (0, 1, 2, 3)
WINDOW_NS   = 3.0
SHORTEST_NS = 5.0
LEVEL_V     = 1e-3
MISSING_MHZ = -1000.0

SIDES   = ("p", "n")
BANDS   = {"lo": LO_BAND, "hi": HI_BAND}
COVERS  = {"lo": LO_COVER, "hi": HI_COVER}
OTHER   = {"lo": "hi", "hi": "lo"}
SOURCES = ("v(en_lo_s)", "v(en_hi_s)", "v(vtune_lo_s)", "v(vtune_hi_s)")
BITS    = tuple(f"v(cb_{band}{bit}_s)" for band in BANDS for bit in (0, 1))
OUTPUTS = tuple(f"v(load_{band}_{side})" for band in BANDS for side in SIDES)

KINDS = {"single": ("lo_min", "lo_max", "hi_min", "hi_max"),
         "con":    ("con_min_min", "con_min_max", "con_max_max", "con_max_min")}

# condition of the other band -> (kind of run, segment at tune 0, at tune max)
CONDITIONS = {
    "lo": {"hi_min": ("con", "con_min_min", "con_max_min"),
           "hi_max": ("con", "con_min_max", "con_max_max"),
           "hi_off": ("single", "lo_min", "lo_max")},
    "hi": {"lo_min": ("con", "con_min_min", "con_min_max"),
           "lo_max": ("con", "con_max_min", "con_max_max"),
           "lo_off": ("single", "hi_min", "hi_max")},
}

# runs of the bench: each band alone through every code, the best pairs
# concurrent, and the low codes of the pairs alone beside the best high code
RUN_FILE   = re.compile(r"tune_(single_lo|single_hi|single_pairs|con_[1-9])\.raw")
SCREENS    = ("single_lo", "single_hi")


def run_name(kind, pair):
    return f"{kind}_lo{pair[0]}_hi{pair[1]}"


@dataclass
class Tone:
    freq:      float | None
    power_dbm: float
    reason:    str | None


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
    """Measure window (start, stop) of every segment, by (kind, pair) and name."""
    en_lo, en_hi, tune_lo, tune_hi = (vectors[name] for name in SOURCES)

    # A band alone leaves the other enable low, so both share one threshold.
    low, high = levels(np.concatenate([en_lo, en_hi]), "v(en_lo_s) or v(en_hi_s)")
    threshold = (low + high) / 2
    for wave, name in zip((en_lo, en_hi), SOURCES):
        if wave[0] > threshold:
            raise MeasureError(f"{name} is high from the start")
    tune_ends = levels(np.concatenate([tune_lo, tune_hi]), "v(vtune_lo_s) or v(vtune_hi_s)")
    if any(abs(wave.min()) > LEVEL_V for wave in (tune_lo, tune_hi)):
        raise MeasureError("a tune source never reaches 0 V")

    def tune_end(wave, ends, index):
        value = wave[index]
        for end, level in zip(("min", "max"), ends):
            if abs(value - level) <= LEVEL_V:
                return end
        raise MeasureError(f"tune source holds {value:.4g} V, at neither end")

    found = {}
    spans = plateaus(time, [vectors[name] for name in SOURCES + BITS], SHORTEST_NS * 1e-9)
    for start, stop in spans:
        index = (time.searchsorted(start) + time.searchsorted(stop)) // 2
        lo_on = en_lo[index] > threshold
        hi_on = en_hi[index] > threshold
        lo_end = tune_end(tune_lo, tune_ends, index)
        hi_end = tune_end(tune_hi, tune_ends, index)
        if lo_on and hi_on:
            kind, name = "con", f"con_{lo_end}_{hi_end}"
        elif lo_on or hi_on:
            kind, name = "single", f"lo_{lo_end}" if lo_on else f"hi_{hi_end}"
        else:
            continue
        pair = (code_at(vectors, "lo", index, high), code_at(vectors, "hi", index, high))
        if name in found.setdefault((kind, pair), {}):
            raise MeasureError(f"segment {name} of pair lo {pair[0]} hi {pair[1]} occurs twice")
        found[kind, pair][name] = (stop - WINDOW_NS * 1e-9, stop)

    if not found:
        raise MeasureError(f"no segment of at least {SHORTEST_NS} ns")
    for (kind, pair), names in found.items():
        expected = KINDS[kind]
        if kind == "single":
            bands = {name.split("_")[0] for name in names}
            expected = [name for name in expected if name.split("_")[0] in bands]
        absent = [name for name in expected if name not in names]
        if absent:
            raise MeasureError(f"pair lo {pair[0]} hi {pair[1]} has no segment "
                               f"{', '.join(absent)} of at least {SHORTEST_NS} ns")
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


def measure_run(path):
    """Tones of every segment by (kind, pair), peak stress and lowest bank node of one run."""
    names = sorted(set(OUTPUTS + SOURCES + BITS) | set(vectors_of(CORE_PAIRS)) | set(BANK_NODES))
    time, vectors = read_transient(path, names)
    stress = peak_stress(vectors)
    bank = lowest_bank_voltage(vectors)

    tables = {}
    for (kind, pair), windows in segments(time, vectors).items():
        tables[kind, pair] = {}
        for name, window in windows.items():
            bands = [band for band in BANDS if name.startswith(("con", band))]
            tables[kind, pair][name] = (window, tones(time, vectors, window, bands))
    return tables, stress, bank


# ============================================================================
# Runs
# ============================================================================

def read_runs(run_dir):
    """Every segment of the folder's runs, as (kind, pair) -> segment -> (window, tones),
    with the peak stress and lowest bank node of each run."""
    runs, stresses, banks, files = {}, [], [], set()
    for path in sorted(Path(run_dir).glob("tune_*.raw")):
        found = RUN_FILE.fullmatch(path.name)
        if not found:
            raise MeasureError(f"{path.name} is no run of the tune bench")
        files.add(found[1])
        tables, stress, bank = measure_run(path)
        stresses.append(stress)
        banks.append(bank)
        for key, table in tables.items():
            repeated = set(table) & set(runs.get(key, {}))
            if repeated:
                raise MeasureError(f"{path.name}: segment {', '.join(sorted(repeated))} of pair "
                                   f"lo {key[1][0]} hi {key[1][1]} occurs in two runs")
            runs.setdefault(key, {}).update(table)

    absent = [f"tune_{name}.raw" for name in SCREENS if name not in files]
    if absent:
        raise MeasureError(f"no single-band run {', '.join(absent)}")
    if not any(kind == "con" for kind, _ in runs):
        raise MeasureError("no concurrent run")
    for band in BANDS:
        codes = {code_of(pair, band) for kind, pair in runs if kind == "single"
                 and f"{band}_min" in runs[kind, pair]}
        if set(CODES) - codes:
            raise MeasureError(f"{band} codes {sorted(set(CODES) - codes)} never run alone")
    return runs, stresses, banks


def tone_of(runs, kind, pair, segment, band):
    return runs[kind, pair][segment][1][band]


# ============================================================================
# Cover and range
# ============================================================================

def code_of(pair, band):
    return pair[0] if band == "lo" else pair[1]


def alone_of(runs, band):
    """Pairs run with the band alone, the band's two tune ends present."""
    return [pair for kind, pair in runs if kind == "single" and f"{band}_min" in runs[kind, pair]]


def pair_margin(runs, pair, band, notes):
    """Cover margin of one band's code in a pair, worst over the conditions.

    None when the band never ran alone beside the pair's other code, so the
    pair takes no part in the band's cover.
    """
    if pair not in alone_of(runs, band):
        return None
    freqs = {}
    for condition, (kind, *ends) in CONDITIONS[band].items():
        found = [tone_of(runs, kind, pair, segment, band) for segment in ends]
        if any(tone.freq is None for tone in found):
            notes.append(f"pair lo {pair[0]} hi {pair[1]}: {band} tone missing with "
                         f"{condition}, counted as {MISSING_MHZ:g} MHz")
            return MISSING_MHZ
        freqs[condition] = tuple(tone.freq for tone in found)
    check_table({code_of(pair, band): freqs})
    return cover_margin_mhz(common_range(freqs), COVERS[band])


def alone_margin(runs, code, band):
    """Largest margin of a code alone beside any other code, an upper bound of its cover."""
    ends = CONDITIONS[band][f"{OTHER[band]}_off"][1:]
    margins = []
    for pair in alone_of(runs, band):
        if code_of(pair, band) != code:
            continue
        found = [tone_of(runs, "single", pair, segment, band) for segment in ends]
        if any(tone.freq is None for tone in found):
            margins.append(MISSING_MHZ)
            continue
        margins.append(cover_margin_mhz((min(tone.freq for tone in found),
                                         max(tone.freq for tone in found)), COVERS[band]))
    return max(margins)


def band_cover(runs, band, values, notes):
    """Best code's margin, each code with the other band's code that suits it.

    A code never run concurrently stands at its single-band margin, which
    no condition can raise, so the figure holds only if no such code beats it.
    """
    pairs = [pair for kind, pair in runs if kind == "con"]
    best = {}
    for pair in pairs:
        code = code_of(pair, band)
        margin = pair_margin(runs, pair, band, notes)
        if margin is None:
            continue
        values[f"{band}_pair_lo{pair[0]}_hi{pair[1]}_margin_mhz"] = margin
        if code not in best or margin > best[code][0]:
            best[code] = (margin, pair)
    if not best:
        raise MeasureError(f"no concurrent pair whose {band} code also ran alone beside it")

    code = max(sorted(best), key=lambda code: best[code][0])
    margin, pair = best[code]
    for other in CODES:
        bound = alone_margin(runs, other, band)
        values[f"{band}_code{other}_alone_margin_mhz"] = bound
        if other not in best and bound > margin:
            notes.append(f"{band} code {other} was not run concurrently and covers by "
                         f"{bound:.1f} MHz alone, more than the {margin:.1f} MHz found, "
                         f"so {band}_cover_mhz is undecided")
            return
    values[f"{band}_cover_mhz"] = margin
    values[f"{band}_cover_lo_code"] = pair[0]
    values[f"{band}_cover_hi_code"] = pair[1]


def range_pct(runs, notes):
    """Low-band range over every code and vtune_lo, single-band runs beside any high code."""
    table = {}
    for code in CODES:
        found = [tone_of(runs, "single", pair, segment, "lo")
                 for pair in alone_of(runs, "lo") if pair[0] == code
                 for segment in ("lo_min", "lo_max")]
        if any(tone.freq is None for tone in found):
            notes.append(f"lo code {code} has no tone alone, so lo_range_pct is not measured")
            return None
        freqs = [tone.freq for tone in found]
        table[code] = {"lo_alone": (min(freqs), max(freqs))}
    return tuning_range_pct(table)


# ============================================================================
# Figures
# ============================================================================

def coexistence(runs, values, notes):
    """Concurrent segments of every pair, with the weaker tone and balance."""
    weaker, difference = [], []
    for (kind, pair), table in runs.items():
        if kind != "con":
            continue
        for segment in KINDS["con"]:
            found = table[segment][1]
            _, lo_end, hi_end = segment.split("_")
            cells = []
            for band in BANDS:
                tone = found[band]
                if tone.freq is None:
                    cells.append(f"{band} missing ({tone.reason})")
                    continue
                low, high = COVERS[band]
                place = "in band" if low <= tone.freq <= high else "outside"
                cells.append(f"{band} {tone.freq / 1e9:.4f} GHz {tone.power_dbm:.1f} dBm {place}")
                values[f"{run_name(kind, pair)}_{segment}_f_{band}_ghz"] = tone.freq / 1e9
            notes.append(f"coexistence lo {pair[0]} hi {pair[1]}, vtune_lo {lo_end}, "
                         f"vtune_hi {hi_end}: " + ", ".join(cells))
            weaker.append(min(tone.power_dbm for tone in found.values()))
            difference.append(abs(found["lo"].power_dbm - found["hi"].power_dbm))
    values["tune_weaker_tone_dbm"] = min(weaker)
    values["tune_tone_diff_db"] = max(difference)


def figures(run_dir):
    (runs, stresses, banks), notes = read_runs(run_dir), []
    for (kind, pair), table in runs.items():
        for segment, ((start, stop), found) in table.items():
            for band, tone in found.items():
                if tone.reason:
                    notes.append(f"pair lo {pair[0]} hi {pair[1]}, window {segment} "
                                 f"({start * 1e9:.1f} to {stop * 1e9:.1f} ns): "
                                 f"{band} tone missing, {tone.reason}")

    values = {}
    for band in BANDS:
        band_cover(runs, band, values, notes)
    lo_range = range_pct(runs, notes)
    if lo_range is not None:
        values["lo_range_pct"] = lo_range

    stress, device = max(stresses)
    bank, node = min(banks)
    values["vgd_peak_v"] = stress
    values["bank_node_low_v"] = bank
    notes.append(f"peak stress {stress:.3f} V at {device}, lowest bank node {bank:.3f} V "
                 f"at {node}")

    # single-band frequency table
    for (kind, pair), table in runs.items():
        if kind == "single":
            for segment, (_, found) in table.items():
                for band, tone in found.items():
                    if tone.freq is not None:
                        values[f"{run_name(kind, pair)}_{segment}_f_{band}_ghz"] = tone.freq / 1e9

    coexistence(runs, values, notes)
    return values, notes


def main():
    report("tune", figures)


if __name__ == "__main__":
    main()
