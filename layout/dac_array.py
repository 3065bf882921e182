import argparse
import os

import klayout.db as db

# GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# FLOORPLAN
PITCH = 6.0  # capm.11 in Magic's rules keeps a MIM 1.34 um from a neighbour's plate
CORE = 8
TRACK_Y = [2.0 + 0.46 * k for k in range(6)]  # met2 band, local y of an unflipped cell
LEAF_TRACK = 5
EN_STUB_X = 0.45
LO_STUB_X = 1.31
CAP_CENTER = (2.7, 3.0)
VIA_STACK = (5.0, 1.1)  # Magic measures capm.8 from its own via2 area, so the cut stays 0.2 um off the capm
STRAP_WIDTH = 1.0
LEFT_EDGE = -PITCH - 1.7
RIGHT_EDGE = CORE * PITCH + PITCH + 1.1

# CELL SIZES, schematic values
UNIT = dict(wn=2.7, wp=7.0, wc=4.0, fingers=3)
HALF = dict(wn=1.35, wp=3.5, wc=2.785, fingers=3)
QUARTER = dict(wn=0.68, wp=1.75, wc=1.925, fingers=1)  # Magic holds every nfet finger to 0.42 um

N_BOTTOM = 0.45
P_TOP = PITCH - 0.45


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))


# DEVICE HELPERS
def licon_column(draw, x, y0, y1):
    """Diffusion contacts in one column, returns the li extent that covers them."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = 0.17 + 0.34 * (count - 1)
    start = snap((y0 + y1 - span) / 2)
    for k in range(count):
        draw.box(LICON, x - 0.085, start + 0.34 * k, x + 0.085, start + 0.34 * k + 0.17)
    return start - 0.08, start + span + 0.08


def island(draw, x0, gates, n_height, p_height):
    """One diffusion strip pair with vertical gates. Returns contact x of each region and gate extents."""
    widths = [0.29] + [0.28] * (gates - 1) + [0.29]
    x = x0
    regions, gate_spans = [], []
    for k, width in enumerate(widths):
        if k == 0:
            regions.append(x + width - 0.14)
        elif k == gates:
            regions.append(x + 0.14)
        else:
            regions.append(x + width / 2)
        x += width
        if k < gates:
            gate_spans.append((x, x + 0.15))
            x += 0.15
    draw.box(DIFF, x0, N_BOTTOM, x, N_BOTTOM + n_height)
    draw.box(DIFF, x0, P_TOP - p_height, x, P_TOP)
    for g0, g1 in gate_spans:
        draw.box(POLY, g0, N_BOTTOM - 0.13, g1, P_TOP + 0.13)
    return regions, gate_spans, x


def poly_contact(draw, x, y, gate):
    draw.box(POLY, min(x - 0.135, gate[0]), y - 0.165, max(x + 0.135, gate[1]), y + 0.165)
    draw.square(LICON, x, y, 0.17)
    draw.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    draw.square(NPC, x, y, 0.37)


def mcon(draw, x, y):
    draw.square(MCON, x, y, 0.17)


def via1(draw, x, y):
    draw.square(VIA1, x, y, 0.15)


def rails(draw):
    for y in (0.0, PITCH):
        draw.box(MET1, 0, y - 0.24, PITCH, y + 0.24)


def tied_rails(draw):
    """Rails with their li, contacts, taps and implants."""
    rails(draw)
    for y, tap_implant in ((0.0, PSDM), (PITCH, NSDM)):
        draw.box(LI, 0, y - 0.17, PITCH, y + 0.17)
        draw.box(TAP, 0.2, y - 0.13, PITCH - 0.2, y + 0.13)
        draw.box(tap_implant, 0, y - 0.255, PITCH, y + 0.255)
        for k in range(16):
            draw.box(LICON, 0.33 + 0.34 * k, y - 0.085, 0.5 + 0.34 * k, y + 0.085)
        for k in range(16):
            mcon(draw, 0.25 + 0.36 * k, y)
    draw.box(NSDM, 0, 0.255, PITCH, 1.6)
    draw.box(PSDM, 0, 3.0, PITCH, PITCH - 0.255)
    draw.box(NWELL, 0, 2.6, PITCH, PITCH + 0.31)


def source_strap(draw, x, n_extent, p_extent):
    if n_extent:
        draw.box(LI, x - 0.085, 0.0, x + 0.085, n_extent[1])
    if p_extent:
        draw.box(LI, x - 0.085, p_extent[0], x + 0.085, PITCH)


def plate(draw, wc, dummy):
    """MIM with its bottom-plate tab and via stack; a dummy is shorted to vss."""
    cx0 = snap(CAP_CENTER[0] - wc / 2)
    cy0 = snap(CAP_CENTER[1] - wc / 2)
    cx1, cy1 = cx0 + wc, cy0 + wc
    draw.box(CAPM, cx0, cy0, cx1, cy1)
    draw.box(MET3, cx0 - 0.14, cy0 - 0.14, cx1 + 0.14, cy1 + 0.14)
    draw.box(MET3, cx1 + 0.14 - 0.3, 0.935, 5.185, max(cy0 - 0.14 + 0.3, 1.4))
    draw.box(MET4, cx0, cy0, cx1, cy1)
    count = int((wc - 0.28 - 0.2) / 0.4 + 1e-9) + 1
    start = snap(cx0 + (wc - 0.2 - 0.4 * (count - 1)) / 2)
    ystart = snap(cy0 + (wc - 0.2 - 0.4 * (count - 1)) / 2)
    for i in range(count):
        for j in range(count):
            draw.box(VIA3, start + 0.4 * i, ystart + 0.4 * j, start + 0.4 * i + 0.2, ystart + 0.4 * j + 0.2)

    # bottom-plate via stack
    x, y = VIA_STACK
    draw.square(VIA2, x, y, 0.2)
    via1(draw, x, y)
    draw.box(MET2, x - 0.22, y - 0.2, x + 0.22, y + 0.2)
    if dummy:
        draw.box(MET1, x - 0.17, 0.0, x + 0.17, y + 0.2)
        draw.box(MET3, cx1 + 0.1, 2.81, 5.19, 3.19)
        draw.box(VIA3, 4.9, 2.9, 5.1, 3.1)
        draw.box(MET4, cx1, cy0, 5.165, cy1)


def active_cell(layout, name, wn, wp, wc, fingers):
    """NAND2, three-stage driver and MIM, drivers under the capacitor."""
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    tied_rails(draw)

    # nand2: p [vdd en nand lo vdd], n [vss en stack lo nand]
    regions, gates, _ = island(draw, 0.30, 2, 0.84, 0.84)
    left, middle, right = regions
    n_left = licon_column(draw, left, N_BOTTOM, N_BOTTOM + 0.84)
    n_right = licon_column(draw, right, N_BOTTOM, N_BOTTOM + 0.84)
    p_extents = [licon_column(draw, x, P_TOP - 0.84, P_TOP) for x in regions]
    source_strap(draw, left, n_left, p_extents[0])
    source_strap(draw, right, None, p_extents[2])
    draw.box(LI, middle - 0.085, 2.115, middle + 0.085, p_extents[1][1])
    draw.box(LI, right - 0.085, n_right[0], right + 0.085, 2.285)
    poly_contact(draw, left, 2.2, gates[0])
    poly_contact(draw, right, 3.0, gates[1])

    # input stubs to the met2 band
    mcon(draw, left, 2.2)
    draw.box(MET1, EN_STUB_X - 0.13, 1.8, EN_STUB_X + 0.13, 4.5)
    mcon(draw, right, 3.0)
    draw.box(MET1, LO_STUB_X - 0.13, 2.855, LO_STUB_X + 0.13, 4.5)

    # inverter stages, each input pad over its own source
    stages = [(1.81, 1, 0.42, 0.84, 2.2), (2.89, 1, 0.55, 2.3, 1.7),
              (3.97, fingers, snap(wn / fingers), snap(wp / fingers), 2.0)]
    previous_output = middle
    outputs = []
    for x0, count, n_height, p_height, pad_y in stages:
        regions, gates, _ = island(draw, x0, count, n_height, p_height)
        n_ext = [licon_column(draw, x, N_BOTTOM, N_BOTTOM + n_height) for x in regions]
        p_ext = [licon_column(draw, x, P_TOP - p_height, P_TOP) for x in regions]
        for k, x in enumerate(regions):
            if k % 2 == 0:
                source_strap(draw, x, n_ext[k], p_ext[k])
            else:
                draw.box(LI, x - 0.085, n_ext[k][0], x + 0.085, p_ext[k][1])
        poly_contact(draw, regions[0], pad_y, gates[0])
        draw.box(LI, previous_output - 0.085, pad_y - 0.085, regions[0] + 0.085, pad_y + 0.085)
        if count > 1:
            draw.box(POLY, gates[0][0], 1.925, gates[-1][1], 2.075)
        previous_output = regions[1]
        outputs = regions[1::2]

    # plate driver output to the via stack
    x, y = VIA_STACK
    for output in outputs:
        mcon(draw, output, y)
    draw.box(MET1, min(outputs) - 0.115, y - 0.15, max(max(outputs) + 0.115, x + 0.17), y + 0.15)
    plate(draw, wc, dummy=False)
    return cell


def dummy_cell(layout):
    cell = layout.create_cell("hulda_array_dummy")
    draw = Drawing(layout, cell)
    rails(draw)
    plate(draw, UNIT["wc"], dummy=True)
    return cell


# PLACEMENT
def turn_on_order():
    """Common-centroid order: point-symmetric pairs, centre outwards, quadrupole balanced."""
    centre = (CORE - 1) / 2
    pairs = []
    for r in range(CORE):
        for c in range(CORE):
            partner = (CORE - 1 - r, CORE - 1 - c)
            if (r, c) < partner and (r, c) != (0, 0):
                pairs.append(((r, c), partner))
    order = []
    moments = [0.0, 0.0]
    while pairs:
        def cost(pair):
            (r, c) = pair[0]
            dx, dy = c - centre, r - centre
            radius = dx * dx + dy * dy
            balance = abs(moments[0] + 2 * (dx * dx - dy * dy)) + abs(moments[1] + 2 * dx * dy)
            return (radius, balance, pair)
        best = min(pairs, key=cost)
        pairs.remove(best)
        (r, c) = best[0]
        dx, dy = c - centre, r - centre
        moments[0] += 2 * (dx * dx - dy * dy)
        moments[1] += 2 * dx * dy
        order.extend(best)
    order.append((0, 0))
    return order


def leaf_of(row, column):
    return 2 * row + (0 if column < CORE // 2 else 1)


def placement():
    """Map of (row, column) to (instance, enable port, leaf)."""
    cells = {}
    for index, position in enumerate(turn_on_order()):
        cells[position] = ("unit", f"en{index}", leaf_of(*position))
    cells[(CORE - 1, CORE - 1)] = ("half", "en_half", leaf_of(CORE - 1, CORE - 1))
    cells[(CORE - 1, CORE)] = ("quarter", "en_quarter", leaf_of(CORE - 1, CORE - 1))
    return cells


def to_global(row, column, x, y):
    gx = column * PITCH + x
    gy = row * PITCH + (y if row % 2 == 0 else PITCH - y)
    return gx, gy


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_array")
    masters = {
        "unit": active_cell(layout, "hulda_array_unit", **UNIT),
        "half": active_cell(layout, "hulda_array_half", **HALF),
        "quarter": active_cell(layout, "hulda_array_quarter", **QUARTER),
        "dummy": dummy_cell(layout),
    }
    cells = placement()
    draw = Drawing(layout, top)

    # cells and dummy ring
    for row in range(-1, CORE + 1):
        for column in range(-1, CORE + 1):
            kind = cells.get((row, column), ("dummy",))[0]
            if row % 2 == 0:
                trans = db.DTrans(column * PITCH, row * PITCH)
            else:
                trans = db.DTrans(db.DTrans.M0, column * PITCH, row * PITCH + PITCH)
            top.insert(db.DCellInstArray(masters[kind].cell_index(), trans))

    # enable and leaf tracks, left half to the left edge
    groups = {}
    for (row, column), (kind, port, leaf) in cells.items():
        groups.setdefault((row, leaf), []).append((column, port))
    for (row, leaf), members in groups.items():
        to_left = leaf % 2 == 0
        members.sort(key=lambda m: m[0], reverse=not to_left)
        edge = LEFT_EDGE if to_left else RIGHT_EDGE
        for track, (column, port) in enumerate(members):
            x, y = to_global(row, column, EN_STUB_X, TRACK_Y[track])
            draw.box(MET2, edge, y - 0.13, x + (0.2 if to_left else -0.2), y + 0.13)
            via1(draw, x, y)
            draw.label(MET2, port, edge + (0.1 if to_left else -0.1), y)
        far = members[-1][0]
        lo_x = [to_global(row, column, LO_STUB_X, TRACK_Y[LEAF_TRACK])[0] for column, _ in members]
        _, y = to_global(row, far, 0, TRACK_Y[LEAF_TRACK])
        draw.box(MET2, edge, y - 0.13, max(lo_x) + 0.2 if to_left else min(lo_x) - 0.2, y + 0.13)
        for x in lo_x:
            via1(draw, x, y)
        draw.label(MET2, f"leaf{leaf}", edge + (0.1 if to_left else -0.1), y)

    # top-plate mesh on met4
    cap_x0 = snap(CAP_CENTER[0] - UNIT["wc"] / 2)
    for column in range(CORE):
        x0 = column * PITCH + cap_x0
        draw.box(MET4, x0, 1.0, x0 + UNIT["wc"], CORE * PITCH + 0.2)
    for row in range(1, CORE):
        draw.box(MET4, cap_x0, row * PITCH - 0.5, (CORE - 1) * PITCH + cap_x0 + UNIT["wc"], row * PITCH + 0.5)
    quarter_x0 = CORE * PITCH + snap(CAP_CENTER[0] - QUARTER["wc"] / 2)
    draw.box(MET4, cap_x0, CORE * PITCH - 0.6, quarter_x0 + QUARTER["wc"], CORE * PITCH + 0.2)
    draw.box(MET4, quarter_x0, CORE * PITCH - 4.0, quarter_x0 + QUARTER["wc"], CORE * PITCH + 0.2)
    draw.label(MET4, "rf_out", CORE * PITCH / 2, CORE * PITCH - 0.2)

    # supply straps: vdd on the left, vss on the right
    bottom, top_y = -PITCH - 0.24, CORE * PITCH + PITCH + 0.24
    straps = {"vdd": (LEFT_EDGE, LEFT_EDGE + STRAP_WIDTH), "vss": (RIGHT_EDGE - STRAP_WIDTH, RIGHT_EDGE)}
    for net, (x0, x1) in straps.items():
        draw.box(MET3, x0, bottom, x1, top_y)
        draw.label(MET3, net, (x0 + x1) / 2, CORE * PITCH / 2)
        first = -1 if net == "vdd" else 0
        for boundary in range(first, CORE + 2, 2):
            y = boundary * PITCH
            if net == "vdd":
                draw.box(MET1, x0, y - 0.24, -PITCH, y + 0.24)
            else:
                draw.box(MET1, (CORE + 1) * PITCH, y - 0.24, x1, y + 0.24)
            draw.box(MET2, x0, y - 0.24, x1, y + 0.24)
            for k in range(3):
                via1(draw, x0 + 0.2 + 0.33 * k, y)
            for k in range(2):
                draw.square(VIA2, x0 + 0.3 + 0.4 * k, y, 0.2)

    layout.write(path)
    return cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="build/layout/dac_array.gds")
    parser.add_argument("--order", action="store_true", help="print the enable and leaf of each position")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    cells = build(args.output)
    if args.order:
        for (row, column), (kind, port, leaf) in sorted(cells.items()):
            print(row, column, kind, port, f"leaf{leaf}")


if __name__ == "__main__":
    main()
