# Mixer core layout
import os
import sys

import pya

# Device sizes of one path (w, l, fingers)
DEVICES = {
    "nand_clk_n": ("16u", "0.13u", 8),   # clock, next to the output
    "nand_win_n": ("16u", "0.13u", 8),   # each rail nmos of the stack
    "nand_clk_p": ("10u", "0.13u", 5),   # ends the pulse alone
    "nand_win_p": ("0.5u", "0.13u", 1),  # only holds n high between pulses
    "a_n": ("20u", "0.13u", 8),          # beside the nand, drives the pulse line
    "a_p": ("47.5u", "0.13u", 19),
    "b_n": ("50u", "0.13u", 20),
    "b_p": ("80u", "0.13u", 32),
    "d_n": ("90u", "0.13u", 36),         # last stage near fanout 1 for 25 ps edges
    "d_p": ("220u", "0.13u", 88),
    "switch": ("250u", "0.13u", 50),
    "cinv": ("50u", "10u", 5),           # one of four parallel parts of the inversion capacitor
}
CINV_PARTS = 4
CMIM_SIDE = 72.0
CMIM_PER_PATH = 2

# Floorplan in um
SLICE_PITCH = 92.0
CENTRE_HALF = 64.0
NAND_X = (5.5, 35.0)
SPINE_PITCH = 0.9
# Empty slots (None) keep the rail spines away from the clock spines
SPINES = ["r5", "r6", "r7", "r3", "r4", None, "clk", "clkb", None, "r0", "r1", "r2"]
GAP_END = 25.5

# Row heights of drivers and gates
VSS_RAIL = (11.9, 13.1)
NMOS_BOTTOM = 13.8
BAND = (16.3, 20.5)
GATE_BAR = (16.7, 20.1)
PMOS_BOTTOM = 20.5
VDD_RAIL = (23.6, 24.8)
TRACK_Y0 = 16.95
TRACK_PITCH = 0.55
LAND_Y = 18.4
PULSE_Y = (15.75, 21.05)
RETURN_Y = 14.5
CAP_Y0 = 25.4
CAP_PITCH = 13.0
MIM_Y = 76.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
PINS = {"Metal1": (8, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}

def fail(message):
    # KLayout drops the text of sys.exit("..."), so print it and exit with a number
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
device_library = "SG13_dev"
if pya.Library.library_by_name(device_library) is None:
    fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PINS.items()}
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, device_library, params)
        if cell is None:
            fail(f"PCell {name} {params} was not created")
        variants[key] = cell
    return variants[key]


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, child, x, y, code=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y) * code))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(cell, bottom, top, x, y, columns=1, rows=1):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)

    # Pad the inner metals of a small stack up to the minimum area
    if bottom in METALS and columns * rows < 4:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def shapes_of(cell, name):
    found = []
    for shape in cell.each_shape(layer[name]):
        if shape.is_box():
            found.append(shape.dbox)
    return found


def active_width(kind, key):
    w, l, fingers = DEVICES[key]
    device = pcell(kind, w=w, l=l, ng=str(fingers))
    return max(b.right for b in shapes_of(device, "Activ"))


class Mos:
    """One PCell transistor placed with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, kind, key, x, y):
        w, l, fingers = DEVICES[key]
        self.device = pcell(kind, w=w, l=l, ng=str(fingers))
        place(cell, self.device, x, y)
        strips = sorted(b for b in shapes_of(self.device, "Metal1") if b.bottom == 0)
        self.strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in strips})
        self.strips = [(x + a, x + b) for a, b in self.strips]
        gates = [b for b in shapes_of(self.device, "GatPoly")]
        self.poly = (x + min(b.left for b in gates), x + max(b.right for b in gates))
        self.height = float(w[:-1]) / fingers
        self.x1, self.y1 = x, y
        self.x2 = x + max(b.right for b in shapes_of(self.device, "Activ"))
        self.y2 = y + self.height
        if len(self.strips) != fingers + 1:
            fail(f"{key} has {len(self.strips)} source and drain strips, expected {fingers + 1}")

    def centre(self, index):
        a, b = self.strips[index]
        return (a + b) / 2

    def extend(self, cell, parity, y):
        """Run every strip of one parity (0 source, 1 drain) to the rail at y."""
        for index in range(parity, len(self.strips), 2):
            a, b = self.strips[index]
            box(cell, "Metal1", a, min(y, self.y1 + 0.1), b, max(y, self.y2 - 0.1))

    def strap(self, cell, parity, y, rows):
        for index in range(parity, len(self.strips), 2):
            via(cell, "Metal1", "Metal2", self.centre(index), y, 1, rows)


def gate_bar(cell, devices, poly_y, metal_y, contact_y):
    """Join the gates of a column with a poly bar and contact it to a Metal1 bar."""
    x1 = min(d.poly[0] for d in devices)
    x2 = max(d.poly[1] for d in devices)
    box(cell, "GatPoly", x1, poly_y[0], x2, poly_y[1])
    columns = max(1, int((x2 - x1 - 0.3) / 0.34) + 1)
    via(cell, "GatPoly", "Metal1", (x1 + x2) / 2, contact_y, columns, 1)
    left = min(d.x1 for d in devices)
    right = max(d.x2 for d in devices)
    box(cell, "Metal1", left, metal_y[0], right, metal_y[1])
    return left, right


def supply_bands(cell, x1, x2, vss_points, vdd_points):
    """Metal5 bands over the row rails, which alone are too thin for the driver current."""
    for rail, points in ((VSS_RAIL, vss_points), (VDD_RAIL, vdd_points)):
        middle = sum(rail) / 2
        box(cell, "Metal5", x1, middle - 1.5, x2, middle + 1.5)
        for x in points:
            via(cell, "Metal1", "Metal5", x, middle, 4, 2)


def tap(cell, kind, x1, x2, y1, y2):
    """Substrate (p) or well (n) tie under a Metal1 rail."""
    box(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    columns = int((x2 - x1 - 0.3) / 0.34)
    via(cell, "Activ", "Metal1", (x1 + x2) / 2, (y1 + y2) / 2, columns, 1)


def column(cell, keys, x, pmos_bottom=PMOS_BOTTOM):
    """An nmos and a pmos on one gate bar, left aligned at x."""
    nmos = Mos(cell, "nmos", keys[0], x, NMOS_BOTTOM)
    pmos = Mos(cell, "pmos", keys[1], x, pmos_bottom)
    edges = gate_bar(cell, [nmos, pmos], (nmos.y2 + 0.1, pmos.y1 - 0.1), GATE_BAR, sum(BAND) / 2)
    return nmos, pmos, edges


def inverter(cell, keys, x, next_gate_x):
    """Driver stage: sources to the rails, drains joined by a Metal2 link at the right."""
    nmos, pmos, (left, right) = column(cell, keys, x)
    nmos.extend(cell, 0, VSS_RAIL[1] - 0.1)
    pmos.extend(cell, 0, VDD_RAIL[0] + 0.1)
    ny = nmos.y2 - 0.55
    py = pmos.y1 + 0.55
    nmos.strap(cell, 1, ny, 2)
    pmos.strap(cell, 1, py, 2)
    link = right + 0.3
    box(cell, "Metal2", nmos.x1, ny - 0.4, link + 0.4, ny + 0.4)
    box(cell, "Metal2", pmos.x1, py - 0.4, link + 0.4, py + 0.4)
    box(cell, "Metal2", link, ny - 0.4, link + 0.4, py + 0.4)
    if next_gate_x is not None:
        box(cell, "Metal2", link, LAND_Y - 0.15, next_gate_x + 0.2, LAND_Y + 0.15)
        via(cell, "Metal1", "Metal2", next_gate_x, LAND_Y)
    return nmos, pmos, (left, right), (ny, py)


def build_nand3():
    """Retiming NAND3 and the first inverter, which drives the pulse line."""
    cell = layout.create_cell("nand3")
    widest = max(active_width("nmos", key) for key in ("nand_win_n", "nand_clk_n"))
    pitch = max(3.54, round(widest + 0.8, 2))
    columns = []
    for index, keys in enumerate([("nand_win_n", "nand_win_p"), ("nand_win_n", "nand_win_p"),
                                  ("nand_clk_n", "nand_clk_p")]):
        columns.append(column(cell, keys, index * pitch))
    (far_n, far_p, _), (near_n, near_p, _), (clk_n, clk_p, (_, right)) = columns
    low, high = NMOS_BOTTOM + 0.5, NMOS_BOTTOM + 1.5
    link = right + 0.3

    # Wire the stack from vss to the output
    far_n.extend(cell, 0, VSS_RAIL[1] - 0.1)
    far_n.strap(cell, 1, high, 1)
    near_n.strap(cell, 0, high, 1)
    near_n.strap(cell, 1, low, 1)
    clk_n.strap(cell, 0, low, 1)
    clk_n.strap(cell, 1, high, 1)
    box(cell, "Metal2", far_n.x1, high - 0.15, near_n.x2, high + 0.15)
    box(cell, "Metal2", near_n.x1, low - 0.15, clk_n.x2, low + 0.15)
    box(cell, "Metal2", clk_n.x1, high - 0.15, link + 0.4, high + 0.15)

    # Join the pull-ups onto the output
    py = PMOS_BOTTOM + 0.25
    for _, pmos, _ in columns:
        pmos.extend(cell, 0, VDD_RAIL[0] + 0.1)
        pmos.strap(cell, 1, py, 1)
    box(cell, "Metal2", far_p.x1, py - 0.15, link + 0.4, py + 0.15)
    box(cell, "Metal2", link, high - 0.15, link + 0.4, py + 0.15)
    inputs = [c[2][0] + 0.6 for c in columns]

    # Add the first inverter beside the gate
    first_x = link + 0.9
    box(cell, "Metal2", link, LAND_Y - 0.15, first_x + 0.65, LAND_Y + 0.15)
    via(cell, "Metal1", "Metal2", first_x + 0.45, LAND_Y)
    _, _, (_, first_right), _ = inverter(cell, ("a_n", "a_p"), first_x, None)
    return cell, inputs, first_right + 0.5


def build_slice():
    """One path: switch on the trunk, driver chain, inversion capacitor and MIM bank."""
    cell = layout.create_cell("path_slice")
    half = SLICE_PITCH / 2

    # Draw the switch and its straps
    width = active_width("nmos", "switch")
    switch = Mos(cell, "nmos", "switch", -width / 2, 5.6)
    box(cell, "Metal1", switch.x1, 3.4, switch.x2, 5.0)
    switch.extend(cell, 0, 4.9)
    reach = int(width / 2 - 1)
    for x in range(-reach, reach + 1, 2):
        via(cell, "Metal1", "Metal3", x, 4.2, 4, 2)
    switch.strap(cell, 1, 9.3, 3)
    box(cell, "Metal2", switch.x1, 8.6, switch.x2, 10.0)
    box(cell, "TopMetal1", switch.x1, 8.3, switch.x2, 10.3)
    for x in range(-reach, reach + 1, 2):
        via(cell, "Metal2", "TopMetal1", x, 9.3)
    box(cell, "GatPoly", switch.poly[0], 10.7, switch.poly[1], 11.5)
    via(cell, "GatPoly", "Metal1", 0, 11.1, int((switch.poly[1] - switch.poly[0] - 0.3) / 0.34) + 1, 1)
    box(cell, "Metal1", switch.x1, 10.85, switch.x2, 11.35)

    # Taper the drivers toward the switch
    d_p_width = active_width("pmos", "d_p")
    b_x = -d_p_width / 2 - 1.5 - active_width("pmos", "b_p")
    d_n_width = active_width("nmos", "d_n")
    inverter(cell, ("b_n", "b_p"), b_x, -d_p_width / 2 + 0.45)
    d_n = Mos(cell, "nmos", "d_n", -d_n_width / 2, NMOS_BOTTOM)
    d_p = Mos(cell, "pmos", "d_p", -d_p_width / 2, PMOS_BOTTOM)
    gate_bar(cell, [d_n, d_p], (d_n.y2 + 0.1, d_p.y1 - 0.1), GATE_BAR, sum(BAND) / 2)
    d_n.extend(cell, 0, VSS_RAIL[1] - 0.1)
    d_p.extend(cell, 0, VDD_RAIL[0] + 0.1)
    ny, py = d_n.y2 - 0.55, d_p.y1 + 0.55
    d_n.strap(cell, 1, ny, 2)
    d_p.strap(cell, 1, py, 2)
    box(cell, "Metal2", d_n.x1 - 0.7, ny - 0.4, d_n.x2 + 0.7, ny + 0.4)
    box(cell, "Metal2", d_p.x1, py - 0.4, d_p.x2, py + 0.4)
    for x in (d_n.x1 - 0.7, d_n.x2 + 0.3):
        box(cell, "Metal2", x, ny - 0.4, x + 0.4, py + 0.4)

    # Run the gate line down to the switch
    box(cell, "Metal2", d_n.x1, 10.85, d_n.x2, ny + 0.4)
    via(cell, "Metal1", "Metal2", 0, 11.1, int((d_n.x2 - d_n.x1 - 0.4) / 0.41), 1)
    via(cell, "Metal1", "Metal4", b_x + 0.75, LAND_Y)

    # Lay the rails, ties and well
    edge = int(half - 7)
    supply_bands(cell, -half, half, [x for x in range(-edge, edge + 1, 5) if abs(x) > d_n_width / 2 + 1.7],
                 range(-edge, edge + 1, 4))
    box(cell, "Metal1", -half, VSS_RAIL[0], half, VSS_RAIL[1])
    tap(cell, "p", -half + 3.5, half - 3.5, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
    box(cell, "Metal1", -half, VDD_RAIL[0], half, VDD_RAIL[1])
    tap(cell, "n", -half + 3.5, half - 3.5, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)

    # Split the inversion capacitor in four
    cap_top = 0
    for part in range(CINV_PARTS):
        y = CAP_Y0 + part * CAP_PITCH
        cap_width = active_width("pmos", "cinv")
        cap = Mos(cell, "pmos", "cinv", -cap_width / 2, y)
        if part:
            box(cell, "Metal1", -half, y - 1.8, half, y - 0.6)
            tap(cell, "n", -half + 3.5, half - 3.5, y - 1.6, y - 0.8)
        cap.extend(cell, 0, y - 0.7)
        cap.extend(cell, 1, y - 0.7)
        box(cell, "GatPoly", cap.poly[0], y + cap.height + 0.1, cap.poly[1], y + cap.height + 0.9)
        via(cell, "GatPoly", "Metal1", 0, y + cap.height + 0.5, int((cap.poly[1] - cap.poly[0] - 0.3) / 0.34) + 1, 1)
        box(cell, "Metal1", cap.x1, y + cap.height + 0.25, cap.x2, y + cap.height + 0.75)
        via(cell, "Metal1", "TopMetal1", 0, y + cap.height + 0.5)
        cap_top = y + cap.height + 0.9
    box(cell, "NWell", -half, PMOS_BOTTOM - 0.4, half, cap_top + 0.6)

    # Place the MIM bank on vss
    mim = pcell("cmim", w=f"{CMIM_SIDE:g}u", l=f"{CMIM_SIDE:g}u")
    for index in range(CMIM_PER_PATH):
        place(cell, mim, -CMIM_SIDE / 2, MIM_Y + 0.6 + index * (CMIM_SIDE + 1.0))
        if index:
            y = MIM_Y + 0.6 + index * (CMIM_SIDE + 1.0)
            box(cell, "TopMetal1", -CMIM_SIDE / 2 + 0.09, y - 1.1, CMIM_SIDE / 2 - 0.09, y + 0.1)
    box(cell, "TopMetal1", -2, 8.3, 2, MIM_Y + 1.0)

    # Strap the supplies at the slice edges
    vdd_x, vss_x = -half + 1.5, half - 1.5
    box(cell, "Metal2", vdd_x - 1, -1, vdd_x + 1, CAP_Y0 + (CINV_PARTS - 1) * CAP_PITCH - 0.6)
    box(cell, "Metal2", vss_x - 1, -1, vss_x + 1, MIM_Y + 3)
    via(cell, "Metal1", "Metal2", vss_x, sum(VSS_RAIL) / 2, 4, 2)
    via(cell, "Metal1", "Metal2", vdd_x, sum(VDD_RAIL) / 2, 4, 2)
    for part in range(1, CINV_PARTS):
        via(cell, "Metal1", "Metal2", vdd_x, CAP_Y0 + part * CAP_PITCH - 1.2, 4, 2)
    box(cell, "Metal5", CMIM_SIDE / 2 - 1, MIM_Y, vss_x + 1, MIM_Y + 3)
    via(cell, "Metal2", "Metal5", vss_x, MIM_Y + 1.5, 2, 4)
    return cell, b_x + 0.75


def draw_pin(cell, name, metal, x, y):
    cell.shapes(pin_layer[metal]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(pin_layer[metal]).insert(pya.DText(name, pya.DTrans(x, y)))


def route(cell, points, sign):
    """Pulse line: Metal3 horizontals and Metal4 verticals, vias at each corner."""
    length = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        metal = "Metal3" if y1 == y2 else "Metal4"
        xs, ys = sorted((x1, x2)), sorted((sign * y1, sign * y2))
        box(cell, metal, xs[0] - 0.15, ys[0] - 0.15, xs[1] + 0.15, ys[1] + 0.15)
        length += abs(x2 - x1) + abs(y2 - y1)
    for x, y in points[1:-1]:
        via(cell, "Metal3", "Metal4", x, sign * y)
    return length


def main():
    top = layout.create_cell("mixer_core")
    slice_cell, land_x = build_slice()
    nand, nand_inputs, nand_out = build_nand3()

    # Place the slices mirrored both ways
    inner = CENTRE_HALF + SLICE_PITCH / 2
    outer = inner + SLICE_PITCH
    # Number the paths by side, position and half
    paths = {(+1, 0, +1): 2, (+1, 1, +1): 3, (-1, 0, +1): 1, (-1, 1, +1): 0,
             (+1, 0, -1): 4, (+1, 1, -1): 5, (-1, 0, -1): 7, (-1, 1, -1): 6}
    codes = {(+1, +1): pya.DTrans.R0, (-1, +1): pya.DTrans.M90,
             (+1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}
    for (side, position, half), path in paths.items():
        x = side * (inner if position == 0 else outer)
        place(top, slice_cell, x, 0, codes[(side, half)])
        draw_pin(top, f"bb{path}", "TopMetal1", x, half * 50.0)

    # Build the rf trunk as an H tree
    tap_x = (inner + outer) / 2
    for side in (+1, -1):
        box(top, "Metal3", side * (inner - 16), -5, side * (outer + 16), 5)
        via(top, "Metal3", "TopMetal1", side * tap_x, 0, 2, 2)
    box(top, "TopMetal1", -tap_x - 1, -2.5, tap_x + 1, 2.5)
    draw_pin(top, "rf", "TopMetal1", 0, 0)

    # Draw the centre rows for the gates
    ties = layout.create_cell("centre_ties")
    points = [x for x in range(7, int(CENTRE_HALF) - 1, 4)]
    supply_bands(ties, 0, CENTRE_HALF, points, points)
    tap(ties, "p", 6.0, CENTRE_HALF - 1.0, VSS_RAIL[0] + 0.2, VSS_RAIL[1] - 0.2)
    tap(ties, "n", 6.0, CENTRE_HALF - 1.0, VDD_RAIL[0] + 0.2, VDD_RAIL[1] - 0.2)
    for half in (+1, -1):
        box(top, "Metal1", -CENTRE_HALF, half * VSS_RAIL[0], CENTRE_HALF, half * VSS_RAIL[1])
        box(top, "Metal1", -CENTRE_HALF, half * VDD_RAIL[0], CENTRE_HALF, half * VDD_RAIL[1])
        box(top, "NWell", -CENTRE_HALF, half * (PMOS_BOTTOM - 0.4), CENTRE_HALF, half * (VDD_RAIL[1] + 0.6))
        for side in (+1, -1):
            place(top, ties, 0, 0, codes[(side, half)])
    draw_pin(top, "vss", "Metal1", 0, sum(VSS_RAIL) / 2)
    draw_pin(top, "vdd", "Metal1", 0, sum(VDD_RAIL) / 2)

    # Run the clock and rail spines
    spine_x = {name: (index - (len(SPINES) - 1) / 2) * SPINE_PITCH for index, name in enumerate(SPINES)}
    for name, x in spine_x.items():
        if name is None:
            continue
        box(top, "Metal4", x - 0.2, -GAP_END, x + 0.2, GAP_END)
        draw_pin(top, name, "Metal4", x, GAP_END - 0.3)

    # Tap the gate inputs on Metal3 tracks
    lengths = {}
    for half in (+1, -1):
        row = {}
        for (side, position, h), path in paths.items():
            if h == half:
                row[(side, position)] = path
        for side in (+1, -1):
            taps = []
            code = codes[(side, half)]
            for position in (0, 1):
                path = row[(side, position)]
                clock = "clk" if path % 2 == 0 else "clkb"
                signals = [f"r{(path + 5) % 8}", f"r{(path + 7) % 8}", clock]
                origin = NAND_X[position]
                for signal, input_x in zip(signals, nand_inputs):
                    taps.append((spine_x[signal], side * (origin + input_x)))
            # Both sides take their taps in spine order, so that on every track the left
            # tap ends left of where the right tap starts.
            for track, (x_spine, x_gate) in enumerate(sorted(taps)):
                y = half * (TRACK_Y0 + track * TRACK_PITCH)
                box(top, "Metal3", x_spine, y - 0.15, x_gate, y + 0.15)
                via(top, "Metal3", "Metal4", x_spine, y)
                via(top, "Metal1", "Metal3", x_gate, y)
            for position in (0, 1):
                place(top, nand, side * NAND_X[position], 0, code)

            # Route pulse lines of equal length
            start_inner = side * (NAND_X[0] + nand_out)
            start_outer = side * (NAND_X[1] + nand_out)
            land_inner = side * (inner + land_x)
            land_outer = side * (outer + land_x)
            outer_points = [(start_outer, PULSE_Y[1]), (land_outer, PULSE_Y[1]), (land_outer, LAND_Y)]
            outer_length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(outer_points, outer_points[1:]))
            direct = abs(land_inner - start_inner) + (PULSE_Y[0] - RETURN_Y) + (LAND_Y - RETURN_Y)
            turn = land_inner + side * (outer_length - direct) / 2
            inner_points = [(start_inner, PULSE_Y[0]), (turn, PULSE_Y[0]), (turn, RETURN_Y),
                            (land_inner, RETURN_Y), (land_inner, LAND_Y)]
            for points in (outer_points, inner_points):
                via(top, "Metal2", "Metal3", points[0][0], half * points[0][1])
            lengths[row[(side, 1)]] = route(top, outer_points, half)
            lengths[row[(side, 0)]] = route(top, inner_points, half)

    # Measure the MIM on the drawn layer
    mim = pya.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged()
    mim_area = mim.area() * layout.dbu ** 2
    largest = max(max(p.bbox().width(), p.bbox().height()) for p in mim.each()) * layout.dbu
    print(f"MIM area: {mim_area:.0f} um2 in {mim.count()} devices, the largest {largest:g} um on a side")
    for path in sorted(lengths):
        print(f"pulse line {path}: {lengths[path]:.2f} um")
    if mim_area > 85000 or largest > 75:
        fail("MIM area over 85,000 um2 or a device over 75 um")
    box_size = top.dbbox()
    print(f"core: {box_size.width():.1f} by {box_size.height():.1f} um")
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/mixer_core.gds")
    print("wrote build/layout/mixer_core.gds")


main()
