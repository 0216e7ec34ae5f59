#!/usr/bin/env python3
# ==============================================================================
# model.py               channel model against a transistor ring-down
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT / "python"))

from sigzbp import design, measure, model, records  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BLOCK_VALUES = ("rest_ocm_v", "rest_vod_v", "slew_a", "gain_db", "gain_10p", "gain_20p", "input_f",
                "cap_c1", "cap_c2", "cap_k2", "cap_k3", "cap_k46", "cap_k6", "cap_k5",
                "swing_ocm_v", "swing_vod_v", "gain_swing_db")
LOADS_F = (10e-12, 20e-12)   # output loads of model_blocks.sp
PROBE_HZ = 100e3
SWING_AT_V = 0.4             # differential output of the swing run
REST_LIMIT_V = 0.02
ADC_F = 1e-12

# ring-down stimulus, as in ringdown.sp
BURST_HZ = 50e3
BURST_V = 0.2
BURST_START_S, BURST_STOP_S = 20e-6, 60e-6
QUIET_S = 64e-6
QUIET_LEAST = 16             # samples of the ring that the fit reads, as records.samples asks
RELEASE_S = records.RELEASE_S


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ ngspice

def compose(deck, header, netlist):
    """A bench deck with the corner's models and cells ahead of it, includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(deck.parent / match[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def ngspice(deck, folder, header, netlist):
    name = deck.stem
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(compose(deck, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {done.returncode}")
    for line in text.splitlines():
        if re.match(r"(?i)\s*(error|fatal)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice {name}.sp: {line.strip()}")
    return text


# ------------------------------------------------------------------ parameters

def parameters(blocks, wires, phase_s):
    """Model parameters from the block run and the biquad's wire loads."""
    for name in ("rest", "swing"):
        if abs(blocks[f"{name}_ocm_v"]) > REST_LIMIT_V:
            raise BenchError(f"OTA output common mode {blocks[f'{name}_ocm_v']:+.3f} V from vcm in the {name} run")
    if abs(blocks["swing_vod_v"] - SWING_AT_V) > REST_LIMIT_V or abs(blocks["rest_vod_v"]) > REST_LIMIT_V:
        raise BenchError("OTA outputs not where the block run puts them")

    # |A| = gm / (w (C_load + C_own)) per side, at two loads
    omega = 2 * math.pi * PROBE_HZ
    slope = 1 / blocks["gain_20p"] - 1 / blocks["gain_10p"]
    if slope <= 0:
        raise BenchError("OTA gain does not fall with a heavier load")
    gm = omega * (LOADS_F[1] - LOADS_F[0]) / slope
    own = gm / (omega * blocks["gain_10p"]) - LOADS_F[0]

    gain = 10 ** (blocks["gain_db"] / 20)
    swing = model.swing_from_gains(gain, 10 ** (blocks["gain_swing_db"] / 20), SWING_AT_V)
    summing = blocks["input_f"]
    values = model.Parameters(
        C1=blocks["cap_c1"], C2=blocks["cap_c2"], K2=blocks["cap_k2"], K3=blocks["cap_k3"],
        K46=blocks["cap_k46"], K6=blocks["cap_k6"], K5=blocks["cap_k5"],
        CS1=wires["s1p"] + summing, CS2=wires["s2p"] + summing,
        CO1=wires["v1p"] + max(own, 0.0), CO2=wires["outp"] + max(own, 0.0), CADC=ADC_F,
        GAIN=gain, SWING=swing, GM=gm, ISLEW=blocks["slew_a"], TSET=phase_s)
    values.check()
    return values, own


def wire_loads():
    """The drawn network's wiring and the wires between leaves, on the nodes the model carries."""
    loads = design.wire_loads()
    return {node: loads[node] for node in ("s1p", "s2p", "v1p", "outp")}


# ------------------------------------------------------------------ ring-downs

def burst(time):
    """Differential input of ringdown.sp: a burst that a second, later source cancels."""
    first = np.where(time > BURST_START_S, np.sin(2 * np.pi * BURST_HZ * (time - BURST_START_S)), 0.0)
    second = np.where(time > BURST_STOP_S, np.sin(2 * np.pi * BURST_HZ * (time - BURST_STOP_S)), 0.0)
    return -BURST_V / 2 * (first - second)


def transistor_ring(folder, vdd):
    """Phase-1 ends, the time that a phase lasts, and the ring-down fit.

    smp is driven from the same node as p1, so its high time stands for the
    time that each phase leaves the OTAs to settle.
    """
    path = folder / "ringdown.dat"
    data = measure.read_columns(path, ["smp", "adcd"])
    falls = measure.falling_edges(data["time"], data["smp"], vdd / 2)
    rises = measure.falling_edges(data["time"], vdd - data["smp"], vdd / 2)
    widths = [fall - rises[rises < fall][-1] for fall in falls[falls > RELEASE_S] if np.any(rises < fall)]
    if len(widths) < 16:
        raise BenchError("ringdown.dat holds too few smp pulses")
    got = records.samples(path, after=QUIET_S, vdd=vdd, input_name=None)
    return falls, float(np.median(widths)), measure.ringdown(got.output, records.RATE_HZ)


def model_ring(values, edges, folder):
    """The model driven at the transistors' own phase-1 ends, read after the burst."""
    ends = edges[edges > RELEASE_S]
    if np.count_nonzero(ends > QUIET_S) < QUIET_LEAST:
        raise BenchError(f"only {np.count_nonzero(ends > QUIET_S)} clock periods after the burst")
    _, output = model.simulate(values, burst(ends - 0.5 / records.RATE_HZ), burst(ends), folder, "ringdown")
    quiet = output[ends > QUIET_S]
    return measure.ringdown(quiet, records.RATE_HZ), quiet


# ------------------------------------------------------------------ bench

def main():
    header = records.environment("SIGNOFF_HEADER")
    netlist = records.environment("SIGNOFF_NETLIST")
    folder = records.folder()
    vdd = float(records.environment("SIGNOFF_VDD"))

    text = ngspice(BENCHES / "model_blocks.sp", folder, header, netlist)
    blocks = records.printed(text, BLOCK_VALUES, "model_blocks.sp")

    ngspice(BENCHES / "ringdown.sp", folder, header, netlist)
    edges, phase_s, transistors = transistor_ring(folder, vdd)

    values, own = parameters(blocks, wire_loads(), phase_s)
    model.write_parameters(values, folder / "parameters.txt")
    ring, _ = model_ring(values, edges, folder)

    error = 100 * abs(ring.natural_hz / transistors.natural_hz - 1)
    records.figure("fo_error_pct", error)
    records.figure("model_fo_khz", ring.natural_hz / 1e3)
    records.figure("model_q", ring.quality)
    records.figure("transistor_fo_khz", transistors.natural_hz / 1e3)
    records.figure("transistor_q", transistors.quality)
    records.figure("ota_gain_db", blocks["gain_db"])
    records.figure("ota_gain_swing_db", blocks["gain_swing_db"])
    records.figure("ota_gm_us", values.GM * 1e6)
    records.figure("ota_slew_ua", values.ISLEW * 1e6)
    records.figure("ota_input_ff", blocks["input_f"] * 1e15)
    records.figure("ota_output_ff", own * 1e15)
    records.figure("swing_v", values.SWING)
    records.figure("settle_ns", values.TSET * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
