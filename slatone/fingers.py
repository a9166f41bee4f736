# ----------------------------------------------------------------------------
# fingers.py  parallel fingers of an extracted core as one instance
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS   = ("sg13_lv_nmos", "sg13_lv_pmos")
SIDES = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    """An extracted netlist that cannot be read."""


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)", text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


# ============================================================================
# Reading
# ============================================================================

def parse_mos(line):
    """Nodes, model and parameters of one MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{fields[0]}: field without a value: {field}")
        key, value = field.split("=", 1)
        params[key] = value
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise NetlistError(f"{fields[0]}: no {key}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{fields[0]}: already multiplied (m={params['m']})")
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], "params": params}


# ============================================================================
# Merging
# ============================================================================
# Fingers on the same gate, bulk and pair of diffusion nets, of one model, w
# and l, are one device. Its instance carries m = count and the fingers'
# mean diffusion areas and perimeters, which keeps every junction total.
# The kit's mismatch scales with m*w*l, so the merged device keeps the
# summed fingers' spread. Fingers given as = 0 get the kit's own areas, so
# they are grouped apart from those with extracted areas.

def merge(devices):
    groups = defaultdict(list)
    for device in devices:
        drain, gate, source, bulk = device["nodes"]
        params = dict(device["params"])
        if source < drain:
            drain, source = source, drain
            params = {SIDES.get(key, key): value for key, value in params.items()}
        key = (device["model"], drain, gate, source, bulk,
               number(params["w"]), number(params["l"]), number(params["as"]) <= 1e-50,
               tuple(sorted((k, v) for k, v in params.items() if k not in SIDES and k not in ("w", "l"))))
        groups[key].append(params)

    merged = []
    for (model, drain, gate, source, bulk, *_), members in groups.items():
        first = dict(members[0])
        for side in SIDES:
            mean = sum(number(member[side]) for member in members) / len(members)
            first[side] = f"{mean:.6g}"
        first["m"] = str(len(members))
        merged.append({"nodes": [drain, gate, source, bulk], "model": model, "params": first})
    return merged


def rewrite(text):
    """The netlist with each group of parallel fingers as one instance."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("expected exactly one .subckt with its .ends")

    devices, kept = [], []
    for line in lines[subckts[0] + 1:ends[0]]:
        device = parse_mos(line)
        if device is None:
            kept.append(line)
        else:
            devices.append(device)
    if not devices:
        raise NetlistError("no MOS instance in the netlist")

    out = lines[:subckts[0] + 1]
    for index, device in enumerate(merge(devices)):
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        out.append(f"XF{index} {' '.join(device['nodes'])} {device['model']} {params}")
    out += kept + lines[ends[0]:]
    return "\n".join(out) + "\n", len(devices)


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = arguments.extracted.read_text()
        if not text.strip():
            raise NetlistError("empty netlist")
        merged, count = rewrite(text)
    except (NetlistError, OSError) as error:
        print(f"fingers: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(merged)
    instances = sum(1 for line in merged.splitlines() if line.startswith("XF"))
    print(f"{arguments.merged}: {count} fingers as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
