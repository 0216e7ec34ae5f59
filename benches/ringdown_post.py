#!/usr/bin/env python3
# ==============================================================================
# ringdown_post.py       centre frequency and Q from the ring-down bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import measure, records  # noqa: E402

QUIET_PERIODS = 32   # the burst ends 30 periods into the run


def main():
    mode = records.mode()
    got = records.samples(records.folder() / "ringdown.dat", after=mode.periods(QUIET_PERIODS), input_name=None, mode=mode)
    ring = measure.ringdown(got.output, mode.clock_hz)
    records.figure("fo_khz", ring.natural_hz / 1e3)
    records.figure("q", ring.quality)
    records.figure("damped_khz", ring.damped_hz / 1e3)
    records.figure("decay_us", ring.decay_s * 1e6)


records.run(main)
