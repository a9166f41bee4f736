# ----------------------------------------------------------------------------
# datasheet.py  results tables of a sign-off run folder
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from slatone.measure import MeasureError
from slatone.measure.rawfile import read_transient
from slatone.measure.spectrum import HI_BAND, LO_BAND, power_at, strongest_line

HEADER      = ["row", "where", "value", "unit", "netlist"]
WINDOW_NS   = 20.0
PN_AGREE_DB = 0.05
BANDS       = {"lo": LO_BAND, "hi": HI_BAND}
SIDES       = ("p", "n")
OTHER       = {"lo": "hi", "hi": "lo"}
CODES       = (0, 1, 2, 3)
PARASITICS  = {"c": "capacitance only", "r": "resistance only",
               "rc": "resistance and capacitance"}
TONE_KEYS   = ("f_model_hz", "f_transient_hz", "amplitude_v", "q_loaded", "rp_ohm",
               "noise_factor", "signal_w", "pn_1mhz_dbchz")
PARTS       = ("results", "definitions", "coexistence", "isolation", "starts", "model")

SAMPLE      = re.compile(r"(\S+) sample ([1-9][0-9]*)")
LOG_VALUE   = re.compile(r"^(\S+) = (\S+)$", re.M)
SCREEN_F    = re.compile(r"screen_(\d+)_lo(\d)_hi(\d)_(lo|hi)_(min|max)_f_(lo|hi)_ghz")
NOTE        = "slatone.post.tune: "
SCREEN_MISS = re.compile(r"(screen_\d+), lo (\d) hi (\d), (lo|hi)_(min|max) "
                         r"\([\d.]+ to [\d.]+ ns\): (lo|hi) tone missing, (.+)")
COEXIST     = re.compile(r"coexistence (con_\d+), lo (\d) hi (\d), "
                         r"con_(set|min|max)_(set|min|max) \([\d.]+ to [\d.]+ ns\): (.+)")
COEXIST_END = re.compile(r"lo (?:(?P<f_lo>[\d.]+) GHz (?P<p_lo>-?[\d.]+) dBm"
                         r"|missing \((?P<r_lo>[^)]*)\)), "
                         r"hi (?:(?P<f_hi>[\d.]+) GHz (?P<p_hi>-?[\d.]+) dBm"
                         r"|missing \((?P<r_hi>[^)]*)\))"
                         r"(?:, products (?P<imd>-?[\d.]+) dB under)?"
                         r", (?P<verdict>in band, gates|outside, gates nothing)")


class DatasheetError(MeasureError):
    """The run folder or its configuration cannot give a table."""


def number(value):
    return f"{value:.5g}"


# ============================================================================
# Configuration
# ============================================================================

@dataclass
class Row:
    name:    str
    figure:  str
    unit:    str
    about:   str
    low:     float | None
    high:    float | None
    stretch: bool
    corners: list | None
    samples: int
    own:     bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]

    @property
    def model(self):
        return self.bench == "model"

    def limit(self):
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"

    def meets(self, value):
        return value >= self.low if self.low is not None else value <= self.high

    def worst(self, values):
        pick = min if self.low is not None else max
        return pick(values, key=lambda value: value.value)


@dataclass
class Config:
    path:    Path
    corners: list
    rows:    list
    cells:   list
    library: list

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def tune_max(self, corner):
        for entry in self.corners:
            if entry["name"] == corner:
                return entry.get("params", {}).get("vtune_max")
        return None

    def netlist(self):
        """Label of the transistor benches' netlist, from the [[cell]] keys."""
        extracted = [cell["name"] for cell in self.cells if cell.get("extracted")]
        if not extracted:
            return "schematic"
        stems = {name.split("_")[0] for name in extracted}
        if len(extracted) > 1 and len(stems) == 1:
            return f"extracted {stems.pop()}s"
        return "extracted " + " and ".join(extracted)

    def netlist_sentence(self):
        extracted = [cell for cell in self.cells if cell.get("extracted")]
        names = [cell["name"] for cell in extracted]
        schematic = [name for name in self.library if name not in names]
        if not extracted:
            return ("Every transistor bench of this run simulated the schematics of every "
                    "cell, marked \"schematic\" in the Netlist column.")
        kinds = sorted({PARASITICS.get(str(cell.get("parasitics", "")).lower(),
                                       f"parasitics {cell.get('parasitics', 'not given')}")
                        for cell in extracted})
        text = (f"Every transistor bench of this run simulated {join(names)} extracted "
                f"({join(kinds)})")
        if schematic:
            text += f", with {join(schematic)} as schematics"
        return text + f". Their values are marked \"{self.netlist()}\" in the Netlist column."


def join(words):
    words = list(words)
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def row_of(entry, own, path):
    name = entry.get("name", "?")
    missing = [key for key in ("name", "figure", "unit", "about") if not entry.get(key)]
    if missing:
        raise DatasheetError(f"{path}: [[spec]] {name} has no {', '.join(missing)}")
    if ("min" in entry) == ("max" in entry):
        raise DatasheetError(f"{path}: [[spec]] {name} needs exactly one of min and max")
    if "." not in entry["figure"]:
        raise DatasheetError(f"{path}: [[spec]] {name} has figure {entry['figure']!r}, "
                             f"not BENCH.FIGURE")
    return Row(entry["name"], entry["figure"], entry["unit"], " ".join(entry["about"].split()),
               entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
               entry.get("corners"), int(entry.get("samples", 0)), own)


def read_config(path, root=None):
    """Corners, rows and cells of a sign-off configuration and the file it
    includes, whose path is taken from the project root (root)."""
    path = Path(path)
    root = Path.cwd() if root is None else Path(root)
    tables, seen = [], set()

    def load(file, own):
        if file.resolve() in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.add(file.resolve())
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError as error:
            raise DatasheetError(f"{file}: no such configuration") from error
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(root / name, False)
        tables.append((file, data, own))

    load(path, True)

    corners, rows, cells, library = [], [], [], []
    for file, data, own in tables:
        corners += data.get("corner", [])
        rows += [row_of(entry, own, file) for entry in data.get("spec", [])]
        cells += data.get("cell", [])
        library += data.get("library", {}).get("cells", [])

    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"{path}: rows given twice: {', '.join(twice)}")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return Config(path, corners, rows, cells, library)


# ============================================================================
# Values of the run
# ============================================================================

@dataclass
class Value:
    corner: str
    sample: int | None
    value:  float
    source: str

    def where(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"


def parse_number(text, where):
    if not text.strip():
        raise DatasheetError(f"{where}: no value")
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where}: value {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text!r} is not finite")
    return value


def read_values(path, config):
    """Every value of values.csv by row name, checked against the configuration."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: empty file")
    if [cell.strip() for cell in lines[0]] != HEADER:
        raise DatasheetError(f"{path}: header {','.join(lines[0])!r} is not {','.join(HEADER)}")

    rows = {row.name: row for row in config.rows}
    corners = set(config.corner_names())
    found = {name: [] for name in rows}
    for index, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        name, place, text, unit, netlist = (field.strip() for field in fields)

        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name!r} is not in {config.path}")
        where = f"{where}, row {name} at {place or '?'}"
        value = parse_number(text, where)
        if unit != row.unit:
            raise DatasheetError(f"{where}: unit {unit!r}, the row's is {row.unit!r}")
        if not netlist:
            raise DatasheetError(f"{where}: no netlist")

        sample = SAMPLE.fullmatch(place)
        corner, count = (sample[1], int(sample[2])) if sample else (place, None)
        if corner not in corners:
            raise DatasheetError(f"{where}: {corner!r} is no corner of {config.path}")
        if bool(row.samples) != (count is not None):
            raise DatasheetError(f"{where}: the row {'has' if row.samples else 'has no'} "
                                 f"mismatch samples")
        if row.corners and corner not in row.corners:
            raise DatasheetError(f"{where}: the row holds at {', '.join(row.corners)} only")
        if any(other.corner == corner and other.sample == count for other in found[name]):
            raise DatasheetError(f"{where}: given twice")
        found[name].append(Value(corner, count, value, "run"))
    return found


def log_values(run_dir, row, corners):
    """The row's figure as its bench printed it in post.log at each corner."""
    found = []
    for corner in corners:
        path = Path(run_dir) / "spec" / row.bench / corner / "post.log"
        if not path.is_file():
            continue
        printed = dict(LOG_VALUE.findall(path.read_text()))
        if row.figure_name in printed:
            value = parse_number(printed[row.figure_name], f"{path}, {row.figure_name}")
            found.append(Value(corner, None, value, "log"))
    return found


def all_values(run_dir, config):
    """Values of values.csv, and for a row that has none there, the figure
    that its bench printed in post.log at each corner, marked as such."""
    found = read_values(Path(run_dir) / "spec" / "values.csv", config)
    for row in config.rows:
        if not found[row.name] and not row.samples:
            held = [corner for corner in config.corner_names()
                    if not row.corners or corner in row.corners]
            found[row.name] = log_values(run_dir, row, held)
    return found


# ============================================================================
# Tables
# ============================================================================

def simple_table(header, rows):
    for row in rows:
        if not row[0]:
            raise DatasheetError(f"table row {row} has an empty first cell")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines)


# ============================================================================
# Results
# ============================================================================

def corner_cell(row, corner, values):
    if row.corners and corner not in row.corners:
        return "not judged"
    here = [value for value in values if value.corner == corner]
    if not here:
        return "no samples" if row.samples else "no figure"
    if row.samples:
        worst = row.worst(here)
        return f"{number(worst.value)}, worst of {len(here)} (sample {worst.sample})"
    value = here[0]
    return number(value.value) + (" (log)" if value.source == "log" else "")


def status(row, values, corners):
    if not values:
        text = "no figure"
    else:
        text = "met" if all(row.meets(value.value) for value in values) else "unmet"
        if not row.samples:
            held = [corner for corner in corners if not row.corners or corner in row.corners]
            missing = [corner for corner in held
                       if not any(value.corner == corner for value in values)]
            if missing:
                text += f", no figure at {join(missing)}"
    return f"stretch, {text}" if row.stretch else text


def worst_cell(row, values):
    if not values:
        return "no figure"
    worst = row.worst(values)
    return f"{number(worst.value)} ({worst.where()})"


def results_part(run_dir, config, values):
    corners = config.corner_names()
    header = ["Row", "Limit", "Unit", *corners, "Worst", "Status", "Netlist"]

    def table(rows):
        return simple_table(header, [
            [row.name + (" (stretch)" if row.stretch else ""), row.limit(), row.unit,
             *(corner_cell(row, corner, values[row.name]) for corner in corners),
             worst_cell(row, values[row.name]), status(row, values[row.name], corners),
             "model" if row.model else config.netlist()]
            for row in rows])

    text = [f"Every value below comes from the sign-off run folder {run_dir}. "
            + config.netlist_sentence()
            + " Rows of the model bench are marked \"model\". A row held at some corners "
              "is marked \"not judged\" at the others, and mismatch samples are given as the "
              "worst of their number.",
            "The rows of the specification are listed in the following table.",
            table([row for row in config.rows if not row.own])]
    own = [row for row in config.rows if row.own]
    if own:
        text += ["The project's own rows are listed in the following table.", table(own)]
    if any(value.source == "log" for found in values.values() for value in found):
        text.append("A value marked (log) was printed by its bench at that corner, while "
                    "the run's table of values holds no value of that row at any corner.")
    return text


def definitions_part(config):
    rows = [[row.name, ("specification" if not row.own else "own")
             + (", stretch" if row.stretch else ""), f"``{row.figure}``", row.about]
            for row in config.rows]
    return ["Each row is defined in the following table, with the bench figure that "
            "it holds.",
            list_table(["Row", "Kind", "Figure", "Definition"], rows, (18, 12, 24, 46))]


# ============================================================================
# Model figures
# ============================================================================

def read_model(path, corner=None):
    """One model.json, checked key by key."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"{path}: no such file") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error

    def finite(value, where, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or (positive and value <= 0):
            raise DatasheetError(f"{path}: {where} is {value!r}, not a "
                                 f"{'positive ' if positive else ''}number")
        return float(value)

    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    missing = [key for key in ("corner", "temp_c", "vdd", "netlist", "tones", "tune")
               if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if corner is not None and data["corner"] != corner:
        raise DatasheetError(f"{path}: corner {data['corner']!r} in the folder of {corner}")
    finite(data["temp_c"], "temp_c")
    finite(data["vdd"], "vdd", True)

    tones = data["tones"]
    if not isinstance(tones, dict) or set(tones) != set(BANDS):
        raise DatasheetError(f"{path}: tones must be lo and hi")
    for band, tone in tones.items():
        for key in TONE_KEYS:
            if not isinstance(tone, dict) or key not in tone:
                raise DatasheetError(f"{path}: tone {band} has no {key}")
            finite(tone[key], f"{band} {key}", key != "pn_1mhz_dbchz")
        if tone["noise_factor"] < 1:
            raise DatasheetError(f"{path}: {band} noise factor {tone['noise_factor']} is under one")

    if not isinstance(data["tune"], list):
        raise DatasheetError(f"{path}: tune is not a list")
    for index, point in enumerate(data["tune"]):
        where = f"tune[{index}]"
        if not isinstance(point, dict) or point.get("band") not in BANDS:
            raise DatasheetError(f"{path}: {where} has no band lo or hi")
        code = point.get("code")
        if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
            raise DatasheetError(f"{path}: {where} has code {point.get('code')!r}, not 0 to 3")
        finite(point.get("vtune"), f"{where} vtune")
        finite(point.get("f_hz"), f"{where} f_hz", True)
    return data


def model_files(run_dir, config):
    found = {}
    for corner in config.corner_names():
        path = Path(run_dir) / "spec" / "model" / corner / "model.json"
        if path.is_file():
            found[corner] = read_model(path, corner)
    return found


def from_model(figure, data):
    """A model row's figure as the model bench's JSON gives it, where it can."""
    tones = data["tones"]
    match = re.fullmatch(r"pn_(lo|hi)_dbchz", figure)
    if match:
        return tones[match[1]]["pn_1mhz_dbchz"]
    if figure == "f_error_pct":
        return max(abs(tone["f_model_hz"] / tone["f_transient_hz"] - 1) * 100
                   for tone in tones.values())
    return None


def model_part(run_dir, config, values):
    models = model_files(run_dir, config)
    rows = [row for row in config.rows if row.model]
    figures = []
    for row in rows:
        if row.figure_name not in [figure for figure, _ in figures]:
            figures.append((row.figure_name, row.unit))

    def figure_value(figure, corner):
        found = [value.value for row in rows if row.figure_name == figure
                 for value in values[row.name] if value.corner == corner]
        json_value = from_model(figure, models[corner]) if corner in models else None
        if found and json_value is not None and figure.startswith("pn_") \
                and abs(found[0] - json_value) > PN_AGREE_DB:
            raise DatasheetError(f"{figure} at {corner} is {found[0]} in values.csv and "
                                 f"{json_value} in model.json")
        if found:
            return found[0]
        return json_value

    corners = config.corner_names()
    table = []
    for corner in corners:
        cells = [figure_value(figure, corner) for figure, _ in figures]
        data = models.get(corner)
        if data is None and all(cell is None for cell in cells):
            continue
        line = [corner, *("no figure" if cell is None else number(cell) for cell in cells)]
        for key, scale in (("q_loaded", 1), ("noise_factor", 1), ("signal_w", 1e6)):
            for band in BANDS:
                line.append("no model.json" if data is None
                            else number(data["tones"][band][key] * scale))
        table.append(line)

    if not table:
        return ["This run holds no model figures: no row of the model bench has a value in "
                "it, and it holds no model.json."]
    header = ["Corner", *(f"{figure} ({unit})" for figure, unit in figures),
              "Q_L lo", "Q_L hi", "F lo", "F hi", "Ps lo (uW)", "Ps hi (uW)"]
    netlists = sorted({data["netlist"] for data in models.values()})
    text = ["The model figures of each corner are listed in the following table (model). "
            "Q_L is the loaded tank Q, F the noise factor and Ps the signal power in the "
            "tank's loss, each tone's own."]
    if netlists:
        text[0] += (f" The model's frequencies are compared with transients on the "
                    f"{join(netlists)}.")
    return text + [simple_table(header, table)]


# ============================================================================
# Tune bench records
# ============================================================================

def corner_records(run_dir, config, bench, name):
    """The record file name of a bench at each corner that has one, as
    (corner, path), and the corners that have none."""
    found, absent = [], []
    for corner in config.corner_names():
        path = Path(run_dir) / "spec" / bench / corner / name
        if path.is_file():
            found.append((corner, path))
        else:
            absent.append(corner)
    return found, absent


def tune_text(end, tune_max):
    if end == "set":
        return "set point"
    if end == "min":
        return "0 V"
    return "max" if tune_max is None else f"{tune_max:g} V"


def coexistence_rows(path, text, corner, tune_max):
    rows = []
    for line in text.splitlines():
        if not line.startswith(NOTE + "coexistence"):
            continue
        head = COEXIST.fullmatch(line[len(NOTE):])
        tail = head and COEXIST_END.fullmatch(head[6])
        if not tail:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        tones = []
        for band in BANDS:
            if tail[f"f_{band}"]:
                tones.append(f"{tail[f'f_{band}']} GHz, {tail[f'p_{band}']} dBm")
            else:
                tones.append(f"missing ({tail[f'r_{band}']})")
        rows.append([corner, head[1], f"{head[2]}, {head[3]}",
                     f"{tune_text(head[4], tune_max)}, {tune_text(head[5], tune_max)}",
                     *tones, tail["imd"] or "none",
                     "yes" if tail["verdict"].startswith("in band") else "no"])
    return rows


def coexistence_part(run_dir, config):
    rows = []
    records, absent = corner_records(run_dir, config, "tune", "post.log")
    for corner, path in records:
        found = coexistence_rows(path, path.read_text(), corner, config.tune_max(corner))
        if not found:
            raise DatasheetError(f"{path}: no coexistence line")
        rows += found
    if not rows:
        return ["This run holds no record of the tune bench, so it gives no frequency pairs."]
    text = ["Every concurrent segment of the tune bench is listed in the following table "
            f"(tune bench, {config.netlist()}). Products give the weaker tone over the larger "
            "third-order product at any output, and only the segments in band are held to "
            "the tune bench's own rows."]
    text.append(simple_table(["Corner", "Run", "Codes lo, hi", "Tunes lo, hi", "Low tone",
                              "High tone", "Products (dB)", "In band"], rows))
    if absent:
        text.append(f"The run holds no tune bench record at {join(absent)}.")
    return text


def screen_frequencies(path, text):
    """Tone of each band alone in the tune bench's screens, in Hz, by band,
    own code, screen and tune end."""
    found = {}
    for name, value in LOG_VALUE.findall(text):
        match = SCREEN_F.fullmatch(name)
        if not match:
            continue
        screen, lo, hi, band, end, measured = match.groups()
        if band != measured:
            raise DatasheetError(f"{path}: {name} gives the other band's frequency")
        code = int(lo if band == "lo" else hi)
        found[band, code, int(screen), end] = parse_number(value, f"{path}, {name}") * 1e9
    return found


def start_rows(path, text, corner):
    windows = {}
    for (band, code, screen, end), frequency in screen_frequencies(path, text).items():
        windows.setdefault((band, code, screen), {})[end] = f"{frequency / 1e9:.4f} GHz"
    for line in text.splitlines():
        if not line.startswith(NOTE + "screen_"):
            continue
        match = SCREEN_MISS.fullmatch(line[len(NOTE):])
        if not match or match[4] != match[6]:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        screen, lo, hi, band, end, _, reason = match.groups()
        code = int(lo if band == "lo" else hi)
        windows.setdefault((band, code, int(screen[len("screen_"):])), {})[end] = \
            f"no tone, {reason}"

    rows = []
    for band in BANDS:
        for code in CODES:
            screens = sorted(screen for (other, found, screen) in windows
                             if other == band and found == code)
            if not screens:
                rows.append([corner, band, str(code), "not run", "not run", "not run"])
            for screen in screens:
                ends = windows[band, code, screen]
                rows.append([corner, band, str(code), str(screen),
                             ends.get("min", "not run"), ends.get("max", "not run")])
    return rows


def starts_part(run_dir, config):
    rows = []
    records, absent = corner_records(run_dir, config, "tune", "post.log")
    for corner, path in records:
        rows += start_rows(path, path.read_text(), corner)
    if not rows:
        return ["This run holds no record of the tune bench, so it gives no single-band starts."]
    limits = {config.tune_max(corner) for corner in config.corner_names()}
    top = f"{limits.pop():g} V" if len(limits) == 1 and None not in limits else "max"
    text = ["Each band's codes run alone in the tune bench's screens are listed in the "
            f"following table (tune bench, {config.netlist()}), with the tone found at each "
            "tune end.",
            simple_table(["Corner", "Band", "Code", "Screen", "Tune 0 V", f"Tune {top}"], rows)]
    if absent:
        text.append(f"The run holds no tune bench record at {join(absent)}.")
    return text


# ============================================================================
# Isolation
# ============================================================================

def isolation_rows(path, corner):
    names = [f"v(load_{band}_{side})" for band in BANDS for side in SIDES]
    time, vectors = read_transient(path, names)
    freqs = {}
    for band, search in BANDS.items():
        found = [strongest_line(time, vectors[f"v(load_{band}_{side})"], search, WINDOW_NS)[0]
                 for side in SIDES]
        freqs[band] = sum(found) / len(found)

    rows = []
    for band in BANDS:
        for side in SIDES:
            wave = vectors[f"v(load_{band}_{side})"]
            own = power_at(time, wave, freqs[band], WINDOW_NS)
            other = power_at(time, wave, freqs[OTHER[band]], WINDOW_NS)
            rows.append([corner, f"out_{band}_{side}", f"{freqs[band] / 1e9:.4f}",
                         f"{own:.2f}", f"{freqs[OTHER[band]] / 1e9:.4f}", f"{other:.2f}",
                         f"{own - other:.2f}"])
    return rows


def isolation_part(run_dir, config):
    rows = []
    records, absent = corner_records(run_dir, config, "main", "main.raw")
    for corner, path in records:
        rows += isolation_rows(path, corner)
    if not rows:
        return ["This run holds no record of the main bench, so it gives no isolation."]
    text = ["The line of each tone at every output is listed in the following table "
            f"(main bench, {config.netlist()}, power into the output's 50 ohm over the last "
            f"{WINDOW_NS:g} ns). Isolation is the own tone over the other tone at that output.",
            simple_table(["Corner", "Output", "Own tone (GHz)", "Own (dBm)", "Other tone (GHz)",
                          "Other (dBm)", "Isolation (dB)"], rows)]
    if absent:
        text.append(f"The run holds no main bench record at {join(absent)}.")
    return text


# ============================================================================
# File
# ============================================================================

def render(run_dir, config, target, command):
    values = all_values(run_dir, config)
    parts = {
        "results":     results_part(run_dir, config, values),
        "definitions": definitions_part(config),
        "coexistence": coexistence_part(run_dir, config),
        "isolation":   isolation_part(run_dir, config),
        "starts":      starts_part(run_dir, config),
        "model":       model_part(run_dir, config, values),
    }
    rule = ".. " + "-" * 76
    lines = [rule, f".. {Path(target).name}  results tables of one sign-off run", rule,
             f".. Generated by {command}",
             f".. from the run folder {run_dir}. Do not edit by hand.",
             ""]
    for name in PARTS:
        lines += [f".. begin {name}", ""]
        for block in parts[name]:
            lines += [block, ""]
        lines += [f".. end {name}", ""]
    return "\n".join(lines)


def default_config(run_dir):
    """signoff/NAME.toml for a run folder named NAME."""
    return Path("signoff") / f"{Path(run_dir).resolve().name}.toml"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m slatone.datasheet",
                                     description="results tables of a sign-off run folder")
    parser.add_argument("run_dir")
    parser.add_argument("target")
    parser.add_argument("--config", help="sign-off configuration, "
                                         "signoff/NAME.toml for a run folder named NAME")
    arguments = parser.parse_args()

    run_dir = Path(arguments.run_dir)
    config_path = Path(arguments.config) if arguments.config else default_config(run_dir)
    command = f"python3 -m slatone.datasheet {arguments.run_dir} {arguments.target}"
    if arguments.config:
        command += f" --config {arguments.config}"
    try:
        if not run_dir.is_dir():
            raise DatasheetError(f"{run_dir}: no such run folder")
        text = render(arguments.run_dir, read_config(config_path), arguments.target, command)
    except (MeasureError, OSError) as error:
        sys.exit(f"slatone.datasheet: {error}")
    Path(arguments.target).write_text(text)
    print(f"slatone.datasheet: wrote {arguments.target} from {arguments.run_dir}")


if __name__ == "__main__":
    main()
