import os
import sys

import klayout.db as db

# device sizes, as in the pump core schematic (um)
FLYING_SIDE = 43.0
RESERVOIR_SIDE = 74.5
RESERVOIR_UNITS = 6
RESERVOIR_PLACES = 8
ISOLATION_WIDTH, ISOLATION_LENGTH = 14.0, 18.0
INPUT = {"w": 24.0, "l": 0.6, "ng": 4}
OUTPUT = {"w": 72.0, "l": 0.5, "ng": 12}
SELECTOR = {"w": 2.0, "l": 0.5, "ng": 1}
TIE = {"w": 1.0, "l": 1.0, "ng": 1}
REST = {"w": 0.3, "l": 60.0, "ng": 1}
PARK_UP = {"w": 2.0, "l": 0.5, "ng": 1}
PARK_DOWN = {"w": 40.0, "l": 0.6, "ng": 8}
PRECHARGE = {"w": 4.0, "l": 0.6, "ng": 1}
SLICES = 5
PORTS = (["VDD", "VSS", "VBOOT", "V1", "EN"] + [f"{name}{number}" for number in range(SLICES) for name in ("P", "PB")]
         + [f"WELL{stage}_{number}" for number in range(SLICES) for stage in (1, 2)])

ACTIV, POLY, CONT, PSD, NWELL, OXIDE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
METAL = {"Metal1": M1, "Metal2": M2, "Metal3": M3, "Metal4": M4, "Metal5": M5, "TopMetal1": TM1}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
names = {}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hline(cell, layer, x1, x2, y, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def fresh(name):
    names[name] = names.get(name, -1) + 1
    return layout.create_cell(f"{name}_{names[name]}" if names[name] else name)


def pcell(name, **parameters):
    """One PCell variant of the kit, parameters as strings."""
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcell.made:
        text = {k: (f"{v:g}u" if isinstance(v, float) else v) for k, v in parameters.items()}
        pcell.made[key] = layout.create_cell(name, "SG13_dev", text)
        if pcell.made[key] is None:
            sys.exit(f"the kit has no PCell {name}")
    return pcell.made[key]


pcell.made = {}


def put(parent, child, x=0.0, y=0.0, flip=None):
    """Place child at (x, y), mirrored about the y axis, flipped about the x axis, turned by 90 degrees or both."""
    code = {None: db.DTrans.R0, "mirror": db.DTrans.M90, "flip": db.DTrans.M0, "turn": db.DTrans.R90,
            "turn_mirror": db.DTrans.M45}[flip]
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(code, db.DVector(grid(x), grid(y)))))


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = [VIA1, VIA2, VIA3, VIA4]


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack: the kit's for TopMetal1, else one cut a level with pads of the minimum metal area."""
    if top == "TopMetal1":
        put(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                        vt1_columns=1, vt1_rows=1), x, y)
        return
    first, last = STACK.index(bottom), STACK.index(top)
    for level in range(first, last + 1):
        rect(cell, METAL[STACK[level]], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    for level in range(first, last):
        rect(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def boxes(cell, layer):
    return sorted((box for box in db.Region(cell.begin_shapes_rec(layout.layer(*layer))).each()),
                  key=lambda polygon: polygon.bbox().left)


def tap(cell, x1, y1, x2, y2, p_type=True):
    """A tap of diffusion with a contact array and Metal1 over it."""
    rect(cell, ACTIV, x1, y1, x2, y2)
    if p_type:
        rect(cell, PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    rect(cell, M1, x1, y1, x2, y2)
    columns = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
    rows = max(1, int((y2 - y1 - 0.14 + 0.18) / 0.34))
    x0 = (x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2
    y0 = (y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2
    for i in range(columns):
        for j in range(rows):
            rect(cell, CONT, x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)


class Mos:
    """A kit transistor with its gate strapped above, its sources strapped below on Metal1 and its drains on Metal2."""

    def __init__(self, kind, size, drain_at=0.5):
        self.cell = fresh(f"{kind}_{size['w']:g}_{size['l']:g}")
        device = pcell(kind, w=size["w"], l=size["l"], ng=str(size["ng"]))
        put(self.cell, device)
        dbu = layout.dbu
        columns = [box.bbox() for box in boxes(device, M1)]
        fingers = [box.bbox() for box in boxes(device, POLY)]
        active = db.Region(device.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        self.width, self.height = active.width() * dbu, active.height() * dbu
        height = self.height
        self.centres = [(box.left + box.right) / 2 * dbu for box in columns]
        left, right = fingers[0].left * dbu, fingers[-1].right * dbu
        # gate strap
        rect(self.cell, POLY, left, height + 0.18, right, height + 0.54)
        for finger in fingers:
            middle = (finger.left + finger.right) / 2 * dbu
            rect(self.cell, CONT, middle - 0.08, height + 0.28, middle + 0.08, height + 0.44)
        rect(self.cell, M1, left, height + 0.21, right, height + 0.51)
        self.gate = (left, right, height + 0.36)
        # source strap
        sources = self.centres[0::2]
        for x in sources:
            rect(self.cell, M1, x - 0.08, -0.8, x + 0.08, 0.0)
        rect(self.cell, M1, sources[0] - 0.08, -0.8, sources[-1] + 0.08, -0.5)
        self.source = (sources[0] - 0.08, sources[-1] + 0.08, -0.65)
        # drain strap
        drains = self.centres[1::2]
        y = height * drain_at
        for x in drains:
            rect(self.cell, M1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
            rect(self.cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(self.cell, M2, drains[0] - 0.3, y - 0.25, drains[-1] + 0.3, y + 0.25)
        self.drain = (drains[0] - 0.3, drains[-1] + 0.3, y)


def placed(terminal, x, y):
    """A terminal (left, right, y) of a device placed at (x, y)."""
    left, right, height = terminal
    return x + left, x + right, y + height


# flying capacitor stage: two capacitors, isolated input pair, output well, rest devices
# Each stage is drawn for its left half (A side) and mirrored about the slice axis for the B side.

SIDE = FLYING_SIDE
GAP = 4.6                                  # capacitor to slice axis
LINE_A, LINE_B = -20.0, -22.0              # Metal3 lines of the left half
DROP = SIDE + 2.32                         # top-plate drop below the device rows
BOX_Y = DROP + 3.0                         # interior bottom of the isolation box
BOX_X = -(ISOLATION_LENGTH - 2.1) / 2
input_device = Mos("nmosHV", INPUT)
output_device = Mos("pmosHV", OUTPUT, drain_at=0.6)
selector_device = Mos("pmosHV", SELECTOR)
tie_device = Mos("pmosHV", TIE)
IN_BOTTOM = BOX_Y + 2.0
IN_TOP = IN_BOTTOM + input_device.height
BOX_TOP = BOX_Y + ISOLATION_WIDTH - 1.05
WELL_Y = BOX_TOP + 0.62 + 3.6
OUT_TOP = WELL_Y + output_device.height
CROSS_B, CROSS_A = BOX_TOP + 1.2, BOX_TOP + 2.4
PARK_Y = WELL_Y - 0.95
TIE_Y = WELL_Y + 0.5
GATE_Y = TIE_Y + tie_device.gate[2]
OUT_Y = WELL_Y + output_device.drain[2]
IN_Y = BOX_Y - 0.555
MIRROR = OUT_TOP + 2.9                     # stage 2 is stage 1 mirrored about this line
REST_X = -(GAP + SIDE + 0.6 + 1.0)
HALF = -REST_X + 3.1                       # half the slice pitch
BUS_Y = -3.0


def rest_cell():
    """The long plate pull-down, drawn along x, gate contact near the drain end."""
    cell = fresh("rest")
    put(cell, pcell("nmosHV", w=REST["w"], l=REST["l"], ng="1"))
    length = REST["l"]
    end = length + 0.68
    tab = 0.34 + length - 1.0
    rect(cell, POLY, tab - 0.25, 0.3, tab + 0.25, 1.1)
    rect(cell, CONT, tab - 0.08, 0.78, tab + 0.08, 0.94)
    rect(cell, M1, tab - 0.15, 0.71, tab + 0.15, 1.01)
    rect(cell, OXIDE, -0.52, -0.52, end + 0.27, 1.45)
    # drain pad to Metal2, beside the device
    rect(cell, M1, end - 0.23, -0.6, end - 0.07, 0.3)
    rect(cell, M1, end - 0.26, -0.6, end - 0.04, -0.3)
    rect(cell, VIA1, end - 0.245, -0.545, end - 0.055, -0.355)
    rect(cell, M2, end - 0.4, -0.6, end + 0.1, -0.3)
    # source to the tap strip
    rect(cell, M1, 0.07, 0.0, 0.23, 2.6)
    cell.tab, cell.end = tab, end
    return cell


def stage_cell():
    cell = fresh("stage")

    def both(layer, x1, y1, x2, y2):
        rect(cell, layer, x1, y1, x2, y2)
        rect(cell, layer, -x1, y1, -x2, y2)

    def both_via(x, y, bottom, top, columns=1, rows=1):
        via(cell, x, y, bottom, top, columns, rows)
        via(cell, -x, y, bottom, top, columns, rows)

    def both_cut(layer, x, y):
        both(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # flying capacitors, bottom plates tabbed to the phase lines
    capacitor = pcell("cmim", w=SIDE, l=SIDE)
    put(cell, capacitor, -(GAP + SIDE), 0.0)
    put(cell, capacitor, GAP + SIDE, 0.0, "mirror")
    both(M5, -(GAP - 0.6), 0.15 * SIDE, -0.5, 0.85 * SIDE)
    # top-plate drops to the Metal3 lines
    both(TM1, LINE_A - 0.82, SIDE - 1.0, LINE_A + 0.82, DROP + 0.82)
    both_via(LINE_A, DROP, "Metal3", "TopMetal1", 2, 2)
    # isolated input pair
    put(cell, pcell("isolbox", w=ISOLATION_WIDTH, l=ISOLATION_LENGTH, cont_ring="O"), BOX_X, BOX_Y)
    origin = -2.0 - input_device.width
    put(cell, input_device.cell, origin, IN_BOTTOM)
    put(cell, input_device.cell, -origin, IN_BOTTOM, "mirror")
    tap(cell, -0.5, IN_BOTTOM, 0.5, IN_TOP)
    rect(cell, M1, -0.3, IN_BOTTOM - 0.8, 0.3, IN_BOTTOM)
    rect(cell, M1, origin - 1.2, IN_BOTTOM - 0.8, -origin + 1.2, IN_BOTTOM - 0.5)
    rect(cell, OXIDE, origin - 0.8, IN_BOTTOM - 1.2, -origin + 0.8, IN_TOP + 1.0)
    both(M1, origin - 1.2, IN_Y - 0.14, origin - 0.9, IN_BOTTOM - 0.5)
    both_via(-4.0, IN_Y, "Metal1", "Metal4")
    gate = placed(input_device.gate, origin, IN_BOTTOM)
    drain = placed(input_device.drain, origin, IN_BOTTOM)
    both(M1, gate[0] - 0.9, gate[2] - 0.15, gate[0], gate[2] + 0.15)
    both_cut(VIA1, gate[0] - 0.75, gate[2])
    both(M2, gate[0] - 0.6, gate[2] - 0.15, LINE_B - 0.2, gate[2] + 0.15)
    both_cut(VIA2, LINE_B, gate[2])
    both(M2, drain[0], drain[2] - 0.25, LINE_A - 0.2, drain[2] + 0.25)
    both_cut(VIA2, LINE_A, drain[2])
    input_gate = gate[2]
    # output well: switch, selector, tie and tap on each side
    output_x = -6.8 - output_device.width
    selector_x = -5.5
    selector_y = OUT_TOP - selector_device.height
    put(cell, output_device.cell, output_x, WELL_Y)
    put(cell, output_device.cell, -output_x, WELL_Y, "mirror")
    put(cell, selector_device.cell, selector_x, selector_y)
    put(cell, selector_device.cell, -selector_x, selector_y, "mirror")
    tie_x = -tie_device.width / 2
    put(cell, tie_device.cell, tie_x, TIE_Y)
    tap(cell, -0.5, OUT_TOP - 2.0, 0.5, OUT_TOP, p_type=False)
    well = (output_x - 0.62, WELL_Y - 0.62, -output_x + 0.62, OUT_TOP + 0.62)
    rect(cell, NWELL, *well)
    rect(cell, OXIDE, *well)
    gate = placed(output_device.gate, output_x, WELL_Y)
    source = placed(output_device.source, output_x, WELL_Y)
    drain = placed(output_device.drain, output_x, WELL_Y)
    selector_source = placed(selector_device.source, selector_x, selector_y)
    selector_drain = placed(selector_device.drain, selector_x, selector_y)
    column = output_x + output_device.centres[-1]
    # gates of switch and selector, to the far Metal3 line
    both(M1, LINE_B, gate[2] - 0.15, selector_x + selector_device.gate[1], gate[2] + 0.15)
    both_via(LINE_B, gate[2], "Metal1", "Metal3")
    # sources of switch and selector, to the near Metal3 line
    both(M1, LINE_A, source[2] - 0.15, source[1], source[2] + 0.15)
    both_via(LINE_A, source[2], "Metal1", "Metal3")
    both(M1, column - 0.08, selector_source[2] - 0.15, selector_source[1], selector_source[2] + 0.15)
    # selector drains joined over the axis, the well line
    rect(cell, M2, selector_drain[0], selector_drain[2] - 0.25, -selector_drain[0], selector_drain[2] + 0.25)
    # switch drains to the output rail
    for x in (drain[0] + 1.5, (drain[0] + drain[1]) / 2, drain[1] - 1.5):
        both_via(x, drain[2], "Metal2", "Metal4")
    # well tap and tie drain on the well line, tie gate and source to their rails
    well_line = selector_drain[2]
    cell.well_line = well_line
    rect(cell, M1, -0.2, well_line - 0.15, 0.2, well_line + 0.15)
    rect(cell, VIA1, -0.095, well_line - 0.095, 0.095, well_line + 0.095)
    tie_gate = placed(tie_device.gate, tie_x, TIE_Y)
    tie_source = placed(tie_device.source, tie_x, TIE_Y)
    tie_drain = placed(tie_device.drain, tie_x, TIE_Y)
    vline(cell, M2, (tie_drain[0] + tie_drain[1]) / 2, tie_drain[2] - 0.25, well_line + 0.25, 0.3)
    rect(cell, M1, -2.45, tie_gate[2] - 0.15, tie_gate[1], tie_gate[2] + 0.15)
    via(cell, -2.3, GATE_Y, "Metal1", "Metal4")
    rect(cell, M1, -2.45, tie_source[2] - 0.15, tie_source[1], tie_source[2] + 0.15)
    vline(cell, M1, -2.3, PARK_Y - 0.15, tie_source[2], 0.3)
    via(cell, -2.3, PARK_Y, "Metal1", "Metal4")
    # crossings of the two plates
    rect(cell, M2, LINE_B - 0.2, CROSS_B - 0.25, -LINE_A + 0.2, CROSS_B + 0.25)
    rect(cell, M2, LINE_A - 0.2, CROSS_A - 0.25, -LINE_B + 0.2, CROSS_A + 0.25)
    for x, y in ((LINE_B, CROSS_B), (-LINE_A, CROSS_B), (LINE_A, CROSS_A), (-LINE_B, CROSS_A)):
        rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # rest devices along the slice edges, with their substrate ties
    rest = rest_cell()
    rest_y = PARK_Y - rest.tab
    top = rest_y + rest.end
    put(cell, rest, REST_X, rest_y, "turn")
    put(cell, rest, -REST_X, rest_y, "turn_mirror")
    both(M2, REST_X + 0.3, top - 0.3, LINE_A + 0.2, top)
    both_cut(VIA2, LINE_A, top - 0.15)
    both_via(REST_X - 0.86, PARK_Y, "Metal1", "Metal4")
    tap(cell, -HALF + 0.2, BUS_Y - 0.5, -HALF + 0.8, MIRROR - 0.5)
    tap(cell, HALF - 0.8, BUS_Y - 0.5, HALF - 0.2, MIRROR - 0.5)
    both(PSD, -HALF, BUS_Y - 0.68, -HALF + 0.98, MIRROR - 0.32)
    both(M1, -HALF + 0.2, MIRROR - 1.0, -HALF + 0.8, MIRROR)
    # Metal3 lines
    both(M3, LINE_A - 0.25, DROP - 0.3, LINE_A + 0.25, top)
    both(M3, LINE_B - 0.25, input_gate - 0.3, LINE_B + 0.25, gate[2] + 0.3)
    # rails across the slice: stage input, park, tie gate, stage output
    for y in (IN_Y, PARK_Y, GATE_Y, OUT_Y):
        hline(cell, M4, -HALF, HALF, y, 1.0)
    hline(cell, M1, -HALF, HALF, BUS_Y, 1.0)
    return cell


def slice_cell():
    cell = fresh("slice")
    stage = stage_cell()
    put(cell, stage)
    put(cell, stage, 0.0, 2 * MIRROR, "flip")
    cell.wells = (stage.well_line, 2 * MIRROR - stage.well_line)
    top = 2 * MIRROR - BUS_Y
    # phase lines: P crosses from the left line to the right one between the stages, PB passes under it on Metal4
    rect(cell, M5, -2.5, BUS_Y, -0.5, MIRROR + 1.0)
    rect(cell, M5, -2.5, MIRROR - 1.0, 2.5, MIRROR + 1.0)
    rect(cell, M5, 0.5, MIRROR - 1.0, 2.5, top)
    rect(cell, M5, 0.5, BUS_Y, 2.5, MIRROR - 2.0)
    rect(cell, M5, -2.5, MIRROR + 2.0, -0.5, top)
    for x, y in ((1.5, MIRROR - 2.4), (-1.5, MIRROR + 2.4)):
        rect(cell, VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, M4, -1.8, MIRROR - 2.7, 1.8, MIRROR - 2.1)
    rect(cell, M4, -1.8, MIRROR - 2.7, -1.2, MIRROR + 2.7)
    return cell


def label(cell, layer, text, x, y):
    label.places[text] = (cell, layer, x, y)


def write_labels():
    """Port labels and pins on metal, in the order of the subcircuit's ports."""
    for text in PORTS:
        cell, layer, x, y = label.places[text]
        cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))
        rect(cell, (layer[0], 2), x - 0.2, y - 0.2, x + 0.2, y + 0.2)


label.places = {}


def main(path):
    top = layout.create_cell("pump_core")
    pump_slice = slice_cell()
    pitch = 2 * HALF
    for number in range(SLICES):
        put(top, pump_slice, number * pitch, 0.0)
        label(top, M5, f"P{number}", number * pitch - 1.5, BUS_Y + 0.5)
        label(top, M5, f"PB{number}", number * pitch + 1.5, BUS_Y + 0.5)
        for stage, y in zip((1, 2), pump_slice.wells):
            label(top, M2, f"WELL{stage}_{number}", number * pitch, y)
    edge = (SLICES - 1) * pitch + HALF
    height = 2 * MIRROR - BUS_Y + 0.5

    # collectors: the rails of both stages meet vertical Metal3 lines beyond the last slice
    vdd, v1, park, vboot, vss = (edge + 2.0 + 3.0 * n for n in range(5))
    rails = {IN_Y: vdd, PARK_Y: park, GATE_Y: vboot, OUT_Y: v1,
             2 * MIRROR - IN_Y: v1, 2 * MIRROR - PARK_Y: park, 2 * MIRROR - GATE_Y: vboot, 2 * MIRROR - OUT_Y: vboot}
    for y, x in rails.items():
        hline(top, M4, edge - 1.0, vboot + 1.5, y, 1.0)
        via(top, x, y, "Metal3", "Metal4")

    # park inverter and precharge diodes, with their substrate ties
    x0 = vss + 4.0
    hline(top, M1, edge - 1.0, x0 + 6.0, BUS_Y, 1.0)
    tap(top, x0 - 3.0, BUS_Y, x0 - 2.4, 44.0)
    via(top, vss, BUS_Y, "Metal1", "Metal3")

    def device(size, kind, y):
        mos = Mos(kind, size)
        put(top, mos.cell, x0, y)
        rect(top, OXIDE, x0 - 0.7, y - 0.7, x0 + mos.width + 0.7, y + mos.height + 0.9)
        return mos, placed(mos.gate, x0, y), placed(mos.source, x0, y), placed(mos.drain, x0, y)

    def hop(terminal, target, metal1=True):
        """From the left end of a terminal to a collector line on Metal2."""
        left, right, y = terminal
        if metal1:
            rect(top, M1, x0 - 0.9, y - 0.15, right, y + 0.15)
            via(top, x0 - 0.7, y, "Metal1", "Metal2")
        rect(top, M2, target - 0.3, y - 0.2, max(left, x0 - 0.5), y + 0.2)
        rect(top, VIA2, target - 0.095, y - 0.095, target + 0.095, y + 0.095)
        return y

    used = {x: [] for x in (vdd, v1, park, vboot)}
    down, gate, source, drain = device(PARK_DOWN, "nmosHV", 4.0)
    rect(top, M1, x0 - 3.0, source[2] - 0.15, source[1], source[2] + 0.15)
    used[park].append(hop(drain, park, False))
    enable = x0 + max(3.3, down.width + 1.5)
    rect(top, M1, gate[0], gate[2] - 0.15, enable + 0.2, gate[2] + 0.15)
    via(top, enable, gate[2], "Metal1", "Metal2")
    up, gate_up, source_up, drain_up = device(PARK_UP, "pmosHV", 16.0)
    rect(top, M1, gate_up[0], gate_up[2] - 0.15, enable + 0.2, gate_up[2] + 0.15)
    via(top, enable, gate_up[2], "Metal1", "Metal2")
    vline(top, M2, enable, gate[2], gate_up[2], 0.42)
    label(top, M2, "EN", enable, (gate[2] + gate_up[2]) / 2)
    tap(top, x0 + up.width + 0.7, 16.0, x0 + up.width + 1.3, 18.0, p_type=False)
    rect(top, M1, source_up[0], source_up[2] - 0.15, x0 + up.width + 1.3, source_up[2] + 0.15)
    vline(top, M1, x0 + up.width + 1.0, source_up[2], 16.0, 0.3)
    rect(top, NWELL, x0 - 0.62, 15.38, x0 + up.width + 1.6, 18.62)
    used[vdd].append(hop(source_up, vdd))
    used[park].append(hop(drain_up, park, False))
    for y, output in ((26.0, v1), (35.0, vboot)):
        diode, gate_d, source_d, drain_d = device(PRECHARGE, "nmosHV", y)
        used[output].append(hop(source_d, output))
        used[vdd].append(hop(drain_d, vdd, False))
        used[vdd].append(hop(gate_d, vdd))

    # reservoir above the slices, with room for all its places
    side = RESERVOIR_SIDE
    unit_pitch = side + 2.0
    columns = (RESERVOIR_PLACES + 1) // 2
    base_x, base_y = -HALF + 1.6, height + 2.6
    unit = pcell("cmim", w=side, l=side)
    for n in range(RESERVOIR_UNITS):
        x, y = base_x + (n % columns) * unit_pitch, base_y + (n // columns) * unit_pitch
        put(top, unit, x, y)
        rect(top, M5, x - 1.0, y - 1.0, x + side + 1.0, y + side + 1.0)
        rect(top, TM1, x - 1.0, y - 1.0, x + side + 1.0, y + side + 1.0)
    right = base_x + min(RESERVOIR_UNITS, columns) * unit_pitch - 1.0
    strap = base_y + side / 2
    rect(top, TM1, right - 1.0, strap - 1.5, vboot + 1.0, strap + 1.5)
    via(top, vboot, strap, "Metal3", "TopMetal1", 2, 2)
    ground = base_y + 10.0
    rect(top, M5, right - 1.0, ground - 1.0, vss + 0.3, ground + 1.0)
    via(top, vss, ground, "Metal3", "Metal5")

    # collector lines
    for x, ends in ((vdd, [IN_Y, *used[vdd]]), (v1, [OUT_Y, 2 * MIRROR - IN_Y, *used[v1]]),
                    (park, [PARK_Y, 2 * MIRROR - PARK_Y, *used[park]]),
                    (vboot, [GATE_Y, 2 * MIRROR - OUT_Y, strap, *used[vboot]]), (vss, [BUS_Y, ground])):
        vline(top, M3, x, min(ends) - 1.0, max(ends) + 1.0, 2.0)
    label(top, M3, "VDD", vdd, IN_Y - 2.0)
    label(top, M3, "VBOOT", vboot, strap - 5.0)
    label(top, M3, "V1", v1, OUT_Y)
    label(top, M1, "VSS", (edge + vss) / 2, BUS_Y)
    write_labels()
    layout.write(path)


if __name__ == "__main__":
    main(os.environ.get("OUT", "build/gds/pump_core.gds"))
