# ==============================================================================
# test_design.py         design script against the design-review cases
# ==============================================================================

import math
import re

import numpy as np
import pytest

from sigzbp import design, measure
from sigzbp.switched import ChargeModel, read_network


def netlist():
    return design.netlist()


def ideal_values(target, kinds=None):
    ratios = {"k2": target.k2, "k3": target.k3, "k4": target.k4, "k5": target.k5, "k6": target.k6}
    return design.ratios_to_values(ratios)


def bare(text):
    network = read_network(text)
    network.wires = []
    return network


def held_gain_db(charge, frequency):
    return 20 * math.log10(abs(charge.response(frequency, design.RATE_HZ, half_delay=False)))


# ------------------------------------------------------------------ coefficients

def test_coefficients_match_the_reference_design():
    target = design.ideal()
    assert target.b1 == pytest.approx(-1.542, abs=1e-3)
    assert target.b0 == pytest.approx(0.906, abs=1e-3)
    assert round(target.k4, 3) == round(target.k5, 3) == 0.603
    assert target.k4 * target.k5 == pytest.approx(1 + target.b1 + target.b0, rel=1e-12)
    assert target.k6 == pytest.approx(0.1548, abs=1e-4)
    assert target.k2 == pytest.approx(0.6161, abs=1e-4)
    assert target.k3 == pytest.approx(0.1859, abs=1e-4)


# ------------------------------------------------------------------ DR1 and DR2

def test_netlist_branches_give_the_designed_poles_and_gain():
    target = design.ideal()
    charge = ChargeModel(bare(netlist()), ideal_values(target))
    b1, b0 = charge.poles()
    assert b1 == pytest.approx(-1.5425, abs=5e-4)
    assert b0 == pytest.approx(0.9066, abs=5e-4)
    assert held_gain_db(charge, 50e3) == pytest.approx(12.00, abs=0.02)
    assert held_gain_db(charge, 1.0) < -60


def test_single_delay_free_damping_branch_fails_as_reviewed():
    # the delayed k6 branch left out, k4 + k6 kept delay-free: b0 = 1, no damping
    text = "\n".join(line for line in netlist().split("\n") if not re.match(r"x(k6|s6)[pn]", line))
    charge = ChargeModel(bare(text), ideal_values(design.ideal()))
    b1, b0 = charge.poles()
    assert b0 == pytest.approx(1.0, abs=1e-6)
    natural, _ = design.ring(b1, 0.999999)
    assert natural / 1e3 == pytest.approx(54.9, abs=0.1)


def test_k2_into_the_output_integrator_misses_the_gain():
    # The charge model reads 14.9 dB here, not the 16.5 dB of the review's
    # hand estimate. Either way the gain row fails by far.
    text = netlist().replace("xk2p s1p inp", "xk2p s2p inp").replace("xk2n s1n inn", "xk2n s2n inn")
    charge = ChargeModel(bare(text), ideal_values(design.ideal()))
    assert held_gain_db(charge, 50e3) == pytest.approx(14.93, abs=0.05)
    assert held_gain_db(charge, 50e3) > design.GAIN_DB + 2.5


# ------------------------------------------------------------------ DR7 and DR8

def test_ring_down_of_the_ideal_filter_reads_50_02_khz_and_6_41():
    target = design.ideal()
    natural, quality = design.ring(target.b1, target.b0)
    assert natural == pytest.approx(50.02e3, rel=2e-3)
    assert quality == pytest.approx(6.41, rel=2e-3)
    charge = ChargeModel(bare(netlist()), ideal_values(target))
    fitted = measure.ringdown(charge.impulse(100)[3:], design.RATE_HZ)
    assert fitted.natural_hz == pytest.approx(50.02e3, rel=2e-3)
    assert fitted.quality == pytest.approx(6.41, rel=2e-3)


def test_coarse_units_miss_and_fractional_units_recover():
    target = design.ideal()
    values = ideal_values(target)
    natural, quality = design.ring(target.b1, target.b0)
    coarse = {kind: round(value / 0.2e-12) * 0.2e-12 for kind, value in values.items()}
    coarse["c1"] = coarse["c2"] = 6.4e-12
    fo, q = design.predict(coarse, gain_db=200, summing=0.0, network=bare(netlist()))[2:4]
    assert abs(fo / natural - 1) > 0.002 or abs(q / quality - 1) > 0.002
    drawn = design.draw(values, target, gain_db=200, summing=0.0, network=bare(netlist()))
    rounded = {kind: part.value for kind, part in drawn.items()}
    fo, q, tone = design.predict(rounded, gain_db=200, summing=0.0, network=bare(netlist()))[2:5]
    assert abs(fo / natural - 1) <= 0.002
    assert abs(q / quality - 1) <= 0.002


def test_finite_gain_correction_restores_the_poles():
    target = design.ideal()
    plain = design.predict(ideal_values(target), gain_db=60)
    assert abs(plain[1] - target.b0) > 1e-4
    ratios = design.corrected(target, gain_db=60)
    fixed = design.predict(design.ratios_to_values(ratios), gain_db=60)
    assert fixed[0] == pytest.approx(target.b1, abs=1e-5)
    assert fixed[1] == pytest.approx(target.b0, abs=1e-5)
    assert fixed[4] == pytest.approx(design.GAIN_DB, abs=1e-3)


def test_committed_capacitor_file_is_the_one_the_script_writes():
    target = design.ideal()
    ratios = design.corrected(target)
    drawn = design.draw(design.ratios_to_values(ratios), target)
    assert design.CAPS.read_text() == design.caps_file(drawn)


def test_fractional_unit_makes_up_the_value():
    unit = design.mim(design.UNIT_UM, design.UNIT_UM)
    for farads in (10.3 * unit, 10.05 * unit, 3.97 * unit):
        part = design.fractional(farads)
        assert part.value == pytest.approx(farads, rel=2e-3)
        assert part.fraction_um >= design.SHORTEST_UM
