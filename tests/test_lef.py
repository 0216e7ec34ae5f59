# ==============================================================================
# test_lef.py            macro LEF blocks met5 over its whole outline
# ==============================================================================

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "lef" / "sigzbp.lef"
GDS = ROOT / "build" / "gds" / "sigzbp.gds"


def read_lef(text):
    """Outline and met5 obstruction rectangles of the macro, in the LEF's own coordinates."""
    origin = re.search(r"\bORIGIN\s+(\S+)\s+(\S+)\s*;", text)
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if not size:
        raise ValueError("the LEF has no SIZE")
    shift_x, shift_y = (float(value) for value in origin.groups()) if origin else (0.0, 0.0)
    outline = (-shift_x, -shift_y, -shift_x + float(size.group(1)), -shift_y + float(size.group(2)))
    rects, layer = [], None
    obstruction = re.search(r"^\s*OBS\b(.*?)^\s*END\b", text, re.S | re.M)
    for line in (obstruction.group(1) if obstruction else "").splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "met5":
            rects.append(tuple(float(value) for value in words[1:5]))
    return outline, rects


def covered(outline, rects):
    """True when the rectangles together cover the outline."""
    left, bottom, right, top = outline
    xs = sorted({left, right, *(x for rect in rects for x in (rect[0], rect[2]) if left < x < right)})
    ys = sorted({bottom, top, *(y for rect in rects for y in (rect[1], rect[3]) if bottom < y < top)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                return False
    return True


@pytest.fixture(scope="module")
def lef():
    """The LEF as make builds it. A missing GDS, script or Magic fails the test."""
    built = subprocess.run(["make", "-s", "build/lef/sigzbp.lef"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode or not LEF.exists():
        pytest.fail(f"the macro's LEF was not built:\n{built.stdout}{built.stderr}")
    return LEF.read_text()


def test_met5_is_blocked_over_the_macro(lef):
    outline, rects = read_lef(lef)
    assert rects, "the LEF has no met5 obstruction"
    assert covered(outline, rects)


def test_lef_size_is_the_layout_outline(lef):
    outline, _ = read_lef(lef)
    layout = db.Layout()
    layout.read(str(GDS))
    box = layout.top_cell().dbbox()
    assert outline[2] - outline[0] == pytest.approx(box.width(), abs=0.01)
    assert outline[3] - outline[1] == pytest.approx(box.height(), abs=0.01)


def test_a_missing_corner_is_found():
    text = """MACRO m
  ORIGIN 10 5 ;
  SIZE 100 BY 50 ;
  OBS
      LAYER met4 ;
        RECT -10 -5 90 45 ;
      LAYER met5 ;
        RECT -10 -5 90 20 ;
        RECT -10 20 80 45 ;
  END
END m
"""
    outline, rects = read_lef(text)
    assert outline == (-10, -5, 90, 45)
    assert not covered(outline, rects)
    assert covered(outline, rects + [(80, 20, 90, 45)])
    assert not covered(outline, [])


PINS = {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "clk": ("INPUT", "SIGNAL"),
        "pd": ("INPUT", "SIGNAL"), "hf": ("INPUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"),
        "outn": ("OUTPUT", "SIGNAL"), "smp": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND")}


def test_every_pin_has_its_direction_and_use(lef):
    found = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", lef, re.S | re.M):
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        use = re.search(r"USE\s+(\S+)\s*;", body)
        found[name] = (direction and direction.group(1), use and use.group(1))
    assert found == PINS
