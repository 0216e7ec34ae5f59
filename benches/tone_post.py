#!/usr/bin/env python3
# ==============================================================================
# tone_post.py           passband gain and HD3 from the tone bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402


def main():
    got = records.samples(records.folder() / "tone.dat", after=records.SETTLE_S)
    output = measure.tone_with_ring(got.time, got.output, records.TONE_HZ, records.RING, harmonics=3)
    source = measure.sine_fit(got.time, got.input, records.TONE_HZ)
    records.figure("gain_db", measure.decibels(output.amplitude / source.amplitude))
    records.figure("hd3_dbc", measure.decibels(output.harmonics[2] / output.amplitude))
    records.figure("out_vpp", 2 * output.amplitude)

    # cross-check on the last 100 samples, ten whole cycles
    tones = measure.fft_tones(got.output[-100:], records.RATE_HZ, records.TONE_HZ)
    records.figure("hd3_fft_dbc", measure.decibels(tones[2] / tones[0]))
    records.figure("fit_residual_mv", 1e3 * output.residual)
    records.figure("ring_khz", output.ring.damped_hz / 1e3)
    records.figure("ring_q", output.ring.quality)


records.run(main)
