# ==============================================================================
# test_layout.py         drawn network: mirrored halves, centred branches
# ==============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "sigzbp_scnet.py"
CENTROID_UM = 0.4


@pytest.fixture(scope="module")
def network():
    spec = importlib.util.spec_from_file_location("sigzbp_scnet_layout", SCRIPT)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    drawn = script.Network(script.read_caps(script.CAPS.read_text()))
    drawn.draw()
    return script, drawn


def asymmetry(shapes, clear_um):
    """Area in um2, per layer, where the n half is not the p half mirrored about the axis."""
    found = {}
    for layer, region in shapes.items():
        box = region.bbox()
        if box.empty():
            continue
        clear = round(clear_um * 1000)
        upper = region & db.Region(db.Box(box.left, clear, box.right, box.top))
        lower = region & db.Region(db.Box(box.left, box.bottom, box.right, -clear))
        area = (upper ^ lower.transformed(db.Trans(db.Trans.M0))).merged().area() / 1e6
        if area:
            found[layer] = area
    return found


def test_halves_are_mirror_images(network):
    script, _ = network
    assert asymmetry(script.shapes, script.AXIS_GAP - 1.0) == {}


def test_a_shape_in_one_half_only_is_found(network):
    script, _ = network
    shapes = {layer: region.dup() for layer, region in script.shapes.items()}
    shapes["met4"].insert(db.Box(0, 30000, 400, 31000))
    assert asymmetry(shapes, script.AXIS_GAP - 1.0) == {"met4": pytest.approx(0.4)}


def test_every_branch_is_centred_in_its_half(network):
    _, drawn = network
    assert set(drawn.centroids) == {"c1", "c2", "k2", "k3", "k46", "k6", "k5"}
    for kind, (x, y) in drawn.centroids.items():
        assert abs(x) < CENTROID_UM, kind
        assert abs(y) < 1e-6, kind
