#!/usr/bin/env python3
"""Prints the datasheet's table of rows from a sign-off run: python3 doc/datasheet_table.py [RUN]

RUN is a sign-off output folder (default build/signoff/pam4_th). For every row of
signoff/pam4_th.toml and its locked limits, in their order: the limit, the least, typical and
greatest value over the corners (typical is the tt value; for mismatch rows, the median sample),
where the worst was, and what was simulated. A row with no value in the run prints 'not run'.
The datasheet's table is this script's output, pasted in.
"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# What each bench simulates. "Extracted cells" are the four drawn ones, th_inbuf, th_dac,
# th_clkdrv and th_core, each from its layout's extraction; th_comp and th_bias are schematics.
SOURCE = {
    "channel": "extracted cells, logic co-simulated",
    "ac": "extracted cells",
    "droop": "extracted cells",
    "noise": "extracted cells",
    "offset_mc": "model with th_cal, from extracted-cell runs",
    "model": "model against extracted cells",
    "startup": "schematic bias, extracted DAC",
    "stability": "schematic",
    "dac_dc": "extracted DAC, schematic bias",
    "inbuf_dc": "extracted buffer and DAC",
    "comp": "schematic",
    "logic": "Icarus",
    "flow": "OpenROAD, sky130hd",
    "powerdown": "extracted cells, logic co-simulated",
    "pd_cells": "extracted cells",
    "wake_cm": "extracted cells",
}


# Figures of a bench that come from another part of its run.
FIGURE_SOURCE = {
    "offset_mc.transistor_residual_mv": "extracted cells, logic co-simulated",
    "offset_mc.cal_us": "extracted cells, logic co-simulated",
    "offset_mc.residual_diff_mv": "extracted cells against the model",
}


def rows():
    found = []
    with open(os.path.join(ROOT, "signoff", "pam4_th.toml"), "rb") as handle:
        own = tomllib.load(handle)
    with open(os.path.join(ROOT, own["include"]), "rb") as handle:
        locked = tomllib.load(handle)
    for spec in locked.get("spec", []) + own.get("spec", []):
        found.append(spec)
    return found


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def number(value):
    return f"{value:.4g}"


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "pam4_th")
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        print(f"datasheet_table: no {path}", file=sys.stderr)
        return 1
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            values.setdefault(record["row"], []).append((record["where"], value))
    print("| Row | Limit | Least | Typical | Greatest | Worst at | Simulated | Kind |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in rows():
        bench = spec["figure"].split(".")[0]
        source = FIGURE_SOURCE.get(spec["figure"], SOURCE.get(bench, bench))
        kind = "stretch" if spec.get("stretch") else ("own" if spec["name"] not in locked_names() else "locked")
        found = values.get(spec["name"], [])
        name = spec["name"].replace("_", " ")
        if not found:
            print(f"| {name} | {limit(spec)} | | | | not run | {source} | {kind} |")
            continue
        numbers = [v for _, v in found]
        tt = [v for where, v in found if where.split()[0] == "tt"]
        if spec.get("samples"):
            ordered = sorted(numbers)
            typical = ordered[len(ordered) // 2]
        else:
            typical = tt[0] if len(tt) == 1 else (sorted(tt)[len(tt) // 2] if tt else None)
        worst = worst_of(spec, found)
        print(f"| {name} | {limit(spec)} | {number(min(numbers))} | "
              f"{number(typical) if typical is not None else ''} | {number(max(numbers))} | "
              f"{worst} | {source} | {kind} |")
    return 0


def locked_names():
    with open(os.path.join(ROOT, "signoff", "pam4_th.limits.toml"), "rb") as handle:
        return {spec["name"] for spec in tomllib.load(handle).get("spec", [])}


def worst_of(spec, found):
    """Where the value nearest its limit was: the least for a min, the greatest for a max."""
    if "min" in spec and "max" not in spec:
        return min(found, key=lambda item: item[1])[0]
    if "max" in spec and "min" not in spec:
        return max(found, key=lambda item: item[1])[0]
    low, high = spec["min"], spec["max"]
    return min(found, key=lambda item: min(item[1] - low, high - item[1]))[0]


if __name__ == "__main__":
    sys.exit(main())
