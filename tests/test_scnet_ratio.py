# ==============================================================================
# test_scnet_ratio.py    branch charge ratios of the switched-capacitor network
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import scnet_ratio_post as post
from sigzbp import design, measure, records

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "scnet_ratio_post.py"

# The known-answer records move these charges, in pC, on the p half; the n
# half moves the opposite, except k46, whose charge there is 0.1% short.
DRAWN = {"k2": 0.55, "k46": 0.76, "k6": 0.15, "k3": 0.17, "k5": 0.60}
CHARGES = {"c1": 1.0, "c2": 1.0, "k2": 0.55, "k46": 0.76, "k6": 0.15, "k3": 0.17, "k5": 0.60}


def exact(scale=None):
    """Charges of both halves at the drawn ratios, the n half stepped down, some scaled."""
    scale = scale or {}
    return {f"{kind}_{half}": sign * value * scale.get(f"{kind}_{half}", 1.0)
            for kind, value in CHARGES.items() for half, sign in (("p", 1), ("n", -1))}


def case_charges():
    return post.charges(post.read(CASES / "scnet_ratio_step.dat"), post.read(CASES / "scnet_ratio_base.dat"))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


# ------------------------------------------------------------------ arithmetic

def test_known_records_give_known_charges_and_figures():
    found = case_charges()
    for name, value in exact({"k46_n": 0.999}).items():
        assert found[name] == pytest.approx(value, abs=1e-12)
    figures = post.figures(post.ratios(found), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["ratio_pn_pct"] == pytest.approx(100 * (1 / 0.999 - 1), abs=1e-9)


def test_exact_charges_give_zero():
    figures = post.figures(post.ratios(exact()), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["ratio_pn_pct"] == pytest.approx(0.0, abs=1e-12)


def test_a_branch_twice_too_large_is_caught():
    figures = post.figures(post.ratios(exact({"k5_p": 2.0})), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(100.0, abs=1e-9)
    assert figures["ratio_pn_pct"] == pytest.approx(100.0, abs=1e-9)


def test_an_integrating_capacitor_twice_too_large_is_caught():
    figures = post.figures(post.ratios(exact({"c1_n": 2.0})), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(50.0, abs=1e-9)


def test_a_swapped_sign_is_caught():
    figures = post.figures(post.ratios(exact({"k6_p": -1.0, "k6_n": -1.0})), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(200.0, abs=1e-9)
    one_half = post.figures(post.ratios(exact({"k3_n": -1.0})), DRAWN)
    assert one_half["ratio_pn_pct"] == pytest.approx(200.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("k2_p", "k5_p"), ("k5_p", "k2_p"), ("k46_p", "k46_n"), ("k46_n", "k46_p")])
def test_the_worst_is_picked_in_either_order(first, second):
    figures = post.figures(post.ratios(exact({first: 1.0002, second: 1.0007})), DRAWN)
    assert figures["ratio_error_pct"] == pytest.approx(0.07, abs=1e-9)
    if first[:-2] != second[:-2]:
        assert figures["ratio_pn_pct"] == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("first, second", [("k46", "k3"), ("k3", "k46")])
def test_the_worst_halves_are_picked_in_either_order(first, second):
    figures = post.figures(post.ratios(exact({f"{first}_p": 1.0003, f"{second}_n": 0.9995})), DRAWN)
    assert figures["ratio_pn_pct"] == pytest.approx(100 * (1 / 0.9995 - 1), abs=1e-9)


def test_drawn_ratios_are_those_of_the_mim_model():
    text = """
.subckt sigzbp_cap_c1 top bottom
xunit top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10 mf=10
.ends sigzbp_cap_c1
.subckt sigzbp_cap_c2 top bottom
xunit top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=20 mf=20
.ends sigzbp_cap_c2
"""
    for kind, units in (("k2", 5), ("k46", 7), ("k6", 2), ("k3", 3), ("k5", 6)):
        text += f".subckt sigzbp_cap_{kind} top bottom\n"
        text += f"xunit top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={units} mf={units}\n"
        text += f"xfraction top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=3.5 m=1 mf=1\n.ends sigzbp_cap_{kind}\n"
    unit, half = design.mim(7, 7), design.mim(7, 3.5)
    drawn = post.drawn_ratios(text)
    assert drawn["k2"] == pytest.approx((5 * unit + half) / (10 * unit), rel=1e-12)
    assert drawn["k3"] == pytest.approx((3 * unit + half) / (20 * unit), rel=1e-12)
    with pytest.raises(measure.MeasureError):
        post.drawn_ratios(text.replace("sigzbp_cap_k5", "sigzbp_cap_k9"))
    with pytest.raises(measure.MeasureError):
        post.drawn_ratios(text.replace("l=3.5", "l=three"))


# ------------------------------------------------------------------ the script

def test_script_prints_each_figure_from_the_records(tmp_path):
    for name in ("scnet_ratio_step.dat", "scnet_ratio_base.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    names = ("ratio_error_pct", "ratio_pn_pct", *(f"{kind}_{half}" for kind in post.AGAINST for half in "pn"))
    printed = records.printed(done.stdout, names, "the post script")
    assert printed["k46_n"] == pytest.approx(0.76 * 0.999, rel=1e-5)
    assert printed["k6_p"] == pytest.approx(0.15, rel=1e-5)


def edit(name, change):
    def damage(folder):
        path = folder / name
        path.write_text(change(path.read_text()))
    return damage


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "scnet_ratio_base.dat").unlink(),
    edit("scnet_ratio_step.dat", lambda text: text.replace("1.3900000000e+00", "1.39e+00x", 1)),
    edit("scnet_ratio_step.dat", lambda text: text.replace("q2n", "q2m")),
    edit("scnet_ratio_base.dat", lambda text: text.replace("1.5000000000e-01", "nan", 1)),
    edit("scnet_ratio_step.dat", lambda text: "\n".join(text.splitlines()[:5]) + "\n"),
    lambda folder: shutil.copy(folder / "scnet_ratio_base.dat", folder / "scnet_ratio_step.dat"),
], ids=["missing", "garbled", "column", "not_finite", "short", "zero_charge"])
def test_script_fails_on_a_missing_or_garbled_record(tmp_path, damage):
    for name in ("scnet_ratio_step.dat", "scnet_ratio_base.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    damage(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "post failed" in done.stderr
    assert "ratio_error_pct" not in done.stdout
