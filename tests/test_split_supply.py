# ==============================================================================
# test_split_supply.py   macro's supply split by block
# ==============================================================================

import pytest

from sigzbp import split_supply
from sigzbp.split_supply import SplitError, split

FLAT = """\
* sigzbp, extracted by Magic
.subckt sigzbp vdd vss pd inp outp
X0 xota1_foldn xota1_vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.52 pd=14.36 as=2.52 ps=14.36 w=14 l=2
X1 outp p1 xnet_b5n vdd sky130_fd_pr__pfet_01v8_lvt ad=1.84 pd=8.92
+ as=1.84 ps=8.92 w=4 l=0.15
X2 vdd xclk_pass2d p2d vdd sky130_fd_pr__pfet_01v8 ad=0.468 pd=2.96 as=0.936 ps=5.92 w=2.6 l=0.15
X3 xref_vpc vdd sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=7.2 pd=40.72 as=0 ps=0 w=20 l=2
X5 xota2_tail inp xota2_foldn vss sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=2
C0 vdd xota2_foldn 1.5e-15
C1 xref_x vdd 2.0e-15
C2 vdd p1 3.0e-16
C3 vdd vss 4.0e-14
C4 inp xnet_b5n 1.0e-16
.ends sigzbp
"""


def body(text):
    return [line for line in text.splitlines() if line and line[0] not in "*."]


def element(text, name):
    return next(line.split() for line in body(text) if line.split()[0] == name)


def garbled(line):
    return FLAT.replace(".ends sigzbp", f"{line}\n.ends sigzbp")


# ------------------------------------------------------------------ devices

def test_devices_take_their_blocks_supply():
    text, _ = split(FLAT)
    assert element(text, "X0")[1:5] == ["xota1_foldn", "xota1_vbp", "vdd_ota1", "vdd_ota1"]
    assert element(text, "X1")[1:5] == ["outp", "p1", "xnet_b5n", "vdd_net"]
    assert element(text, "X2")[1:5] == ["vdd_clk", "xclk_pass2d", "p2d", "vdd_clk"]
    assert element(text, "X3")[1:3] == ["xref_vpc", "vdd_ref"]


def test_continued_line_is_joined_with_its_sizes():
    text, _ = split(FLAT)
    assert element(text, "X1")[-2:] == ["w=4", "l=0.15"]


def test_dummy_on_the_supply_alone_stays_on_vdd():
    text, counts = split(FLAT)
    assert element(text, "X4")[1:5] == ["vdd"] * 4
    assert counts["wiring"]["devices"] == 1


def test_device_off_the_supply_is_unchanged():
    text, _ = split(FLAT)
    assert element(text, "X5") == FLAT.splitlines()[8].split()


def test_order_of_elements_is_kept():
    text, _ = split(FLAT)
    assert [line.split()[0] for line in body(text)] == [line.split()[0] for line in body(FLAT)
                                                        if not line.startswith("+")]


def test_device_of_no_block_fails():
    with pytest.raises(SplitError, match="X9 on vdd: touches no inner net"):
        split(garbled("X9 vcm p1_b s1p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"))


def test_device_of_two_blocks_fails():
    with pytest.raises(SplitError, match="ota1, ota2"):
        split(garbled("X9 xota1_a p1 xota2_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"))


def test_unknown_element_fails():
    with pytest.raises(SplitError, match="no rule"):
        split(garbled("Q9 vdd xref_b vss npn"))


# ------------------------------------------------------------------ parasitics

def test_capacitors_to_inner_nets_follow_the_block():
    text, _ = split(FLAT)
    assert element(text, "C0")[1:3] == ["vdd_ota2", "xota2_foldn"]
    assert element(text, "C1")[1:3] == ["xref_x", "vdd_ref"]


def test_capacitors_to_top_level_nets_stay_on_vdd():
    text, _ = split(FLAT)
    assert element(text, "C2")[1:3] == ["vdd", "p1"]
    assert element(text, "C3")[1:3] == ["vdd", "vss"]
    assert element(text, "C4")[1:3] == ["inp", "xnet_b5n"]


# ------------------------------------------------------------------ cell

def test_ports_carry_one_supply_per_block():
    text, _ = split(FLAT)
    assert text.splitlines()[1].split() == [".subckt", "sigzbp_split", "vdd", "vdd_ref", "vdd_clk", "vdd_net",
                                            "vdd_ota1", "vdd_ota2", "vss", "pd", "inp", "outp"]
    assert text.rstrip().endswith(".ends sigzbp_split")


def test_counts_by_supply():
    _, counts = split(FLAT)
    table = {block: (count["devices"], count["capacitors"]) for block, count in counts.items()}
    assert table == {"ref": (1, 1), "clk": (1, 0), "net": (1, 0), "ota1": (1, 0), "ota2": (0, 1), "wiring": (1, 2)}


def test_existing_supply_name_fails():
    with pytest.raises(SplitError, match="already has nets vdd_ref"):
        split(garbled("R9 vdd_ref xref_x 1k"))


def test_missing_cell_or_supply_fails():
    with pytest.raises(SplitError, match="no single subcircuit"):
        split(FLAT.replace("sigzbp vdd", "other vdd"))
    with pytest.raises(SplitError, match="no port vdd"):
        split(FLAT.replace("sigzbp vdd vss", "sigzbp vss"))


def test_command_writes_the_netlist(tmp_path, capsys):
    flat = tmp_path / "sigzbp.spice"
    flat.write_text(FLAT)
    out = tmp_path / "split" / "sigzbp_split.spice"
    assert split_supply.main([str(flat), "--out", str(out)]) == 0
    assert out.read_text() == split(FLAT)[0]
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split() == ["vdd_ref", "1", "1"]
    assert printed[6].split() == ["vdd", "1", "2"]


def test_command_without_netlist_fails(tmp_path):
    assert split_supply.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
