# ----------------------------------------------------------------------------
# rect.py  starts from off at three rectangle corners
# ----------------------------------------------------------------------------

from pathlib import Path

from slatone.measure import MeasureError
from slatone.measure.rawfile import read_transient
from slatone.measure.rectangle import corner_figures, setting
from slatone.measure.stimulus import edge_time
from slatone.measure.stress import BANK_NODES, CORE_PAIRS, lowest_bank_voltage, peak_stress, vectors_of
from slatone.post import report
from slatone.post.startup import BANDS, ENABLES, OUTPUTS, SETTING, tone_timing

RECORD_NS = 40.0
POINTS    = ("lo4p9_hi6p6", "lo4p9_hi7p2", "lo5p3_hi7p2")


def record_name(point):
    return f"rect_{point}.raw"


def measure_point(run_dir, point, names):
    """Figures of one corner's start from off, by name, and its notes."""
    path = Path(run_dir) / record_name(point)
    time, vectors = read_transient(path, names)
    span = time[-1] - time[0]
    if span < RECORD_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{path.name} spans {span * 1e9:.4g} ns, needs {RECORD_NS} ns")

    edges = [edge_time(time, vectors[ENABLES[band]]) for band in BANDS]
    edge, end, notes = max(edges), time[-1], []
    values = {}
    for band in BANDS:
        timing = tone_timing(time, vectors, band, edge, end, running=False)
        values[f"t90_{band}_ns"] = timing.ns
        if timing.reason:
            notes.append(f"{path.name}: {band} tone not settled ({timing.reason})")
        code, tune = setting(vectors, band)
        values[f"code_{band}"] = code
        values[f"tune_{band}_v"] = tune

    values["vgd_peak_v"], device = peak_stress(vectors)
    values["bank_low_v"], node = lowest_bank_voltage(vectors)
    notes.append(f"{path.name}: peak stress on the {device}, lowest bank node {node}")

    found, reason = corner_figures(time, vectors, point)
    if reason:
        notes.append(f"{path.name}: {reason}")
    values.update(found)
    values["corner_margin_mhz"] = min(found["lo_margin_mhz"], found["hi_margin_mhz"])
    return values, notes


def figures(run_dir):
    names = (list(OUTPUTS) + list(ENABLES.values()) + list(SETTING)
             + sorted(set(vectors_of(CORE_PAIRS)) | set(BANK_NODES)))
    points, notes = {}, []
    for point in POINTS:
        points[point], found = measure_point(run_dir, point, names)
        notes += found

    def worst(name, pick):
        return pick(values[name] for values in points.values())

    values = {
        "t90_con_ns":        max(worst("t90_lo_ns", max), worst("t90_hi_ns", max)),
        "vgd_peak_v":        worst("vgd_peak_v", max),
        "bank_low_v":        worst("bank_low_v", min),
        "weaker_tone_dbm":   worst("weaker_tone_dbm", min),
        "tone_diff_db":      worst("tone_diff_db", max),
        "imd_rejection_db":  worst("imd_rejection_db", min),
        "corner_margin_mhz": worst("corner_margin_mhz", min),
    }
    for point, found in points.items():
        values.update({f"{point}_{name}": value for name, value in found.items()})
    return values, notes


def main():
    report("rect", figures)


if __name__ == "__main__":
    main()
