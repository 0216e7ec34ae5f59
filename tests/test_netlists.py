# ==============================================================================
# test_netlists.py       IP netlists hold kit devices and own cells only
# ==============================================================================

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
NETLISTS = sorted(SPICE.glob("*.spice"))


def elements(text):
    """Element lines inside subcircuits, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {line[1:].strip()}".strip()
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and not word.startswith("."):
            lines.append(line)
    return lines


def ideal(text):
    """Lines that are not a subcircuit instance: R, C, L, sources and the like."""
    return [line for line in elements(text) if line[0].lower() != "x"]


def test_every_netlist_is_read():
    assert {path.name for path in NETLISTS} >= {"sigzbp.spice", "sigzbp_biquad.spice", "sigzbp_scnet.spice",
                                                "sigzbp_caps.spice", "sigzbp_ota.spice", "sigzbp_ref.spice",
                                                "sigzbp_clkgen.spice"}


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_ideal_element_in_the_ip(path):
    assert ideal(path.read_text()) == []


def test_an_ideal_wire_load_is_found():
    text = ".subckt top a b\nxn a b sigzbp_scnet\ncw_a a vss 60f\n+ \n.ends top\n"
    assert ideal(text) == ["cw_a a vss 60f"]
    assert ideal(text.replace("cw_a", "Rwire")) == ["Rwire a vss 60f"]
    assert ideal(".subckt top a\nx1 a\n+ b sigzbp_ota\n.ends\n") == []


def instances(text, name):
    """Instance name to (nodes, cell) inside one subcircuit."""
    found, inside = {}, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.sub(r"\s\$.*", "", line).split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def test_macro_connects_the_leaves_as_the_biquad_does():
    macro = instances((SPICE / "sigzbp.spice").read_text(), "sigzbp")
    biquad = instances((SPICE / "sigzbp_biquad.spice").read_text(), "sigzbp_biquad")
    assert {"xnet", "xota1", "xota2"} <= set(biquad)
    for name, connection in biquad.items():
        assert macro.get(name) == connection
    assert {cell for _, cell in macro.values()} == {"sigzbp_ref", "sigzbp_clkgen", "sigzbp_scnet", "sigzbp_ota"}
