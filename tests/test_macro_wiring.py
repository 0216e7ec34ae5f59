# ==============================================================================
# test_macro_wiring.py   wiring table of the drawn channel macro
# ==============================================================================

import pytest

from sigzbp import design, extracted, macro_wiring, measure, phase_loads
from sigzbp.switched import subcircuit

FEMTO = 1e-15


def leaf_ports(leaf):
    ports, _ = subcircuit((macro_wiring.ROOT / "spice" / f"{leaf}.spice").read_text().lower(), leaf)
    return ports


def write_case(folder, macro_caps, leaf_caps):
    """A flat macro and the leaves' own extractions holding only the capacitors given."""
    folder.mkdir(exist_ok=True)
    for _, leaf, _ in macro_wiring.instances():
        caps = leaf_caps.get(leaf, [])
        lines = [f".subckt {leaf} {' '.join(leaf_ports(leaf))}"]
        lines += [f"Cw{number} {a} {b} {farads}" for number, (a, b, farads) in enumerate(caps)]
        (folder / f"{leaf}.spice").write_text("\n".join(lines + [".ends", ""]))
    nets = set(macro_wiring.WIRED)
    lines = [".subckt sigzbp vdd vss pd hf clk inp inn outp outn smp"]
    lines += [f"Cw{number} {a} {b} {farads}" for number, (a, b, farads) in enumerate(macro_caps)]
    lines += [f"Cg{number} {net} vss 1e-18" for number, net in enumerate(sorted(nets))]
    path = folder / "sigzbp.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


# ------------------------------------------------------------------ top wiring

def test_top_wiring_is_the_macro_less_its_leaves(tmp_path):
    macro = [("p1", "vss", "300e-15"), ("s1p", "vss", "50e-15"), ("xota1_tail", "s1p", "20e-15")]
    leaves = {"sigzbp_ota": [("p1", "vss", "40e-15"), ("tail", "inn", "20e-15")],
              "sigzbp_clkgen": [("p1", "vss", "60e-15")]}
    path = write_case(tmp_path, macro, leaves)
    _, pairs = macro_wiring.pairs_of(path, "sigzbp")
    own = macro_wiring.leaf_pairs(tmp_path)
    wiring = macro_wiring.top_wiring(pairs, own)
    whole, inside = wiring["p1"]
    assert whole / FEMTO == pytest.approx(300.001)
    assert inside / FEMTO == pytest.approx(40 + 40 + 60)
    assert (wiring["s1p"][0] - wiring["s1p"][1]) / FEMTO == pytest.approx(50.001)
    added = macro_wiring.couplings(macro_wiring.added(pairs, own), macro_wiring.network())
    assert added["s1p"]["xota1_tail"] == pytest.approx(0.0)


def test_budgets_catch_a_net_on_one_half_only(tmp_path):
    macro = [("s1p", "p1", "0.7e-15"), ("s1n", "p1", "0.7e-15"), ("s2p", "clk", "0.5e-15"),
             ("s1p", "v1n", "1.5e-15"), ("s1n", "v1p", "1.5e-15")]
    path = write_case(tmp_path, macro, {})
    _, pairs = macro_wiring.pairs_of(path, "sigzbp")
    own = macro_wiring.leaf_pairs(tmp_path)
    layout = macro_wiring.network()
    checks = {name: met for name, _, _, met in macro_wiring.budgets(
        macro_wiring.couplings(pairs, layout), macro_wiring.couplings(macro_wiring.added(pairs, own), layout))}
    assert checks["s1p s1n phase halves"] and checks["s1p s1n other halves, macro"]
    assert checks["s1p other net, macro"]
    assert not checks["s2p s2n other halves, macro"]


def test_twins_swap_the_halves_and_keep_the_axis():
    nets = {"xota1_foldp", "xota1_foldn", "xota1_foldr", "p1"}
    assert macro_wiring.twin("v1n") == "v1p"
    assert macro_wiring.twin("xota1_foldp", nets) == "xota1_foldn"
    assert macro_wiring.twin("xota1_foldr", nets) == "xota1_foldr"
    assert macro_wiring.twin("p1", nets) == "p1"


# ------------------------------------------------------------------ committed table

def test_missing_or_foreign_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        macro_wiring.read_table(tmp_path / "none.txt")
    foreign = tmp_path / "foreign.txt"
    foreign.write_text("net macro_ff leaves_ff top_ff\ns1p 1 1 0\n")
    with pytest.raises(measure.MeasureError, match="generator"):
        macro_wiring.read_table(foreign)


def test_committed_table_feeds_the_design_and_the_phase_loads():
    top = macro_wiring.read_table()
    rows = extracted.read_table().rows
    loads = design.wire_loads()
    for node in extracted.SUMMING + extracted.DRIVEN:
        assert loads[node] == pytest.approx(rows[node].wiring_f + top[node])
    assert phase_loads.wire_loads() == {line: top[line] for line in phase_loads.LINES}


def test_committed_table_meets_its_budgets():
    text = macro_wiring.TABLE.read_text()
    verdicts = [line.split()[-1] for line in text.split("\n")
                if line.startswith("# s") and line.split()[-1] in ("met", "missed")]
    assert len(verdicts) == 12
    assert all(verdict == "met" for verdict in verdicts), text.split("# Budgets")[-1]
