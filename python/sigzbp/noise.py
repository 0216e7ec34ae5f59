# ==============================================================================
# noise.py               folded kT/C and OTA noise, input-referred
# ==============================================================================

import copy
import math

import numpy as np

from . import design
from .switched import ChargeModel

BOLTZMANN = 1.380649e-23
BAND_HZ = (40e3, 60e3)
SWITCHED = ("k46", "k6", "k5")

# Each switched branch samples twice a period, once in each phase, and each
# event leaves kT/C on it. The two halves are independent.
EVENTS = 2 * 2


def with_ghost(network, kind):
    """The network with its input grounded and a copy of branch KIND that samples a noise input.

    The copy switches exactly as the branch does, so a voltage on the noise
    input puts the branch's sampled charge into the same summing node while
    the real branch keeps the loop as it is.
    """
    changed = copy.deepcopy(network)
    grounded = {"inp": "vcm", "inn": "vcm"}
    changed.capacitors = [(grounded.get(top, top), grounded.get(bottom, bottom), name) for top, bottom, name in changed.capacitors]
    changed.switches = [(grounded.get(a, a), grounded.get(b, b), control) for a, b, control in changed.switches]
    plus = {amplifier[2] for amplifier in network.amplifiers}
    minus = {amplifier[3] for amplifier in network.amplifiers}
    plates = {}
    for top, bottom, name in network.capacitors:
        if name == kind:
            plates |= {top: f"ghost_{top}", bottom: f"ghost_{bottom}"}
            changed.capacitors.append((plates[top], plates[bottom], f"ghost_{kind}"))
    if not plates:
        raise ValueError(f"no branch of kind {kind}")
    for a, b, control in network.switches:
        for plate, other in ((a, b), (b, a)):
            if plate in plates:
                source = "noise_p" if other in plus else "noise_n" if other in minus else grounded.get(other, other)
                changed.switches.append((plates[plate], source, control))
    changed.inputs = ("noise_p", "noise_n")
    return changed


def branch_transfers(network, values, kind, frequencies, gain_db):
    """Output over a differential voltage added to what branch KIND samples, as phasors."""
    changed = with_ghost(network, kind)
    charge = ChargeModel(changed, values | {f"ghost_{kind}": values[kind]}, gain=10 ** (gain_db / 20), extra_summing=design.OTA_INPUT_F)
    return np.array([charge.response(f, design.RATE_HZ, half_delay=False) for f in frequencies])


def signal_gains(network, values, frequencies, gain_db):
    signal = ChargeModel(network, values, gain=10 ** (gain_db / 20), extra_summing=design.OTA_INPUT_F)
    return np.array([abs(signal.response(f, design.RATE_HZ)) for f in frequencies])


def in_band(density, path, gains, frequencies):
    """Input-referred power over the band of a source of flat density on a path."""
    return float(np.trapezoid(density * np.square(np.abs(path) / gains), frequencies))


def ktc(values, temperature_c, network=None, gain_db=design.OTA_GAIN_DB, points=21):
    """Input-referred rms of the switched branches' kT/C over the band, and each branch's share."""
    network = network or design.loaded_network()
    frequencies = np.linspace(*BAND_HZ, points)
    gains = signal_gains(network, values, frequencies, gain_db)
    kelvin = temperature_c + 273.15
    shares = {}
    for kind in SWITCHED:
        density = 2 * EVENTS * BOLTZMANN * kelvin / values[kind] / design.RATE_HZ
        shares[kind] = in_band(density, branch_transfers(network, values, kind, frequencies, gain_db), gains, frequencies)
    return math.sqrt(sum(shares.values())), {kind: math.sqrt(value) for kind, value in shares.items()}


def estimate(values, temperature_c, variances, network=None, gain_db=design.OTA_GAIN_DB, points=21):
    """Input-referred rms over the band: kT/C of the switched branches and both OTAs.

    variances holds each OTA's sampled output noise: ota1 when k5 samples V1
    in phase 2, ota2_phase1 when the output is read and the k4 + k6 branch
    takes it, ota2_phase2 when the k6 branch samples it. A phase-1 sample of
    OTA2 reaches the output directly and through the k4 + k6 branch, so the
    two paths add as phasors.
    """
    network = network or design.loaded_network()
    switched, shares = ktc(values, temperature_c, network, gain_db, points)
    frequencies = np.linspace(*BAND_HZ, points)
    gains = signal_gains(network, values, frequencies, gain_db)
    paths = {
        "ota1": branch_transfers(network, values, "k5", frequencies, gain_db),
        "ota2_phase1": 1 + branch_transfers(network, values, "k46", frequencies, gain_db),
        "ota2_phase2": branch_transfers(network, values, "k6", frequencies, gain_db),
    }
    parts = {name: in_band(2 * variances[name] / design.RATE_HZ, path, gains, frequencies) for name, path in paths.items()}
    amplifiers = math.sqrt(sum(parts.values()))
    return {
        "in_uvrms": math.sqrt(switched**2 + amplifiers**2),
        "ktc_uvrms": switched,
        "ota_uvrms": amplifiers,
        **{f"{name}_uvrms": math.sqrt(value) for name, value in parts.items()},
        **{f"ktc_{kind}_uvrms": value for kind, value in shares.items()},
    }
