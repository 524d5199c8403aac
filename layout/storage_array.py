# ----------------------------------------------------------------------------
# storage_array.py  Layout of the eight-entry storage array
# ----------------------------------------------------------------------------
import os

import klayout.db as db

from layers import LABELS, LAYERS

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
OUTPUT = os.path.join("build", "gds", "storage_array.gds")
KIT_WIDTHS = {
    "tapvpwrvgnd_1": 0.46,
    "buf_2":         1.84,
    "inv_1":         1.38,
    "nor4_1":        2.30,
    "and2_1":        2.30,
}

# ---------------------------------------------------------------- floor plan (um)
ENTRIES      = 8
CAP_SIDE     = 31.5
ENTRY_PITCH  = 32.34    # capm width plus capm.2a spacing
PLATE_MARGIN = 2.0      # bottom plate beyond capm on the left and below
PLATE_EDGE   = 0.5      # bottom plate beyond capm on the right and above
VIA3_PITCH   = 1.6

SWITCH_X     = 4.0      # switch diffusion, from the capm left edge
DUMMY_X      = 2.5
SWITCH_Y     = -5.88    # diffusion bottoms, from the capm bottom edge
DUMMY_Y      = -4.3
ISLAND       = (5.0, -3.15, 8.0, -2.45)
TAP_Y        = (-1.55, -1.14)
TAP_STACKS   = (15.0, 20.0, 25.0)

BUS_Y        = (-6.06, -5.66)
TRACK_TOP    = -6.6
TRACK_PITCH  = 0.5
TRACK_WIDTH  = 0.26

ROW_HEIGHT   = 2.72
ROW_PITCH    = 4.42     # rows stand apart so exits can run between them
LOGIC_Y      = -6.0
VSS_RISER    = -1.0
VDD_RISER    = -0.4
RAIL_START   = -1.3
CONNECTOR_X  = 9.9
BUS_DUMMY_X  = 19.0
PRESET_X     = 25.0
ARRAY_X      = 36.5
VSS_LINK_Y   = 15.0

SD           = 0.29     # source and drain extension past the gate


def nm(value):
    units = int(round(value * 1000))
    if units % 5:
        raise ValueError("%.4f um is off the 5 nm grid" % value)
    return units


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def row_of(start, end, size, pitch, margin):
    """Centres of a centred row of cuts between start and end."""
    count = int((end - start - 2 * margin - size) / pitch + 1e-9) + 1
    first = start + (end - start - (count - 1) * pitch) / 2
    return [round((first + index * pitch) * 200) / 200 for index in range(count)]


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- contacts
def via1(cell, x, y):
    square(cell, "via", x, y, 0.075)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.1)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(cell, "met3", x, y, 0.25)


def pin_via(cell, x, y, via_y=None):
    """Contact down to a kit cell pin on li1, and a via up to met2 at via_y."""
    via_y = y if via_y is None else via_y
    square(cell, "mcon", x, y, 0.085)
    top = y + 0.115 if via_y < y else max(y, via_y) + 0.16
    rect(cell, "met1", x - 0.145, min(y, via_y) - 0.16, x + 0.145, top)
    via1(cell, x, via_y)


def riser(cell, x, y_from, y_to):
    """met2 riser with a via to met1 at each end."""
    rect(cell, "met2", x - 0.13, min(y_from, y_to) - 0.16, x + 0.13, max(y_from, y_to) + 0.16)
    via1(cell, x, y_from)
    via1(cell, x, y_to)


def line(cell, y, x1, x2):
    """met1 exit line between two vias."""
    rect(cell, "met1", min(x1, x2) - 0.16, y - TRACK_WIDTH / 2, max(x1, x2) + 0.16, y + TRACK_WIDTH / 2)


# ---------------------------------------------------------------- devices
def mos(cell, x0, y0, width, length):
    """nfet_01v8 with a horizontal gate, contact rows below and above, and the
    gate contact on the left. Returns the gate via centre."""
    top = y0 + 2 * SD + length
    gate_y = y0 + SD + length / 2
    rect(cell, "diff", x0, y0, x0 + width, top)
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, top + 0.125)
    rect(cell, "poly", x0 - 0.9, y0 + SD, x0 + width + 0.13, y0 + SD + length)

    # source and drain rows
    licons = row_of(x0, x0 + width, 0.17, 0.34, 0.06)
    for low in (y0 + 0.06, top - 0.23):
        for x in licons:
            rect(cell, "licon", x - 0.085, low, x + 0.085, low + 0.17)
        rect(cell, "li", licons[0] - 0.165, low, licons[-1] + 0.165, low + 0.17)
        for x in row_of(licons[0] - 0.165, licons[-1] + 0.165, 0.17, 0.36, 0.0):
            rect(cell, "mcon", x - 0.085, low, x + 0.085, low + 0.17)
        rect(cell, "met1", x0, low - 0.03, x0 + width, low + 0.2)

    # gate contact
    gate_x = x0 - 0.715
    square(cell, "licon", gate_x, gate_y, 0.085)
    rect(cell, "npc", gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    rect(cell, "li", gate_x - 0.085, gate_y - 0.2, gate_x + 0.085, gate_y + 0.2)
    square(cell, "mcon", gate_x, gate_y, 0.085)
    via1(cell, gate_x, gate_y)
    return gate_x, gate_y


def bus_stack(cell, x0, y0, width):
    """Drain row of a switch joined up to the met3 bus."""
    centre = (BUS_Y[0] + BUS_Y[1]) / 2
    rect(cell, "met1", x0, y0 + 0.03 - 0.25, x0 + width, y0 + 0.26)
    rect(cell, "met2", x0, centre - 0.24, x0 + width, centre + 0.24)
    for x in row_of(x0, x0 + width, 0.15, 1.0, 0.1):
        square(cell, "via", x, centre, 0.075)
    for x in row_of(x0 + 0.5, x0 + width - 0.5, 0.2, 1.0, 0.0):
        square(cell, "via2", x, centre, 0.1)


def jumper(cell, x0, y0, width, length):
    """Joins the two contact rows of a device on its right side."""
    top = y0 + 2 * SD + length
    rect(cell, "met1", x0 + width, y0 + 0.03, x0 + width + 0.3, top - 0.03)


def substrate_tap(cell, x1, x2):
    low, high = TAP_Y
    rect(cell, "tap", x1, low, x2, high)
    rect(cell, "psdm", x1 - 0.125, low - 0.125, x2 + 0.125, high + 0.125)
    middle = (low + high) / 2
    licons = row_of(x1, x2, 0.17, 0.34, 0.06)
    for x in licons:
        square(cell, "licon", x, middle, 0.085)
    rect(cell, "li", licons[0] - 0.165, middle - 0.085, licons[-1] + 0.165, middle + 0.085)
    for x in row_of(licons[0] - 0.165, licons[-1] + 0.165, 0.17, 0.36, 0.0):
        square(cell, "mcon", x, middle, 0.085)
    rect(cell, "met1", x1, middle - 0.175, x2, middle + 0.175)


def mim(cell, x0, y0):
    """Top plate of one cap_mim_m3_1, contacted along its lower edge. The met3
    bottom plate is drawn once for the whole row."""
    rect(cell, "capm", x0, y0, x0 + CAP_SIDE, y0 + CAP_SIDE)

    # Magic counts met4 over capm as capacitance to the bottom plate (about
    # 88 fF for a full sheet), so only one via3 row and its strip are drawn.
    rect(cell, "met4", x0 + 0.075, y0 + 0.075, x0 + CAP_SIDE - 0.075, y0 + 0.405)
    for x in row_of(x0, x0 + CAP_SIDE, 0.2, VIA3_PITCH, 0.14):
        square(cell, "via3", x, y0 + 0.24, 0.1)


# ---------------------------------------------------------------- one entry
def entry(cell, x0):
    """Switch, dummy and capacitor of one entry, capm lower left at (x0, 0).
    Returns the gate via centres of the switch and the dummy."""
    switch_gate = mos(cell, x0 + SWITCH_X, SWITCH_Y, 10.0, 0.5)
    dummy_gate = mos(cell, x0 + DUMMY_X, DUMMY_Y, 6.0, 0.5)
    rect(cell, "nsdm", x0 + DUMMY_X - 0.125, SWITCH_Y - 0.125,
         x0 + SWITCH_X + 10.125, DUMMY_Y + 2 * SD + 0.5 + 0.125)
    bus_stack(cell, x0 + SWITCH_X, SWITCH_Y, 10.0)

    # entry node: switch source, both dummy rows, island, top plate
    jumper(cell, x0 + DUMMY_X, DUMMY_Y, 6.0, 0.5)
    rect(cell, "met1", x0 + SWITCH_X, SWITCH_Y + 0.82, x0 + DUMMY_X + 6.3, DUMMY_Y + 0.26)
    left, bottom, right, top = ISLAND
    rect(cell, "met1", x0 + left, DUMMY_Y + 0.82, x0 + right, top)
    rect(cell, "met2", x0 + left, bottom, x0 + right, top)
    rect(cell, "met3", x0 + left, bottom, x0 + right, top)
    middle = (bottom + top) / 2
    for x in row_of(x0 + left, x0 + right, 0.15, 0.6, 0.1):
        square(cell, "via", x, middle, 0.075)
    for x in row_of(x0 + left + 0.3, x0 + right - 0.3, 0.2, 0.6, 0.0):
        square(cell, "via2", x, middle, 0.1)
    for x in row_of(x0 + left, x0 + right, 0.2, 0.6, 0.15):
        square(cell, "via3", x, middle, 0.1)
    rect(cell, "met4", x0 + left, bottom, x0 + right, 0.5)
    mim(cell, x0, 0.0)

    # substrate tap to the bottom plate
    middle = (TAP_Y[0] + TAP_Y[1]) / 2
    for x in TAP_STACKS:
        square(cell, "via", x0 + x, middle, 0.075)
        rect(cell, "met2", x0 + x - 0.2, middle - 0.175, x0 + x + 0.6, middle + 0.175)
        square(cell, "via2", x0 + x + 0.4, middle, 0.1)
    return switch_gate, dummy_gate


# ---------------------------------------------------------------- channel
GATEP_TRACK     = 0
BUS_DUMMY_TRACK = 1
GUARD_TRACKS    = (2, 3 + 2 * ENTRIES)


def gate_track(index):
    return 3 + 2 * index


def dummy_track(index):
    return 4 + 2 * index


def track_y(index):
    return TRACK_TOP - TRACK_PITCH * index


def track(cell, index, x1, x2):
    line(cell, track_y(index), x1, x2)


# ---------------------------------------------------------------- kit cells
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.source = db.Layout()
        self.source.read(KIT_CELLS)

    def place(self, cell, name, x, y):
        name = "sky130_fd_sc_hd__" + name
        if not self.layout.has_cell(name):
            self.layout.create_cell(name).copy_tree(self.source.cell(name))
        index = self.layout.cell(name).cell_index()
        cell.insert(db.CellInstArray(index, db.Trans(nm(x), nm(y))))


def row(cell, kit, y, names):
    """One kit cell row at y, tap first, rails carried left to the supply risers."""
    x = 0.0
    for name in names:
        kit.place(cell, name, x, y)
        x += KIT_WIDTHS[name]
    rect(cell, "met1", RAIL_START, y - 0.24, 0.0, y + 0.24)
    rect(cell, "met1", RAIL_START, y + ROW_HEIGHT - 0.24, 0.0, y + ROW_HEIGHT + 0.24)
    via1(cell, VSS_RISER, y)
    via1(cell, VDD_RISER, y + ROW_HEIGHT)


# ---------------------------------------------------------------- select drivers
def driver_row(cell, kit, index):
    """Buffer and inverter of one entry; GATEn and DUMMYn leave above the row."""
    y = LOGIC_Y + ROW_PITCH * (index + 1)
    row(cell, kit, y, ["tapvpwrvgnd_1", "buf_2", "inv_1"])

    # pin centres as drawn in the kit cells
    pin_via(cell, 0.69, y + 1.19)
    label(cell, "met2", "SEL%d" % index, 0.69, y + 1.19)

    # buffer output to inverter input
    square(cell, "mcon", 1.69, y + 1.19, 0.085)
    square(cell, "mcon", 2.745, y + 1.19, 0.085)
    rect(cell, "met1", 1.545, y + 1.075, 2.89, y + 1.305)
    pin_via(cell, 3.205, y + 1.53)

    gate_exit, dummy_exit = y + 3.27, y + 3.75
    gate_x = CONNECTOR_X + TRACK_PITCH * 2 * index
    dummy_x = gate_x + TRACK_PITCH
    riser(cell, 2.2, y + 1.19, gate_exit)
    riser(cell, 3.205, y + 1.53, dummy_exit)
    line(cell, gate_exit, 2.2, gate_x)
    line(cell, dummy_exit, 3.205, dummy_x)
    riser(cell, gate_x, gate_exit, track_y(gate_track(index)))
    riser(cell, dummy_x, dummy_exit, track_y(dummy_track(index)))
    return gate_x, dummy_x


def idle_row(cell, kit):
    """nor4 pair, and2 for the bus dummy, and the preset buffer."""
    y = LOGIC_Y
    row(cell, kit, y, ["tapvpwrvgnd_1", "nor4_1", "nor4_1", "and2_1", "buf_2"])
    high, low, gate_and, preset = 0.46, 2.76, 5.06, 7.36

    # nor4 inputs A to D from the gate tracks
    inputs = {}
    for origin, first in ((low, 0), (high, 4)):
        for offset, (dx, dy) in enumerate(((2.07, 0.85), (1.61, 1.87), (1.15, 1.53), (0.225, 1.19))):
            pin_via(cell, origin + dx, y + dy)
            riser(cell, origin + dx, y + dy, track_y(gate_track(first + offset)))
            inputs[first + offset] = origin + dx

    # nor4 outputs to the and2, IDLE_LOW on A and IDLE_HIGH on B. The via
    # sits below the Y pin, because a via pad on the pin comes within 0.14 um
    # of the VPWR rail.
    for origin in (low, high):
        pin_via(cell, origin + 0.235, y + 2.21, y + 1.85)
    pin_via(cell, gate_and + 0.23, y + 1.53)
    pin_via(cell, gate_and + 1.15, y + 1.19)
    for (x1, x2, pin_y, level) in ((low + 0.235, gate_and + 0.23, 1.53, 2.45),
                                   (high + 0.235, gate_and + 1.15, 1.19, 2.95)):
        rect(cell, "met2", x1 - 0.13, y + 1.69, x1 + 0.13, y + level + 0.13)
        rect(cell, "met2", x1 - 0.13, y + level - 0.13, x2 + 0.13, y + level + 0.13)
        rect(cell, "met2", x2 - 0.13, y + pin_y - 0.16, x2 + 0.13, y + level + 0.13)

    # BUS_DUMMY and GATEP down to their tracks
    pin_via(cell, gate_and + 2.07, y + 0.85)
    riser(cell, gate_and + 2.07, y + 0.85, track_y(BUS_DUMMY_TRACK))
    pin_via(cell, preset + 0.23, y + 1.19)
    label(cell, "met2", "PRESET", preset + 0.23, y + 1.19)
    pin_via(cell, preset + 1.23, y + 1.19)
    riser(cell, preset + 1.23, y + 1.19, track_y(GATEP_TRACK))
    return inputs, gate_and + 2.07, preset + 1.23


# ---------------------------------------------------------------- block
def build(path=OUTPUT):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("storage_array")
    kit = Kit(layout)
    last = ARRAY_X + (ENTRIES - 1) * ENTRY_PITCH

    # select drivers and idle logic
    nor_inputs, bus_dummy_x, gatep_x = idle_row(top, kit)
    connectors = [driver_row(top, kit, index) for index in range(ENTRIES)]
    highest = LOGIC_Y + ROW_PITCH * ENTRIES
    lowest = track_y(GUARD_TRACKS[1])
    rect(top, "met2", VSS_RISER - 0.2, lowest - 0.2, VSS_RISER + 0.2, highest + 0.2)
    rect(top, "met2", VDD_RISER - 0.2, LOGIC_Y + ROW_HEIGHT - 0.2, VDD_RISER + 0.2, highest + ROW_HEIGHT + 0.2)
    label(top, "met2", "VSS", VSS_RISER, LOGIC_Y)
    label(top, "met2", "VDD", VDD_RISER, LOGIC_Y + ROW_HEIGHT)

    # bus dummy and preset switch
    gate = mos(top, BUS_DUMMY_X, SWITCH_Y, 4.0, 0.5)
    bus_stack(top, BUS_DUMMY_X, SWITCH_Y, 4.0)
    jumper(top, BUS_DUMMY_X, SWITCH_Y, 4.0, 0.5)
    riser(top, gate[0], gate[1], track_y(BUS_DUMMY_TRACK))
    track(top, BUS_DUMMY_TRACK, bus_dummy_x, gate[0])
    gate = mos(top, PRESET_X, SWITCH_Y, 10.0, 0.5)
    bus_stack(top, PRESET_X, SWITCH_Y, 10.0)
    riser(top, gate[0], gate[1], track_y(GATEP_TRACK))
    track(top, GATEP_TRACK, gatep_x, gate[0])
    rect(top, "met1", PRESET_X, SWITCH_Y + 0.82, PRESET_X + 10.0, SWITCH_Y + 1.3)
    label(top, "met1", "VREF", PRESET_X + 5.0, SWITCH_Y + 1.1)

    # entries
    # Every gate and dummy track runs the whole row, and VSS guards flank the
    # outer two, so that the select edges, and so the hold steps, of all the
    # entries match.
    far = last + SWITCH_X - 0.715
    for index in GUARD_TRACKS:
        track(top, index, VSS_RISER, far)
        via1(top, VSS_RISER, track_y(index))
    for index in range(ENTRIES):
        x0 = ARRAY_X + index * ENTRY_PITCH
        switch_gate, dummy_gate = entry(top, x0)
        riser(top, switch_gate[0], switch_gate[1], track_y(gate_track(index)))
        riser(top, dummy_gate[0], dummy_gate[1], track_y(dummy_track(index)))
        track(top, gate_track(index), nor_inputs[index], far)
        track(top, dummy_track(index), connectors[index][1], far)
        label(top, "met3", "ENTRY%d" % index, x0 + (ISLAND[0] + ISLAND[2]) / 2, (ISLAND[1] + ISLAND[3]) / 2)

    # CTRL bus, bottom plate, substrate tap
    rect(top, "met3", BUS_DUMMY_X, BUS_Y[0], last + SWITCH_X + 10.0, BUS_Y[1])
    label(top, "met3", "CTRL", BUS_DUMMY_X + 1.0, (BUS_Y[0] + BUS_Y[1]) / 2)
    rect(top, "met3", ARRAY_X - PLATE_MARGIN, -PLATE_MARGIN, last + CAP_SIDE + PLATE_EDGE, CAP_SIDE + PLATE_EDGE)
    substrate_tap(top, BUS_DUMMY_X - 1.0, last + CAP_SIDE)
    rect(top, "met3", VSS_RISER - 0.25, VSS_LINK_Y - 0.25, ARRAY_X - PLATE_MARGIN, VSS_LINK_Y + 0.25)
    via2(top, VSS_RISER, VSS_LINK_Y)

    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(path)
    return layout


if __name__ == "__main__":
    build()
