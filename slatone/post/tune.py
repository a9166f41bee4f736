# ----------------------------------------------------------------------------
# tune.py  band cover, tuning range and stress of the tune bench
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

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
SHORTEST_NS = 8.0
LEVEL_V     = 1e-3
MISSING_MHZ = -1000.0

SIDES   = ("p", "n")
BANDS   = {"lo": LO_BAND, "hi": HI_BAND}
COVERS  = {"lo": LO_COVER, "hi": HI_COVER}
OTHER   = {"lo": "hi", "hi": "lo"}
SOURCES = ("v(en_lo_s)", "v(en_hi_s)", "v(vtune_lo_s)", "v(vtune_hi_s)")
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

RUN_FILE = re.compile(r"tune_(single|con)_lo([0-3])_hi([0-3])\.raw")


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


def segments(time, vectors, expected):
    """Measure window (start, stop) of every segment, by name."""
    en_lo, en_hi, tune_lo, tune_hi = (vectors[name] for name in SOURCES)
    thresholds = [sum(levels(wave, name)) / 2 for wave, name in zip((en_lo, en_hi), SOURCES)]
    tune_levels = [levels(wave, name) for wave, name in zip((tune_lo, tune_hi), SOURCES[2:])]
    if any(abs(low) > LEVEL_V for low, _ in tune_levels):
        raise MeasureError("a tune source never reaches 0 V")

    def tune_end(wave, ends, index):
        value = wave[index]
        for end, level in zip(("min", "max"), ends):
            if abs(value - level) <= LEVEL_V:
                return end
        raise MeasureError(f"tune source holds {value:.4g} V, at neither end")

    found = {}
    spans = plateaus(time, [vectors[name] for name in SOURCES], SHORTEST_NS * 1e-9)
    for start, stop in spans:
        index = (time.searchsorted(start) + time.searchsorted(stop)) // 2
        lo_on = en_lo[index] > thresholds[0]
        hi_on = en_hi[index] > thresholds[1]
        lo_end = tune_end(tune_lo, tune_levels[0], index)
        hi_end = tune_end(tune_hi, tune_levels[1], index)
        if lo_on and hi_on:
            name = f"con_{lo_end}_{hi_end}"
        elif lo_on or hi_on:
            name = f"lo_{lo_end}" if lo_on else f"hi_{hi_end}"
        else:
            continue
        if name in found:
            raise MeasureError(f"segment {name} occurs twice")
        found[name] = (stop - WINDOW_NS * 1e-9, stop)

    absent = [name for name in expected if name not in found]
    if absent:
        raise MeasureError(f"no segment {', '.join(absent)} of at least {SHORTEST_NS} ns")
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


def measure_run(path, kind):
    """Tones of every segment, peak stress and lowest bank node of one run."""
    names = sorted(set(OUTPUTS + SOURCES) | set(vectors_of(CORE_PAIRS)) | set(BANK_NODES))
    time, vectors = read_transient(path, names)
    stress = peak_stress(vectors)
    bank = lowest_bank_voltage(vectors)

    table = {}
    for name, window in segments(time, vectors, KINDS[kind]).items():
        if name not in KINDS[kind]:
            raise MeasureError(f"{path.name}: segment {name} does not belong in a {kind} run")
        bands = [band for band in BANDS if name.startswith(("con", band))]
        table[name] = (window, tones(time, vectors, window, bands))
    return table, stress, bank


# ============================================================================
# Runs
# ============================================================================

def read_runs(run_dir):
    """Every run of the folder, as (kind, pair) -> (table, stress, bank)."""
    runs = {}
    for path in sorted(Path(run_dir).glob("tune_*.raw")):
        found = RUN_FILE.fullmatch(path.name)
        if not found:
            raise MeasureError(f"{path.name} is no run of the tune bench")
        kind, pair = found[1], (int(found[2]), int(found[3]))
        runs[kind, pair] = measure_run(path, kind)

    absent = [run_name("single", (code, code)) for code in CODES
              if ("single", (code, code)) not in runs]
    if absent:
        raise MeasureError(f"no single-band run {', '.join(absent)}")
    for kind, pair in runs:
        if kind == "con" and ("single", pair) not in runs:
            raise MeasureError(f"{run_name('con', pair)} has no single-band run of its pair")
    return runs


def tone_of(runs, kind, pair, segment, band):
    return runs[kind, pair][0][segment][1][band]


# ============================================================================
# Cover and range
# ============================================================================

def code_of(pair, band):
    return pair[0] if band == "lo" else pair[1]


def pair_margin(runs, pair, band, notes):
    """Cover margin of one band's code in a pair, worst over the conditions."""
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
    """Margin of a code in its own single-band run, an upper bound of its cover."""
    ends = CONDITIONS[band][f"{OTHER[band]}_off"][1:]
    found = [tone_of(runs, "single", (code, code), segment, band) for segment in ends]
    if any(tone.freq is None for tone in found):
        return MISSING_MHZ
    return cover_margin_mhz((min(tone.freq for tone in found),
                             max(tone.freq for tone in found)), COVERS[band])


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
        values[f"{band}_pair_lo{pair[0]}_hi{pair[1]}_margin_mhz"] = margin
        if code not in best or margin > best[code][0]:
            best[code] = (margin, pair)
    if not best:
        raise MeasureError("no concurrent run to take a cover from")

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
    """Low-band range over every code and vtune_lo, single-band runs."""
    table = {}
    for code in CODES:
        found = [tone_of(runs, "single", (code, code), segment, "lo")
                 for segment in ("lo_min", "lo_max")]
        if any(tone.freq is None for tone in found):
            notes.append(f"lo code {code} has no tone alone, so lo_range_pct is not measured")
            return None
        table[code] = {"lo_alone": tuple(tone.freq for tone in found)}
    return tuning_range_pct(table)


# ============================================================================
# Figures
# ============================================================================

def coexistence(runs, values, notes):
    """Concurrent segments of every pair, with the weaker tone and balance."""
    weaker, difference = [], []
    for (kind, pair), (table, _, _) in runs.items():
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
    runs, notes = read_runs(run_dir), []
    for (kind, pair), (table, _, _) in runs.items():
        for segment, ((start, stop), found) in table.items():
            for band, tone in found.items():
                if tone.reason:
                    notes.append(f"run {run_name(kind, pair)}, window {segment} "
                                 f"({start * 1e9:.1f} to {stop * 1e9:.1f} ns): "
                                 f"{band} tone missing, {tone.reason}")

    values = {}
    for band in BANDS:
        band_cover(runs, band, values, notes)
    lo_range = range_pct(runs, notes)
    if lo_range is not None:
        values["lo_range_pct"] = lo_range

    stress, device = max(stress for _, stress, _ in runs.values())
    bank, node = min(bank for _, _, bank in runs.values())
    values["vgd_peak_v"] = stress
    values["bank_node_low_v"] = bank
    notes.append(f"peak stress {stress:.3f} V at {device}, lowest bank node {bank:.3f} V "
                 f"at {node}")

    # single-band frequency table
    for (kind, pair), (table, _, _) in runs.items():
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
