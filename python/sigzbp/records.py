# ==============================================================================
# records.py             bench records read at the ADC's sampling instants
# ==============================================================================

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


@dataclass
class Samples:
    time: np.ndarray     # falling edges of smp
    output: np.ndarray   # held differential ADC value
    input: np.ndarray    # differential input at the pins, at the same edges


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def samples(path, after, vdd=None, input_name="ind"):
    """ADC samples after a time, from a wrdata record with smp, adcd and the input."""
    vdd = float(environment("SIGNOFF_VDD")) if vdd is None else vdd
    names = ["smp", "adcd"] + ([input_name] if input_name else [])
    data = measure.read_columns(path, names)
    edges = measure.falling_edges(data["time"], data["smp"], vdd / 2)
    edges = edges[(edges > after) & (edges + HOLD_S < data["time"][-1])]
    if edges.size < 16:
        raise measure.MeasureError(f"{path} holds only {edges.size} ADC samples after {after * 1e6:g} us")
    output = measure.sample(data["time"], data["adcd"], edges + HOLD_S)
    level = measure.sample(data["time"], data[input_name], edges) if input_name else np.zeros_like(edges)
    return Samples(edges, output, level)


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
