# ----------------------------------------------------------------------------
# tune.py  band cover and tuning range of the tune bench
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from slatone.measure import MeasureError
from slatone.measure.cover import (HI_COVER, LO_COVER, check_table, common_range,
                                   cover_margin_mhz, tuning_range_pct)
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, dbm
from slatone.measure.stimulus import plateaus
from slatone.measure.stress import CORE_PAIRS, peak_stress, vectors_of
from slatone.measure.window import FLOOR_DBM, missing_reason, phase_tone, strongest_bin
from slatone.post import report

NOMINAL     = 2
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

SEGMENTS = ("con_min_min", "con_min_max", "con_max_min", "con_max_max",
            "lo_min", "lo_max", "hi_min", "hi_max")

# condition of the other band -> segments at tune 0 and at tune max
CONDITIONS = {
    "lo": {"hi_min": ("con_min_min", "con_max_min"),
           "hi_max": ("con_min_max", "con_max_max"),
           "hi_off": ("lo_min", "lo_max")},
    "hi": {"lo_min": ("con_min_min", "con_min_max"),
           "lo_max": ("con_max_min", "con_max_max"),
           "lo_off": ("hi_min", "hi_max")},
}

RUNS = {"lo": [(code, NOMINAL) for code in CODES],
        "hi": [(NOMINAL, code) for code in CODES]}


def run_name(run):
    return f"lo{run[0]}_hi{run[1]}"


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


def segments(time, vectors):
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

    absent = [name for name in SEGMENTS if name not in found]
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


def measure_run(path):
    names = list(OUTPUTS + SOURCES) + vectors_of(CORE_PAIRS)
    time, vectors = read_transient(path, names)
    stress, _ = peak_stress(vectors)

    table = {}
    for name, window in segments(time, vectors).items():
        bands = [band for band in BANDS if name.startswith(("con", band))]
        table[name] = (window, tones(time, vectors, window, bands))
    return table, stress


# ============================================================================
# Cover and range
# ============================================================================

def band_table(runs, band):
    """code -> condition -> (tone at tune 0, tone at tune max)."""
    table = {}
    for run in RUNS[band]:
        code = run[0] if band == "lo" else run[1]
        segments_of_run = runs[run]
        table[code] = {condition: tuple(segments_of_run[segment][1][band] for segment in ends)
                       for condition, ends in CONDITIONS[band].items()}
    return table


def margins(table, band):
    result = {}
    for code, rows in table.items():
        if any(tone.freq is None for ends in rows.values() for tone in ends):
            result[code] = MISSING_MHZ
            continue
        freqs = {condition: tuple(tone.freq for tone in ends) for condition, ends in rows.items()}
        check_table({code: freqs})
        result[code] = cover_margin_mhz(common_range(freqs), COVERS[band])
    return result


def range_pct(table, notes):
    """Tuning range over every code, in the conditions where every tone runs."""
    complete = [condition for condition in CONDITIONS["lo"]
                if all(tone.freq is not None
                       for rows in table.values() for tone in rows[condition])]
    if not complete:
        raise MeasureError("no condition of the high band has every low tone running")
    left_out = [condition for condition in CONDITIONS["lo"] if condition not in complete]
    if left_out:
        notes.append(f"lo_range_pct leaves out {', '.join(left_out)}, "
                     f"where a low tone is missing")
    freqs = {code: {condition: tuple(tone.freq for tone in rows[condition])
                    for condition in complete}
             for code, rows in table.items()}
    return tuning_range_pct(freqs)


# ============================================================================
# Figures
# ============================================================================

def figures(run_dir):
    runs, stresses, notes = {}, [], []
    for run in dict.fromkeys(RUNS["lo"] + RUNS["hi"]):
        runs[run], stress = measure_run(Path(run_dir) / f"tune_{run_name(run)}.raw")
        stresses.append(stress)

    for run, table in runs.items():
        for segment, ((start, stop), found) in table.items():
            for band, tone in found.items():
                if tone.reason:
                    notes.append(f"run {run_name(run)}, window {segment} "
                                 f"({start * 1e9:.1f} to {stop * 1e9:.1f} ns): "
                                 f"{band} tone missing, {tone.reason}")

    tables = {band: band_table(runs, band) for band in BANDS}
    code_margins = {band: margins(tables[band], band) for band in BANDS}
    values = {
        "lo_cover_mhz": max(code_margins["lo"].values()),
        "hi_cover_mhz": max(code_margins["hi"].values()),
        "lo_range_pct": range_pct(tables["lo"], notes),
        "vgd_peak_v":   max(stresses),
    }

    for band in BANDS:
        for code, margin in code_margins[band].items():
            values[f"{band}_code{code}_margin_mhz"] = margin

    # concurrent powers
    weaker, difference = [], []
    for table in runs.values():
        for segment, (_, found) in table.items():
            if segment.startswith("con"):
                weaker.append(min(tone.power_dbm for tone in found.values()))
                difference.append(abs(found["lo"].power_dbm - found["hi"].power_dbm))
    values["tune_weaker_tone_dbm"] = min(weaker)
    values["tune_tone_diff_db"] = max(difference)

    # frequency table
    for run, table in runs.items():
        for segment in SEGMENTS:
            for band, tone in table[segment][1].items():
                if tone.freq is not None:
                    values[f"{run_name(run)}_{segment}_f_{band}_ghz"] = tone.freq / 1e9

    return values, notes


def main():
    report("tune", figures)


if __name__ == "__main__":
    main()
