#!/usr/bin/env python3
# ==============================================================================
# scnet_ratio_post.py    branch charge ratios of the switched-capacitor network
# ==============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from sigzbp import design, measure, records  # noqa: E402

# Window edges of scnet_ratio.sp: 10 ns before each phase rises, p1 first at 0.1 us.
FIRST_EDGE_S = 0.09e-6
HALF_PERIOD_S = 1e-6

# kind: (integrator, window, sign). Window k runs from edge k to edge k + 1, so
# window 2 is p1 of period 1. k6 and k5 give their charge as their bottom plate
# goes from the stepped node back to vcm, against the sign of C1 and C2 here.
WINDOWS = {
    "k46": ("q1", 2, 1), "c2": ("q2", 2, 1),
    "k2": ("q1", 3, 1), "k3": ("q2", 3, 1),
    "k6": ("q1", 4, -1),
    "c1": ("q1", 5, 1),
    "k5": ("q2", 6, -1),
}
AGAINST = {"k2": "c1", "k46": "c1", "k6": "c1", "k3": "c2", "k5": "c2"}
HALVES = ("p", "n")
NO_CHARGE_PC = 1e-9         # two runs that both lack the steps differ by nothing
CAPS = ROOT / "spice" / "sigzbp_caps.spice"


def main():
    folder = records.folder()
    step = read(folder / "scnet_ratio_step.dat")
    base = read(folder / "scnet_ratio_base.dat")
    measured = ratios(charges(step, base))
    if not CAPS.is_file():
        raise measure.MeasureError(f"no capacitor file {CAPS}")
    drawn = drawn_ratios(CAPS.read_text())
    for name, value in figures(measured, drawn).items():
        records.figure(name, value)
    for name, value in measured.items():
        records.figure(name, value)


def read(path):
    names = [f"{node}{half}" for node in ("q1", "q2") for half in HALVES]
    return measure.read_columns(path, names)


def charges(step, base):
    """Charge of each branch and half in pC, in the sense of its integrating capacitor's."""
    found = {}
    for kind, (node, window, sign) in WINDOWS.items():
        edges = [FIRST_EDGE_S + (window + k) * HALF_PERIOD_S for k in (0, 1)]
        for half in HALVES:
            name = node + half
            moved = [measure.sample(run["time"], run[name], edges) for run in (step, base)]
            charge = sign * ((moved[0][1] - moved[0][0]) - (moved[1][1] - moved[1][0]))
            if not math.isfinite(charge) or abs(charge) < NO_CHARGE_PC:
                raise measure.MeasureError(f"{kind} of the {half} half moved {charge:g} pC")
            found[f"{kind}_{half}"] = charge
    return found


def ratios(found):
    """Each branch's charge over that of its integrating capacitor, per half."""
    return {f"{kind}_{half}": found[f"{kind}_{half}"] / found[f"{against}_{half}"]
            for kind, against in AGAINST.items() for half in HALVES}


def drawn_ratios(text):
    """Ratio of each drawn branch to its integrating capacitor, from the capacitor file."""
    try:
        values = {kind: part.value for kind, part in design.read_caps(text).items()}
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None
    missing = sorted({*AGAINST, *AGAINST.values()} - values.keys())
    if missing:
        raise measure.MeasureError(f"the capacitor file lacks {', '.join(missing)}")
    return {kind: values[kind] / values[against] for kind, against in AGAINST.items()}


def figures(measured, drawn):
    """Worst error against the drawn ratios and worst difference between halves, in %."""
    error = max(abs(measured[f"{kind}_{half}"] / drawn[kind] - 1) for kind in AGAINST for half in HALVES)
    between = max(abs(measured[f"{kind}_p"] / measured[f"{kind}_n"] - 1) for kind in AGAINST)
    found = {"ratio_error_pct": 100 * error, "ratio_pn_pct": 100 * between}
    if not all(math.isfinite(value) for value in found.values()):
        raise measure.MeasureError("a ratio is not finite")
    return found


if __name__ == "__main__":
    records.run(main)
