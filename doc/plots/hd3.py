#!/usr/bin/env python3
# ==============================================================================
# hd3.py                 model HD3 against input amplitude
# ==============================================================================

import argparse
from pathlib import Path

from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

import common
from sigzbp import sweeps

BENCH_MVPP = 200


def main():
    parser = argparse.ArgumentParser(description="Plot the model's HD3 against input amplitude from a sweeps run.")
    parser.add_argument("run", type=Path, help="folder with one sweeps.py output folder a corner")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--tone", type=Path, help="values.csv of a transistor tone run, marked at 200 mVpp")
    args = parser.parse_args()
    corners = args.corners.split(",")
    common.read(args.run)

    fig, axes = common.figure()
    for corner in corners:
        found = common.table(args.run / corner / "hd3.csv", ["input_mvpp", "hd3_dbc"])
        axes.semilogx(found["input_mvpp"], found["hd3_dbc"], "o-", color=common.COLOURS.get(corner),
                      markersize=3.5, linewidth=1, label=f"model, {corner}")
    who = "model"
    if args.tone:
        common.read(args.tone)
        tone_run = args.tone.resolve().parents[1]
        netlist = common.ota_netlist(tone_run)
        for corner in corners:
            try:
                _, hd3 = sweeps.transistor_tone(args.tone, corner)
            except sweeps.SweepError as failure:
                raise common.PlotError(str(failure)) from None
            axes.semilogx([BENCH_MVPP], [hd3], "s", color=common.COLOURS.get(corner), markersize=6,
                          markerfacecolor="none", label=f"transistors, {netlist}, tone bench, {corner}")
        who = "model and transistors"
        if common.maker(tone_run) != common.maker(args.run):
            who += f" ({common.maker(tone_run)})"
    axes.xaxis.set_major_locator(FixedLocator([20, 50, 100, 200, 400]))
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("input at 50 kHz (mVpp differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"HD3 against input amplitude: {who}, {common.maker(args.run)}, {' and '.join(corners)}")
    common.save(fig, "sigzbp_hd3.png")


common.run(main)
