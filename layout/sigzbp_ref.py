# ==============================================================================
# sigzbp_ref.py          layout of the current reference and vcm source
# ==============================================================================

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "met2_label": (69, 5), "met3_label": (70, 5),
}
PORTS = "vdd vss pd hf ib1 ib2 vcm".split()

# Finger width of the units that hf switches into each output, two fingers
# a row beside the output's four of 4/2, 30/2 in all as in the netlist. An
# odd finger count would move their centroid off the centre.
HF_WIDTH = 7.5

# ------------------------------------------------------------------ geometry
SD = 0.36            # source and drain stripe between gates
GAP = 0.40           # diffusion break
VT_GAP = 0.80        # break where the threshold implant changes
PITCH = 0.65         # met2 track pitch
TRACK = 0.34         # met2 track width
COLUMN = 0.40        # met3 column width
COLUMN_PITCH = 0.80
PLATE_CLEAR = 1.2    # met3 of a MIM bottom plate to other met3 (capm.2b)

# res_high_po_0p35 as the kit draws it: 2.16 um heads with one 0.19 x 2 um
# contact each, the body between the contacts' inner ends. The resistors lie
# along x, bottom to top as (left net, right net, body length, wired down or
# up). The dummies are longer, so that the heads of xr1 and xrv reach their
# tracks past them.
HEAD = 2.16
RES_PITCH = 1.0
RESISTORS = [("vss", "vss", 20.0, -1), ("nsrc", "vss", 12.5, -1), ("vcm", "dv", 15.0, 1), ("vss", "vss", 20.0, 1),
             ("gb", "gr1", 25.0, 1), ("gr1", "gr2", 30.0, 1), ("gr2", "gr3", 36.0, 1), ("gr3", "vss", 45.0, 1)]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sigzbp_ref")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size as fit in start..stop at pitch, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [round(first + k * pitch, 3) for k in range(count)]


# ------------------------------------------------------------------ fingers
# A finger is (gate, left net, right net, w, l, low vt). Neighbours that name
# the same net share one diffusion stripe.
def segment(gate, source, drain, fingers, w, l, lvt=False):
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [(gate, nets[k], nets[k + 1], w, l, lvt) for k in range(fingers)]


def dummy(net, w, l, lvt=False):
    return [(net, net, net, w, l, lvt)]


SIDES = {"nc1": "nc2", "ib1": "ib2"}
SIDES.update({b: a for a, b in SIDES.items()})


class Row:
    def __init__(self, kind, fingers):
        self.kind = kind
        self.supply = "vss" if kind == "n" else "vdd"
        self.islands, self.stripes, self.gates, self.placed = [], [], [], []
        x, last = 0.0, None
        for finger in fingers:
            gate, left, right, w, l, lvt = finger
            if not last or last[2] != left or last[3] != w or last[5] != lvt:
                if last:
                    x += VT_GAP if last[5] != lvt else GAP
                self.islands.append([x, x, w, lvt])
                self.stripes.append((x + SD / 2, left, w))
                x += SD
            self.gates.append((x + l / 2, gate, l, w))
            self.placed.append((x + l / 2, finger))
            x += l
            self.stripes.append((x + SD / 2, right, w))
            x += SD
            self.islands[-1][1] = x
            last = finger
        self.width = self.islands[-1][1]
        middle = self.width / 2
        self.sd_slot = slots([(x - middle, net) for x, net, _ in self.stripes if net != self.supply])
        self.gate_slot = slots([(x - middle, net) for x, net, _, _ in self.gates])
        self.tall = max(w for _, _, w, _ in self.islands)
        self.height = (0.6 + 0.75 + PITCH * len(set(self.sd_slot.values())) + 0.5 + self.tall + 1.0
                       + PITCH * len(set(self.gate_slot.values())) + 0.3)


def slots(terminals):
    """Track index of each net. A net and its partner share one track when each keeps to its own half."""
    where, index = {}, {}
    for x, net in terminals:
        where.setdefault(net, []).append(x)
    for net, xs in where.items():
        twin = SIDES.get(net)
        if twin in index and (max(where[twin]) < 0 < min(xs) or max(xs) < 0 < min(where[twin])):
            index[net] = index[twin]
        else:
            index[net] = len(set(index.values()))
    return index


tracks = []          # (net, y, x positions of its vias, layer of the track)
rails = []           # (net, y, x0, x1) of every supply rail


def draw_row(row, y):
    """Rail, source and drain tracks, diffusion, gates and gate tracks, from y up."""
    shift = -row.width / 2
    x0, x1 = shift - 0.5, shift + row.width + 0.5
    rail = y + 0.6
    tap_strip(x0, x1, rail, row.kind)
    sd_y = {net: rail + 0.75 + PITCH * k for net, k in row.sd_slot.items()}
    base = rail + 0.75 + PITCH * len(set(row.sd_slot.values())) + 0.5
    gate_y = {net: base + row.tall + 1.0 + PITCH * k for net, k in row.gate_slot.items()}

    # diffusion, implants, threshold
    for left, right, w, lvt in row.islands:
        box("diff", shift + left, base, shift + right, base + w)
        box("npc", shift + left, base + w + 0.2, shift + right, base + w + 0.57)
    box("nsdm" if row.kind == "n" else "psdm", x0 + 0.375, base - 0.125, x1 - 0.375, base + row.tall + 0.125)
    runs = []
    for left, right, w, lvt in row.islands:
        if runs and runs[-1][2] == lvt:
            runs[-1][1] = right
        else:
            runs.append([left, right, lvt])
    for left, right, lvt in runs:
        if lvt:
            box("lvtn", shift + left - 0.18, base - 0.18, shift + right + 0.18, base + row.tall + 0.18)

    # source and drain stripes
    by_net = {}
    for x, net, w in row.stripes:
        x += shift
        cuts = spread(base + 0.1, base + w - 0.1, 0.17, 0.34)
        for c in cuts:
            square("licon", x, c, 0.17)
        li0, li1 = cuts[0] - 0.165, cuts[-1] + 0.165
        box("li", x - 0.165, li0, x + 0.165, li1)
        for c in spread(li0 + 0.08, li1 - 0.08, 0.17, 0.36):
            square("mcon", x, c, 0.17)
        end = rail if net == row.supply else sd_y[net] - 0.16
        box("met1", x - 0.16, end, x + 0.16, li1)
        if net != row.supply:
            square("via1", x, sd_y[net], 0.15)
            by_net.setdefault(net, []).append(x)
    for net, y_net in sd_y.items():
        tracks.append((net, y_net, by_net[net], "met2"))

    # gates, contacted above the diffusion
    by_net = {}
    for x, net, l, w in row.gates:
        x += shift
        head = max(l, 0.27)
        box("poly", x - l / 2, base - 0.13, x + l / 2, base + w + 0.22)
        box("poly", x - head / 2, base + w + 0.22, x + head / 2, base + w + 0.55)
        square("licon", x, base + w + 0.385, 0.17)
        box("li", x - 0.165, base + w + 0.22, x + 0.165, base + w + 0.55)
        square("mcon", x, base + w + 0.385, 0.17)
        box("met1", x - 0.16, base + w + 0.24, x + 0.16, gate_y[net] + 0.16)
        square("via1", x, gate_y[net], 0.15)
        by_net.setdefault(net, []).append(x)
    for net, y_net in gate_y.items():
        tracks.append((net, y_net, by_net[net], "met2"))
    return y + row.height


def tap_strip(x0, x1, y, kind):
    """A contacted substrate or well tap from x0 to x1 at y, which is also the row's rail."""
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box("psdm" if kind == "n" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    box("li", x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    box("met1", x0, y - 0.25, x1, y + 0.25)
    for x in spread(x0 + 0.125, x1 - 0.125, 0.17, 0.5):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    net = "vss" if kind == "n" else "vdd"
    tracks.append((net, y, [], "met1"))
    rails.append((net, y, x0, x1))


# ------------------------------------------------------------------ resistors
def draw_resistors(y):
    """The poly resistors side by side, each wired from both heads to tracks below or above the group."""
    heads = lambda length: (-length / 2 - HEAD + 0.08, length / 2 - 0.08)
    low = slots([(u + HEAD / 2, net) for *nets, length, way in RESISTORS if way < 0
                 for u, net in zip(heads(length), nets)])
    low_y = {net: y + 0.6 + PITCH * k for net, k in low.items()}
    first = y + 0.6 + PITCH * len(set(low.values())) + 0.8
    centres = [first + k * RES_PITCH for k in range(len(RESISTORS))]
    high = slots([(u + HEAD / 2, net) for *nets, length, way in RESISTORS if way > 0
                  for u, net in zip(heads(length), nets)])
    high_y = {net: centres[-1] + 0.8 + PITCH * k for net, k in high.items()}

    # implants over the whole group
    reach = max(length for _, _, length, _ in RESISTORS) / 2 + HEAD - 0.08
    box("rpm", -reach - 0.2, centres[0] - 0.375, reach + 0.2, centres[-1] + 0.375)
    box("psdm", -reach - 0.11, centres[0] - 0.285, reach + 0.11, centres[-1] + 0.285)

    found = {}
    for v, (left, right, length, way) in zip(centres, RESISTORS):
        end = length / 2 + HEAD - 0.08
        box("poly", -end, v - 0.175, end, v + 0.175)
        box("npc", -end - 0.095, v - 0.27, end + 0.095, v + 0.27)
        box("polyres", -length / 2, v - 0.175, length / 2, v + 0.175)
        for u, net in zip(heads(length), (left, right)):
            box("licon", u + 0.08, v - 0.095, u + HEAD - 0.08, v + 0.095)
            box("li", u, v - 0.175, u + HEAD, v + 0.175)
            for c in spread(u + 0.08, u + HEAD - 0.08, 0.17, 0.36):
                square("mcon", c, v, 0.17)
            box("met1", u + 0.03, v - 0.16, u + HEAD - 0.03, v + 0.16)
            x, y_net = u + HEAD / 2, (low_y if way < 0 else high_y)[net]
            box("met1", x - 0.16, v, x + 0.16, y_net + 0.16 * way)
            square("via1", x, y_net, 0.15)
            found.setdefault((net, y_net), []).append(x)
    for (net, y_net), xs in found.items():
        tracks.append((net, y_net, xs, "met2"))
    return max(high_y.values()) + 0.5


# ------------------------------------------------------------------ floorplan
def mirror_rows():
    """Output, vcm and core pfets as half units of 2 x 4/2 fingers in two rows. Each half unit sits at
    column c of one row and column n - 1 - c of the other, so every device has its centroid at the centre."""
    half = ["nv", "nc1", "nc2", "nh1", "pbias"]
    order = half + [{"pbias": "s4", "nh1": "nh2"}.get(net, net) for net in reversed(half)]
    hf = ("nh1", "nh2")
    unit = lambda drain: segment("pup" if drain in hf else "pbias", "vdd", drain, 2, HF_WIDTH if drain in hf else 4, 2, True)
    end = dummy("vdd", 4, 2, True)
    rows = []
    for nets in (order, order[::-1]):
        rows.append(Row("p", end + [finger for net in nets for finger in unit(net)] + end))
    return rows


def core():
    # K = 4 group, two units of xmn2 on each side of xmn1
    pair = segment("ngate", "nsrc", "d2", 2, 4, 2)
    end = dummy("nsrc", 4, 2)
    kgroup = end + pair + segment("ngate", "vss", "d1", 1, 4, 2) + pair + end
    small = (segment("ngate", "vpc", "vss", 1, 1, 2) + segment("ngate", "vss", "x", 1, 1, 1)
             + segment("x", "pbias", "vss", 1, 1, 1) + segment("x", "vss", "vpc", 1, 1, 1))
    lower = kgroup + small

    # hf top-up generator: gate capacitor, Vgs device and follower
    lower += (segment("ga", "vss", "vss", 1, 4, 8) + segment("gb", "vss", "ga", 1, 4, 2)
              + segment("ga", "gb", "pup", 1, 4, 1))

    # cascodes, vcm diode, bias diode and power-down pulls
    upper = (segment("vnc", "d1", "ngate", 1, 4, 1) + segment("vnc", "d2", "pbias", 1, 4, 1)
             + segment("dv", "dv", "vss", 1, 4, 2, True)
             + segment("vnc", "vnc", "vss", 1, 0.42, 8) + segment("pd", "vss", "pdb", 1, 0.42, 0.15)
             + segment("pd", "ngate", "vss", 1, 0.42, 0.15) + segment("pd", "vss", "x", 1, 0.42, 0.15)
             + segment("pd", "vcm", "vss", 1, 0.42, 0.15) + segment("hf", "vss", "hf_b", 1, 0.42, 0.15)
             + segment("hf_b", "vss", "ga", 1, 0.42, 0.15) + segment("pd", "ga", "vss", 1, 0.42, 0.15))

    # cascodes of the outputs, vcm and xmp4, and the first half of the start-up pull-up
    cascode = lambda source, drain, fingers: segment("vpc", source, drain, fingers, 4, 1, True)
    pullup = segment("pd", "vdd", "su1", 1, 0.42, 20) + segment("pd", "su1", "su2", 1, 0.42, 20)
    cascodes = (cascode("nc1", "ib1", 4) + cascode("nv", "vcm", 4) + cascode("s4", "ngate", 2)
                + cascode("nc2", "ib2", 4) + pullup)

    # hf switches, power-down, bias and the rest of the pull-up
    switch = lambda gate, source, drain, w: segment(gate, source, drain, 1, w, 0.15)
    pullup = segment("pd", "su2", "su3", 1, 0.42, 20) + segment("pd", "su3", "x", 1, 0.42, 20)
    bias = (switch("hf_b", "nh1", "ib1", 2) + switch("hf_b", "ib2", "nh2", 2)
            + switch("pd", "pdb", "vdd", 0.84) + switch("pdb", "vdd", "pbias", 0.84)
            + switch("pdb", "vpc", "vdd", 0.84) + switch("hf", "vdd", "hf_b", 0.84)
            + segment("pbias", "vnc", "vdd", 1, 2, 2, True) + segment("vpc", "vdd", "vpc", 1, 0.42, 6, True)
            + pullup)

    # hf top-up: the share of the reference, the diode that takes the rest, the generator's bias
    topup = (segment("pbias", "vdd", "pup", 5, 2, 2, True) + segment("pup", "pup", "vdd", 2, 3.5, 2, True)
             + segment("pbias", "vdd", "gs", 1, 4, 2, True) + switch("hf_b", "gs", "ga", 0.84)
             + switch("hf", "vdd", "pup", 0.42))

    return [Row("n", lower), Row("n", upper)], mirror_rows() + [Row("p", cascodes), Row("p", bias), Row("p", topup)]


# ------------------------------------------------------------------ capacitors
# MIM capacitors over the rows as (x centre, y bottom, side, top net, bottom
# net). Capacitors of one bottom net share one met3 plate, which drops onto
# the supply rails under it beside the capm, since no via2 may sit under one.
# Top plates run out on met4 to their net's column.
PLATE_SIDE = 1.2     # met3 plate beyond the outer capm, room for the drops


def draw_caps(caps, inner):
    plates = {}
    for x, y, side, top_net, bottom_net in caps:
        x0, x1, y1 = x - side / 2, x + side / 2, y + side
        box("capm", x0, y, x1, y1)
        box("met4", x0, y, x1, y1)
        for cx in spread(x0 + 0.3, x1 - 0.3, 0.2, 0.8):
            for cy in spread(y + 0.3, y1 - 0.3, 0.2, 0.8):
                square("via3", cx, cy, 0.2)
        plates.setdefault(bottom_net, []).append((x0, x1, y, y1))
        leads.append((top_net, y1 - 1.0, x0 if x < 0 else x1, "met4"))

    for net, capms in plates.items():
        capms.sort()
        x0, x1 = capms[0][0] - PLATE_SIDE, capms[-1][1] + PLATE_SIDE
        y0, y1 = min(c[2] for c in capms) - 0.3, max(c[3] for c in capms) + 0.3
        box("met3", x0, y0, x1, y1)
        assert x1 + PLATE_CLEAR + COLUMN / 2 <= inner, "plate reaches the columns"

        # drops at both ends and in every gap between capms
        drops = [x0 + 0.5, x1 - 0.5] + [(a[1] + b[0]) / 2 for a, b in zip(capms, capms[1:])]
        found = 0
        for rail_net, y_rail, r0, r1 in rails:
            if rail_net != net or not y0 + 0.5 < y_rail < y1 - 0.5:
                continue
            for cx in drops:
                if r0 + 0.3 < cx < r1 - 0.3:
                    square("via1", cx, y_rail, 0.15)
                    square("met2", cx, y_rail, 0.4)
                    square("via2", cx, y_rail, 0.2)
                    found += 1
        assert found, f"the {net} plate lands on no rail"


leads = []           # (net, y, plate edge, layer) of every top plate, read as tracks are


# ------------------------------------------------------------------ routing
# Each net with more than one track gets one met3 column, on the side where
# its devices are, or else on the side with fewer columns. The supplies get
# one on each side.
ORDER = ["vss", "vdd", "pbias", "vcm", "pd", "hf", "ngate", "vpc", "vnc", "x", "pdb", "hf_b", "nsrc", "dv",
         "d1", "d2", "s4", "nv", "su2", "nh1", "nh2", "pup", "ga", "gb", "gs", "gr1", "gr2", "gr3", ("nc1", "nc2"), ("ib1", "ib2")]


def route(inner):
    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    columns, used = {}, {-1: 0, 1: 0}
    for entry in ORDER:
        pair = entry if isinstance(entry, tuple) else (entry,)
        if not any(counts.get(net, 0) > 1 for net in pair):
            continue
        if len(pair) == 2:
            slot = max(used.values())
            columns[pair[0]] = [-(inner + COLUMN_PITCH * slot)]
            columns[pair[1]] = [inner + COLUMN_PITCH * slot]
            used = {-1: slot + 1, 1: slot + 1}
            continue
        net = pair[0]
        xs = [x for name, _, found, _ in tracks if name == net for x in found]
        if net in ("vss", "vdd"):
            sides = [-1, 1]
        elif xs and max(xs) < 0:
            sides = [-1]
        elif xs and min(xs) > 0:
            sides = [1]
        else:
            sides = [min(used, key=lambda side: (used[side], side))]
        columns[net] = []
        for side in sides:
            columns[net].append(side * (inner + COLUMN_PITCH * used[side]))
            used[side] += 1
    loose = sorted(net for net, count in counts.items() if count > 1 and net not in columns)
    assert not loose, f"nets without a column: {loose}"

    for net, y, xs, layer in tracks:
        ends = xs + columns.get(net, [])
        if layer == "met2":
            box("met2", min(ends) - 0.2, y - TRACK / 2, max(ends) + 0.2, y + TRACK / 2)
        else:
            box("met1", min(ends) - 0.2, y - 0.25, max(ends) + 0.2, y + 0.25)
        for x in columns.get(net, []):
            if layer == "met1":
                square("via1", x, y, 0.15)
                square("met2", x, y, 0.4)
            square("via2", x, y, 0.2)
    for net, xs in columns.items():
        ys = [y for name, y, _, _ in tracks + leads if name == net]
        for x in xs:
            box("met3", x - COLUMN / 2, min(ys) - 0.2, x + COLUMN / 2, max(ys) + 0.2)

    # top plates out over the columns to their own
    for net, y, edge, _ in leads:
        x = min(columns[net], key=lambda column: abs(column - edge))
        box("met4", edge - 0.25 * (1 if x > 0 else -1), y - 0.25, x + (0.25 if x > 0 else -0.25), y + 0.25)
        square("via3", x, y, 0.2)

    # port labels, on a column where the net has one
    for net in PORTS:
        if net in columns:
            ys = [y for name, y, _, _ in tracks if name == net]
            label("met3_label", net, columns[net][0], (min(ys) + max(ys)) / 2)
        else:
            _, y, xs, _ = next(track for track in tracks if track[0] == net)
            label("met2_label", net, sum(xs) / len(xs), y)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def build():
    nrows, prows = core()
    y = draw_resistors(0.0)
    for row in nrows:
        y = draw_row(row, y)
    y += 1.0
    well = y
    for row in prows:
        y = draw_row(row, y)
    span = max(row.width for row in prows) / 2 + 0.5
    box("nwell", -span - 0.6, well, span + 0.6, y)

    # vcm capacitors over the resistors and the n rows, pbias decoupling over the p rows
    caps = [(-16.0, 0.5, 30, "vcm", "vss"), (16.0, 0.5, 30, "vcm", "vss"), (0.0, well + 8.0, 10, "pbias", "vdd")]
    plates = max(abs(x) + side / 2 for x, _, side, _, _ in caps) + PLATE_SIDE + PLATE_CLEAR + COLUMN / 2
    inner = max([row.width / 2 + 0.5 for row in nrows + prows] + [plates]) + 1.5
    draw_caps(caps, inner)
    route(inner)


if __name__ == "__main__":
    build()
    out = Path(__file__).resolve().parent.parent / "build" / "gds" / "sigzbp_ref.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    size = top.dbbox()
    print(f"{out.name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
