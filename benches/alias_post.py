#!/usr/bin/env python3
# ==============================================================================
# alias_post.py          gain of an out-of-band tone folded onto the carrier
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402


def main():
    mode = records.mode()
    got = records.samples(records.folder() / "tone.dat", after=mode.settle_s, mode=mode)

    # Both the held output and the input at the sampling instants carry the
    # tone at its alias, which for fs - fo and its images is the carrier.
    output = measure.tone_with_ring(got.time, got.output, mode.tone_hz, mode.ring)
    source = measure.sine_fit(got.time, got.input, mode.tone_hz)
    records.figure("in_mvpp", 2e3 * source.amplitude)
    records.figure("alias_gain_db", measure.decibels(output.amplitude / source.amplitude))
    records.figure("fit_residual_mv", 1e3 * output.residual)


records.run(main)
