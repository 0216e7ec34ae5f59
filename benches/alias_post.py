#!/usr/bin/env python3
# ==============================================================================
# alias_post.py          gain of an out-of-band tone folded onto the carrier
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402


def alias_gain(samples, mode):
    """Output over input at the carrier, each read once a clock period.

    Sampled at fs, a tone at fs - fo or one of its images is a tone at fo,
    so the output's fit keeps the filter's ring and the input's needs none.
    """
    output = measure.tone_with_ring(samples.time, samples.output, mode.tone_hz, mode.ring)
    source = measure.sine_fit(samples.input_time, samples.input, mode.tone_hz)
    return output, source


def main():
    mode = records.mode()
    got = records.samples(records.folder() / "tone.dat", after=mode.settle_s, mode=mode)
    output, source = alias_gain(got, mode)
    records.figure("in_mvpp", 2e3 * source.amplitude)
    records.figure("alias_gain_db", measure.decibels(output.amplitude / source.amplitude))
    records.figure("fit_residual_mv", 1e3 * output.residual)


if __name__ == "__main__":
    records.run(main)
