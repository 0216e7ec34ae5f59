#!/usr/bin/env python3
# ==============================================================================
# spectrum.py            model output spectrum at 200 mVpp
# ==============================================================================

import argparse
from pathlib import Path

import common

FLOOR_DBC = -300


def main():
    parser = argparse.ArgumentParser(description="Plot the model's long spectrum from a sweeps run.")
    parser.add_argument("run", type=Path, help="folder with one sweeps.py output folder a corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = args.run / args.corner
    common.read(folder)
    found = common.table(folder / "spectrum.csv", ["frequency_hz", "level_dbc"])
    values = common.summary(folder / "summary.txt")
    figures = {name: values.get(name) for name in ("spectrum_samples", "hd3_dbc", "hd5_dbc", "thd_dbc", "sfdr_db")}
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        raise common.PlotError(f"{common.relative(folder)}/summary.txt lacks {', '.join(missing)}")

    fig, axes = common.figure()
    levels = [max(level, FLOOR_DBC) for level in found["level_dbc"]]
    axes.plot([value / 1e3 for value in found["frequency_hz"]], levels, color="tab:blue", linewidth=0.6)
    axes.set_xlim(0, 250)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, linewidth=0.3)
    text = (f"HD3 {float(figures['hd3_dbc']):.1f} dBc\nHD5 {float(figures['hd5_dbc']):.1f} dBc (Nyquist)\n"
            f"THD {float(figures['thd_dbc']):.1f} dBc\nSFDR {float(figures['sfdr_db']):.1f} dB")
    axes.text(0.98, 0.97, text, transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_title(f"Output spectrum, 200 mVpp at 50 kHz, {figures['spectrum_samples']} samples: "
                   f"model, {common.maker(args.run)}, {args.corner}")
    common.save(fig, "sigzbp_spectrum.png")


common.run(main)
