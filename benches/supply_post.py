#!/usr/bin/env python3
# ==============================================================================
# supply_post.py         supply rejection from two runs of opposite ripple
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402

# the deck's default ripple, unless a run sets it
RIPPLE_V = float(os.environ.get("SIGNOFF_RIPPLE", "0.02"))


def main():
    mode = records.mode()
    plus = records.samples(records.folder() / "supply_plus.dat", after=mode.settle_s, mode=mode)
    minus = records.samples(records.folder() / "supply_minus.dat", after=mode.settle_s, mode=mode)
    figures = rejection(plus, minus, mode)
    for name, value in figures.items():
        records.figure(name, value)


def rejection(plus, minus, mode=records.Mode()):
    """Passband gain over supply gain, from two runs whose supply tones are opposite."""
    count = min(plus.time.size, minus.time.size)
    if abs(plus.time[0] - minus.time[0]) > 0.05 / mode.clock_hz:
        raise measure.MeasureError("the two runs start their samples at different times")
    time = plus.time[:count]

    # the sum keeps the input, the difference keeps the supply
    signal = (plus.output[:count] + minus.output[:count]) / 2
    supply = (plus.output[:count] - minus.output[:count]) / 2
    wanted = measure.tone_with_ring(time, signal, mode.tone_hz, mode.ring)
    source = measure.sine_fit(plus.input_time[:count], plus.input[:count], mode.tone_hz)

    # The leak's start-up rings at the filter's poles, so its ring is held at
    # the one the signal fit finds. A free ring in a record of tens of uV
    # settles on whatever else the record holds and moves the leak by dB.
    ring = (wanted.ring.damped_hz, wanted.ring.decay_s)
    leak = measure.sine_fit(time, supply, mode.tone_hz, ring=ring)

    # A leak below the fit's own residual is not resolved, so the residual stands in.
    floor = max(leak.amplitude, leak.residual, 1e-12)
    gain = wanted.amplitude / source.amplitude
    return {
        "rejection_db": measure.decibels(gain / (floor / RIPPLE_V)),
        "supply_gain_db": measure.decibels(floor / RIPPLE_V),
        "signal_gain_db": measure.decibels(gain),
        "leak_uv": 1e6 * floor,
    }


if __name__ == "__main__":
    records.run(main)
