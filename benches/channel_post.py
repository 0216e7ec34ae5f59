#!/usr/bin/env python3
# ==============================================================================
# channel_post.py        carrier gain, electrodes to ADC
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402


def main():
    got = records.samples(records.folder() / "channel.dat", after=records.SETTLE_S, input_name="carrier")
    output = measure.tone_with_ring(got.time, got.output, records.TONE_HZ, records.RING)
    carrier = measure.sine_fit(got.input_time, got.input, records.TONE_HZ)
    records.figure("carrier_gain_db", measure.decibels(output.amplitude / carrier.amplitude))
    records.figure("carrier_vpp", 2 * carrier.amplitude)
    records.figure("out_offset_mv", 1e3 * output.offset)


records.run(main)
