# ==============================================================================
# sigzbp.py              layout of the channel macro
# ==============================================================================

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

LAYERS = {
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# ------------------------------------------------------------------ channels
# Distances u outward from the network's edge. Lines of one bundle sit at
# PITCH; the first seven of the left bundle cross over the network to the
# right one, innermost lowest, so that no crossing lands on another line.
PITCH = 1.2
FIRST_LINE = 4.0
SHIELD_FROM = 3.0
BUS = ["p1", "p1_b", "p2", "p2_b", "pd", "vcm", "ib2"]
LEFT_LINES = BUS + ["ib1", "p1d", "p1d_b", "p2d", "p2d_b", "vdd", "vss"]
RIGHT_LINES = BUS + ["vdd", "vss"]
BUS_CLEARANCE = 2.2   # network to the lowest crossing

# The OTA's phases enter on its axis: p1 and p2 on met3 to its near end, p1_b
# and p2_b on met4 to its far end. Each leaves its line at the first height,
# clear of the network's stubs, and jogs to the second beside the OTA.
AXIS = {"p1": (-5.2, -0.4, "met3"), "p2": (5.2, 0.4, "met3"), "p1_b": (-6.0, -0.5, "met4"),
        "p2_b": (6.0, 0.5, "met4")}
COLUMNS = ["vss", "vdd", "ib", "pd", "vcm"]

# The summing node climbs to met4 on a lane 2.3 um farther from the axis than
# the middle of the OTA's input column, and drops onto the column 0.5 um inside
# its near edge. Run at the column's middle height it coupled 2.5 fF to the
# other half's V1 and 1.9 fF to the OTA's replica fold on one half only. The
# lane's height was scanned in the macro's extraction from -3.5 to +2.4 um,
# and -2.3 um is the only one that holds every summing-node budget of plan
# section 5.3 (design note 48).
SUMMING_LANE = -2.3
SUMMING_LAND = 0.5

# ------------------------------------------------------------------ rings
RING = 4.0
RING_GAP = 2.0
MARGIN = 3.0          # leaves to the inner ring

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sigzbp")
shapes = {}
shield_shapes = []
labels = []


def box(layer, x0, y0, x1, y1):
    shapes.setdefault(layer, db.Region()).insert(
        db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000), round(max(x0, x1) * 1000), round(max(y0, y1) * 1000)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size as fit in start..stop at pitch, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [round(first + k * pitch, 3) for k in range(count)]


def hline(layer, x0, x1, y, width=0.4):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width=0.4):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def stack(x, y, low, high, along="x"):
    """Vias and pads from layer low up to layer high at one point. Pads on
    met3 and met4 are long along one axis for their minimum area."""
    order = ["met2", "met3", "met4"]
    long_x, long_y = (0.62, 0.4) if along == "x" else (0.4, 0.62)
    levels = order[order.index(low):order.index(high) + 1]
    for layer in levels:
        if layer == "met2":
            square("met2", x, y, 0.4)
        else:
            box(layer, x - long_x / 2, y - long_y / 2, x + long_x / 2, y + long_y / 2)
    for lower in levels[:-1]:
        square("via2" if lower == "met2" else "via3", x, y, 0.2)


def vias(layer, x0, y0, x1, y1):
    for cx in spread(x0 + 0.15, x1 - 0.15, 0.2, 0.5):
        for cy in spread(y0 + 0.15, y1 - 0.15, 0.2, 0.5):
            square(layer, cx, cy, 0.2)


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


# ------------------------------------------------------------------ leaves
class Leaf:
    """A drawn leaf read from its GDS, with its labelled pins in its own frame."""

    def __init__(self, name):
        layout.read(str(GDS / f"{name}.gds"))
        self.cell = layout.cell(name)
        self.pins = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 5:
                continue
            metal = layout.find_layer(info.layer, 20)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    point = db.Point(shape.text.trans.disp)
                    under = [found.bbox() for found in self.cell.shapes(metal).each_overlapping(db.Box(point, point))]
                    self.pins[shape.text.string] = (point.to_dtype(layout.dbu),
                                                    under[0].to_dtype(layout.dbu) if under else None)

    def place(self, orientation, axis_pin="p1", **edges):
        """Turn, then move so that the named edges of the box, or the axis
        through axis_pin, land where asked."""
        turned = db.DTrans(orientation) * self.cell.dbbox()
        axis = db.DTrans(orientation) * self.pins[axis_pin][0] if axis_pin in self.pins else turned.center()
        shift = {"left": (turned.left, 0), "right": (turned.right, 0), "bottom": (turned.bottom, 1),
                 "top": (turned.top, 1), "axis": (axis.y, 1)}
        move = [0.0, 0.0]
        for edge, at in edges.items():
            now, index = shift[edge]
            move[index] = at - now
        return Placed(self, db.DTrans(orientation, db.DVector(*move)))


class Placed:
    def __init__(self, leaf, trans):
        self.leaf, self.trans = leaf, trans
        top.insert(db.DCellInstArray(leaf.cell.cell_index(), trans))
        self.box = trans * leaf.cell.dbbox()

    def point(self, net):
        return self.trans * self.leaf.pins[net][0]

    def column(self, net, mirrored=False):
        """The pin's metal in the macro's frame; mirrored takes its twin across the leaf's axis."""
        point, under = self.leaf.pins[net]
        if mirrored:
            metal = layout.find_layer(70, 20)
            twin = db.DPoint(-point.x, point.y).to_itype(layout.dbu)
            under = next(self.leaf.cell.shapes(metal).each_overlapping(db.Box(twin, twin))).bbox().to_dtype(layout.dbu)
        return self.trans * under


# ------------------------------------------------------------------ one channel
class Channel:
    """The lines between the network and one OTA, with the OTA's own taps."""

    def __init__(self, sign, edge, lines, ib):
        self.sign, self.edge, self.lines, self.ib = sign, edge, lines, ib
        self.ota = None
        last = FIRST_LINE + PITCH * (len(lines) - 1)
        self.u = {name: FIRST_LINE + PITCH * k for k, name in enumerate(lines)}
        self.u_out = {"a": last + 2.0, "b": last + 3.2}
        self.u_feed = last + 4.8
        self.u_jog = {"met3": last + 6.0, "met4": last + 7.2}
        self.u_tap = last + 8.4
        self.u_ota = last + 10.4
        self.last = last
        self.reach = {name: 0.0 for name in lines}

    def x(self, u):
        return self.edge + self.sign * u

    def line_x(self, name):
        return self.x(self.u[name])

    def to_line(self, name, y, start_u):
        """A met2 feed at y from start_u to its line, and up onto it."""
        hline("met2", self.x(start_u), self.line_x(name), y)
        stack(self.line_x(name), y, "met2", "met4", along="y")
        self.reach[name] = max(self.reach[name], abs(y))

    def taps(self):
        """Phases on the OTA's axis, its bias and supply columns on both sides."""
        ota = self.ota
        for name, (entry, axis, layer) in AXIS.items():
            jog = self.x(self.u_jog[layer])
            self.to_line(name, entry, self.u_jog[layer])
            stack(jog, entry, "met2", layer)
            vline(layer, jog, entry, axis)
            end = ota.point(name).x
            hline(layer, jog, end, axis)
            stack(end, axis, "met2", layer, along="x")
        for name in COLUMNS:
            line = self.ib if name == "ib" else name
            for mirrored in (False, True):
                column = ota.column(name, mirrored)
                y = column.center().y
                inner = column.right if self.sign < 0 else column.left
                tap = inner + self.sign * 1.0
                self.to_line(line, y, self.u_tap)
                stack(self.x(self.u_tap), y, "met2", "met4")
                hline("met4", self.x(self.u_tap), tap, y)
                square("via3", tap, y, 0.2)

    def summing(self, leave):
        """Summing nodes from the network's edge at +-leave to the OTA's input
        columns, the p node to inn and the n node to inp, each on met4 along its
        lane and down onto the column's near edge."""
        for pin, sign in (("inn", 1), ("inp", -1)):
            column = self.ota.column(pin)
            end = column.center()
            start = self.x(1.0)
            hline("met2", self.edge, start, sign * leave)
            vline("met2", start, sign * leave, end.y)
            hline("met2", start, self.x(self.u_tap), end.y)
            land = column.right - SUMMING_LAND if self.sign < 0 else column.left + SUMMING_LAND
            lane = end.y - sign * SUMMING_LANE
            stack(self.x(self.u_tap), lane, "met2", "met4")
            vline("met2", self.x(self.u_tap), end.y, lane)
            hline("met4", self.x(self.u_tap), land, lane)
            vline("met4", land, lane, end.y)
            square("via3", land, end.y, 0.2)

    def outputs(self, track, onward):
        """OTA outputs up or down the channel to the network's output tracks,
        each crossing to the other half, since the OTA's outp sits beside its inp."""
        for pin, which, sign in (("outp", "a", 1), ("outn", "b", -1)):
            x = self.x(self.u_out[which])
            via = self.x(0.8)
            y = sign * track
            hline("met3", self.edge, via, y, 0.62)
            stack(via, y, "met2", "met3")
            hline("met2", via, onward if onward is not None else x, y)
            stack(x, y, "met2", "met4", along="y")
            column = self.ota.column(pin)
            foot = column.center().y
            vline("met4", x, y, foot)
            square("via3", x, foot, 0.2)
            hline("met3", x, column.right - 0.5 if self.sign < 0 else column.left + 0.5, foot)

    def draw_lines(self, tops):
        """Each line runs as far past the axis as above it, over the met3 ground."""
        for name in self.lines:
            reach = tops.get(name, self.reach[name])
            vline("met4", self.line_x(name), -reach, reach)
        x0, x1 = self.x(SHIELD_FROM), self.x(self.last + 0.6)
        shield_shapes.append((min(x0, x1), max(x0, x1), self.line_x("vss")))


# ------------------------------------------------------------------ floorplan
def build():
    network = Leaf("sigzbp_scnet").place(db.DTrans.R0)
    left_edge, right_edge = network.box.left, network.box.right

    # OTA1 turned and OTA2 mirrored, so that both have inn toward the p half
    ota = Leaf("sigzbp_ota")
    left = Channel(-1, left_edge, LEFT_LINES, "ib1")
    right = Channel(1, right_edge, RIGHT_LINES, "ib2")
    ota1 = left.ota = ota.place(db.DTrans.R90, right=left.x(left.u_ota), axis=0.0)
    ota2 = right.ota = ota.place(db.DTrans.M45, left=right.x(right.u_ota), axis=0.0)

    # clock generator above OTA1 and reference below it, both clear of the summing nodes
    beside = left.x(left.u_ota + 2.0)
    clkgen = Leaf("sigzbp_clkgen").place(db.DTrans.R270, right=beside, bottom=ota1.box.top + 5.0)
    ref = Leaf("sigzbp_ref").place(db.DTrans.R0, right=beside, top=ota1.box.bottom - 5.0)

    # network's axis stubs, on met2 to their lines
    for name in ["vss", "vdd", "vcm", "pd", "p1d", "p1d_b", "p2d", "p2d_b", "p1", "p1_b", "p2", "p2_b"]:
        y = network.point(name).y
        hline("met2", left_edge, left.line_x(name), y)
        stack(left.line_x(name), y, "met2", "met4", along="y")
        left.reach[name] = max(left.reach[name], abs(y))

    for channel in (left, right):
        channel.taps()
    left.summing(network.point("s1p").y)
    right.summing(network.point("s2p").y)

    # clock generator's outputs, straight off its columns to the left bundle
    feed = left.x(left.u_feed)
    for name in ["p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b", "pd", "vdd", "vss"]:
        column = clkgen.column(name)
        y = column.center().y
        tap = column.right - 0.6
        square("via3", tap, y, 0.2)
        hline("met4", tap, feed, y)
        stack(feed, y, "met2", "met4")
        left.to_line(name, y, left.u_feed)

    # reference's bias outputs and pd, off the upper ends of their columns
    # Taps closer than a track step down, so that their lines keep apart.
    taken = []
    for name in ("pd", "ib2", "ib1", "vcm"):
        column = ref.column(name)
        y = column.top - 1.0
        while any(abs(y - other) < 0.8 for other in taken):
            y -= 0.8
        taken.append(y)
        square("via3", column.center().x, y, 0.2)
        hline("met4", column.center().x, feed, y)
        stack(feed, y, "met2", "met4")
        left.to_line(name, y, left.u_feed)

    # rings
    bus_low = network.box.top + BUS_CLEARANCE
    inner = db.DBox(ota1.box.left - MARGIN, -(bus_low + PITCH * len(BUS) + MARGIN),
                    ota2.box.right + MARGIN, bus_low + PITCH * len(BUS) + MARGIN)
    rings = {}
    for k, name in enumerate(("vss", "vdd")):
        ring = inner.enlarged(RING_GAP * k + RING * (k + 1), RING_GAP * k + RING * (k + 1))
        rings[name] = ring
        for y in (ring.bottom, ring.top - RING):
            box("met3", ring.left, y, ring.right, y + RING)
        for x in (ring.left, ring.right - RING):
            box("met4", x, ring.bottom, x + RING, ring.top)
        for x in (ring.left, ring.right - RING):
            for y in (ring.bottom, ring.top - RING):
                vias("via3", x, y, x + RING, y + RING)
    outline = rings["vdd"]

    # bus over the network
    tops = {}
    for k, name in enumerate(BUS):
        y = bus_low + PITCH * k
        hline("met4", left.line_x(name), right.line_x(name), y)
        tops[name] = y
    for channel in (left, right):
        for name in ("vss", "vdd"):
            tops[name] = rings[name].top - 0.4
        channel.draw_lines(tops)
        for name in ("vss", "vdd"):
            ring = rings[name]
            x = channel.line_x(name)
            vias("via3", x - 0.2, ring.bottom + 0.2, x + 0.2, ring.bottom + RING)
            vias("via3", x - 0.2, ring.top - RING, x + 0.2, ring.top - 0.2)
        tops = {name: tops[name] for name in BUS}

    # outputs and their crossings
    left.outputs(network.point("v1p").y, None)
    right.outputs(network.point("outp").y, outline.right)
    for sign, name in ((1, "outp"), (-1, "outn")):
        label("met2_label", name, outline.right - 0.3, sign * network.point("outp").y)

    # inputs, from the network's edge across the left bundle to the pins
    for sign, name in ((1, "inp"), (-1, "inn")):
        y = sign * network.point("inp").y
        via = left.x(1.6)
        hline("met3", left_edge, via, y, 0.62)
        stack(via, y, "met2", "met3")
        hline("met2", via, outline.left, y)
        label("met2_label", name, outline.left + 0.3, y)

    # clock in and strobe out, up to the top edge
    for name, end in (("clk", "middle"), ("smp", "left")):
        column = clkgen.column(name)
        x = column.center().x if end == "middle" else column.left + 1.0
        y = column.center().y
        square("via3", x, y, 0.2)
        vline("met4", x, y, outline.top)
        label("met4_label", name, x, outline.top - 0.3)

    # the reference's supplies, pd and hf down to the bottom edge
    for name in ("pd", "hf", "vdd", "vss"):
        column = ref.column(name)
        x = column.center().x
        y = column.bottom + 1.1
        square("via3", x, y, 0.2)
        if name in rings:
            ring = rings[name]
            vline("met4", x, y, ring.bottom + 0.4)
            vias("via3", x - 0.2, ring.bottom + 0.2, x + 0.2, ring.bottom + RING)
        else:
            vline("met4", x, y, outline.bottom)
            label("met4_label", name, x, outline.bottom + 0.3)

    # supply pins: vdd on its ring's left side, vss on a strap through it to the top edge
    label("met4_label", "vdd", outline.left + RING / 2, 0.0)
    strap = ref.box.left
    box("met4", strap, rings["vss"].top - RING, strap + RING, outline.top)
    vias("via3", strap, rings["vss"].top - RING, strap + RING, rings["vss"].top)
    label("met4_label", "vss", strap + RING / 2, outline.top - 0.3)

    # ground under each bundle, holed around the bundle's own vias
    # Holes closer than 0.4 um become one rectangle, so that no notch or neck
    # of the ground falls under the spacing of wide met3.
    holes = shapes["met3"].merged().sized(450)
    for _ in range(3):
        groups = holes.sized(200).merged()
        holes = db.Region([(holes & db.Region(group)).bbox() for group in groups.each()])
    for x0, x1, ground_x in shield_shapes:
        shield = db.Region(db.Box(round(x0 * 1000), round(-bus_low * 1000), round(x1 * 1000), round(bus_low * 1000)))
        shield -= holes
        shield = shield.sized(-300).sized(300) & shield
        shapes["met3"].insert(shield)
        for y in (-160.0, -80.0, -20.0, 20.0, 80.0, 160.0):
            square("via3", ground_x, y, 0.2)
    return outline


def write(path):
    for name, region in shapes.items():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    outline = build()
    out = GDS / "sigzbp.gds"
    write(out)
    print(f"{out.name}: {outline.width():.2f} x {outline.height():.2f} um, {outline.width() * outline.height() / 1e6:.4f} mm2")
