# ==============================================================================
# test_layout.py         drawn network and reference: symmetry, centroids
# ==============================================================================

import importlib.util
import re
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


# ------------------------------------------------------------------ reference
REFERENCE = SCRIPT.parent / "sigzbp_ref.py"
NETLIST = SCRIPT.parents[1] / "spice" / "sigzbp_ref.spice"


@pytest.fixture(scope="module")
def reference():
    spec = importlib.util.spec_from_file_location("sigzbp_ref_layout", REFERENCE)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    nrows, prows = script.core()
    return script, nrows, prows


def centroids(rows, gate):
    """Mean x of each drain's fingers under gate, from the centre of its row."""
    found = {}
    for row in rows:
        for x, (name, left, right, *_) in row.placed:
            if name == gate:
                drain = right if left == row.supply else left
                found.setdefault(drain, []).append(x - row.width / 2)
    return {drain: sum(xs) / len(xs) for drain, xs in found.items()}


def test_mirror_units_share_one_centroid(reference):
    _, _, prows = reference
    found = centroids(prows[:2], "pbias")
    found.update(centroids(prows[:2], "pup"))
    assert set(found) == {"pbias", "s4", "nc1", "nc2", "nh1", "nh2", "nv"}
    for drain, x in found.items():
        assert abs(x) < 1e-6, drain


def test_unit_sits_at_the_centre_of_the_k_group(reference):
    _, nrows, _ = reference
    xs = {}
    for x, (gate, left, right, *_) in nrows[0].placed:
        if gate == "ngate" and {left, right} & {"d1", "d2"}:
            xs.setdefault("d1" if "d1" in (left, right) else "d2", []).append(x)
    assert len(xs["d2"]) == 4 and len(xs["d1"]) == 1
    assert sum(xs["d2"]) / 4 == pytest.approx(xs["d1"][0])


def test_hf_units_match_the_netlist(reference):
    script, _, prows = reference
    drawn = sum(w for row in prows[:2] for _, (gate, left, right, w, *_) in row.placed
                if gate == "pup" and "nh1" in (left, right))
    devices = [line.split() for line in NETLIST.read_text().splitlines()]
    netlist = sum(float(re.search(r"\bw=([\d.]+)", " ".join(words)).group(1)) for words in devices
                  if len(words) > 4 and words[1] == "nh1" and words[5].endswith("pfet_01v8_lvt"))
    assert drawn == pytest.approx(netlist) == pytest.approx(2 * 2 * script.HF_WIDTH)
