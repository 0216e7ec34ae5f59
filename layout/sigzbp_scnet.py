# ==============================================================================
# sigzbp_scnet.py        layout of the switched-capacitor network
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sigzbp.design import CAPS, read_caps  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# ------------------------------------------------------------------ array
UNIT = 7.0            # cap_mim_m3_1 unit, as the design script draws it
PITCH = 8.48          # 7 + 2 x 0.14 of met3 + 1.2 between bottom plates
GAP = PITCH - UNIT    # capm to capm
ROWS = 13             # longest column of a branch
STRAP = 2.0           # met4 over the top plates of a column
LANE = 0.4            # met4 lanes, feeders and risers

# Branches of the p half as top plate and bottom plate. Columns run from the
# half's centre line outward in this order, so that the columns of one net
# sit side by side and share one feeder.
BRANCHES = {"k6": ("t6p", "b6p"), "k46": ("t46p", "b46p"), "k2": ("s1p", "inp"), "c1": ("s1p", "v1p"),
            "k5": ("t5p", "b5p"), "k3": ("s2p", "inp"), "c2": ("s2p", "outp")}
# Odd whole units and fractional units on the centre row, left to right, in
# the order that keeps every branch's centroid within 0.4 um of the centre.
# Entries that the capacitor file does not call for are left out.
CENTRE = [("k5", "single"), ("k46", "fraction"), ("k6", "single"), ("k3", "fraction"), ("k2", "fraction"),
          ("k6", "fraction"), ("k5", "fraction"), ("k46", "single"), ("k2", "single"), ("k3", "single")]

# ------------------------------------------------------------------ switch blocks
# Distances u from the far edge of a block toward its array.
RAIL_N = 0.3          # substrate tap
GATE_N = (1.2, 2.0, 2.8)
BASE_N = 3.8          # nfet diffusion
WELL = 8.3            # nwell edge, 0.34 past the widest nfet
BASE_P = 8.8          # pfet diffusion
GATE_P = (17.8, 18.6, 19.4, 20.2)
RAIL_P = 21.2         # well tap
SHIELD = 22.4         # met3 ground that joins the shields under the risers
TRACK0 = 23.6
AXIS_GAP = 6.0        # axis to the summing-side blocks, room for the ports

# Transmission gates as (instance, a, b, gate, size); the nfet takes the gate
# net and the pfet its complement. The inverter's pfet takes pd as well.
SUMMING_GATES = [("s46p3", "t46p", "s1p", "p1", "large"), ("s46p4", "t46p", "vcm", "p2", "large"),
                 ("s6p4", "t6p", "s1p", "p1", "small"), ("s6p3", "t6p", "vcm", "p2", "small"),
                 ("pd", "vss", "pd_b", "pd", "inverter"),
                 ("r1", "s1p", "vcm", "pd", "small"), ("r5", "s2p", "vcm", "pd", "small"),
                 ("s5p4", "t5p", "s2p", "p1", "large"), ("s5p3", "t5p", "vcm", "p2", "large")]
DRIVEN_GATES = [("s46p1", "b46p", "outp", "p1d", "large"), ("s46p2", "b46p", "vcm", "p2d", "large"),
                ("s6p1", "b6p", "outp", "p2d", "small"), ("s6p2", "b6p", "vcm", "p1d", "small"),
                ("r2", "v1p", "vcm", "pd", "small"), ("r6", "outp", "vcm", "pd", "small"),
                ("s5p1", "b5p", "v1p", "p2d", "large"), ("s5p2", "b5p", "vcm", "p1d", "large")]
SIZES = {"large": (4.0, 0.15, 8.0, 0.35), "small": (0.84, 0.15, 1.68, 0.35), "inverter": (0.42, 0.15, 0.84, 0.15)}
COMPLEMENT = {"p1": "p1_b", "p2": "p2_b", "p1d": "p1d_b", "p2d": "p2d_b", "pd": "pd_b"}
SUMMING_LINES = (["p1", "p2", "pd"], ["p1_b", "p2_b", "pd_b", "pd"])
DRIVEN_LINES = (["p1d", "p2d", "pd"], ["p1d_b", "p2d_b", "pd_b"])

SUMMING_TRACKS = ["t5p", "s2p", "vcm", "t6p", "t46p", "s1p"]
SUMMING_PITCH = 2.0
DRIVEN_TRACKS = ["b5p", "b46p", "b6p", "outp", "v1p", "inp", "vcm"]
DRIVEN_PITCH = 1.0

# vertical lines left of the array, from the array outward; each phase pair side by side
BUNDLE = ["vss", "vdd", "vcm", "pd", "pd_b", "p1d", "p1d_b", "p2d", "p2d_b", "p1", "p1_b", "p2", "p2_b"]
BUNDLE_PITCH = 1.0
PORTS_AT_AXIS = ["vss", "vdd", "vcm", "pd", "p1d", "p1d_b", "p2d", "p2d_b", "p1", "p1_b", "p2", "p2_b"]

# the n half is the p half mirrored about the channel's axis
TWIN = {"s1p": "s1n", "s2p": "s2n", "v1p": "v1n", "outp": "outn", "inp": "inn",
        "t46p": "t46n", "t6p": "t6n", "t5p": "t5n", "b46p": "b46n", "b6p": "b6n", "b5p": "b5n"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sigzbp_scnet")
shapes = {}
labels = []
islands = []          # met3 holes that the ground shapes must keep clear of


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


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


# ------------------------------------------------------------------ vias
def stack(x, y, low, high, island=False, clearance=0.3):
    """Vias and pads from layer low up to layer high at one point."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via1", 0.15, 0.32), "met2": ("via2", 0.2, 0.4), "met3": ("via3", 0.2, 0.4)}
    for lower, upper in zip(order[order.index(low):order.index(high)], order[order.index(low) + 1:order.index(high) + 1]):
        via, size, pad = cuts[lower]
        square(via, x, y, size)
        for layer in (lower, upper):
            if layer == "met3":
                box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)
            else:
                square(layer, x, y, pad if layer == lower else 0.4)
        if island and "met3" in (lower, upper):
            islands.append((x, y, clearance))


# ------------------------------------------------------------------ capacitor units
def unit(x, y, length):
    """One cap_mim_m3_1 of 7 x length um centred at x, y, contacted under its strap."""
    box("capm", x - UNIT / 2, y - length / 2, x + UNIT / 2, y + length / 2)
    box("met3", x - UNIT / 2 - 0.14, y - length / 2 - 0.14, x + UNIT / 2 + 0.14, y + length / 2 + 0.14)
    for cx in spread(x - STRAP / 2 + 0.2, x + STRAP / 2 - 0.2, 0.2, 0.5):
        for cy in spread(y - length / 2 + 0.3, y + length / 2 - 0.3, 0.2, 0.5):
            square("via3", cx, cy, 0.2)


def dummy(x, y, drop, sign=1):
    """A unit with both plates on vss. Its top plate is taken up beside the
    column's strap and dropped onto the ground plate in the gap on side drop.
    A sideways drop runs on the far side from the axis of the half of sign."""
    box("capm", x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    box("met3", x - UNIT / 2 - 0.14, y - UNIT / 2 - 0.14, x + UNIT / 2 + 0.14, y + UNIT / 2 + 0.14)
    side = -1 if drop == "left" else 1
    post = x + side * 2.3
    for cy in spread(y - UNIT / 2 + 0.3, y + UNIT / 2 - 0.3, 0.2, 0.5):
        square("via3", post, cy, 0.2)
    box("met4", post - 0.35, y - UNIT / 2 + 0.1, post + 0.35, y + UNIT / 2 - 0.1)
    if drop in ("up", "down"):
        edge = y + (1 if drop == "up" else -1) * (UNIT / 2 + GAP / 2)
        box("met4", post - 0.35, min(edge, y) - 0.2, post + 0.35, max(edge, y) + 0.2)
        square("via3", post, edge, 0.2)
    else:
        edge = x + side * (UNIT / 2 + GAP / 2)
        jog = y + sign * 2.3
        box("met4", min(post, edge) - 0.2, jog - 0.35, max(post, edge) + 0.2, jog + 0.35)
        square("via3", edge, jog, 0.2)


# ------------------------------------------------------------------ branches
def side_columns(drawn):
    """Column heights of each branch on one side of the centre line.

    An odd count leaves one unit for the centre row. The rest splits evenly
    over the fewest columns of at most ROWS units.
    """
    plan = []
    for kind in BRANCHES:
        side = drawn[kind].units // 2
        count = math.ceil(side / ROWS)
        plan += [(kind, side // count + (1 if k < side % count else 0)) for k in range(count)]
    return plan


# ------------------------------------------------------------------ switch block
def device(x, u, kind, w, l, lvt, gate_line, at):
    """One finger, diffusion from u to u + w. The nfet's gate is contacted on
    the low side, the pfet's on the high side, and run on met1 to gate_line."""
    half = 0.535
    box("diff", *at(x - half, u, x + half, u + w))
    box("nsdm" if kind == "n" else "psdm", *at(x - half - 0.125, u - 0.125, x + half + 0.125, u + w + 0.125))
    if lvt:
        box("lvtn", *at(x - half - 0.18, u - 0.18, x + half + 0.18, u + w + 0.18))
    for side in (-1, 1):
        sd = x + side * 0.355
        cuts = spread(u + 0.06, u + w - 0.06, 0.17, 0.34) if w >= 0.29 else [u + w / 2]
        for c in cuts:
            box("licon", *at(sd - 0.085, c - 0.085, sd + 0.085, c + 0.085))
        for c in spread(cuts[0] - 0.005, cuts[-1] + 0.005, 0.17, 0.36):
            box("mcon", *at(sd - 0.085, c - 0.085, sd + 0.085, c + 0.085))
        box("li", *at(sd - 0.165, cuts[0] - 0.165, sd + 0.165, cuts[-1] + 0.165))
    sign = -1 if kind == "n" else 1
    edge = u if kind == "n" else u + w
    contact = edge + sign * 0.385
    box("poly", *at(x - l / 2, u - 0.13 if kind == "p" else contact - 0.165, x + l / 2, u + w + 0.13 if kind == "n" else contact + 0.165))
    box("poly", *at(x - 0.135, contact - 0.165, x + 0.135, contact + 0.165))
    box("npc", *at(x - 0.185, contact - 0.185, x + 0.185, contact + 0.185))
    box("licon", *at(x - 0.085, contact - 0.085, x + 0.085, contact + 0.085))
    box("li", *at(x - 0.135, contact - 0.165, x + 0.135, contact + 0.165))
    box("mcon", *at(x - 0.085, contact - 0.085, x + 0.085, contact + 0.085))
    box("met1", *at(x - 0.16, min(contact, gate_line) - 0.16, x + 0.16, max(contact, gate_line) + 0.16))
    box("via1", *at(x - 0.075, gate_line - 0.075, x + 0.075, gate_line + 0.075))
    box("met2", *at(x - 0.2, gate_line - 0.2, x + 0.2, gate_line + 0.2))


def tap_rail(x0, x1, u, kind, at):
    box("tap", *at(x0, u - 0.205, x1, u + 0.205))
    box("psdm" if kind == "n" else "nsdm", *at(x0 - 0.125, u - 0.33, x1 + 0.125, u + 0.33))
    box("li", *at(x0 + 0.04, u - 0.165, x1 - 0.04, u + 0.165))
    box("met1", *at(x0, u - 0.25, x1, u + 0.25))
    for a in spread(x0 + 0.125, x1 - 0.125, 0.17, 0.5):
        box("licon", *at(a - 0.085, u - 0.085, a + 0.085, u + 0.085))
        box("mcon", *at(a - 0.085, u - 0.085, a + 0.085, u + 0.085))


def block(gates, slots, lines, at, tracks, shielded):
    """A row of transmission gates, nfets toward the block's far edge.

    Each gate's two terminals rise on met4 from the top of its pfet to their
    tracks. Summing-side risers run over a met3 ground strip, so that they
    cross only ground on their way over the gate lines and other tracks.
    """
    n_lines, p_lines = lines
    point = lambda x, u: at(x, u, x, u)[:2]
    x0, x1 = slots[0] - 2.0, slots[-1] + 2.0
    tap_rail(x0, x1, RAIL_N, "n", at)
    tap_rail(x0, x1, RAIL_P, "p", at)
    box("nwell", *at(x0 - 0.5, WELL, x1 + 0.5, RAIL_P + 0.6))
    risers = []
    for x, (name, a, b, gate, size) in zip(slots, gates):
        wn, ln, wp, lp = SIZES[size]
        lvt = size != "inverter"
        device(x, BASE_N, "n", wn, ln, lvt, GATE_N[n_lines.index(gate)], at)
        p_gate = gate if size == "inverter" else COMPLEMENT[gate]
        device(x, BASE_P, "p", wp, lp, lvt, GATE_P[p_lines.index(p_gate)], at)
        top_p = BASE_P + wp
        for side, net in ((-1, a), (1, b)):
            sd = x + side * 0.355
            if size == "inverter" and side < 0:
                # sources to their rails, jogged clear of the gate contacts
                jog = x - 0.75
                box("met1", *at(sd - 0.16, BASE_N, sd + 0.16, BASE_N + wn))
                box("met1", *at(jog - 0.16, BASE_N, sd + 0.16, BASE_N + 0.32))
                box("met1", *at(jog - 0.16, RAIL_N, jog + 0.16, BASE_N + 0.32))
                box("met1", *at(sd - 0.16, BASE_P, sd + 0.16, BASE_P + wp))
                box("met1", *at(jog - 0.16, BASE_P + wp - 0.32, sd + 0.16, BASE_P + wp))
                box("met1", *at(jog - 0.16, BASE_P + wp - 0.32, jog + 0.16, RAIL_P))
                continue
            box("met1", *at(sd - 0.16, BASE_N, sd + 0.16, top_p))
            stem = top_p - 0.25
            if size == "inverter":
                # output straight onto its own gate line
                landing = GATE_P[p_lines.index(net)]
                stack(*point(sd, stem), "met1", "met4")
                box("met4", *at(sd - 0.2, stem, sd + 0.2, landing + 0.2))
                stack(*point(sd, landing), "met2", "met4")
                continue
            stack(*point(sd, stem), "met1", "met4", island=shielded)
            risers.append((net, sd, stem))

    # risers to their tracks
    for net, sd, start in risers:
        landing = tracks[net]
        box("met4", *at(sd - LANE / 2, start, sd + LANE / 2, landing + 0.2))
        if shielded:
            stack(*point(sd, landing), "met2", "met4", island=True)
            box("met3", *at(sd - LANE / 2, start + 0.65, sd + LANE / 2, landing - 0.65))
        else:
            stack(*point(sd, landing), "met3", "met4")
    if shielded:
        box("met3", *at(x0, SHIELD - 0.3, x1, SHIELD + 0.3))
    return x0, x1


# ------------------------------------------------------------------ the network
class Network:
    def __init__(self, drawn):
        self.drawn = drawn
        self.side = side_columns(drawn)
        self.centre = [(kind, part) for kind, part in CENTRE
                       if part == "single" and drawn[kind].units % 2 or part == "fraction" and drawn[kind].fraction_um]
        self.columns = len(self.centre) + 2 * len(self.side)
        self.width = (self.columns + 2) * PITCH

        # y of each level in the p half, axis at 0
        self.sum_tracks = {net: AXIS_GAP + TRACK0 + SUMMING_PITCH * k for k, net in enumerate(SUMMING_TRACKS)}
        self.jumper = max(self.sum_tracks.values()) + 1.1
        self.ring_in = self.jumper + 1.3                        # plate edge of the inner ring row
        self.row0 = self.ring_in + 0.14 + UNIT / 2               # centre of the inner ring row
        self.middle = self.row0 + (ROWS + 1) / 2 * PITCH         # centre row of the band
        self.row_out = self.row0 + (ROWS + 1) * PITCH           # centre of the outer ring row
        self.ring_out = self.row_out + UNIT / 2 + 0.14          # plate edge of the outer ring row
        self.bottom_jumper = self.ring_out + 0.6
        self.drv_tracks = {net: self.ring_out + 1.6 + DRIVEN_PITCH * k for k, net in enumerate(DRIVEN_TRACKS)}
        self.drv_edge = max(self.drv_tracks.values()) + 1.2 + RAIL_P + 0.6   # far edge of the driven block
        self.left = -self.width / 2
        self.bundle = {net: self.left - 2.0 - BUNDLE_PITCH * k for k, net in enumerate(BUNDLE)}
        self.edge = min(self.bundle.values()) - 1.5
        self.centroids = {}

    def x_of(self, index):
        """Centre of column index, counted from the left ring column at 0."""
        return self.left + (index + 0.5) * PITCH

    def plan(self):
        """(x, kind, part, height) of every column between the ring columns."""
        order = [(kind, "column", height) for kind, height in reversed(self.side)]
        order += [(kind, part, 1) for kind, part in self.centre]
        order += [(kind, "column", height) for kind, height in self.side]
        return [(self.x_of(k + 1), *entry) for k, entry in enumerate(order)]

    # ---------------------------------------------------------------- one half, drawn in the p frame
    def half(self, sign):
        at = lambda x0, y0, x1, y1: (x0, sign * y0, x1, sign * y1)
        point = lambda x, y: (x, sign * y)
        net = (lambda name: name) if sign > 0 else (lambda name: TWIN.get(name, name))
        sums = {}
        top_groups, bottom_groups = [], []
        for x, kind, part, height in self.plan():
            top_net, bottom_net = BRANCHES[kind]
            if part == "fraction":
                items = [(self.middle, self.drawn[kind].fraction_um)]
            else:
                items = [(self.middle + (k - (height - 1) / 2) * PITCH, UNIT) for k in range(height)]
            for y, length in items:
                unit(*point(x, y), length)
                area = sums.setdefault(kind, [0.0, 0.0, 0.0])
                area[0] += UNIT * length
                area[1] += UNIT * length * x
                area[2] += UNIT * length * (y - self.middle)
            low = items[0][0] - items[0][1] / 2
            high = items[-1][0] + items[-1][1] / 2

            # shared bottom plate, taken down to met2 outside the capacitors
            box("met3", *at(x - UNIT / 2 - 0.14, low - 0.14, x + UNIT / 2 + 0.14, high + 0.14))
            if height > 1:
                joint = items[-1][0] - PITCH / 2
            else:
                joint = high + 0.14 + 0.45
                box("met3", *at(x - 0.5, high, x + 0.5, joint + 0.3))
            stack(*point(x, joint), "met2", "met3")
            box("met2", *at(x - 0.2, joint, x + 0.2, self.bottom_jumper + 0.2))
            bottom_groups.append((bottom_net, x))

            # top plates strapped on met4, and a lane down to the summing side
            box("met4", *at(x - STRAP / 2, low, x + STRAP / 2, high))
            box("met4", *at(x - LANE / 2, self.jumper - 0.2, x + LANE / 2, low + 0.5))
            top_groups.append((top_net, x))

            # dummies above and below, their plates joined to the ring
            below = []
            y = low - GAP - UNIT / 2
            while y - UNIT / 2 > self.row0 + UNIT / 2 + GAP - 1e-6:
                dummy(*point(x, y), "down" if sign > 0 else "up")
                below.append(y)
                y -= PITCH
            if below:
                box("met3", *at(x - 3.0, self.row0, x + 3.0, below[0]))
            above = []
            y = high + GAP + UNIT / 2 + (0.8 if height == 1 else 0.0)
            while y + UNIT / 2 < self.row_out - UNIT / 2 - GAP + 1e-6:
                dummy(*point(x, y), "up" if sign > 0 else "down")
                above.append(y)
                y += PITCH
            if above:
                box("met3", *at(x - 3.0, above[0], x + 3.0, self.row_out))
        if sign > 0:
            self.centroids = {kind: (sx / a, sy / a) for kind, (a, sx, sy) in sums.items()}

        # ring of dummies, its plates joined into one ground
        inner, outer = ("down", "up") if sign > 0 else ("up", "down")
        for k in range(self.columns + 2):
            dummy(*point(self.x_of(k), self.row0), "right" if k <= self.columns else "left", sign)
            dummy(*point(self.x_of(k), self.row_out), "right" if k <= self.columns else "left", sign)
        for k in range(1, ROWS + 1):
            for column in (0, self.columns + 1):
                dummy(*point(self.x_of(column), self.row0 + k * PITCH), inner if k > ROWS // 2 else outer)
        left, right = self.x_of(0) - UNIT / 2 - 0.14, self.x_of(self.columns + 1) + UNIT / 2 + 0.14
        box("met3", *at(left, self.row0 - 3.0, right, self.row0 + 3.0))
        box("met3", *at(left, self.row_out - 3.0, right, self.row_out + 3.0))
        for column in (0, self.columns + 1):
            box("met3", *at(self.x_of(column) - 3.0, self.row0, self.x_of(column) + 3.0, self.row_out))

        # summing side: one feeder a run of columns on one net, shielded by ground
        for name, xs in runs(top_groups):
            box("met4", *at(min(xs) - LANE / 2, self.jumper - 0.2, max(xs) + LANE / 2, self.jumper + 0.2))
            x = xs[len(xs) // 2]
            track = self.sum_tracks[name]
            box("met4", *at(x - LANE / 2, track - 0.2, x + LANE / 2, self.jumper))
            stack(*point(x, track), "met2", "met4", island=True)
            box("met3", *at(x - LANE / 2, track + 0.65, x + LANE / 2, self.ring_in + 0.5))

        # driven side: one met2 jumper a run, then onto its met3 track
        for name, xs in runs(bottom_groups):
            box("met2", *at(min(xs) - 0.2, self.bottom_jumper - 0.2, max(xs) + 0.2, self.bottom_jumper + 0.2))
            x = xs[len(xs) // 2]
            track = self.drv_tracks[name]
            box("met2", *at(x - 0.2, self.bottom_jumper, x + 0.2, track))
            stack(*point(x, track), "met2", "met3")

        # switch blocks
        sum_slots = [PITCH * (k - (len(SUMMING_GATES) - 1) / 2) for k in range(len(SUMMING_GATES))]
        sum_at = lambda x0, u0, x1, u1: at(x0, AXIS_GAP + u0, x1, AXIS_GAP + u1)
        sum_tracks = {name: track - AXIS_GAP for name, track in self.sum_tracks.items()}
        block(SUMMING_GATES, sum_slots, SUMMING_LINES, sum_at, sum_tracks, True)
        drv_slots = [PITCH * (k - (len(DRIVEN_GATES) - 1) / 2) for k in range(len(DRIVEN_GATES))]
        drv_at = lambda x0, u0, x1, u1: at(x0, self.drv_edge - u0, x1, self.drv_edge - u1)
        drv_tracks = {name: self.drv_edge - track for name, track in self.drv_tracks.items()}
        block(DRIVEN_GATES, drv_slots, DRIVEN_LINES, drv_at, drv_tracks, False)

        # tracks, summing side on met2 and driven side on met3
        for name, y in self.sum_tracks.items():
            xs = [x for n, x in top_groups if n == name] + [s for s, g in zip(sum_slots, SUMMING_GATES) if name in g[1:3]]
            x0, x1 = min(xs) - 0.8, max(xs) + 0.8
            if name in ("s1p", "vcm"):
                x0 = self.edge if name == "s1p" else self.bundle["vcm"] - 0.2
            if name == "s2p":
                x1 = -self.edge
            box("met2", *at(x0, y - 0.2, x1, y + 0.2))
        stack(*point(self.bundle["vcm"], self.sum_tracks["vcm"]), "met2", "met4", island=True, clearance=0.4)
        for name, y in self.drv_tracks.items():
            xs = [x for n, x in bottom_groups if n == name] + [s for s, g in zip(drv_slots, DRIVEN_GATES) if name in g[1:3]]
            x0, x1 = min(xs) - 0.8, max(xs) + 0.8
            if name in ("inp", "v1p"):
                x0 = self.edge
            if name == "vcm":
                x0 = self.bundle["vcm"] - 0.2
            if name == "outp":
                x1 = -self.edge
            box("met3", *at(x0, y - 0.2, x1, y + 0.2))
        stack(*point(self.bundle["vcm"], self.drv_tracks["vcm"]), "met3", "met4")

        # gate lines and rails out to the bundle
        for lines, base, bottom in ((SUMMING_LINES, AXIS_GAP, 1), (DRIVEN_LINES, self.drv_edge, -1)):
            for names, offsets in zip(lines, (GATE_N, GATE_P)):
                for name, offset in zip(names, offsets):
                    y = base + bottom * offset
                    x1 = max(sum_slots) + 0.4 if bottom > 0 else max(drv_slots) + 0.4
                    box("met2", *at(self.bundle[name] - 0.2, y - 0.2, x1, y + 0.2))
                    stack(*point(self.bundle[name], y), "met2", "met4")
            for name, offset in (("vss", RAIL_N), ("vdd", RAIL_P)):
                y = base + bottom * offset
                x0 = min(sum_slots) - 2.0 if bottom > 0 else min(drv_slots) - 2.0
                box("met1", *at(self.bundle[name] - 0.25, y - 0.25, x0, y + 0.25))
                stack(*point(self.bundle[name], y), "met1", "met4")

        # ground under the bundle where it crosses s1p, joined to the ring and the shield rail
        shield = AXIS_GAP + SHIELD
        box("met3", *at(self.edge + 0.5, shield - 0.3, self.x_of(0), self.ring_in + 0.5))
        box("met3", *at(self.edge + 0.5, shield - 0.3, max(sum_slots) + 2.0, shield + 0.3))
        stack(*point(self.bundle["vss"], shield), "met3", "met4")
        return sums

    def draw(self):
        for sign in (1, -1):
            self.half(sign)

        # bundle verticals, each only as long as its lines need
        reach = {name: self.drv_edge for name in BUNDLE}
        for name in ("p1", "p1_b", "p2", "p2_b"):
            reach[name] = AXIS_GAP + GATE_P[-1]
        for name, x in self.bundle.items():
            box("met4", x - LANE / 2, -reach[name] - 0.2, x + LANE / 2, reach[name] + 0.2)

        # ports of the axis on met2 stubs from the left edge
        for k, name in enumerate(PORTS_AT_AXIS):
            y = BUNDLE_PITCH * (k - (len(PORTS_AT_AXIS) - 1) / 2) * 0.8
            x = self.bundle[name]
            box("met2", self.edge, y - 0.2, x + 0.2, y + 0.2)
            stack(x, y, "met2", "met4")
            label("met2_label", name, self.edge + 0.3, y)
        for sign, names in ((1, {}), (-1, TWIN)):
            rename = lambda name: names.get(name, name)
            label("met2_label", rename("s1p"), self.edge + 0.3, sign * self.sum_tracks["s1p"])
            label("met2_label", rename("s2p"), -self.edge - 0.3, sign * self.sum_tracks["s2p"])
            label("met3_label", rename("inp"), self.edge + 0.3, sign * self.drv_tracks["inp"])
            label("met3_label", rename("v1p"), self.edge + 0.3, sign * self.drv_tracks["v1p"])
            label("met3_label", rename("outp"), -self.edge - 0.3, sign * self.drv_tracks["outp"])

    def write(self, path):
        ground = db.Region()
        for x, y, clearance in islands:
            ground.insert(db.Box(round((x - 0.2 - clearance) * 1000), round((y - 0.31 - clearance) * 1000),
                                 round((x + 0.2 + clearance) * 1000), round((y + 0.31 + clearance) * 1000)))
        for name, shapes_of in shapes.items():
            merged = shapes_of.merged()
            if name == "met3":
                keep = db.Region()
                for x, y, _ in islands:
                    keep.insert(db.Box(round((x - 0.2) * 1000), round((y - 0.31) * 1000), round((x + 0.2) * 1000), round((y + 0.31) * 1000)))
                merged = (merged - ground) + keep
            top.shapes(layout.layer(*LAYERS[name])).insert(merged)
        for layer, text, x, y in labels:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


def runs(groups):
    """Neighbouring columns on one net, as (net, [x ...])."""
    found = []
    for name, x in groups:
        if found and found[-1][0] == name:
            found[-1][1].append(x)
        else:
            found.append((name, [x]))
    return found


if __name__ == "__main__":
    drawn = read_caps(CAPS.read_text())
    missing = set(BRANCHES) - set(drawn)
    if missing:
        raise SystemExit(f"{CAPS.name} lacks {sorted(missing)}")
    network = Network(drawn)
    network.draw()
    out = ROOT / "build" / "gds" / "sigzbp_scnet.gds"
    network.write(out)
    size = top.dbbox()
    print(f"{out.name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height() / 1e6:.4f} mm2")
    for kind, (x, y) in sorted(network.centroids.items()):
        print(f"{kind:4s} centroid {x:+.3f} {y:+.3f} um from the half's centre")
