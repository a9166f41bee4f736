# ----------------------------------------------------------------------------
# crossing_table.py  tables of a crossing-corner run folder
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from slatone.datasheet import DatasheetError, read_config

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|inf|-inf)(?=[\s,]|$)", re.I | re.M)
LOGS   = ("run.log", "post.log")


class TableError(DatasheetError):
    """The run folder cannot give the tables."""


# ============================================================================
# Run folder
# ============================================================================

def printed(folder):
    """Every 'name = number' line of a run's logs, the last value of each name."""
    found = {}
    for name in LOGS:
        path = Path(folder) / name
        if path.is_file():
            for key, text in VALUE.findall(path.read_text(errors="replace")):
                found[key.lower()] = float(text)
    return found


def seconds(folder):
    """From the deck's command file to the last file written."""
    files = [path for path in Path(folder).iterdir() if path.is_file()]
    start = Path(folder) / "run.log.cmd"
    if not start.is_file():
        return math.nan
    return max(path.stat().st_mtime for path in files) - start.stat().st_mtime


def runs(run_dir, config):
    """(bench, corner, folder) of every run, corners in the configuration's order."""
    spec = Path(run_dir) / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder")
    order = config.corner_names()
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in bench.iterdir():
            if folder.name not in order:
                raise TableError(f"{folder}: {folder.name!r} is no corner of {config.path}")
            found.append((bench.name, folder.name, folder))
    if not found:
        raise TableError(f"{spec}: no run")
    return sorted(found, key=lambda run: (run[0], order.index(run[1])))


def row_values(run_dir, config):
    """Values of spec/values.csv by row and corner."""
    path = Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    names = {row.name for row in config.rows}
    found = {}
    for index, fields in enumerate(csv.DictReader(path.read_text().splitlines()), start=2):
        if fields.get("row") not in names or fields.get("where") is None:
            raise TableError(f"{path}, line {index}: unparsed line")
        try:
            value = float(fields["value"])
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}, line {index}: value {fields['value']!r}") from error
        found.setdefault(fields["row"], {})[fields["where"]] = value
    return found


def statuses(run_dir, config):
    """Status of each row in spec/table.md, whose Row column holds its about text."""
    path = Path(run_dir) / "spec" / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    by_about = {" ".join(row.about.split()): row.name for row in config.rows}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row and Status columns")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unparsed line {line!r}")
        about = " ".join(cells[header.index("Row")].split())
        if about not in by_about:
            raise TableError(f"{path}: row {about!r} is not in {config.path}")
        found[by_about[about]] = cells[header.index("Status")]
    return found


# ============================================================================
# Tables
# ============================================================================

def simple_table(header, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(line[index]) for line in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def number(value):
    return f"{value:.4g}" if math.isfinite(value) else str(value)


def tables(run_dir, config):
    """The runs, each bench's printed figures and the rows, as one text."""
    done = runs(run_dir, config)
    values = {(bench, corner): printed(folder) for bench, corner, folder in done}
    benches = list(dict.fromkeys(bench for bench, _, _ in done))
    corners = [name for name in config.corner_names()
               if any(corner == name for _, corner, _ in done)]

    text = ["Runs", "====", "",
            simple_table(["Bench", "Corner", "Figures", "Time (s)", "Folder"],
                         [[bench, corner, len(values[bench, corner]),
                           f"{seconds(folder):.0f}", folder]
                          for bench, corner, folder in done])]

    for bench in benches:
        names = list(dict.fromkeys(name for (owner, _), found in values.items()
                                   if owner == bench for name in found))
        rows = [[name, *(number(values[bench, corner][name])
                         if name in values.get((bench, corner), {}) else "absent"
                         for corner in corners)]
                for name in names]
        title = f"Figures of the {bench} bench"
        text += [title, "=" * len(title), "",
                 simple_table(["Figure", *corners], rows)]

    found = row_values(run_dir, config)
    status = statuses(run_dir, config)
    rows = [[row.name, f"{row.limit()} {row.unit}",
             *(number(found[row.name][corner]) if corner in found.get(row.name, {}) else "none"
               for corner in corners),
             status.get(row.name, "none")]
            for row in config.rows if row.name in found or row.name in status]
    text += ["Rows", "====", "",
             simple_table(["Row", "Limit", *corners, "Status (signoff)"], rows)]
    return "\n".join(text)


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slatone.crossing_table")
    parser.add_argument("run_dir", help="folder of signoff sim, for example build/signoff/crossings")
    parser.add_argument("config", help="its configuration")
    parser.add_argument("out", help="reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        text = tables(args.run_dir, read_config(args.config))
    except DatasheetError as error:
        print(f"crossing_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
