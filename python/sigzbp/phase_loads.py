# ==============================================================================
# phase_loads.py         phase line loads from the extracted channel
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import macro_wiring, measure

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
INCLUDE = ROOT / "benches" / "clkgen_loads.inc"
GENERATOR = "python/sigzbp/phase_loads.py"

PHASES = ("p1", "p1d", "p2", "p2d")
LINES = tuple(name for phase in PHASES for name in (phase, f"{phase}_b"))
VDD = 1.8

# ------------------------------------------------------------------ edges
# Every edge stands 200 ns from the next, so the charge that one line draws
# is integrated with no other line moving. A phase and its complement move
# together, as the generator drives them.
SPACING_S = 200e-9
EDGE_S = 5e-9
PERIOD_S = 16 * SPACING_S
RISE_S = {"p1": 0.5, "p1d": 1.5, "p2": 8.5, "p2d": 9.5}       # in spacings
FALL_S = {"p1": 5.5, "p1d": 6.5, "p2": 12.5, "p2d": 13.5}
SETTLE_PERIODS = 2                                            # measured in the third


def edge_times(phase, period):
    start = period * PERIOD_S
    return start + RISE_S[phase] * SPACING_S, start + FALL_S[phase] * SPACING_S


def source(name):
    """PWL of one line over every period, the complement inverted."""
    phase = name.removesuffix("_b")
    low, high = ("0", "{vdd}") if name == phase else ("{vdd}", "0")
    points = [f"0 {low}"]
    for period in range(SETTLE_PERIODS + 1):
        rise, fall = edge_times(phase, period)
        points += [f"{rise:.4g} {low}", f"{rise + EDGE_S:.4g} {high}",
                   f"{fall:.4g} {high}", f"{fall + EDGE_S:.4g} {low}"]
    return f"v{name:<6} {name:<6} 0 pwl({' '.join(points)})"


# ------------------------------------------------------------------ deck
def deck(corner="tt"):
    if not os.environ.get("PDK_ROOT"):
        raise measure.MeasureError("PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not pdk.is_file():
        raise measure.MeasureError(f"no kit library {pdk}")
    for cell in ("sigzbp_scnet", "sigzbp_ota"):
        if not (EXTRACTED / f"{cell}.spice").is_file():
            raise measure.MeasureError(f"no {EXTRACTED / cell}.spice; run signoff extract for {cell}")
    phases = " ".join(LINES)
    lines = [
        "* phase line charge of the extracted network and OTAs",
        f".lib {pdk} {corner}",
        f".include {EXTRACTED / 'sigzbp_scnet.spice'}",
        f".include {EXTRACTED / 'sigzbp_ota.spice'}",
        f".include {ROOT / 'spice' / 'sigzbp_ref.spice'}",
        f".param vdd={VDD}",
        ".temp 27",
        ".option method=gear reltol=1e-4",
        "",
        "* channel at rest, inputs at vcm",
        "vsup vdd 0 {vdd}",
        "vpd  pd  0 0",
        "vhf  hf  0 0",
        "xref vdd 0 pd hf ib1 ib2 vcm sigzbp_ref",
        "einp inp 0 vcm 0 1",
        "einn inn 0 vcm 0 1",
        f"xnet  vdd 0 pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn {phases} sigzbp_scnet",
        "xota1 vdd 0 pd ib1 s1n s1p v1p v1n vcm p1 p1_b p2 p2_b sigzbp_ota",
        "xota2 vdd 0 pd ib2 s2n s2p outp outn vcm p1 p1_b p2 p2_b sigzbp_ota",
        "",
        "* ideal phase drivers",
        *[source(name) for name in LINES],
        "",
        f".save {' '.join(f'i(v{name})' for name in LINES)}",
        f".tran 1n {(SETTLE_PERIODS + 1) * PERIOD_S:.4g}",
    ]
    for name in LINES:
        rise, fall = edge_times(name.removesuffix("_b"), SETTLE_PERIODS)
        for edge, at in (("rise", rise), ("fall", fall)):
            window = f"from={at - 2e-9:.5g} to={at + SPACING_S - 10e-9:.5g}"
            lines.append(f".meas tran q_{name}_{edge} integ i(v{name}) {window}")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder):
    path = Path(folder) / "phase_loads.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "phase_loads.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise measure.MeasureError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log


# ------------------------------------------------------------------ charge
def gate_loads(log):
    """Farads of each line: the charge of a full swing, mean of rise and fall, over vdd.

    A source's current is positive into its plus terminal, so the charge that
    it gives the line is minus the integral, positive on a rising line."""
    found = {}
    for name, value in re.findall(r"(?im)^\s*(q_\w+)\s*=\s*(\S+)", log):
        found[name.lower()] = float(value)
    loads = {}
    for name in LINES:
        rise, fall = found.get(f"q_{name}_rise"), found.get(f"q_{name}_fall")
        if rise is None or fall is None:
            raise measure.MeasureError(f"no charge measured for {name}")
        sign = 1 if name == name.removesuffix("_b") else -1
        rise, fall = -sign * rise, sign * fall
        if rise <= 0 or fall <= 0:
            raise measure.MeasureError(f"{name} draws no charge: rise {rise:.3g} C, fall {fall:.3g} C")
        loads[name] = (rise + fall) / 2 / VDD
    return loads


def wire_loads(table=None):
    """Each phase line's wiring in the macro beyond the leaves' own, from the macro's wiring table."""
    loads = macro_wiring.read_table(table or macro_wiring.TABLE)
    return {name: loads[name] for name in LINES}


# ------------------------------------------------------------------ include
def include(gates, wires):
    rows = [f"* {'line':<6} {'gates_fF':>9} {'wire_fF':>8}"]
    rows += [f"* {name:<6} {gates[name] * 1e15:9.1f} {wires[name] * 1e15:8.1f}" for name in LINES]
    caps = [f"cl_{name:<6} {name:<6} 0 {(gates[name] + wires[name]) * 1e15:.1f}f" for name in LINES]
    return "\n".join([
        "*" * 80,
        "* clkgen_loads.inc   phase line loads of the drawn channel",
        "*" * 80,
        "",
        f"* Generated by {GENERATOR} from the extracted sigzbp_scnet and sigzbp_ota;",
        "* do not edit. Each line's gate part is the charge that the switches of the",
        "* network and both OTAs draw over a full swing at tt, divided by vdd, and",
        "* its wire part is what the macro's extracted wiring adds to the leaves'.",
        *rows,
        "",
        *caps,
        "",
    ])


def read_include(text):
    """Capacitance of each phase line in a written include."""
    loads = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"cl_(\w+)\s+(\w+)\s+0\s+([\d.]+)f", line.strip())
        if match:
            loads[match[2]] = float(match[3]) * 1e-15
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the phase lines' loads and write the bench include.")
    parser.add_argument("--out", type=Path, default=INCLUDE)
    parser.add_argument("--keep", type=Path, help="folder for the deck and its log")
    args = parser.parse_args(argv)
    try:
        wires = wire_loads()
        if args.keep:
            args.keep.mkdir(parents=True, exist_ok=True)
            log = run(deck(), args.keep)
        else:
            with tempfile.TemporaryDirectory() as folder:
                log = run(deck(), folder)
        gates = gate_loads(log)
    except measure.MeasureError as error:
        print(f"phase_loads: {error}", file=sys.stderr)
        return 1
    args.out.write_text(include(gates, wires))
    for name in LINES:
        print(f"{name:<6} gates {gates[name] * 1e15:6.1f} fF  wire {wires[name] * 1e15:5.1f} fF")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
