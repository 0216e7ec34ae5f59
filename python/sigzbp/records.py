# ==============================================================================
# records.py             bench records read at the ADC's sampling instants
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

RATE_HZ = 500e3
TONE_HZ = 50e3
HOLD_S = 0.5e-6            # read the ADC capacitor half a phase after it opened

# Every transient bench releases pd after RELEASE_PERIODS, and the fits read
# from START_PERIODS after that. Both count clock periods, so that a bench
# at another clock keeps them.
RELEASE_PERIODS = 5
START_PERIODS = 5
RELEASE_S = RELEASE_PERIODS / RATE_HZ
SETTLE_S = (RELEASE_PERIODS + START_PERIODS) / RATE_HZ
RING = (49.87e3, 40.8e-6)  # ideal filter's ring, where every tone fit starts its search
STEADY_DECAYS = 5          # ring time constants from pd's release to the steady state
CLOCK_SPREAD = 0.01        # a record's clock may differ this much from its mode's
INPUT_LEAD = 0.25          # clock periods by which the input is read before each edge
EDGE_SCATTER = 0.02        # periods by which an edge may stray from the clock's line


@dataclass(frozen=True)
class Mode:
    """A carrier mode: frequencies scale with the clock, times with its period."""
    clock_hz: float = RATE_HZ
    start_periods: int = START_PERIODS

    @property
    def scale(self):
        return self.clock_hz / RATE_HZ

    @property
    def tone_hz(self):
        return TONE_HZ * self.scale

    @property
    def ring(self):
        return RING[0] * self.scale, RING[1] / self.scale

    @property
    def hold_s(self):
        return HOLD_S / self.scale

    @property
    def settle_s(self):
        return (RELEASE_PERIODS + self.start_periods) / self.clock_hz

    @property
    def steady_s(self):
        return max(self.settle_s, RELEASE_PERIODS / self.clock_hz + STEADY_DECAYS * self.ring[1])

    @property
    def cycle_samples(self):
        return round(self.clock_hz / self.tone_hz)

    def periods(self, count):
        return count / self.clock_hz


def mode(arguments=None):
    """The mode that a post script's command line names; the 50 kHz carrier's by default."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", type=float, default=RATE_HZ, help="clock of the bench, Hz")
    parser.add_argument("--start", type=int, default=START_PERIODS, help="periods from pd's release to the fit")
    options = parser.parse_args(arguments)
    if not options.clock > 0 or options.start < 0:
        raise measure.MeasureError(f"no carrier mode at a clock of {options.clock:g} Hz from period {options.start}")
    return Mode(options.clock, options.start)


@dataclass
class Samples:
    time: np.ndarray                # falling edges of smp
    output: np.ndarray              # held differential ADC value
    input: np.ndarray               # differential input at the pins
    input_time: np.ndarray = None   # instants of the input, the edges unless given

    def __post_init__(self):
        if self.input_time is None:
            self.input_time = self.time


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def periodic(edges, mode, source):
    """The straight line through a periodic clock's edges, at each edge.

    An edge is found by interpolating smp between the solver's timepoints,
    up to a hundredth of a period apart, which scatters it by a few ns. Taken
    as sample times, that scatter reads as a tone's error on a fit: 1.7 ns
    rms moved HD3 at 50 kHz by 2.1 to 2.8 dB. The benches' clock is
    periodic, so each sample takes its edge's place on the line.
    """
    count = np.round((edges - edges[0]) * mode.clock_hz)
    if np.any(np.diff(count) != 1):
        raise measure.MeasureError(f"{source} misses or repeats an edge of smp")
    slope, start = np.polyfit(count, edges, 1)
    line = start + slope * count
    if np.max(np.abs(edges - line)) * mode.clock_hz > EDGE_SCATTER:
        raise measure.MeasureError(f"{source}: the edges of smp stray from a fixed period")
    return line


def samples(path, after, vdd=None, input_name="ind", mode=Mode()):
    """ADC samples after a time, from a wrdata record with smp, adcd and the input."""
    vdd = float(environment("SIGNOFF_VDD")) if vdd is None else vdd
    names = ["smp", "adcd"] + ([input_name] if input_name else [])
    data = measure.read_columns(path, names)
    edges = measure.falling_edges(data["time"], data["smp"], vdd / 2)

    # A deck run at another clock than its post script reads would give
    # figures scaled by the ratio of the two, so it fails here.
    if edges.size > 2:
        period = float(np.median(np.diff(edges)))
        if abs(period * mode.clock_hz - 1) > CLOCK_SPREAD:
            raise measure.MeasureError(f"{path} is clocked at {1e-3 / period:.4g} kHz, not {mode.clock_hz * 1e-3:.4g} kHz")

    edges = edges[(edges > after) & (edges + mode.hold_s < data["time"][-1])]
    if edges.size < 16:
        raise measure.MeasureError(f"{path} holds only {edges.size} ADC samples after {after * 1e6:g} us")
    edges = periodic(edges, mode, path)
    output = measure.sample(data["time"], data["adcd"], edges + mode.hold_s)

    # The switches kick the input pins through the source's 1 kOhm at the
    # edge itself, which read there lowers the input's fit by 2 to 3%, so the
    # input is read a quarter clock period earlier, where the kick has settled.
    reads = edges - INPUT_LEAD / mode.clock_hz
    level = measure.sample(data["time"], data[input_name], reads) if input_name else np.zeros_like(edges)
    return Samples(edges, output, level, reads)


def printed(text, names, source):
    """Values that a deck echoed as 'name = value', each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{source} printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise measure.MeasureError(f"{source} printed {name} = {found[0]}") from None
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"{source} printed {name} = {found[0]}")
    return values


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def run(main):
    """Run a post script; a record that can't give its figure exits non-zero."""
    try:
        main()
    except measure.MeasureError as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
