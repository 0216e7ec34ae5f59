# ==============================================================================
# test_phase_loads.py    phase line loads of the clock generator's bench
# ==============================================================================

import re

import pytest

from sigzbp import measure, phase_loads


def log_of(charges):
    return "\n".join(f"q_{name} = {value:.6e} from= 1e-06 to= 2e-06" for name, value in charges.items())


def test_a_full_swing_gives_charge_over_vdd():
    charges = {}
    for name in phase_loads.LINES:
        sign = -1 if name.endswith("_b") else 1
        charges[f"{name}_rise"] = -sign * 180e-15
        charges[f"{name}_fall"] = sign * 200e-15
    loads = phase_loads.gate_loads(log_of(charges))
    assert set(loads) == set(phase_loads.LINES)
    for value in loads.values():
        assert value == pytest.approx(190e-15 / phase_loads.VDD)


def test_a_missing_or_backward_charge_fails():
    charges = {f"{name}_{edge}": (1e-13 if edge == "fall" else -1e-13) * (-1 if name.endswith("_b") else 1)
               for name in phase_loads.LINES for edge in ("rise", "fall")}
    del charges["p2d_rise"]
    with pytest.raises(measure.MeasureError, match="p2d"):
        phase_loads.gate_loads(log_of(charges))
    charges["p2d_rise"] = 1e-13
    with pytest.raises(measure.MeasureError, match="p2d"):
        phase_loads.gate_loads(log_of(charges))


def test_committed_include_is_gates_plus_wire():
    text = phase_loads.INCLUDE.read_text()
    assert phase_loads.GENERATOR in text
    caps = phase_loads.read_include(text)
    assert set(caps) == set(phase_loads.LINES)
    wires = phase_loads.wire_loads()
    for name in phase_loads.LINES:
        row = re.search(rf"(?m)^\*\s+{name}\s+([\d.]+)\s+([\d.]+)$", text)
        assert row, name
        assert float(row[2]) * 1e-15 == pytest.approx(wires[name])
        assert caps[name] == pytest.approx((float(row[1]) + float(row[2])) * 1e-15, abs=0.11e-15)


def test_every_edge_stands_alone():
    times = sorted(t for phase in phase_loads.PHASES for t in phase_loads.edge_times(phase, 0))
    assert min(b - a for a, b in zip(times, times[1:])) >= phase_loads.SPACING_S - 1e-12
    assert times[-1] < phase_loads.PERIOD_S
