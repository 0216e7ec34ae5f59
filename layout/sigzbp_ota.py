# ==============================================================================
# sigzbp_ota.py          layout of the OTA with its CMFB
# ==============================================================================

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met3_label": (70, 5),
}
PORTS = "vdd vss pd ib inp inn outp outn vcm p1 p1_b p2 p2_b".split()

# ------------------------------------------------------------------ geometry
SD = 0.36            # source and drain stripe between gates
GAP = 0.40           # diffusion break
VT_GAP = 0.80        # break where the threshold implant changes
PITCH = 0.65         # met2 track pitch
TRACK = 0.34         # met2 track width
COLUMN = 0.40        # met3 column width
COLUMN_PITCH = 0.80
RING = 1.50          # guard ring centre beyond the pair's diffusion

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sigzbp_ota")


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
# the same net share one diffusion stripe, unless BREAK stands between them.
BREAK = None


def segment(gate, source, drain, fingers, w, l, lvt=False):
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [(gate, nets[k], nets[k + 1], w, l, lvt) for k in range(fingers)]


def dummy(net, w, l, lvt=False):
    return [(net, net, net, w, l, lvt)]


def mirrored(left, swap=None):
    """left followed by its mirror image, with nets renamed by swap."""
    swap = swap or {}
    rename = lambda net: swap.get(net, net)
    flip = lambda finger: finger and (rename(finger[0]), rename(finger[2]), rename(finger[1]), *finger[3:])
    return left + [flip(finger) for finger in reversed(left)]


SIDES = {"outp": "outn", "csa_p": "csa_n", "csb_p": "csb_n", "foldp": "foldn", "sinkp": "sinkn", "inp": "inn"}
SIDES.update({b: a for a, b in SIDES.items()})


# ------------------------------------------------------------------ rows
class Row:
    def __init__(self, kind, fingers, flip=False):
        self.kind = kind
        self.supply = "vss" if kind == "n" else "vdd"
        self.islands, self.stripes, self.gates = [], [], []
        x, last, apart = 0.0, None, False
        for finger in fingers:
            if finger is BREAK:
                apart = True
                continue
            gate, left, right, w, l, lvt = finger
            if not last or apart or last[2] != left or last[3] != w or last[5] != lvt:
                if last:
                    x += VT_GAP if last[5] != lvt else GAP
                self.islands.append([x, x, w, lvt])
                self.stripes.append((x + SD / 2, left, w))
                x += SD
            self.gates.append((x + l / 2, gate, l, w))
            x += l
            self.stripes.append((x + SD / 2, right, w))
            x += SD
            self.islands[-1][1] = x
            last, apart = finger, False
        self.width = self.islands[-1][1]
        middle = self.width / 2
        self.sd_slot = slots([(x - middle, net) for x, net, _ in self.stripes if net != self.supply], flip)
        self.gate_slot = slots([(x - middle, net) for x, net, _, _ in self.gates], flip)
        self.tall = max(w for _, _, w, _ in self.islands)
        self.height = (0.6 + 0.75 + PITCH * len(set(self.sd_slot.values())) + 0.5 + self.tall + 1.0
                       + PITCH * len(set(self.gate_slot.values())) + 0.3)


def slots(terminals, flip=False):
    """Track index of each net. A net and its mirror partner share one track when each keeps to its own half.
    flip puts the n net of a pair first, so that rows can take turns next to the rail."""
    where, index = {}, {}
    for x, net in terminals:
        where.setdefault(net, []).append(x)
    order = [SIDES[net] if flip and SIDES.get(net) in where else net for net in where]
    for net in order:
        xs, twin = where[net], SIDES.get(net)
        if twin in index and (max(where[twin]) < 0 < min(xs) or max(xs) < 0 < min(where[twin])):
            index[net] = index[twin]
        else:
            index[net] = len(set(index.values()))
    return index


tracks = []          # (net, y, x positions of its vias, layer of the track)


def draw_row(row, y, rail_span=None):
    """Rail, source and drain tracks, diffusion, gates and gate tracks, from y up."""
    shift = -row.width / 2
    x0, x1 = shift - 0.5, shift + row.width + 0.5
    rail = y + 0.6
    tap_strip(*(rail_span or (x0, x1)), rail, row.kind)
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
    if row.kind == "p":
        left, right = rail_span or (x0, x1)
        box("nwell", min(x0, left) - 0.6, y, max(x1, right) + 0.6, y + row.height)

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


def tap_strip(x0, x1, y, kind, vertical=False, inset=0.0):
    """A contacted substrate or well tap, horizontal at y from x0 to x1, or vertical at x = y."""
    along = spread(x0 + 0.125 + inset, x1 - 0.125 - inset, 0.17, 0.5)
    flip = (lambda a, b: (b, a)) if vertical else (lambda a, b: (a, b))

    def rect(layer, a0, a1, half):
        box(layer, *flip(a0, y - half), *flip(a1, y + half))

    rect("tap", x0, x1, 0.205)
    rect("psdm" if kind == "n" else "nsdm", x0 - 0.125, x1 + 0.125, 0.33)
    rect("li", x0 + 0.04, x1 - 0.04, 0.165)
    rect("met1", x0, x1, 0.25)
    for a in along:
        square("licon", *flip(a, y), 0.17)
        square("mcon", *flip(a, y), 0.17)
    if not vertical:
        tracks.append(("vss" if kind == "n" else "vdd", y, [], "met1"))


# ------------------------------------------------------------------ capacitors
def draw_caps(caps, y):
    """MIM capacitors in a row above their tracks: (x centre, side, top net, bottom net, flip)."""
    ends = lambda x, side, flip: (x - side / 4, x + side / 4)[::-1 if flip else 1]
    slot = slots([(at, net) for x, side, top_net, bottom_net, flip in caps
                  for at, net in zip(ends(x, side, flip), (bottom_net, top_net))])
    track_y = {net: y + 0.6 + PITCH * k for net, k in slot.items()}
    bottom = y + 0.6 + PITCH * len(set(slot.values())) + 2.8
    by_net = {}
    for x, side, top_net, bottom_net, flip in caps:
        x0, x1, y1 = x - side / 2, x + side / 2, bottom + side
        box("capm", x0, bottom, x1, y1)
        box("met3", x0 - 0.3, bottom - 0.3, x1 + 0.3, y1 + 0.3)
        box("met4", x0, bottom, x1, y1)
        for cx in spread(x0 + 0.3, x1 - 0.3, 0.2, 0.4):
            for cy in spread(bottom + 0.3, y1 - 0.3, 0.2, 0.4):
                square("via3", cx, cy, 0.2)
        plate, lead = ends(x, side, flip)

        # bottom plate down to its track
        box("met3", plate - 0.25, bottom, plate + 0.25, track_y[bottom_net] - 0.25)
        square("via2", plate, track_y[bottom_net], 0.2)
        by_net.setdefault(bottom_net, []).append(plate)

        # top plate out on met4, clear of the plate, then down
        land = bottom - 2.2
        box("met4", lead - 0.25, land - 0.25, lead + 0.25, bottom + 0.5)
        square("via3", lead, land, 0.2)
        box("met3", lead - 0.25, land + 0.25, lead + 0.25, track_y[top_net] - 0.25)
        square("via2", lead, track_y[top_net], 0.2)
        by_net.setdefault(top_net, []).append(lead)
    for net, y_net in track_y.items():
        tracks.append((net, y_net, by_net[net], "met2"))
    return bottom + max(side for _, side, _, _, _ in caps) + 0.5


# ------------------------------------------------------------------ floorplan
def core():
    # input pair, ABBA over BAAB, 4 x 10 um fingers a segment
    a = segment("inp", "tail", "foldn", 4, 10, 2, True)
    b = segment("inn", "tail", "foldp", 4, 10, 2, True)
    end = dummy("tail", 10, 2, True)
    pair = [Row("n", mirrored(end + a + b)), Row("n", mirrored(end + b + a))]

    # tail units, the source bias unit and the replica tail among them
    unit = lambda s, d: segment("ib", s, d, 1, 1.3, 2)
    tail = mirrored(dummy("vss", 1.3, 2) + unit("vss", "tail") + unit("tail", "vss") + unit("vss", "tail")
                    + unit("tail", "vss") + unit("vss", "vbp"), {"vbp": "tailr"})

    # sinks and sources, ABBA ABBA, in pairs that share their supply stripe
    # Every dummy sits on the supply, so that neither half carries its load.
    sink = lambda s, d: segment("ctrl", s, d, 1, 8, 6)
    sinks = mirrored(dummy("vss", 8, 6) + sink("vss", "sinkp") + sink("sinkn", "vss")
                     + sink("vss", "sinkn") + sink("sinkp", "vss"))
    source = lambda d: segment("vbp", "vdd", d, 2, 14, 2)
    sources = mirrored(dummy("vdd", 14, 2) + source("foldp") + source("foldn") + source("foldn") + source("foldp"))

    # cascodes, PNNP, one island each
    ncas = mirrored(dummy("vss", 6, 2) + segment("vbnc", "sinkp", "outp", 2, 6, 2) + [BREAK]
                    + segment("vbnc", "sinkn", "outn", 2, 6, 2) + [BREAK])
    pcas = mirrored(dummy("vdd", 20, 2, True) + segment("vbpc", "foldp", "outp", 6, 20, 2, True) + [BREAK]
                    + segment("vbpc", "foldn", "outn", 6, 20, 2, True) + [BREAK])

    # CMFB switches, p side mirrored onto the n side
    switch = lambda gate, a, b, kind: segment(gate, a, b, 1, 0.42, 0.15, kind == "n")
    def gates(kind):
        on1, on2, hold = ("p1", "p2", "pd") if kind == "n" else ("p1_b", "p2_b", "pd_b")
        return mirrored(switch(on1, "vcm", "csa_p", kind) + switch(on2, "csa_p", "outp", kind)
                        + switch(hold, "outp", "vcm", kind) + switch(on1, "vcmb", "csb_p", kind)
                        + switch(on2, "csb_p", "ctrl", kind), SIDES)

    # bias and replica
    nbias = (segment("vcm", "tailr", "foldr", 4, 10, 2, True) + switch("pd", "vcm", "ctrl", "n")
             + segment("ib", "ib", "vss", 1, 2, 1) + segment("vcmb", "vss", "sinkr", 1, 8, 6)
             + segment("vbnc", "sinkr", "vcmb", 1, 6, 2)
             + segment("ib", "vbpc", "vss", 1, 0.42, 1.5) + segment("vbnc", "vss", "vbnc", 1, 0.42, 6.5)
             + segment("pd", "vbnc", "vss", 1, 0.42, 0.15) + segment("pd", "vss", "ib", 1, 0.42, 0.15)
             + segment("pd", "vss", "pd_b", 1, 0.42, 0.15))
    pbias = (segment("vbp", "vdd", "foldr", 2, 14, 2) + segment("vbpc", "foldr", "vcmb", 4, 15, 2, True)
             + segment("vbpc", "vbp", "vbpx", 4, 6.95, 2, True) + segment("vbp", "vbpx", "vdd", 2, 6, 2)
             + segment("vbp", "vdd", "vbnc", 2, 1.88, 2) + segment("vbpc", "vdd", "vbpc", 1, 0.42, 1.1, True)
             + segment("pd_b", "vbpc", "vdd", 1, 0.42, 0.15) + segment("pd", "vdd", "pd_b", 1, 0.42, 0.15)
             + segment("pd_b", "vdd", "vbp", 1, 0.42, 0.15) + switch("pd_b", "vcm", "ctrl", "p"))

    nrows = [Row("n", gates("n")), Row("n", nbias), Row("n", sinks, flip=True), Row("n", ncas), Row("n", tail)]
    prows = [Row("p", sources), Row("p", pcas, flip=True), Row("p", pbias), Row("p", gates("p"))]
    return nrows, pair, prows


def build():
    nrows, pair, prows = core()
    y = 0.0
    for row in nrows:
        y = draw_row(row, y)

    # pair inside its guard ring, whose bottom side is the first rail
    y += 1.0
    half = max(row.width for row in pair) / 2 + RING
    bottom = y + 0.6
    for row in pair:
        y = draw_row(row, y, (-half - 0.205, half + 0.205) if row is pair[0] else None)
    ring_top = y + 0.3
    tap_strip(-half - 0.205, half + 0.205, ring_top, "n")
    for x in (-half, half):
        tap_strip(bottom - 0.205, ring_top + 0.205, x, "n", vertical=True, inset=0.6)
    y = ring_top + 2.0

    # The switch row's tap runs the width of the bias row below it, whose tall
    # replica devices would otherwise sit too far from an n-tap (LU.3).
    for row, below in zip(prows, [None] + prows[:-1]):
        span = (-below.width / 2 - 0.5, below.width / 2 + 0.5) if row is prows[-1] else None
        y = draw_row(row, y, span)
    y += 1.0
    caps = [(-19.0, 7, "csa_p", "csb_p", False), (-7.0, 11, "outp", "ctrl", False),
            (7.0, 11, "outn", "ctrl", True), (19.0, 7, "csa_n", "csb_n", True)]
    y = draw_caps(caps, y)
    plates = max(abs(x) + side / 2 for x, side, *_ in caps) + 1.4
    route(max([row.width / 2 + 0.5 for row in nrows + prows] + [half + 0.5, plates]) + 1.5)


# ------------------------------------------------------------------ routing
# Each net with more than one track gets a met3 column, on the side where its
# devices are, or on both sides when they straddle the axis. A pair of nets
# takes mirrored columns.
ORDER = ["vss", "vdd", "ib", "pd", "pd_b", "p1", "p1_b", "p2", "p2_b", "vcm", "vcmb", "ctrl", "vbp", "vbpc",
         "vbnc", "vbpx", "tail", "tailr", "foldr", "sinkr", ("inp", "inn"), ("outp", "outn"), ("foldp", "foldn"),
         ("sinkp", "sinkn"), ("csa_p", "csa_n"), ("csb_p", "csb_n")]


def route(inner):
    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    columns, slot = {}, 0
    for entry in ORDER:
        pair = entry if isinstance(entry, tuple) else (entry,)
        if not any(counts.get(net, 0) > 1 for net in pair):
            continue
        for k, net in enumerate(pair):
            xs = [x for name, _, found, _ in tracks if name == net for x in found]
            sides = [-1] if len(pair) == 2 and k == 0 else [1] if len(pair) == 2 else [-1, 1]
            if len(pair) == 1 and xs and max(xs) < 0:
                sides = [-1]
            elif len(pair) == 1 and xs and min(xs) > 0:
                sides = [1]
            columns[net] = [side * (inner + COLUMN_PITCH * slot) for side in sides]
        slot += 1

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
        ys = [y for name, y, _, _ in tracks if name == net]
        for x in xs:
            box("met3", x - COLUMN / 2, min(ys) - 0.2, x + COLUMN / 2, max(ys) + 0.2)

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


if __name__ == "__main__":
    build()
    out = Path(__file__).resolve().parent.parent / "build" / "gds" / "sigzbp_ota.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    size = top.dbbox()
    print(f"{out.name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
