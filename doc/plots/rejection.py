#!/usr/bin/env python3
# ==============================================================================
# rejection.py           supply rejection over corners and samples
# ==============================================================================

import argparse
import csv
import math
from pathlib import Path

import common


def rejection(path):
    """Rejection in dB by corner, one value a mismatch sample, from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise common.PlotError(f"no file {common.relative(path)}")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise common.PlotError(f"{common.relative(path)} has no row, where and value columns")
        for line in reader:
            if line["row"] != "rejection":
                continue
            corner, _, sample = line["where"].partition(" sample ")
            try:
                value = float(line["value"])
                int(sample)
            except (TypeError, ValueError):
                raise common.PlotError(f"{common.relative(path)}: rejection at {line['where']!r} is {line['value']!r}") from None
            if not math.isfinite(value):
                raise common.PlotError(f"{common.relative(path)}: rejection at {line['where']} is {line['value']}")
            found.setdefault(corner, []).append(value)
    if not found:
        raise common.PlotError(f"{common.relative(path)} holds no rejection rows")
    return found


def label(path, found):
    counts = sorted({len(values) for values in found.values()})
    samples = "/".join(str(count) for count in counts)
    run = Path(path).resolve().parents[1]
    return f"{common.maker(run)}, {samples} samples a corner", common.ota_netlist(run)


def main():
    parser = argparse.ArgumentParser(description="Plot the supply rejection of signoff runs.")
    parser.add_argument("values", type=Path, help="values.csv of a run with the supply bench")
    parser.add_argument("--mismatch", type=Path, help="values.csv of a longer mismatch run")
    args = parser.parse_args()
    runs = [args.values] + ([args.mismatch] if args.mismatch else [])
    for path in runs:
        common.read(path.resolve().parents[1])

    fig, axes = common.figure()
    corners, netlists = [], set()
    for path in runs:
        for corner in rejection(path):
            if corner not in corners:
                corners.append(corner)
    for path, marker, shift in zip(runs, ("o", "x"), (-0.12, 0.12)):
        found = rejection(path)
        text, netlist = label(path, found)
        netlists.add(netlist)
        for corner, values in found.items():
            place = corners.index(corner) + shift
            axes.plot([place] * len(values), values, marker, color=common.COLOURS.get(corner, "0.3"), markersize=5)
        axes.plot([], [], marker, color="0.3", markersize=5, label=text)
    axes.axhline(55, color="0.4", linestyle="--", linewidth=0.8, label="stretch aim 55 dB (limit 40 dB)")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Supply rejection, supply bench: transistors, {' and '.join(sorted(netlists))}")
    common.save(fig, "sigzbp_rejection.png")


common.run(main)
