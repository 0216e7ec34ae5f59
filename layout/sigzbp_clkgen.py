# ==============================================================================
# sigzbp_clkgen.py       layout of the two-phase clock generator
# ==============================================================================

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "met3_label": (70, 5),
}
PORTS = "vdd vss pd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp".split()

# ------------------------------------------------------------------ geometry
SD = 0.36            # source and drain stripe between gates
GAP = 0.40           # diffusion break
PITCH = 0.65         # met2 track pitch
TRACK = 0.34         # met2 track width
STRAP = 0.40         # met3 strap width
STRAP_PITCH = 0.80
CAP_SPACE = 1.00     # capm to capm on the shared bottom plate
LAND = 2.20          # top plate lead, cap edge to its via3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sigzbp_clkgen")


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size as fit in start..stop at pitch, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [round(first + k * pitch, 3) for k in range(count)]


# ------------------------------------------------------------------ circuit
# A stage is its n fingers over its p fingers, each finger (gate, left net,
# right net, w, l). In a slice, # stands for the slice's phase and @ for the
# other phase, whose feedback closes the slice's loop gate.
def inverter(gate, out, wn=0.42, wp=0.84):
    return [(gate, "vss", out, wn, 0.15)], [(gate, "vdd", out, wp, 0.15)]


def slow(gate, out):
    return [(gate, "vss", out, 0.42, 3)], [(gate, "vdd", out, 0.42, 0.8)]


def passing(source, out):
    return [("vdd", source, out, 0.42, 0.15)], [("vss", source, out, 0.42, 0.15)]


def drivers(true_gate, true_out, bar_gate, bar_out):
    """The two outputs of a phase as mirror images about their supply stripe."""
    return ([(true_gate, true_out, "vss", 1, 0.15), (bar_gate, "vss", bar_out, 1, 0.15)],
            [(true_gate, true_out, "vdd", 2.6, 0.15), (bar_gate, "vdd", bar_out, 2.6, 0.15)])


SLICE = [
    ([("gate#", "vss", "nor#", 0.42, 0.15), ("feedback@", "nor#", "vss", 0.42, 0.15)],
     [("gate#", "vdd", "nor#_mid", 1.26, 0.15), ("feedback@", "nor#_mid", "nor#", 1.26, 0.15)]),
    inverter("nor#", "early#_b"), inverter("early#_b", "early#"), inverter("early#", "drive#"),
    passing("early#", "pass#"),
    drivers("drive#", "p#", "pass#", "p#_b"),

    # delayed phase
    slow("early#_b", "delay#_slow_a"), inverter("delay#_slow_a", "delay#_mid"),
    slow("delay#_mid", "delay#_slow_b"), inverter("delay#_slow_b", "late#_b"),
    inverter("late#_b", "drive#d"), passing("late#_b", "pass#d"),
    drivers("drive#d", "p#d_b", "pass#d", "p#d"),

    # feedback to the other phase
    slow("p#d_b", "feedback#_slow_a"), inverter("feedback#_slow_a", "feedback#_mid"),
    slow("feedback#_mid", "feedback#_slow_b"), inverter("feedback#_slow_b", "feedback#_b"),
    inverter("feedback#_b", "feedback#"),
]

# clock stretch, sample strobe, clock gating with pd, and the gate of phase 2
CENTRE = [
    ([("clk", "vss", "stretch_b", 0.42, 0.15), ("pd", "stretch_b", "vss", 0.42, 0.15), ("stretch_b", "vss", "vss", 2.6, 8)],
     [("pd", "vdd", "stretch_mid", 0.42, 0.15), ("clk", "stretch_mid", "stretch_b", 0.42, 7)]),
    inverter("stretch_b", "stretch"),
    inverter("drive1", "smp", wp=1.0),
    ([("stretch", "vss", "gate1", 0.42, 0.15), ("pd", "gate1", "vss", 0.42, 0.15)],
     [("pd", "vdd", "gate1_mid", 1.26, 0.15), ("stretch", "gate1_mid", "gate1", 1.26, 0.15)]),
    inverter("gate1", "gate2"),
]

# MIM side in um by top plate net; every bottom plate is on vss
CAPS = {"delay#_slow_a": 2, "delay#_slow_b": 2, "feedback#_slow_a": 4, "feedback#_slow_b": 4}


def phase(stages, own, other):
    swap = lambda net: net.replace("#", own).replace("@", other)
    return [tuple([(swap(g), swap(a), swap(b), w, l) for g, a, b, w, l in fingers] for fingers in stage)
            for stage in stages]


def twin(net):
    return net.translate(str.maketrans("12", "21"))


# ------------------------------------------------------------------ placement
class Row:
    def __init__(self, kind):
        self.kind = kind
        self.supply = "vss" if kind == "n" else "vdd"
        self.islands, self.stripes, self.gates = [], [], []

    def add(self, fingers, x):
        """Fingers from x, neighbours of one net and width sharing a stripe; the end."""
        last = None
        for gate, left, right, w, l in fingers:
            if not last or last[2] != left or last[3] != w:
                if last:
                    x += GAP
                self.islands.append([x, x, w])
                self.stripes.append((x + SD / 2, left, w))
                x += SD
            self.gates.append((x + l / 2, gate, l, w))
            x += l
            self.stripes.append((x + SD / 2, right, w))
            x += SD
            self.islands[-1][1] = x
            last = (gate, left, right, w, l)
        return x

    def moved(self, shift=0.0, mirror=False):
        """A copy moved by shift, mirrored about x = 0 first if asked."""
        flip = (lambda x: -x) if mirror else (lambda x: x)
        row = Row(self.kind)
        row.islands = [sorted([flip(a) + shift, flip(b) + shift]) + [w] for a, b, w in self.islands]
        row.stripes = [(flip(x) + shift, net, w) for x, net, w in self.stripes]
        row.gates = [(flip(x) + shift, net, l, w) for x, net, l, w in self.gates]
        return row

    def merge(self, other):
        self.islands += other.islands
        self.stripes += other.stripes
        self.gates += other.gates


def place(stages):
    rows = {"n": Row("n"), "p": Row("p")}
    x = 0.0
    for nfingers, pfingers in stages:
        x = max(rows["n"].add(nfingers, x), rows["p"].add(pfingers, x)) + GAP
    return rows, x - GAP


# ------------------------------------------------------------------ routing
# Channels from the bottom up: the caps' vss strip, the top plate landings,
# the n row's rail, its drains and its gates, then the p row's gates, its
# drains and its rail. Every net that reaches two channels gets one met3
# strap; a net and its twin of the other phase take mirrored straps, and
# their tracks span the same length, so either phase sees the same wiring.
LEVELS = {"caprail": 0, "land": 1, "nrail": 2, "nsd": 3, "ngate": 4, "pgate": 5, "psd": 6, "prail": 7}
RAILS = {"caprail", "nrail", "prail"}


def terminals(rows):
    found = {}
    for kind, row in rows.items():
        for x, net, _ in row.stripes:
            channel = f"{kind}rail" if net == row.supply else f"{kind}sd"
            found.setdefault(net, {}).setdefault(channel, []).append(x)
        for x, net, _, _ in row.gates:
            found.setdefault(net, {}).setdefault(f"{kind}gate", []).append(x)
    found["vss"].setdefault("caprail", [])
    return found


def span(net, found, caps):
    levels = [LEVELS[channel] for channel in found[net]] + ([LEVELS["land"]] if net in caps else [])
    return min(levels), max(levels)


def grid(x, step=0.05):
    return round(round(x / step) * step, 3)


def centroid(net, found):
    xs = [x for xs in found[net].values() for x in xs]
    return grid(sum(xs) / len(xs)) if xs else 0.0


def place_straps(found, caps):
    straps = {}

    def free(x, low, high):
        return all(abs(x - other) >= STRAP_PITCH - 1e-6 or high < below or low > above
                   for other, below, above in straps.values())

    # The first free place nearest the net's devices, mirrored for its twin.
    def put(net, desired, reach=20.0):
        partner = twin(net) if twin(net) != net and twin(net) in found else None
        low, high = span(net, found, caps)
        if partner:
            other = span(partner, found, caps)
            low, high = min(low, other[0]), max(high, other[1])
        for step in range(int(reach / 0.05) + 1):
            for x in {round(desired + step * 0.05, 3), round(desired - step * 0.05, 3)}:
                if partner and x < STRAP_PITCH / 2:
                    continue
                if free(x, low, high) and (not partner or free(-x, low, high)):
                    straps[net] = (x, low, high)
                    if partner:
                        straps[partner] = (-x, low, high)
                    return
        raise RuntimeError(f"no room for the strap of {net}")

    # Capacitor nets first, each within its own MIM, then the supplies at the centre.
    for net, (x, side) in caps.items():
        if net not in straps and x > 0:
            put(net, x, side / 2 - 0.5)
    put("vss", 0.0)
    put("vdd", 0.0)
    needs = [net for net, where in found.items() if net not in straps and len(where) > 1]
    for net in sorted(needs, key=lambda net: -abs(centroid(net, found))):
        if twin(net) in found and twin(net) != net and centroid(net, found) < centroid(twin(net), found):
            net = twin(net)
        if net not in straps:
            put(net, centroid(net, found))
    return straps


def intervals(found, straps):
    """Extent of each net's met2 track in each channel, a twin's mirror included."""
    own = {}
    for net, where in found.items():
        for channel, xs in where.items():
            if channel in RAILS:
                continue
            ends = xs + ([straps[net][0]] if net in straps else [])
            if len(ends) > 1:
                own[net, channel] = (min(ends) - 0.2, max(ends) + 0.2)
    extent = {}
    for (net, channel), (low, high) in own.items():
        mirror = own.get((twin(net), channel))
        if mirror and twin(net) != net:
            low, high = min(low, -mirror[1]), max(high, -mirror[0])
        extent[net, channel] = (low, high)
    return extent


def pack(extent):
    """Track slot of each (net, channel), lowest first, twins in one slot where they fit."""
    slots, taken = {}, {}
    order = sorted(extent, key=lambda key: (extent[key][0], key[0]))
    for key in order:
        if key in slots:
            continue
        net, channel = key
        group = [key]
        partner = (twin(net), channel)
        if partner in extent and partner not in slots and partner != key:
            a, b = extent[key], extent[partner]
            if a[1] + 0.4 <= b[0] or b[1] + 0.4 <= a[0]:
                group.append(partner)
        used = taken.setdefault(channel, [])
        for index in range(len(used) + 1):
            if index == len(used):
                used.append([])
            if all(high + 0.4 <= extent[k][0] or extent[k][1] + 0.4 <= low
                   for k in group for low, high in used[index]):
                for k in group:
                    used[index].append(extent[k])
                    slots[k] = index
                break
    return slots, {channel: len(used) for channel, used in taken.items()}


# ------------------------------------------------------------------ drawing
def tap_strip(x0, x1, y, kind):
    """A contacted substrate (n) or well (p) tap along y from x0 to x1."""
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box("psdm" if kind == "n" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    box("li", x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
    box("met1", x0, y - 0.25, x1, y + 0.25)
    for x in spread(x0 + 0.125, x1 - 0.125, 0.17, 0.5):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)


def draw_row(row, base, sign, track_y, rail_y):
    """Diffusion at base growing by sign, stripes to their tracks or rail, gates to theirs."""
    def rect(layer, x0, u0, x1, u1):
        box(layer, x0, base + sign * u0, x1, base + sign * u1)

    tall = max(w for _, _, w in row.islands)
    for left, right, w in row.islands:
        rect("diff", left, 0, right, w)
        rect("npc", left, w + 0.2, right, w + 0.57)
    low = min(left for left, _, _ in row.islands)
    high = max(right for _, right, _ in row.islands)
    rect("nsdm" if row.kind == "n" else "psdm", low - 0.125, -0.125, high + 0.125, tall + 0.125)

    kind = row.kind
    for x, net, w in row.stripes:
        cuts = spread(0.1, w - 0.1, 0.17, 0.34)
        for c in cuts:
            square("licon", x, base + sign * c, 0.17)
        li0, li1 = cuts[0] - 0.165, cuts[-1] + 0.165
        rect("li", x - 0.165, li0, x + 0.165, li1)
        for c in spread(li0 + 0.08, li1 - 0.08, 0.17, 0.36):
            square("mcon", x, base + sign * c, 0.17)
        if net == row.supply:
            rect("met1", x - 0.16, (rail_y - base) * sign, x + 0.16, li1)
        elif (net, f"{kind}sd") in track_y:
            y = track_y[net, f"{kind}sd"]
            rect("met1", x - 0.16, (y - base) * sign - 0.16, x + 0.16, li1)
            square("via1", x, y, 0.15)
        else:
            rect("met1", x - 0.16, li0, x + 0.16, li1)

    for x, net, l, w in row.gates:
        head = max(l, 0.27)
        rect("poly", x - l / 2, -0.13, x + l / 2, w + 0.22)
        rect("poly", x - head / 2, w + 0.22, x + head / 2, w + 0.55)
        square("licon", x, base + sign * (w + 0.385), 0.17)
        rect("li", x - 0.165, w + 0.22, x + 0.165, w + 0.55)
        square("mcon", x, base + sign * (w + 0.385), 0.17)
        y = track_y[net, f"{kind}gate"]
        rect("met1", x - 0.16, w + 0.24, x + 0.16, (y - base) * sign + 0.16)
        square("via1", x, y, 0.15)
    return tall


def draw_caps(caps, straps, bottom, rail, land):
    """MIMs of each half on one vss bottom plate; each top plate's lead runs up to its strap."""
    for side in (-1, 1):
        mine = [(net, x, size) for net, (x, size) in caps.items() if x * side > 0]
        for net, x, size in mine:
            x0, x1 = x - size / 2, x + size / 2
            box("capm", x0, bottom, x1, bottom + size)
            box("met4", x0, bottom, x1, bottom + size)
            for cx in spread(x0 + 0.3, x1 - 0.3, 0.2, 0.4):
                for cy in spread(bottom + 0.3, bottom + size - 0.3, 0.2, 0.4):
                    square("via3", cx, cy, 0.2)
            lead = straps[net][0]
            box("met4", lead - 0.25, bottom + size - 0.5, lead + 0.25, land + 0.25)
            square("via3", lead, land, 0.2)
        left = min(x - size / 2 for _, x, size in mine) - 0.3
        right = max(x + size / 2 for _, x, size in mine) + 0.3
        box("met3", left, rail - 0.25, right, bottom + max(size for *_, size in mine) + 0.3)

        # bottom plate down to the vss strip, clear of the capm
        box("met2", left, rail - 0.2, right, rail + 0.2)
        for x in spread(left + 0.2, right - 0.2, 0.2, 0.6):
            square("via1", x, rail, 0.15)
            square("via2", x, rail, 0.2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------ floorplan
# Phase 2 is placed right of the centre and phase 1 as its mirror image on
# the left, so the two delay chains and the drivers of either phase share one
# shape. Each phase's p and p_b drivers are mirror images about their shared
# supply stripe and leave on tracks of the same length.
def build():
    centre, width = place(CENTRE)
    right_rows, _ = place(phase(SLICE, "2", "1"))
    left_rows, _ = place(phase(SLICE, "1", "2"))
    half = grid(width / 2, 0.01)
    start = half + GAP
    rows = {kind: centre[kind].moved(-half) for kind in centre}
    for kind in rows:
        rows[kind].merge(right_rows[kind].moved(start))
        rows[kind].merge(left_rows[kind].moved(-start, mirror=True))
    found = terminals(rows)

    # capacitors under their nets, pushed apart from the centre outward
    caps, edge = {}, start + 1.5
    template = [(net, size, centroid(net.replace("#", "2"), found)) for net, size in CAPS.items()]
    for net, size, x in sorted(template, key=lambda item: item[2]):
        x = max(x, edge + size / 2)
        caps[net.replace("#", "2")] = (x, size)
        caps[net.replace("#", "1")] = (-x, size)
        edge = x + size / 2 + CAP_SPACE
    straps = place_straps(found, caps)
    extent = intervals(found, straps)
    slots, counts = pack(extent)
    count = lambda channel: counts.get(channel, 0)

    # heights, bottom up
    caprail = 0.6
    bottom = caprail + 1.2
    land = bottom + max(CAPS.values()) + LAND
    nrail = land + 1.0
    nbase = nrail + 0.75 + PITCH * count("nsd") + 0.5
    ntall = max(w for _, _, w in rows["n"].islands)
    ngate0 = nbase + ntall + 1.0
    ntop = ngate0 + PITCH * max(count("ngate") - 1, 0) + 0.5
    ptall = max(w for _, _, w in rows["p"].islands)
    pbase = ntop + 0.5 + PITCH * max(count("pgate") - 1, 0) + 1.0 + ptall
    prail = pbase + 0.5 + PITCH * count("psd") + 0.75

    track_y = {}
    for (net, channel), slot in slots.items():
        track_y[net, channel] = {"nsd": nrail + 0.75 + PITCH * slot,
                                 "ngate": ngate0 + PITCH * slot,
                                 "pgate": pbase - ptall - 1.0 - PITCH * slot,
                                 "psd": prail - 0.75 - PITCH * slot}[channel]
    rail_y = {"caprail": caprail, "nrail": nrail, "prail": prail}

    # devices
    draw_row(rows["n"], nbase, 1, track_y, nrail)
    draw_row(rows["p"], pbase, -1, track_y, prail)

    # extent of the rails and well
    xs = [x for row in rows.values() for island in row.islands for x in island[:2]]
    xs += [x + sign * 0.5 for x, _, _ in straps.values() for sign in (-1, 1)]
    xs += [x + sign * (size / 2 + 0.5) for x, size in caps.values() for sign in (-1, 1)]
    x0, x1 = min(xs) - 0.5, max(xs) + 0.5
    tap_strip(x0, x1, caprail, "n")
    tap_strip(x0, x1, nrail, "n")
    tap_strip(x0, x1, prail, "p")
    box("nwell", x0 - 0.6, ntop, x1 + 0.6, prail + 0.6)
    draw_caps(caps, straps, bottom, caprail, land)

    # tracks and straps
    for (net, channel), (low, high) in extent.items():
        y = track_y[net, channel]
        box("met2", low, y - TRACK / 2, high, y + TRACK / 2)
    for net, (x, _, _) in straps.items():
        ys = [track_y[net, channel] for channel in found[net] if (net, channel) in track_y]
        ys += [rail_y[channel] for channel in found[net] if channel in RAILS]
        for y in ys:
            square("via2", x, y, 0.2)
        for channel in found[net]:
            if channel in RAILS:
                square("via1", x, rail_y[channel], 0.15)
                square("met2", x, rail_y[channel], 0.4)
        if net in caps:
            ys.append(land)
        box("met3", x - STRAP / 2, min(ys) - 0.25, x + STRAP / 2, max(ys) + 0.25)

    for net in PORTS:
        x, _, _ = straps[net]
        ys = [track_y[net, channel] for channel in found[net] if (net, channel) in track_y]
        ys += [rail_y[channel] for channel in found[net] if channel in RAILS]
        label("met3_label", net, x, (min(ys) + max(ys)) / 2)


if __name__ == "__main__":
    build()
    out = Path(__file__).resolve().parent.parent / "build" / "gds" / "sigzbp_clkgen.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    size = top.dbbox()
    print(f"{out.name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
