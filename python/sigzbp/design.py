# ==============================================================================
# design.py              biquad ratios, rounding and capacitor file
# ==============================================================================

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import extracted, macro_wiring
from .switched import ChargeModel, read_network

ROOT = Path(__file__).resolve().parents[2]
BIQUAD = ROOT / "spice" / "sigzbp_biquad.spice"
SCNET = extracted.SCHEMATIC
CAPS = ROOT / "spice" / "sigzbp_caps.spice"

# ------------------------------------------------------------------ targets
CENTRE_HZ = 50e3
RATE_HZ = 500e3
QUALITY = 6.0
GAIN_DB = 12.0

# ------------------------------------------------------------------ drawn capacitors
UNIT_UM = 7.0                 # unit cap_mim_m3_1, about 0.102 pF at tt
INTEGRATOR_UNITS = 104        # C1 = C2 = 10.6 pF, set by kT/C and sampled OTA noise
SHORTEST_UM = 7.0             # shortest fractional unit that is drawn
GRID_UM = 0.05
TOLERANCE = 0.002             # fo or Q moved by rounding before a fraction is drawn

# cap_mim_m3_1 as the kit's model computes it: area capacitance on the drawn
# sides, each grown by dw. dw moves with the corner, so a fractional unit no
# shorter than a whole one keeps its share of the branch over the corners.
MIM_BY_CORNER = {"typ": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# ------------------------------------------------------------------ parasitics
OTA_GAIN_DB = 74.5            # OTA DC gain at tt from the model bench's block run
OTA_INPUT_F = 40e-15          # gate and junction load on each summing node


def mim(width, length, corner="typ"):
    """Capacitance of one cap_mim_m3_1, F, at a corner of the kit's capacitors."""
    area, grown = MIM_BY_CORNER[corner]
    return area * (width + grown) * (length + grown)


@dataclass
class Ideal:
    b1: float
    b0: float
    a2: float
    k2: float
    k3: float
    k4: float
    k5: float
    k6: float


def ideal():
    """Prewarped bilinear band-pass, Johns and Martin's high-Q biquad with k1 = 0."""
    omega = math.tan(math.pi * CENTRE_HZ / RATE_HZ)
    gain = 10 ** (GAIN_DB / 20)
    scale = 1 + omega / QUALITY + omega**2
    b1 = (2 * omega**2 - 2) / scale
    b0 = (1 - omega / QUALITY + omega**2) / scale
    a2 = gain * (omega / QUALITY) / scale
    k4 = k5 = math.sqrt(1 + b1 + b0)
    return Ideal(b1, b0, a2, k2=2 * a2 / k5, k3=a2, k4=k4, k5=k5, k6=(1 - b0) / k5)


def ring(b1, b0):
    """Natural frequency and Q that a ring-down fit reads from the poles."""
    pole = complex(-b1 / 2, math.sqrt(max(b0 - b1**2 / 4, 0.0)))
    decay = RATE_HZ * math.log(abs(pole))
    damped = RATE_HZ * math.atan2(pole.imag, pole.real) / (2 * math.pi)
    natural = math.hypot(damped, decay / (2 * math.pi))
    return natural, 2 * math.pi * natural / (-2 * decay)


def ratios_to_values(ratios):
    """Capacitor values of each kind from ratios to C1 = C2."""
    integrator = INTEGRATOR_UNITS * mim(UNIT_UM, UNIT_UM)
    values = {"c1": integrator, "c2": integrator}
    values["k2"] = ratios["k2"] * integrator
    values["k3"] = ratios["k3"] * integrator
    values["k46"] = (ratios["k4"] + ratios["k6"]) * integrator
    values["k6"] = ratios["k6"] * integrator
    values["k5"] = ratios["k5"] * integrator
    return values


# ------------------------------------------------------------------ netlist and wiring

def netlist():
    """The biquad and its network cell, as one text."""
    return BIQUAD.read_text() + "\n" + SCNET.read_text()


def wire_loads(table=None, macro=None):
    """Load on each node of the wiring table: the drawn network's own and what the macro's wiring adds."""
    rows = extracted.read_table(table or extracted.TABLE).rows
    between = macro_wiring.read_table(macro or macro_wiring.TABLE)
    return {node: row.wiring_f + between[node] for node, row in rows.items()}


def loaded_network():
    """The biquad's branches with the wire loads on their nodes."""
    network = read_network(netlist())
    network.wires = list(wire_loads().items())
    return network


# ------------------------------------------------------------------ charge model

def model(values, gain_db=OTA_GAIN_DB, network=None, summing=OTA_INPUT_F):
    network = network or loaded_network()
    return ChargeModel(network, values, gain=10 ** (gain_db / 20), extra_summing=summing)


def predict(values, **options):
    """(b1, b0, fo, Q, gain dB of a continuous tone, gain dB of a held input)."""
    charge = model(values, **options)
    b1, b0 = charge.poles()
    natural, quality = ring(b1, b0)
    tone = 20 * math.log10(abs(charge.response(CENTRE_HZ, RATE_HZ, half_delay=True)))
    held = 20 * math.log10(abs(charge.response(CENTRE_HZ, RATE_HZ, half_delay=False)))
    return b1, b0, natural, quality, tone, held


def corrected(target, **options):
    """Ratios whose poles and tone gain land on the ideal ones with this OTA and wiring.

    k4 and k6 are moved for b1 and b0, then k2 and k3 scaled together for the
    gain of a continuous tone, which reaches V1 half a period before k5 samples it.
    """
    ratios = {"k2": target.k2, "k3": target.k3, "k4": target.k4, "k5": target.k5, "k6": target.k6}

    # k2 and k3 load the summing nodes too, so the two steps are repeated
    for _ in range(4):
        for _ in range(8):
            b1, b0 = model(ratios_to_values(ratios), **options).poles()
            error = np.array([b1 - target.b1, b0 - target.b0])
            if np.max(np.abs(error)) < 1e-9:
                break
            jacobian = np.zeros((2, 2))
            for column, name in enumerate(("k4", "k6")):
                moved = dict(ratios, **{name: ratios[name] * 1.001})
                jacobian[:, column] = (np.array(model(ratios_to_values(moved), **options).poles()) - [b1, b0]) / (ratios[name] * 0.001)
            step = np.linalg.solve(jacobian, error)
            ratios["k4"] -= step[0]
            ratios["k6"] -= step[1]
        tone = predict(ratios_to_values(ratios), **options)[4]
        factor = 10 ** ((GAIN_DB - tone) / 20)
        ratios["k2"] *= factor
        ratios["k3"] *= factor
    return ratios


# ------------------------------------------------------------------ rounding to what is drawn

@dataclass
class Drawn:
    units: int
    fraction_um: float  # length of the fractional unit, 0 where none

    @property
    def value(self):
        return self.value_at("typ")

    def value_at(self, corner):
        return self.units * mim(UNIT_UM, UNIT_UM, corner) + (mim(UNIT_UM, self.fraction_um, corner) if self.fraction_um else 0.0)


def whole(farads):
    return Drawn(max(1, round(farads / mim(UNIT_UM, UNIT_UM))), 0.0)


def fractional(farads):
    """Whole units and one shorter or longer unit that makes up the rest."""
    unit = mim(UNIT_UM, UNIT_UM)
    units = int(farads // unit)
    rest = farads - units * unit
    low, high = SHORTEST_UM, 2 * UNIT_UM
    if mim(UNIT_UM, low) > rest:
        units -= 1
        rest += unit
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if mim(UNIT_UM, middle) < rest else (low, middle)
    return Drawn(units, round(round(low / GRID_UM) * GRID_UM, 3))


def draw(values, target, **options):
    """Round every capacitor to units; give a fractional unit where fo or Q moves too far."""
    kinds = ("k2", "k3", "k46", "k6", "k5")
    drawn = {"c1": Drawn(INTEGRATOR_UNITS, 0.0), "c2": Drawn(INTEGRATOR_UNITS, 0.0)}
    drawn |= {kind: whole(values[kind]) for kind in kinds}
    natural, quality = ring(target.b1, target.b0)
    for kind in kinds:
        rounded = {name: part.value for name, part in drawn.items()}
        _, _, fo, q, tone, _ = predict(rounded, **options)
        if abs(fo / natural - 1) <= TOLERANCE and abs(q / quality - 1) <= TOLERANCE and abs(tone - GAIN_DB) <= 0.05:
            break
        drawn[kind] = fractional(values[kind])
    return drawn


# ------------------------------------------------------------------ output

def read_caps(text):
    """Drawn units of each branch from the capacitor file, as caps_file writes it."""
    drawn = {}
    for kind, body in re.findall(r"(?ms)^\.subckt\s+sigzbp_cap_(\w+)\s+top\s+bottom\s*$(.*?)^\.ends", text):
        units, fraction = 0, 0.0
        for line in body.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            try:
                sizes = dict(word.split("=", 1) for word in words[4:])
                width, length, count = float(sizes["w"]), float(sizes["l"]), int(sizes["m"])
                if words[3] != "sky130_fd_pr__cap_mim_m3_1" or width != UNIT_UM:
                    raise ValueError
            except (IndexError, KeyError, ValueError):
                raise ValueError(f"sigzbp_cap_{kind} holds '{line.strip()}'") from None
            if length == UNIT_UM and not units:
                units = count
            elif count == 1 and not fraction:
                fraction = length
            else:
                raise ValueError(f"sigzbp_cap_{kind} holds '{line.strip()}'")
        drawn[kind] = Drawn(units, fraction)
    return drawn


def caps_file(drawn):
    lines = [
        "*" * 76,
        "* sigzbp_caps.spice   biquad capacitors, written by design.py",
        "*" * 76,
        "",
        "* Generated by python/sigzbp/design.py (make caps). Do not edit by hand.",
        "* One cell a branch, in units of cap_mim_m3_1 "
        f"{UNIT_UM:g} x {UNIT_UM:g} um. mult spreads the mismatch over the units.",
        "",
    ]
    for kind, part in drawn.items():
        lines.append(f".subckt sigzbp_cap_{kind} top bottom")
        lines.append(f"xunit top bottom sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g} m={part.units} mult={part.units}")
        if part.fraction_um:
            lines.append(f"xfraction top bottom sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={part.fraction_um:g} m=1 mult=1")
        lines.append(f".ends sigzbp_cap_{kind}")
        lines.append("")
    return "\n".join(lines)


def report(target, ratios, drawn, gain_db):
    natural, quality = ring(target.b1, target.b0)
    values = {kind: part.value for kind, part in drawn.items()}
    b1, b0, fo, q, tone, held = predict(values, gain_db=gain_db)
    ideal_values = ratios_to_values({"k2": target.k2, "k3": target.k3, "k4": target.k4, "k5": target.k5, "k6": target.k6})
    ib1, ib0 = model(ideal_values, gain_db=200, summing=0.0, network=_bare()).poles()
    integrator = values["c1"]
    loads = wire_loads()
    rows = [
        ("b1 ideal", f"{target.b1:.4f}"), ("b0 ideal", f"{target.b0:.4f}"),
        ("k2 k3 ideal (held input)", f"{target.k2:.4f} {target.k3:.4f}"),
        ("k4 = k5 ideal", f"{target.k4:.4f}"), ("k6 ideal", f"{target.k6:.4f}"),
        ("b1 b0 from the netlist, ideal OTA", f"{ib1:.4f} {ib0:.4f}"),
        ("ring-down fo, Q expected", f"{natural / 1e3:.2f} kHz {quality:.2f}"),
        ("OTA gain assumed", f"{gain_db:.1f} dB"),
        ("wire loads s1p s2p v1p outp", " ".join(f"{loads[node] * 1e15:.1f}" for node in ("s1p", "s2p", "v1p", "outp"))
         + " fF, extracted"),
        ("k2 k3 k4 k5 k6 corrected", " ".join(f"{ratios[name]:.4f}" for name in ("k2", "k3", "k4", "k5", "k6"))),
    ]
    for kind, part in drawn.items():
        extra = f" + {UNIT_UM:g} x {part.fraction_um:g} um" if part.fraction_um else ""
        rows.append((f"{kind} drawn", f"{part.units} units{extra} = {part.value * 1e12:.4f} pF, ratio {part.value / integrator:.4f}"))
    rows += [
        ("b1 b0 predicted", f"{b1:.4f} {b0:.4f}"),
        ("fo predicted", f"{fo / 1e3:.3f} kHz ({100 * (fo / natural - 1):+.2f}% from ideal ring-down)"),
        ("Q predicted", f"{q:.3f} ({100 * (q / quality - 1):+.2f}%)"),
        ("gain at 50 kHz, tone", f"{tone:.3f} dB"),
        ("gain at 50 kHz, held input", f"{held:.3f} dB"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def _bare():
    return read_network(netlist())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design the biquad ratios and write the capacitor file.")
    parser.add_argument("--ota-gain-db", type=float, default=OTA_GAIN_DB)
    parser.add_argument("--write", action="store_true", help=f"write {CAPS.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    target = ideal()
    ratios = corrected(target, gain_db=args.ota_gain_db)
    drawn = draw(ratios_to_values(ratios), target, gain_db=args.ota_gain_db)
    print(report(target, ratios, drawn, args.ota_gain_db))
    if args.write:
        CAPS.write_text(caps_file(drawn))
        print(f"wrote {CAPS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
