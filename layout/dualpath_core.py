#!/usr/bin/env python3
# ============================================================================
# dualpath_core.py  drawn dual-path core for SKY130
# ============================================================================

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds" / "dualpath_core.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
DIFF     = (65, 20)
TAP      = (65, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
POLY     = (66, 20)
POLYRES  = (66, 13)
RPM      = (86, 20)
NPC      = (95, 20)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
MET3_PIN = (70, 16)
MET3_TXT = (70, 5)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)

# ----------------------------------------------------------------------------
# Drawing rules used below, um
# ----------------------------------------------------------------------------
SD_WIDTH      = 0.29    # source or drain between gates, one licon column
GATE_END      = 0.13
DRAIN_BAR     = (0.3, 0.7)
SOURCE_BAR    = (0.3, 0.7)
POLY_BAR      = (0.9, 1.25)
STRAP_WIDTH   = 0.3
TRACK_WIDTH   = 0.5
TRACK_PITCH   = 1.0
TRACK_GAP     = 0.8
COLUMN_GAP    = 0.6
RESISTOR_GAP  = 1.6
GROUP_GAP     = 3.0
HEAD_LENGTH   = 2.08    # res_high_po poly beyond the body at each end
SLOT_LENGTH   = 2.0
SLOT_WIDTH    = 0.19
SLOT_PITCH    = 0.71
BAND_BOTTOM   = 1.5     # first track centre above the device tops at y = 0

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Layout:
    def __init__(self, cell):
        self.cell = cell
        self.straps = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strap(self, net, x, y):
        self.straps.append((net, snap(x), snap(y)))


# ----------------------------------------------------------------------------
# Contact stacks
# ----------------------------------------------------------------------------
def cut_row(start, stop, size, pitch, inset):
    """Centres of cuts of the given size spread over start..stop."""
    span = stop - start - 2 * inset
    count = max(1, int((span - size) / pitch + 1e-9) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + i * pitch for i in range(count)]


def via1_stack(layout, x, y):
    layout.box(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    layout.square(VIA1, x, y, 0.15)


def poly_contact(layout, x, y):
    layout.square(LICON, x, y, 0.17)
    layout.square(NPC, x, y, 0.37)
    layout.square(LI, x, y, 0.33)
    layout.square(MCON, x, y, 0.17)
    via1_stack(layout, x, y)


def sd_column(layout, x, y0, y1):
    layout.box(LI, x - 0.085, y0, x + 0.085, y1)
    for y in cut_row(y0, y1, 0.17, 0.34, 0.1):
        layout.square(LICON, x, y, 0.17)
    for y in cut_row(y0, y1, 0.17, 0.36, 0.1):
        layout.square(MCON, x, y, 0.17)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def nfet(layout, x0, drain, gate, source, width, length, fingers):
    """Multi-finger nfet_01v8 hung below y = 0, drains on the top bar."""
    finger = width / fingers
    diff_width = fingers * (length + SD_WIDTH) + SD_WIDTH
    column = max(diff_width + 0.4, 2.2)
    xc = snap(x0 + column / 2)
    dx0 = snap(xc - diff_width / 2)
    y_top = -DRAIN_BAR[1]
    y_bottom = y_top - finger

    layout.box(DIFF, dx0, y_bottom, dx0 + diff_width, y_top)
    layout.box(NSDM, dx0 - 0.125, y_bottom - 0.125, dx0 + diff_width + 0.125, y_top + 0.125)

    # gates and their bar
    gates = [dx0 + SD_WIDTH + i * (length + SD_WIDTH) for i in range(fingers)]
    for gx in gates:
        layout.box(POLY, gx, y_bottom - POLY_BAR[0], gx + length, y_top + GATE_END)
    bar_y = y_bottom - (POLY_BAR[0] + POLY_BAR[1]) / 2
    layout.box(POLY, min(gates[0], xc - 0.3), y_bottom - POLY_BAR[1],
               max(gates[-1] + length, xc + 0.3), y_bottom - POLY_BAR[0])
    poly_contact(layout, xc, bar_y)

    # source and drain columns
    for i in range(fingers + 1):
        x = dx0 + SD_WIDTH / 2 + i * (length + SD_WIDTH)
        sd_column(layout, x, y_bottom, y_top)
        if i % 2:
            layout.box(MET1, x - 0.115, y_bottom, x + 0.115, y_top + DRAIN_BAR[1])
        else:
            layout.box(MET1, x - 0.115, y_bottom - SOURCE_BAR[1], x + 0.115, y_top)

    # bars to the straps
    x1 = x0 + column
    layout.box(MET1, x0, y_top + DRAIN_BAR[0], x1, y_top + DRAIN_BAR[1])
    layout.box(MET1, x0, y_bottom - SOURCE_BAR[1], x1, y_bottom - SOURCE_BAR[0])
    drain_y = y_top + sum(DRAIN_BAR) / 2
    source_y = y_bottom - sum(SOURCE_BAR) / 2
    via1_stack(layout, x1 - 0.25, drain_y)
    via1_stack(layout, x0 + 0.25, source_y)
    layout.strap(drain, x1 - 0.25, drain_y)
    layout.strap(source, x0 + 0.25, source_y)
    layout.strap(gate, xc, bar_y)
    return column, y_bottom - POLY_BAR[1]


def substrate_tap(layout, x0, x1, y_top, net):
    """Tap row along the bottom of a transistor group, taken up at its left end."""
    y0 = y_top - 0.6
    layout.box(TAP, x0, y0, x1, y_top)
    layout.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y_top + 0.125)
    layout.box(LI, x0, y0 + 0.05, x1, y_top - 0.05)
    layout.box(MET1, x0, y0 + 0.05, x1, y_top - 0.05)
    yc = y_top - 0.3
    for x in cut_row(x0, x1, 0.17, 0.34, 0.12):
        layout.square(LICON, x, yc, 0.17)
    for x in cut_row(x0, x1, 0.17, 0.36, 0.12):
        layout.square(MCON, x, yc, 0.17)
    via1_stack(layout, x0 + 0.4, yc)
    layout.strap(net, x0 + 0.4, yc)


def resistor_width(width):
    return max(width + 0.4, 1.6)


def res_high_po(layout, x0, top, bottom, width, length):
    """Straight res_high_po hung below y = 0, heads taken up on both sides."""
    column = resistor_width(width)
    xc = snap(x0 + column / 2)
    px0, px1 = xc - width / 2, xc + width / 2
    y_top = -0.3
    body_top = y_top - HEAD_LENGTH
    body_bottom = body_top - length
    y_bottom = body_bottom - HEAD_LENGTH

    layout.box(POLY, px0, y_bottom, px1, y_top)
    layout.box(POLYRES, px0, body_bottom, px1, body_top)
    layout.box(PSDM, px0 - 0.11, y_bottom - 0.11, px1 + 0.11, y_top + 0.11)
    layout.box(NPC, px0 - 0.095, y_bottom - 0.095, px1 + 0.095, y_top + 0.095)
    rpm_half = max(width + 0.4, 1.27) / 2
    layout.box(RPM, xc - rpm_half, y_bottom - 0.2, xc + rpm_half, y_top + 0.2)

    # heads
    taps = ((top, xc - 0.45, body_top, 1), (bottom, xc + 0.45, body_bottom, -1))
    for net, strap_x, body_end, direction in taps:
        slot_y0, slot_y1 = sorted((body_end, body_end + direction * SLOT_LENGTH))
        for x in cut_row(px0, px1, SLOT_WIDTH, SLOT_PITCH, 0.255):
            layout.box(LICON, x - SLOT_WIDTH / 2, slot_y0, x + SLOT_WIDTH / 2, slot_y1)
        li_y0, li_y1 = sorted((body_end - direction * 0.08, body_end + direction * HEAD_LENGTH))
        layout.box(LI, px0, li_y0, px1, li_y1)
        m1_y0, m1_y1 = sorted((body_end - direction * 0.055, body_end + direction * (HEAD_LENGTH - 0.03)))
        layout.box(MET1, min(px0 + 0.05, strap_x - 0.2), m1_y0, max(px1 - 0.05, strap_x + 0.2), m1_y1)
        for x in cut_row(px0 + 0.05, px1 - 0.05, 0.17, 0.36, 0.03):
            for y in cut_row(m1_y0, m1_y1, 0.17, 0.36, 0.06):
                layout.square(MCON, x, y, 0.17)
        head_y = (m1_y0 + m1_y1) / 2
        via1_stack(layout, strap_x, head_y)
        layout.strap(net, strap_x, head_y)
    return column


def cap_mim(layout, x0, top, bottom, width, length):
    """cap_mim_m3_1 with its top plate brought out through a met3 pad above."""
    capm_x0, capm_x1 = x0 + 0.2, x0 + 0.2 + width
    capm_y1 = -3.8
    capm_y0 = capm_y1 - length
    layout.box(CAPM, capm_x0, capm_y0, capm_x1, capm_y1)

    # bottom plate, with a tab on the right for its vias
    layout.box(MET3, capm_x0 - 0.2, capm_y0 - 0.2, capm_x1 + 0.2, capm_y1 + 0.2)
    tab_x = capm_x1 + 1.3
    layout.box(MET3, capm_x1, capm_y1 - 2.0, tab_x + 0.5, capm_y1 + 0.2)
    for y in (capm_y1 - 0.3, capm_y1 - 0.9):
        layout.square(VIA2, tab_x, y, 0.2)
    layout.box(MET2, tab_x - 0.2, capm_y1 - 1.2, tab_x + 0.2, capm_y1)
    layout.strap(bottom, tab_x, capm_y1 - 0.3)

    # top plate
    layout.box(MET4, capm_x0 + 0.195, capm_y0 + 0.195, capm_x1 - 0.195, capm_y1 - 0.195)
    for x in cut_row(capm_x0, capm_x1, 0.2, 0.4, 0.3):
        for y in cut_row(capm_y0, capm_y1, 0.2, 0.4, 0.3):
            layout.square(VIA3, x, y, 0.2)
    pad_x = capm_x0 + 1.5
    layout.box(MET4, pad_x - 0.6, capm_y1 - 1.0, pad_x + 0.6, -0.5)
    layout.box(MET3, pad_x - 0.6, capm_y1 + 1.6, pad_x + 0.6, -0.5)
    for x in (pad_x - 0.2, pad_x + 0.2):
        layout.square(VIA3, x, capm_y1 + 2.1, 0.2)
    layout.square(VIA2, pad_x, -0.95, 0.2)
    layout.box(MET2, pad_x - 0.2, -1.25, pad_x + 0.2, -0.65)
    layout.strap(top, pad_x, -0.95)
    return width + 2.6


# ----------------------------------------------------------------------------
# Netlist as drawn
# ----------------------------------------------------------------------------
# (name, drain, gate, source, W, L, fingers), widths are totals
HYSTERESIS_FETS = [
    ("Mt1p", "h_tail1p", "nbias_hys", "vss",      30, 0.5,  5),
    ("M1p",  "h_lat_n",  "in_p",      "h_tail1p", 16, 0.25, 4),
    ("M1n",  "h_lat_p",  "in_n",      "h_tail1n", 16, 0.25, 4),
    ("Mt1n", "h_tail1n", "nbias_hys", "vss",      30, 0.5,  5),
    ("Mref", "h_fbref",  "h_fbref",   "vss",      4,  0.5,  1),
    ("Mt3",  "h_tail3",  "h_fbref",   "vss",      9,  0.5,  2),
    ("Mt4",  "h_tail3",  "nbias_hys", "vss",      12, 0.5,  2),
    ("M3p",  "h_lat_n",  "hys_p",     "h_tail3",  6,  0.25, 1),
    ("M3n",  "h_lat_p",  "hys_n",     "h_tail3",  6,  0.25, 1),
    ("Mt2",  "h_tail2",  "nbias_hys", "vss",      60, 0.5,  10),
    ("M2p",  "hys_p",    "h_lat_n",   "h_tail2",  10, 0.25, 2),
    ("M2n",  "hys_n",    "h_lat_p",   "h_tail2",  10, 0.25, 2),
]
# (name, top, bottom, w, l)
HYSTERESIS_RESISTORS = [
    ("Rref", "vdd",      "h_fbref",  0.35, 53.2),
    ("Rdeg", "h_tail1p", "h_tail1n", 2.85, 4.31),
    ("R1p",  "vdd",      "h_lat_p",  1.41, 10.85),
    ("R1n",  "vdd",      "h_lat_n",  1.41, 10.85),
    ("R2p",  "vdd",      "hys_p",    1.41, 3.04),
    ("R2n",  "vdd",      "hys_n",    1.41, 3.04),
]
# (name, top plate, bottom plate, w, l)
HYSTERESIS_CAPS = [
    ("Cdeg", "h_tail1p", "h_tail1n", 22, 22),
]

SUMMER_FETS = [
    ("Mhp",  "out_n",   "hys_p",     "s_tailh", 10,  0.15, 2),
    ("Mhn",  "out_p",   "hys_n",     "s_tailh", 10,  0.15, 2),
    ("Mth",  "s_tailh", "nbias_cml", "vss",     120, 0.5,  12),
    ("Mtl",  "s_taill", "nbias_cml", "vss",     80,  0.5,  8),
    ("Mlp",  "out_n",   "lin_p",     "s_taill", 14,  0.15, 2),
    ("Mln",  "out_p",   "lin_n",     "s_taill", 14,  0.15, 2),
]
SUMMER_RESISTORS = [
    ("Rp", "vdd", "out_p", 2.85, 3.0),
    ("Rn", "vdd", "out_n", 2.85, 3.0),
]

LINEAR_FETS = [
    ("M2p",  "lin_p",    "l_lat_n",   "l_tail2", 12, 0.15, 2),
    ("M2n",  "lin_n",    "l_lat_p",   "l_tail2", 12, 0.15, 2),
    ("Mt2",  "l_tail2",  "nbias_cml", "vss",     60, 0.5,  10),
    ("M3p",  "l_lat_p",  "lin_p",     "l_tail3", 10, 0.15, 2),
    ("M3n",  "l_lat_n",  "lin_n",     "l_tail3", 10, 0.15, 2),
    ("Mt3",  "l_tail3",  "l_fbref",   "vss",     6,  0.5,  2),
    ("Mt4",  "l_tail3",  "nbias_cml", "vss",     4,  0.5,  1),
    ("Mref", "l_fbref",  "l_fbref",   "vss",     4,  0.5,  1),
    ("M1p",  "l_lat_n",  "in_p",      "l_tail1", 6,  0.15, 1),
    ("M1n",  "l_lat_p",  "in_n",      "l_tail1", 6,  0.15, 1),
    ("Mt1",  "l_tail1",  "nbias_cml", "vss",     40, 0.5,  8),
]
LINEAR_RESISTORS = [
    ("R2p",  "vdd", "lin_p",   1.41, 3.04),
    ("R2n",  "vdd", "lin_n",   1.41, 3.04),
    ("R1p",  "vdd", "l_lat_p", 1.41, 6.51),
    ("R1n",  "vdd", "l_lat_n", 1.41, 6.51),
    ("Rref", "vdd", "l_fbref", 0.35, 53.2),
]



def pick(devices, *names):
    """Devices of a table in the order named."""
    table = {device[0]: device for device in devices}
    return [table[name] for name in names]


# Left to right, so that each stage's outputs stay short. The linear stage's
# loads sit on both sides of its pairs and its tails go last, because every
# micron of lin_p, lin_n and the latch nodes costs it bandwidth.
SEGMENTS = [
    ("caps",      HYSTERESIS_CAPS),
    ("resistors", HYSTERESIS_RESISTORS),
    ("fets",      HYSTERESIS_FETS),
    ("fets",      SUMMER_FETS),
    ("resistors", SUMMER_RESISTORS),
    ("resistors", pick(LINEAR_RESISTORS, "R2p", "R2n")),
    ("fets",      pick(LINEAR_FETS, "M2p", "M2n", "M3p", "M3n", "M1p", "M1n")),
    ("resistors", pick(LINEAR_RESISTORS, "R1p", "R1n")),
    ("fets",      pick(LINEAR_FETS, "Mt2", "Mt3", "Mt4", "Mref", "Mt1")),
    ("resistors", pick(LINEAR_RESISTORS, "Rref")),
]

PORTS = ["in_p", "in_n", "out_p", "out_n", "nbias_hys", "nbias_cml", "vdd", "vss",
         "hys_p", "hys_n", "lin_p", "lin_n"]


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
def assign_tracks(straps):
    """Pack the nets' met3 tracks into rows where their spans do not overlap."""
    spans = {}
    for net, x, _ in straps:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows = []
    track = {}
    for net in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[net]
        for index, row in enumerate(rows):
            if low - row > TRACK_GAP + TRACK_WIDTH:
                rows[index] = high
                track[net] = index
                break
        else:
            rows.append(high)
            track[net] = len(rows) - 1
    return spans, track


def wire(layout):
    spans, track = assign_tracks(layout.straps)
    for net, (low, high) in spans.items():
        y = BAND_BOTTOM + track[net] * TRACK_PITCH
        x0, x1 = low - 0.3, high + 0.3
        layout.box(MET3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PORTS:
            layout.box(MET3_PIN, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            layout.cell.add(gdstk.Label(net, (snap(x0 + 0.3), snap(y)),
                                        layer=MET3_TXT[0], texttype=MET3_TXT[1]))
    for net, x, y in layout.straps:
        top = BAND_BOTTOM + track[net] * TRACK_PITCH
        layout.box(MET2, x - STRAP_WIDTH / 2, y - 0.2, x + STRAP_WIDTH / 2, top + 0.2)
        layout.square(VIA2, x, top, 0.2)
    return len(set(track.values()))


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("dualpath_core")
    layout = Layout(cell)

    x = 0.0
    for kind, devices in SEGMENTS:
        if kind == "fets":
            group_x0 = x
            x += 1.2
            lowest = 0.0
            for _, drain, gate, source, width, length, fingers in devices:
                column, bottom = nfet(layout, x, drain, gate, source, width, length, fingers)
                x += column + COLUMN_GAP
                lowest = min(lowest, bottom)
            substrate_tap(layout, group_x0, x - COLUMN_GAP, lowest - 0.6, "vss")
            x += GROUP_GAP - COLUMN_GAP
            continue
        draw = res_high_po if kind == "resistors" else cap_mim
        for _, top, bottom, width, length in devices:
            column = draw(layout, x, top, bottom, width, length)
            x += column + RESISTOR_GAP
        x += GROUP_GAP - RESISTOR_GAP

    rows = wire(layout)
    return library, rows


def main():
    library, rows = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {rows} track rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
