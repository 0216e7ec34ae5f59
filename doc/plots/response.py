#!/usr/bin/env python3
# ==============================================================================
# response.py            model frequency response, gain and phase
# ==============================================================================

import argparse
from pathlib import Path

import numpy as np
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

import common


def main():
    parser = argparse.ArgumentParser(description="Plot the model's frequency response from a sweeps run.")
    parser.add_argument("run", type=Path, help="folder with one sweeps.py output folder a corner")
    parser.add_argument("--corners", default="tt,ss_cold")
    args = parser.parse_args()
    corners = args.corners.split(",")
    common.read(args.run)

    fig, (gain_axes, phase_axes) = common.figure_pair()
    for corner in corners:
        found = common.table(args.run / corner / "response.csv", ["frequency_hz", "gain_db", "phase_deg"])
        kilohertz = [value / 1e3 for value in found["frequency_hz"]]
        colour = common.COLOURS.get(corner)
        gain_axes.semilogx(kilohertz, found["gain_db"], ".-", color=colour, markersize=3, linewidth=1, label=corner)
        # unwrapped, so the fall through the centre reads as one line
        phase = np.degrees(np.unwrap(np.radians(found["phase_deg"])))
        phase_axes.semilogx(kilohertz, phase, ".-", color=colour, markersize=3, linewidth=1, label=corner)

    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (kHz), 20 mVpp differential input")
    phase_axes.yaxis.set_major_locator(FixedLocator(range(-360, 181, 45)))
    phase_axes.xaxis.set_major_locator(FixedLocator([1, 2, 5, 10, 20, 50, 100, 200]))
    phase_axes.xaxis.set_major_formatter(ScalarFormatter())
    phase_axes.xaxis.set_minor_formatter(NullFormatter())
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(loc="upper left", fontsize=8)
    gain_axes.set_title(f"Frequency response: model, {common.maker(args.run)}, {' and '.join(corners)}")
    common.save(fig, "sigzbp_response.png")


common.run(main)
