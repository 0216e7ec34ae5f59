#!/usr/bin/env python3
# ==============================================================================
# tone_post.py           passband gain and HD3 from the tone bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402


def main():
    mode = records.mode()
    got = records.samples(records.folder() / "tone.dat", after=mode.settle_s, mode=mode)
    output = measure.tone_with_ring(got.time, got.output, mode.tone_hz, mode.ring, harmonics=3)
    source = measure.sine_fit(got.time, got.input, mode.tone_hz)
    records.figure("gain_db", measure.decibels(output.amplitude / source.amplitude))
    records.figure("hd3_dbc", measure.decibels(output.harmonics[2] / output.amplitude))
    records.figure("out_vpp", 2 * output.amplitude)
    records.figure("out_offset_mv", 1e3 * output.offset)

    # Cross-check on up to ten whole cycles at the end. A short record still
    # holds the start-up ring there, so only the fit's figure is judged.
    whole = min(100, got.output.size // 10 * 10)
    tones = measure.fft_tones(got.output[-whole:], mode.clock_hz, mode.tone_hz)
    records.figure("hd3_fft_dbc", measure.decibels(tones[2] / tones[0]))
    records.figure("fit_residual_mv", 1e3 * output.residual)
    records.figure("ring_khz", output.ring.damped_hz / 1e3)
    records.figure("ring_q", output.ring.quality)


records.run(main)
