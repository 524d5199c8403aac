# ----------------------------------------------------------------------------
# ota.py  Layout of the folded-cascode OTA
# ----------------------------------------------------------------------------
import os

import klayout.db as db

from layers import LABELS, LAYERS

# ---------------------------------------------------------- device sizes
# W is each device's total width in um, and a pair's entry holds one side.
SIZES = {
    #  name           model               W       L     fingers
    "XMREF":        ("nfet_01v8",       10.0,   4.0,   1),
    "XMRP":         ("nfet_01v8",        2.33,  4.0,   1),
    "XMRC":         ("nfet_01v8",        1.0,   4.0,   1),
    "XMPD":         ("pfet_01v8",       13.5,  15.0,   1),
    "XMPC":         ("pfet_01v8_lvt",    0.42,  8.0,   1),
    "XMPN":         ("pfet_01v8",        3.4,  15.0,   1),
    "XMNC":         ("nfet_01v8",       10.0,   1.0,   1),
    "XMNS":         ("nfet_01v8",        1.0,   7.0,   1),
    "XMT":          ("pfet_01v8",       22.5,  15.0,   1),
    "XMI1/XMI2":    ("pfet_01v8_lvt",  1000.0,  1.0,   8),
    "XMS1/XMS2":    ("pfet_01v8",       27.0,  15.0,   2),
    "XMCP1/XMCP2":  ("pfet_01v8_lvt",   20.0,   1.0,   2),
    "XMCN1/XMCN2":  ("nfet_01v8",       40.0,   1.0,   2),
    "XMF1/XMF2":    ("nfet_01v8",       45.0,   3.0,   2),
    "XMINP":        ("pfet_01v8",        4.0,   0.15,  1),
    "XMINN":        ("nfet_01v8",        2.0,   0.15,  1),
    "XMON":         ("nfet_01v8_lvt",    2.0,   0.15,  1),
    "XMOP":         ("pfet_01v8_lvt",    2.0,   0.35,  1),
    "XMPKN":        ("nfet_01v8_lvt",    2.0,   0.15,  1),
    "XMPKP":        ("pfet_01v8_lvt",    2.0,   0.35,  1),
    "XCNC":         ("cap_mim_m3_1",    20.0,  20.0,   1),
    "XCPC":         ("cap_mim_m3_1",    20.0,  20.0,   1),
}

# ---------------------------------------------------------- rules (um)
GRID      = 0.005
STRIP     = 0.29     # source or drain strip between gates
ENDCAP    = 0.13
BAR_GAP   = 0.25     # diffusion to gate bar
BAR       = 0.35
CUT_PITCH = 0.5
IMPLANT   = 0.125
WELL      = 0.18
LVT       = 0.2
M1        = 0.29
M2        = 0.3
M3        = 0.4
PAD       = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.49, "met4": 0.49}
CUTS      = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
STACK     = ["li", "met1", "met2", "met3", "met4"]


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(value / GRID)) * 5


def spread(low, high, size, pitch):
    """Origins of equal cuts centred in [low, high]."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = snap(low + (high - low - size - (count - 1) * pitch) / 2)
    return [snap(start + index * pitch) for index in range(count)]


# ---------------------------------------------------------- canvas
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.texts = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hwire(self, layer, x1, x2, y, width):
        half = width / 2
        self.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, layer, x, y1, y2, width):
        half = width / 2
        self.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top):
        """Stacked cuts with their landing pads, from one conductor up to another."""
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut, size = CUTS[lower]
            self.square(cut, x, y, size)
            self.square(lower, x, y, PAD[lower])
            self.square(upper, x, y, PAD[upper])

    def label(self, layer, text, x, y):
        self.cell.shapes(self.texts[layer]).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


# ---------------------------------------------------------- devices
class Island:
    """One diffusion island with its gates, strips and contact columns."""

    def __init__(self, x, y, w, l, nets, gate, lvt=False):
        self.x, self.y, self.w, self.l = x, y, w, l
        self.nets, self.gate, self.lvt = list(nets), gate, lvt
        self.fingers = len(nets) - 1
        self.width = snap((self.fingers + 1) * STRIP + self.fingers * l)
        self.strips = [snap(x + index * (STRIP + l) + STRIP / 2) for index in range(self.fingers + 1)]
        self.gates = [snap(x + STRIP + index * (STRIP + l) + l / 2) for index in range(self.fingers)]
        self.cuts = spread(y + 0.06, y + w - 0.06, 0.17, CUT_PITCH)
        self.bar = snap(y - BAR_GAP - BAR / 2)

    @property
    def right(self):
        return snap(self.x + self.width)

    def contacts(self):
        """Span of the met1 that covers a strip's contact column."""
        return self.cuts[0] - 0.06, self.cuts[-1] + 0.17 + 0.06

    def draw(self, canvas):
        x, y, w, l = self.x, self.y, self.w, self.l
        canvas.box("diff", x, y, self.right, y + w)
        for centre in self.gates:
            canvas.box("poly", centre - l / 2, self.bar - BAR / 2, centre + l / 2, y + w + ENDCAP)
        reach = max(l / 2, 0.185)
        canvas.box("poly", self.gates[0] - reach, self.bar - BAR / 2, self.gates[-1] + reach, self.bar + BAR / 2)
        canvas.box("npc", self.gates[0] - reach - 0.1, self.bar - 0.185, self.gates[-1] + reach + 0.1, self.bar + 0.185)
        for centre in self.strips:
            for bottom in self.cuts:
                canvas.box("licon", centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
                canvas.box("mcon", centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
            canvas.box("li", centre - 0.085, self.cuts[0] - 0.09, centre + 0.085, self.cuts[-1] + 0.26)

    def gate_contact(self, canvas, centre):
        """Poly contact on the gate bar under one gate, up to a met1 pad."""
        canvas.square("licon", centre, self.bar, 0.17)
        canvas.via(centre, self.bar, "li", "met1")


def implant(canvas, islands, kind, lvt=False):
    """Select implant, and the lvt implant if asked, over a group of islands."""
    x1 = min(island.x for island in islands)
    x2 = max(island.right for island in islands)
    y1 = min(island.y for island in islands)
    y2 = max(island.y + island.w for island in islands)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if lvt:
        canvas.box("lvtn", x1 - LVT, y1 - LVT, x2 + LVT, y2 + LVT)


def tap(canvas, x1, y1, x2, y2, kind, metal=True):
    """Substrate (p) or well (n) tap strip with contacts up to li, and met1 unless told."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n":
        canvas.box("nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    horizontal = x2 - x1 >= y2 - y1
    along = spread(x1 + 0.06, x2 - 0.06, 0.17, CUT_PITCH) if horizontal else spread(y1 + 0.06, y2 - 0.06, 0.17, CUT_PITCH)
    middle = snap((y1 + y2) / 2 if horizontal else (x1 + x2) / 2)
    for origin in along:
        cx, cy = (origin + 0.085, middle) if horizontal else (middle, origin + 0.085)
        canvas.square("licon", cx, cy, 0.17)
        if metal:
            canvas.square("mcon", cx, cy, 0.17)
    if horizontal:
        canvas.box("li", along[0] - 0.09, middle - 0.085, along[-1] + 0.26, middle + 0.085)
        if metal:
            canvas.box("met1", along[0] - 0.06, middle - M1 / 2, along[-1] + 0.23, middle + M1 / 2)
    else:
        canvas.box("li", middle - 0.085, along[0] - 0.09, middle + 0.085, along[-1] + 0.26)
        if metal:
            canvas.box("met1", middle - M1 / 2, along[0] - 0.06, middle + M1 / 2, along[-1] + 0.23)


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 with its top plate (capm) contacted up to met4."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    canvas.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    for cx in spread(x + 0.5, x + w - 0.5, 0.2, 2.0):
        for cy in spread(y + 0.5, y + l - 0.5, 0.2, 2.0):
            canvas.box("via3", cx, cy, cx + 0.2, cy + 0.2)


# ---------------------------------------------------------- rows and buses
class Bus:
    def __init__(self, net, y):
        self.net, self.y, self.xs = net, y, []

    def draw(self, canvas):
        if self.xs:
            canvas.box("met2", min(self.xs) - 0.25, self.y - M2 / 2, max(self.xs) + 0.25, self.y + M2 / 2)


def drop(canvas, x, y, pad=False):
    """via1 from a met1 strap onto a met2 bus, or onto a pad where a wire ends."""
    canvas.square("via", x, y, 0.15)
    canvas.box("met1", x - M1 / 2, y - 0.16, x + M1 / 2, y + 0.16)
    if pad:
        canvas.square("met2", x, y, 0.32)


class Row:
    """Islands on one diffusion line, straps up or down to met2 buses, gates below."""

    def __init__(self, canvas, y, kind):
        self.canvas, self.y, self.kind = canvas, y, kind
        self.islands, self.buses = [], {}

    def add(self, x, w, l, nets, gate, lvt=False, tap=0, down=()):
        island = Island(x, self.y, w, l, nets, gate, lvt)
        island.tap, island.down = tap, set(down)
        self.islands.append(island)
        return island

    @property
    def top(self):
        return max(island.y + island.w for island in self.islands)

    def bus(self, net, side="above"):
        return self.buses[(side, net)]

    def wire(self, above, below, pitch=0.7, heights=None):
        canvas, heights = self.canvas, heights or {}
        for index, net in enumerate(above):
            self.buses[("above", net)] = Bus(net, snap(self.top + 0.9 + pitch * index))
        for index, net in enumerate(below):
            self.buses[("below", net)] = Bus(net, heights.get(net, snap(self.y - 1.2 - pitch * index)))
        for island in self.islands:
            island.draw(canvas)
            low, high = island.contacts()
            for x, net in zip(island.strips, island.nets):
                if ("above", net) in self.buses and net not in island.down:
                    bus = self.bus(net)
                    canvas.box("met1", x - M1 / 2, low, x + M1 / 2, bus.y + 0.16)
                else:
                    bus = self.bus(net, "below")
                    canvas.box("met1", x - M1 / 2, bus.y - 0.16, x + M1 / 2, high)
                drop(canvas, x, bus.y)
                bus.xs.append(x)
            x = island.gates[island.tap]
            island.gate_contact(canvas, x)
            bus = self.bus(island.gate, "below")
            canvas.vwire("met1", x, island.bar, bus.y, M1)
            drop(canvas, x, bus.y)
            bus.xs.append(x)

    def place(self, x, entries, gap):
        """Islands left to right from x, one for each (w, l, nets, gate, options) entry."""
        islands = []
        for w, l, nets, gate, options in entries:
            islands.append(self.add(x, w, l, nets, gate, **options))
            x = snap(islands[-1].right + gap)
        return islands

    def implants(self):
        for island in self.islands:
            implant(self.canvas, [island], self.kind, lvt=island.lvt)

    def ties(self, bus):
        """Tap strips in the gaps and at both ends, each strapped to a supply bus."""
        kind = "n" if self.kind == "p" else "p"
        ordered = sorted(self.islands, key=lambda island: island.x)
        places = [snap((left.right + right.x) / 2) for left, right in zip(ordered, ordered[1:])
                  if right.x - left.right >= 1.9]
        places += [snap(ordered[0].x - 1.0), snap(ordered[-1].right + 1.0)]
        for x in places:
            tap(self.canvas, x - 0.205, self.y, x + 0.205, self.top, kind)
            self.canvas.vwire("met1", x, snap((self.y + self.top) / 2), bus.y, M1)
            drop(self.canvas, x, bus.y)
            bus.xs.append(x)
        return places

    def finish(self, matched=()):
        """Draw the buses; each group in matched gets one common span."""
        for group in matched:
            buses = [bus for bus in self.buses.values() if bus.net in group and bus.xs]
            span = [x for bus in buses for x in bus.xs]
            for bus in buses:
                bus.xs += [min(span), max(span)]
        for bus in self.buses.values():
            bus.draw(self.canvas)


def trunk(canvas, x, buses, extra=()):
    """Vertical met3 joining met2 buses (and plain heights in extra) at x."""
    heights = [bus.y for bus in buses] + list(extra)
    canvas.vwire("met3", x, min(heights), max(heights), M3)
    for bus in buses:
        canvas.via(x, bus.y, "met2", "met3")
        bus.xs.append(x)


def size(name):
    """Finger width, length and finger count of a table entry."""
    model, width, length, fingers = SIZES[name]
    return snap(width / fingers), length, fingers


def lvt(name):
    return SIZES[name][0].endswith("_lvt")


def single(name, source, drain, gate, **options):
    """One device as one island, its strips alternating source and drain."""
    width, length, fingers = size(name)
    nets = [(source, drain)[index % 2] for index in range(fingers + 1)]
    return [(width, length, nets, gate, dict(lvt=lvt(name), **options))]


def matched(name, side_a, side_b, gate, **options):
    """A pair as one-finger islands in ABBA order, the right half mirrored."""
    width, length, fingers = size(name)
    order = ("ABBA" * fingers)[:2 * fingers]
    entries = []
    for index, side in enumerate(order):
        nets = list(side_a if side == "A" else side_b)
        if index >= fingers:
            nets.reverse()
        entries.append((width, length, nets, gate, dict(lvt=lvt(name), **options)))
    return entries


def span(entries, gap):
    widths = [len(entry[2]) * STRIP + (len(entry[2]) - 1) * entry[1] for entry in entries]
    return snap(sum(widths) + gap * (len(entries) - 1))


# ---------------------------------------------------------- input pair
PAIR_SHIFT = 0.3     # keeps the straps of the two rows off each other
PAIR_GAP   = 0.8
PAIR_BUSES = {"INP": 1.4, "fold1": 0.7, "VDD": 0.0, "fold2": -0.7, "INN": -1.4}


def pair_half(layout):
    """Upper row of the input pair, drawn so that its half-turn copy is the lower row."""
    cell = layout.create_cell("ota_pair_half")
    canvas = Canvas(layout, cell)
    width, length, fingers = size("XMI1/XMI2")
    if fingers % 4:
        raise ValueError("the input pair needs a multiple of 4 fingers a side")
    units = ("ABBA" * fingers)[:fingers // 2]
    unit = 3 * STRIP + 2 * length
    dummy = 2 * STRIP + length
    total = 2 * dummy + len(units) * unit + (len(units) + 1) * PAIR_GAP

    # The dummies are not shifted, so that each lands on its copy's drops.
    row = Row(canvas, 2.6, "p")
    row.add(snap(-total / 2), width, length, ["VDD", "VDD"], "VDD")
    x = snap(-total / 2 + dummy + PAIR_GAP + PAIR_SHIFT)
    for name in units:
        side = "1" if name == "A" else "2"
        row.add(x, width, length, ["src" + side, "fold" + side, "src" + side], "INP" if name == "A" else "INN", tap=1)
        x = snap(x + unit + PAIR_GAP)
    row.add(snap(total / 2 - dummy), width, length, ["VDD", "VDD"], "VDD")

    # straps and buses
    row.wire(["src1", "src2"], list(PAIR_BUSES), heights=PAIR_BUSES)
    implant(canvas, row.islands, "p", lvt=lvt("XMI1/XMI2"))
    reach = snap(total / 2)
    link = snap(reach + 2.0)
    end = snap(link + 1.2)
    inner, outer = row.bus("src1"), row.bus("src2")
    inner.xs.append(-link)
    outer.xs.append(link)
    canvas.vwire("met1", -link, inner.y, -outer.y, M1)
    drop(canvas, -link, inner.y)
    drop(canvas, -link, -outer.y)
    for net in PAIR_BUSES:
        row.bus(net, "below").xs += [-end, end]
    row.finish()

    # well ties
    # The strip between the rows has no met1, since the drain straps cross it,
    # and reaches VDD through the dummies' contacts.
    ring = snap(outer.y + 1.0)
    tap(canvas, -end, ring - 0.205, end, ring + 0.205, "n")
    for side in (-1, 1):
        x = snap(side * (reach + 0.9))
        tap(canvas, x - 0.205, 0.5, x + 0.205, ring - 0.5, "n")
        canvas.box("nsdm", x - 0.33, ring - 0.8, x + 0.33, ring)
        canvas.vwire("met1", x, 0.0, ring, M1)
        drop(canvas, x, 0.0)
        canvas.via(snap(side * (end - 0.3)), ring, "met1", "met4")
    tap(canvas, -reach - 0.4, -0.205, reach + 0.4, 0.205, "n", metal=False)
    canvas.box("nsdm", -reach - 1.23, -0.5, reach + 1.23, 0.5)
    for island in row.islands:
        if island.gate == "VDD":
            for x in island.strips + [island.gates[island.tap]]:
                canvas.square("mcon", x, 0.0, 0.17)
    canvas.box("nwell", -end - 1.0, -ring - 0.6, end + 1.0, ring + 0.6)
    return cell, {"end": end, "link": link, "ring": ring}


def pair(layout):
    """Both rows: the upper row and its copy turned by 180 degrees."""
    half, places = pair_half(layout)
    cell = layout.create_cell("ota_pair")
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(2, False, 0, 0)))
    return cell, places


# ---------------------------------------------------------- block
GAP       = 2.0      # between islands, room for a tie
BAND_GAP  = 1.0      # between one row's buses and the next row's
MIM_X     = -100.0

# Trunks are vertical met3 at fixed places. The centre ones sit on the pair's
# middle buses, so fold1 and fold2 (and mirror and branch) mirror each other.
TRUNKS = {
    "INP":   -1.4,  "INN":    1.4,  "fold1": -0.7,  "fold2":  0.7,
    "mirror": -3.5, "branch": 3.5,  "top1":  -5.5,  "top2":   5.5,
    "VDD":   -8.0,  "VSS":   -8.0,  "en_b":   9.0,  "EN":    10.5,
    "OUT":   12.0,  "tail":  20.4,  "pbias": -27.0, "pcas": -25.0,
    "ncas": -45.0,
}

# Buses of each row, nearest the row first
CASCODE_ABOVE = ["top1", "top2", "VDD", "en_b", "OUT", "branch", "mirror"]
CASCODE_BELOW = ["pcas", "EN", "en_b", "mirror", "branch"]
SOURCE_ABOVE  = ["VDD"]
SOURCE_BELOW  = ["pbias", "top1", "top2", "tail", "ncas"]
FOLD_ABOVE    = ["fold1", "fold2", "mirror", "branch", "OUT", "en_b", "VSS"]
FOLD_BELOW    = ["ncas", "EN", "en_b"]
SINK_ABOVE    = ["fold1", "fold2", "pbias", "pcas", "nrep"]
SINK_BELOW    = ["mirror", "IBN", "ncas", "VSS"]


def reach_above(buses):
    return 0.9 + 0.7 * (len(buses) - 1) + BAND_GAP


def reach_below(buses):
    return 1.2 + 0.7 * (len(buses) - 1) + BAND_GAP


def height(*groups):
    return max(entry[0] for group in groups for entry in group)


def row(canvas, y, kind, middle, left=(), right=()):
    """A row with a matched pair in the middle and single devices either side."""
    line = Row(canvas, snap(y), kind)
    islands = line.place(snap(-span(middle, GAP) / 2), middle, GAP)
    if left:
        line.place(snap(islands[0].x - GAP - span(left, GAP)), left, GAP)
    if right:
        line.place(snap(islands[-1].right + GAP), right, GAP)
    return line


def sources_tied(canvas, y, link):
    """Without degeneration both source nets are the tail."""
    tail = Bus("tail", link)
    tail.xs.append(TRUNKS["tail"])
    canvas.via(TRUNKS["tail"], link, "met1", "met3")
    canvas.vwire("met3", TRUNKS["tail"], link, -link, M3)
    canvas.via(TRUNKS["tail"], -link, "met1", "met3")
    return tail, y


def build(layout):
    top = layout.create_cell("ota")
    canvas = Canvas(layout, top)

    # input pair and its supply rail
    cell, places = pair(layout)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, False, 0, 0)))
    end, link, ring = places["end"], places["link"], places["ring"]
    edge = snap(end + 1.0)
    rail = snap(end - 0.3)
    canvas.hwire("met4", -ring, ring, rail, 1.0)
    canvas.via(0.0, rail, "met2", "met4")

    # sources joined above the pair
    floor = snap(edge + 2.5)
    tail, ceiling = sources_tied(canvas, floor, link)

    # PMOS cascodes and top sources
    middle = matched("XMCP1/XMCP2", ("top1", "mirror"), ("top2", "branch"), "pcas", down=("mirror", "branch"))
    left = single("XMPC", "VDD", "pcas", "pcas", down=("pcas",))
    right = (single("XMINP", "VDD", "en_b", "EN") + single("XMOP", "branch", "OUT", "en_b")
             + single("XMPKP", "branch", "mirror", "EN"))
    cascode = row(canvas, ceiling + reach_below(CASCODE_BELOW), "p", middle, left, right)
    cascode.wire(CASCODE_ABOVE, CASCODE_BELOW)

    middle = matched("XMS1/XMS2", ("VDD", "top1"), ("VDD", "top2"), "pbias")
    left = single("XMPN", "VDD", "ncas", "pbias") + single("XMPD", "VDD", "pbias", "pbias")
    right = single("XMT", "VDD", "tail", "pbias")
    source = row(canvas, cascode.top + reach_above(CASCODE_ABOVE) + reach_below(SOURCE_BELOW), "p",
                 middle, left, right)
    source.wire(SOURCE_ABOVE, SOURCE_BELOW)
    for line in (cascode, source):
        line.implants()
        line.ties(line.bus("VDD"))
    wells = cascode.islands + source.islands
    canvas.box("nwell", min(island.x for island in wells) - 1.6, cascode.y - 0.6,
               max(island.right for island in wells) + 1.6, source.top + 0.6)

    # NMOS cascodes and folding sinks
    middle = matched("XMCN1/XMCN2", ("fold1", "mirror"), ("fold2", "branch"), "ncas")
    right = (single("XMON", "branch", "OUT", "EN") + single("XMPKN", "branch", "mirror", "en_b")
             + single("XMINN", "VSS", "en_b", "EN"))
    fold = row(canvas, -edge - reach_above(FOLD_ABOVE) - height(middle, right), "n", middle, right=right)
    fold.wire(FOLD_ABOVE, FOLD_BELOW)

    middle = matched("XMF1/XMF2", ("VSS", "fold1"), ("VSS", "fold2"), "mirror")
    left = (single("XMREF", "VSS", "IBN", "IBN", down=("IBN",)) + single("XMRP", "VSS", "pbias", "IBN")
            + single("XMRC", "VSS", "pcas", "IBN") + single("XMNS", "VSS", "nrep", "ncas")
            + single("XMNC", "nrep", "ncas", "ncas", down=("ncas",)))
    sink = row(canvas, fold.y - reach_below(FOLD_BELOW) - reach_above(SINK_ABOVE) - height(middle, left), "n",
               middle, left)
    sink.wire(SINK_ABOVE, SINK_BELOW)
    for line, supply in ((fold, fold.bus("VSS")), (sink, sink.bus("VSS", "below"))):
        line.implants()
        line.ties(supply)

    # trunks between the rows
    crown = source.bus("VDD").y
    for net in ("fold1", "fold2"):
        canvas.via(TRUNKS[net], -end, "met2", "met3")
        trunk(canvas, TRUNKS[net], [fold.bus(net), sink.bus(net)], extra=[-end])
    for net in ("INP", "INN"):
        canvas.via(TRUNKS[net], end, "met2", "met3")
        canvas.vwire("met3", TRUNKS[net], end, crown, M3)
        canvas.label("met3", net, TRUNKS[net], crown)
    joins = {
        "mirror": [cascode.bus("mirror"), cascode.bus("mirror", "below"), fold.bus("mirror"),
                   sink.bus("mirror", "below")],
        "branch": [cascode.bus("branch"), cascode.bus("branch", "below"), fold.bus("branch")],
        "top1":   [source.bus("top1", "below"), cascode.bus("top1")],
        "top2":   [source.bus("top2", "below"), cascode.bus("top2")],
        "en_b":   [cascode.bus("en_b"), cascode.bus("en_b", "below"), fold.bus("en_b"), fold.bus("en_b", "below")],
        "EN":     [cascode.bus("EN", "below"), fold.bus("EN", "below")],
        "OUT":    [cascode.bus("OUT"), fold.bus("OUT")],
        "pbias":  [source.bus("pbias", "below"), sink.bus("pbias")],
        "VSS":    [fold.bus("VSS"), sink.bus("VSS", "below")],
    }
    for net, buses in joins.items():
        trunk(canvas, TRUNKS[net], buses)
    trunk(canvas, tail.xs[0], [source.bus("tail", "below"), tail])
    trunk(canvas, TRUNKS["VDD"], [source.bus("VDD"), cascode.bus("VDD")], extra=[rail])
    canvas.via(TRUNKS["VDD"], rail, "met3", "met4")

    # cascode gate capacitors
    _, width, length, _ = SIZES["XCPC"]
    middle = snap(floor + length / 2)
    mim(canvas, MIM_X, floor, width, length)
    canvas.box("met3", MIM_X + 2.0, rail - 0.4, MIM_X + 4.0, floor)
    canvas.via(MIM_X + 3.0, rail, "met3", "met4")
    canvas.hwire("met4", MIM_X + width / 2, TRUNKS["pcas"], middle, 1.0)
    canvas.via(TRUNKS["pcas"], middle, "met3", "met4")
    trunk(canvas, TRUNKS["pcas"], [cascode.bus("pcas", "below"), sink.bus("pcas")], extra=[middle])

    _, width, length, _ = SIZES["XCNC"]
    ground = fold.bus("VSS")
    bottom = snap(-edge - 3.0 - length)
    middle = snap(bottom + length / 2)
    mim(canvas, MIM_X, bottom, width, length)
    canvas.box("met3", MIM_X + 2.0, bottom + length, MIM_X + 4.0, ground.y + 0.3)
    canvas.via(MIM_X + 3.0, ground.y, "met2", "met3")
    ground.xs.append(MIM_X + 3.0)
    canvas.hwire("met4", MIM_X + width / 2, TRUNKS["ncas"], middle, 1.0)
    canvas.via(TRUNKS["ncas"], middle, "met3", "met4")
    trunk(canvas, TRUNKS["ncas"], [source.bus("ncas", "below"), fold.bus("ncas", "below"), sink.bus("ncas", "below")],
          extra=[middle])

    # buses and port labels
    for line in (cascode, source, fold, sink):
        line.finish(matched=[("fold1", "fold2"), ("mirror", "branch"), ("top1", "top2")])
    canvas.label("met3", "EN", TRUNKS["EN"], fold.bus("EN", "below").y)
    canvas.label("met3", "OUT", TRUNKS["OUT"], fold.bus("OUT").y)
    canvas.label("met2", "VDD", source.bus("VDD").xs[0], crown)
    canvas.label("met2", "VSS", sink.bus("VSS", "below").xs[0], sink.bus("VSS", "below").y)
    canvas.label("met2", "IBN", sink.bus("IBN", "below").xs[0], sink.bus("IBN", "below").y)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = build(layout)
    top.flatten(True)
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        cell.delete()
    path = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "ota.gds"))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print("wrote %s" % path)


if __name__ == "__main__":
    main()
