#!/usr/bin/env python3
# ==============================================================================
# ringdown.py            transistor and model ring-down, one corner
# ==============================================================================

import argparse
import importlib
from pathlib import Path

import numpy as np

import common
from sigzbp import measure, records

bench = importlib.import_module("model")


def main():
    parser = argparse.ArgumentParser(description="Plot the model bench's ring-down records.")
    parser.add_argument("run", type=Path, help="out folder of a signoff sim of the model bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = args.run / "spec" / "model" / args.corner
    common.read(folder)

    # transistors, read at the ADC's instants
    path = folder / "ringdown.dat"
    data = measure.read_columns(path, ["smp", "adcd"])
    vdd = float(data["smp"].max())
    falls = measure.falling_edges(data["time"], data["smp"], vdd / 2)
    ends = falls[falls > bench.RELEASE_S]
    got = records.samples(path, after=bench.RELEASE_S, vdd=vdd, input_name=None)

    # model, driven at the same phase-1 ends
    record = folder / "ringdown.out"
    if not record.is_file():
        raise common.PlotError(f"no file {common.relative(record)}")
    output = np.loadtxt(record, ndmin=2)
    if output.shape != (ends.size, 2) or not np.all(np.isfinite(output)):
        raise common.PlotError(f"{common.relative(record)} holds {output.shape[0]} lines for {ends.size} phase-1 ends")

    fig, axes = common.figure()
    axes.plot(ends * 1e6, 1e3 * output[:, 1], "-", color="tab:orange", linewidth=1.2, label="model")
    axes.plot(got.time * 1e6, 1e3 * got.output, ".", color="tab:blue", markersize=3.5, label="transistors, ADC samples")
    axes.axvspan(bench.BURST_START_S * 1e6, bench.BURST_STOP_S * 1e6, color="0.92", label="50 kHz burst")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"Ring-down: transistors, {common.ota_netlist(args.run)}, and model, model bench at {args.corner}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    common.save(fig, "sigzbp_ringdown.png")


common.run(main)
