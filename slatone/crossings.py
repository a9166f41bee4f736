# ----------------------------------------------------------------------------
# crossings.py  short benches at the crossing corners
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG   = "signoff/slatone.toml"
DOC      = "doc/crossings.rst"
BUILD    = "build/crossings"
KIT      = "ihp-sg13g2"
COMMAND  = "make crossings"
JOBS     = 2
MINUTES  = 45


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str
    about:   str

    @property
    def hbt(self):
        # Follow the passives, as the locked corners do
        return self.res

    def describe(self):
        return (f"MOS {self.process}, res {self.res}, cap {self.cap}, "
                f"{self.vdd:g} V, {self.temp:g} C")


CORNERS = (
    Corner("slow_cold_hv",    "ss", 1.32, -20, "wcs", "wcs", "slow and cold at the high supply"),
    Corner("fast_hot_lv",     "ff", 1.08,  85, "bcs", "bcs", "fast and hot at the low supply"),
    Corner("pass_wcs_mos_ff", "ff", 1.20,  27, "wcs", "wcs", "slow passives, fast transistors"),
    Corner("pass_bcs_mos_ss", "ss", 1.20,  27, "bcs", "bcs", "fast passives, slow transistors"),
)

# Figures each bench must print, besides those its rows name
EXPECTED = {
    "main": ("weaker_tone_dbm", "tone_diff_db", "imd_rejection_db", "power_mw",
             "f_lo_ghz", "f_hi_ghz", "spur_rejection_db"),
    "loop": ("gain_min", "gate_loop_gain"),
}


class DeckError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def load_config(path, root):
    """The configuration with its included files merged in."""
    with open(Path(root) / path, "rb") as handle:
        config = tomllib.load(handle)
    for name in ([config["include"]] if isinstance(config.get("include"), str)
                 else config.get("include", [])):
        with open(Path(root) / name, "rb") as handle:
            included = tomllib.load(handle)
        for key, value in included.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def bench_settings(config, bench):
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return entry
    raise DeckError(f"no bench {bench} in the configuration")


def corner_params(config):
    """Parameters of the typical corner, which every crossing takes over."""
    for entry in config.get("corner", []):
        if entry["name"] == "tt":
            return dict(entry.get("params", {}))
    raise DeckError("the configuration has no tt corner")


# ============================================================================
# Limits
# ============================================================================

@dataclass(frozen=True)
class Row:
    name:   str
    low:    float | None
    high:   float | None
    unit:   str

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def rows_by_figure(config, bench):
    """Rows that hold at every corner, keyed by the bench's figure name.

    Rows tied to named corners, stretch rows and mismatch rows are returned
    apart, so that the table can say why they are not held here.
    """
    held, apart = {}, []
    for entry in config.get("spec", []):
        owner, _, figure = entry["figure"].partition(".")
        if owner != bench:
            continue
        row = Row(entry["name"], entry.get("min"), entry.get("max"), entry.get("unit", ""))
        if entry.get("corners") or entry.get("stretch") or entry.get("samples"):
            apart.append((figure, row, entry))
        else:
            held.setdefault(figure, []).append(row)
    return held, apart


def verdict(value, rows):
    """met, unmet, or an empty string where no row holds the figure."""
    if not rows:
        return ""
    return "met" if all(row.holds(value) for row in rows) else "unmet"


# ============================================================================
# Deck composition
# ============================================================================

KIT_MODELS = re.compile(r"corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|/libs\.tech/|sg13g2_\w+\.lib$")


def kit_models(corner, folder):
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"),
                ("RES", f"res_{corner.res}"), ("CAP", f"cap_{corner.cap}"),
                ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{dio}"))
    lines = [f".lib {folder}/corner{library}.lib {section}" for library, section in sections]
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    return lines


def deck_lines(path, parents=()):
    """A deck with the project's includes read in, less its title, comments,
    .end and kit model lines."""
    path = Path(path)
    lines = path.read_text().split("\n")
    if not parents and lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower() == ".end":
            continue
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", stripped, re.I)
        if not match:
            yield stripped
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise DeckError(f"{path}: {stripped}: not a kit library")
        other = (path.parent / name).resolve()
        if not other.exists():
            raise DeckError(f"{path}: {stripped}: no such file")
        if other in parents or other == path.resolve():
            raise DeckError(f"{path}: {stripped}: includes itself")
        yield from deck_lines(other, (*parents, path.resolve()))


def without_cells(lines, cells):
    """The deck less any definition of a cell, which comes from build/cells."""
    names = {cell.lower() for cell in cells}
    depth = 0
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and (depth or words[1].lower() in names):
            depth += 1
        elif first == ".ends" and depth:
            depth -= 1
        elif not depth:
            yield line


def spice_value(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def compose(config, root, bench, corner, models):
    """Deck text and cell netlist of one bench at one corner."""
    root = Path(root)
    cells = config["library"]["cells"]
    pattern = config["library"]["schematic"]
    netlist = [f"* cells of bench {bench}, schematic"]
    for cell in cells:
        path = root / pattern.format(cell=cell)
        if not path.exists():
            raise DeckError(f"no netlist {path}, run make first")
        netlist += [f"* {cell}", path.read_text().rstrip(), ""]

    params = {"vdd": corner.vdd, **corner_params(config)}
    options = config.get("spice", {}).get("options", "")
    deck = bench_settings(config, bench)["deck"]
    body = list(without_cells(deck_lines(root / deck), cells))

    lines = [f"* crossings {bench} at {corner.name}: {corner.describe()}"]
    lines += kit_models(corner, models)
    lines += [f".option seed=1 {options}".rstrip(), f".temp {corner.temp:g}"]
    lines += [f".param {name}={spice_value(value)}" for name, value in params.items()]
    lines.append(".include cells.spice")
    lines += body

    # The corner's values follow the bench's own defaults, because the last
    # .param wins. ngspice can lose track of a parameter that is defined
    # twice when it stands without braces, so a line of spare parameters
    # follows them.
    lines += [f".param {name}={spice_value(value)}" for name, value in params.items()]
    lines.append(".param " + " ".join(f"crossings_spare{index}=0" for index in range(100)))
    lines.append(".end")
    return "\n".join(lines) + "\n", "\n".join(netlist) + "\n"


def spiceinit(pdk_root, root):
    osdi = sorted(Path(pdk_root, KIT, "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise DeckError(f"no OSDI models under {pdk_root}/{KIT}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


# ============================================================================
# Logs
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|inf|-inf)(?=[\s,]|$)", re.I)
FAILED = re.compile(r"^\s*(?:\.?meas\w*\s+\w+\s+(\w+).*failed!|(\w+)\s*=\s*failed\s*$|"
                    r"error: measure\s+(\w+))", re.I)
ERROR  = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|^undefined parameter|"
                    r"^too (?:few|many) parameters for subcircuit|no such vector|"
                    r"is not a valid .* line, ignored", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def ngspice_problems(text, returncode, corner):
    problems = [f"ngspice exit code {returncode}"] if returncode else []
    for line in text.split("\n"):
        failed = FAILED.match(line)
        if failed:
            problems.append(f"measure {next(filter(None, failed.groups()))} failed")
        elif ERROR.search(line):
            problems.append(line.strip()[:160])
    temperatures = {float(value) for value in TEMPERATURE.findall(text)}
    if not temperatures:
        problems.append("ngspice ran no analysis")
    elif any(abs(value - corner.temp) > 0.01 for value in temperatures):
        problems.append(f"ran at {sorted(temperatures)} C, not {corner.temp:g} C")
    return list(dict.fromkeys(problems))


# ============================================================================
# Runs
# ============================================================================

@dataclass
class Result:
    corner:  Corner
    bench:   str
    values:  dict = field(default_factory=dict)
    problem: str = ""
    seconds: float = 0.0
    folder:  str = ""

    @property
    def failed(self):
        return bool(self.problem)


def judge_run(result, log_text, returncode, post_text, post_code, expected):
    """Fill in a result from the ngspice log and the post script's output."""
    problems = ngspice_problems(log_text, returncode, result.corner)
    if problems:
        result.problem = "; ".join(problems[:3])
        return result
    result.values = figures(log_text)
    if post_code is not None:
        if post_code:
            last = [line for line in post_text.strip().split("\n") if line.strip()]
            result.problem = f"post exit code {post_code}" + (f": {last[-1][:160]}" if last else "")
            return result
        result.values |= figures(post_text)
    missing = [name for name in expected if name not in result.values]
    invalid = [name for name in expected
               if name in result.values and not math.isfinite(result.values[name])]
    if missing:
        result.problem = "missing " + ", ".join(missing)
    elif invalid:
        result.problem = "not a number: " + ", ".join(invalid)
    return result


def run_one(config, root, bench, corner, build, models, environment):
    folder = Path(build) / f"{corner.name}_{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.raw")) + list(folder.glob("*.log")):
        stale.unlink()
    result = Result(corner, bench, folder=str(folder.relative_to(root)))
    start = time.monotonic()
    try:
        deck, netlist = compose(config, root, bench, corner, models)
    except (DeckError, OSError) as error:
        result.problem = f"deck: {error}"
        return result
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(netlist)

    # Without stdbuf a message on stderr can land in the middle of a printed number
    command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment, timeout=MINUTES * 60)
        returncode = done.returncode
    except subprocess.TimeoutExpired:
        result.problem = f"ngspice timed out after {MINUTES} min"
        result.seconds = time.monotonic() - start
        return result
    log_text = (folder / "run.log").read_text(errors="replace")

    post_text, post_code = "", None
    post = bench_settings(config, bench).get("post")
    if post and not ngspice_problems(log_text, returncode, corner):
        told = {"dir": folder.resolve(), "corner": corner.name, "process": corner.process,
                "vdd": corner.vdd, "temp": corner.temp, "res": corner.res, "cap": corner.cap,
                "hbt": corner.hbt, "seed": "", "netlist": folder.resolve() / "cells.spice",
                **corner_params(config)}
        post_environment = environment | {f"SIGNOFF_{key.upper()}": str(value)
                                          for key, value in told.items()}
        post_environment["OPENBLAS_NUM_THREADS"] = "1"
        try:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=root,
                                  env=post_environment, capture_output=True, text=True,
                                  timeout=MINUTES * 60)
            post_text, post_code = done.stdout + done.stderr, done.returncode
            (folder / "post.log").write_text(post_text)
        except subprocess.TimeoutExpired:
            post_text, post_code = f"timed out after {MINUTES} min", -1

    expected = EXPECTED.get(bench, ()) + tuple(rows_by_figure(config, bench)[0])
    judge_run(result, log_text, returncode, post_text, post_code, expected)
    result.seconds = time.monotonic() - start
    return result


def run_name(root):
    """The commit the run was made from, with a mark for uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOC}"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "the crossings run outside a git checkout"
    return f"the crossings run at commit {commit}" + (" with uncommitted changes" * bool(changes.strip()))


# ============================================================================
# Table
# ============================================================================

def simple_table(header, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(line[index])) for line in [header, *rows])
              for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def number(value):
    if not math.isfinite(value):
        return str(value)
    return f"{value:.4g}"


def bench_table(config, bench, results, corners):
    held, _ = rows_by_figure(config, bench)
    by_corner = {result.corner.name: result for result in results if result.bench == bench}
    names = list(EXPECTED.get(bench, ()))
    for result in by_corner.values():
        names += [name for name in result.values if name not in names]
    names += [name for name in held if name not in names]

    rows = []
    for name in names:
        line = [name, " and ".join(row.limit() for row in held.get(name, [])) or "none",
                ", ".join(row.name for row in held.get(name, [])) or "none"]
        for corner in corners:
            result = by_corner.get(corner.name)
            if result is None:
                line.append("not run")
            elif result.failed:
                line.append("failed")
            elif name not in result.values:
                line.append("absent")
            else:
                value = result.values[name]
                line.append(f"{number(value)} {verdict(value, held.get(name, []))}".strip())
        rows.append(line)
    return simple_table(["Figure", "Limit", "Row", *(corner.name for corner in corners)], rows)


def open_points(config, results, benches):
    points = []
    for result in results:
        if result.failed:
            points.append(f"The {result.bench} bench failed at {result.corner.name} "
                          f"({result.problem}).")
    for bench in benches:
        held, _ = rows_by_figure(config, bench)
        for result in results:
            if result.bench != bench or result.failed:
                continue
            for name, rows in held.items():
                value = result.values.get(name, math.nan)
                if verdict(value, rows) == "unmet":
                    points.append(f"{name} of the {bench} bench is {number(value)} at "
                                  f"{result.corner.name}, against "
                                  f"{' and '.join(row.limit() for row in rows)} "
                                  f"(row {', '.join(row.name for row in rows)}).")
    return points


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), 78) + "\n"


def bullet(text):
    return textwrap.fill(text, 78, initial_indent="- ", subsequent_indent="  ")


def write_doc(config, results, corners, benches, name, seconds, jobs=JOBS):
    locked = [entry["name"] for entry in config.get("corner", [])]
    text = [
        ".. " + "-" * 76,
        ".. crossings.rst  figures at the crossing corners",
        ".. " + "-" * 76,
        f".. Generated by {COMMAND} (slatone/crossings.py). Do not edit by hand.",
        "",
        "=========================",
        "Slatone crossing corners",
        "=========================",
        "",
        "1. Corners",
        "==========",
        "",
        paragraph(
            f"The corners of the specification ({', '.join(locked)}) take slow",
            "transistors at the low supply and fast ones at the high supply, with",
            "the passives following the transistors. The crossing corners pair",
            "them the other way round, and set the passives at one extreme against",
            "the transistors at the other. At each crossing corner the",
            f"{' and '.join(benches)} benches run once on the schematic netlists",
            "of every cell, with the kit's corner libraries at the supply and",
            "temperature given. Every figure in this document comes from",
            f"{name} (schematic), made with ``{COMMAND}``."),
        "The crossing corners are listed in the following table.",
        "",
        simple_table(["Corner", "MOS", "Res and cap", "HBT", "Supply (V)", "Temp (C)", "Intent"],
                     [[corner.name, corner.process, corner.res, corner.hbt, f"{corner.vdd:.2f}",
                       f"{corner.temp:g}", corner.about] for corner in corners]),
        "2. Runs",
        "=======",
        "",
        paragraph(
            "Each run is listed with its wall time. A run fails on an ngspice",
            "error, a failed measure, a post script that exits non-zero or a",
            "missing figure, and its figures are then not used. With up to",
            f"{jobs} runs at once the whole set took {seconds:.0f} s."),
        simple_table(["Corner", "Bench", "Result", "Time (s)", "Folder"],
                     [[result.corner.name, result.bench,
                       "failed" if result.failed else "completed",
                       f"{result.seconds:.0f}", result.folder] for result in results]),
    ]

    for index, bench in enumerate(benches, start=3):
        title = f"{index}. Figures of the {bench} bench"
        text += [title, "=" * len(title), "",
                 paragraph(f"The following table holds every figure that the {bench} bench",
                           "printed. A figure is held against each row of the specification",
                           "that names it at every corner, and is marked met or unmet."),
                 bench_table(config, bench, results, corners)]
        _, apart = rows_by_figure(config, bench)
        notes = [f"The row {row.name} ({figure}) holds at {', '.join(entry['corners'])} only, "
                 f"so it is not applied here." for figure, row, entry in apart
                 if entry.get("corners")]
        if notes:
            text.append(paragraph(*notes))

    title = f"{len(benches) + 3}. Open points"
    text += [title, "=" * len(title), ""]
    points = open_points(config, results, benches)
    if points:
        text += ["The following runs failed or missed a row at a crossing corner.", ""]
        text += [bullet(point) for point in points] + [""]
    else:
        text += ["Every run completed, and every figure with a row met it.", ""]
    return "\n".join(text).rstrip() + "\n"


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slatone.crossings")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in CORNERS],
                        help="run this corner only (may be repeated)")
    parser.add_argument("--bench", action="append", choices=sorted(EXPECTED),
                        help="run this bench only (may be repeated)")
    parser.add_argument("--doc", help=f"table to write (default {DOC}, or "
                                      f"{BUILD}/crossings.rst for a partial run)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    args = parser.parse_args(argv)

    corners = [corner for corner in CORNERS if not args.corner or corner.name in args.corner]
    benches = [bench for bench in EXPECTED if not args.bench or bench in args.bench]
    partial = len(corners) < len(CORNERS) or len(benches) < len(EXPECTED)
    doc = ROOT / (args.doc or (f"{BUILD}/crossings.rst" if partial else DOC))

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("crossings: PDK_ROOT is not set")
    config = load_config(CONFIG, ROOT)
    build = ROOT / BUILD
    build.mkdir(parents=True, exist_ok=True)
    (build / ".spiceinit").write_text(spiceinit(pdk_root, ROOT))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(build), "PDK": KIT,
                                "OMP_NUM_THREADS": "1"}
    models = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    name = run_name(ROOT)

    # Longest benches first, so the two slots end close together
    order = [(bench, corner) for bench in sorted(benches, key=lambda bench: bench != "loop")
             for corner in corners]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, config, ROOT, bench, corner, build, models, environment)
                   for bench, corner in order]
        results = []
        for future in futures:
            result = future.result()
            state = f"FAILED: {result.problem}" if result.failed else "completed"
            print(f"crossings: {result.bench} at {result.corner.name}, "
                  f"{result.seconds:.0f} s, {state}", flush=True)
            results.append(result)
    seconds = time.monotonic() - start

    results.sort(key=lambda result: ([c.name for c in corners].index(result.corner.name),
                                     benches.index(result.bench)))
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(write_doc(config, results, corners, benches, name, seconds, args.jobs))
    print(f"crossings: wrote {doc.relative_to(ROOT)} in {seconds:.0f} s")
    for point in open_points(config, results, benches):
        print(f"crossings: {point}")

    failed = [result for result in results if result.failed]
    if failed:
        print(f"crossings: {len(failed)} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
