"""Nilpace ring: three npn13G2 CML stages with their band banks, drawn from the SG13G2 PCells."""
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYER = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Via1": (19, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal1": (126, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def nm(value):
    return int(round(value * 1000))


class Cell:
    """Shapes and instances in one cell; a sign of -1 draws the mirror image about x = 0."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.sign = 1

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        self.cell.shapes(layout.layer(*LAYER[layer])).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hline(self, layer, x1, x2, y, width=0.3):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def place(self, child, x=0, y=0, rotation=0, flip=False):
        # flip mirrors about the child's y axis before rotating
        flip = flip != (self.sign < 0)
        code = (rotation // 90 + (2 if flip else 0)) % 4
        trans = db.Trans(code, flip, nm(self.sign * x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def pcell(self, name, params, x=0, y=0, rotation=0, flip=False):
        self.place(layout.create_cell(name, "SG13_dev", params), x, y, rotation, flip)

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": 1, "vn_rows": 1}, x, y)
        # landing pads, so that no inner metal falls under its minimum area
        for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, text, x, y):
        shapes = self.cell.shapes(layout.layer(*PIN[layer]))
        x = self.sign * x
        shapes.insert(db.Box(nm(x) - 100, nm(y) - 100, nm(x) + 100, nm(y) + 100))
        shapes.insert(db.Text(text, db.Trans(nm(x), nm(y))))


# MOS with combs
def mos(kind, width, fingers, length=0.13):
    finger = width / fingers
    pitch = length + 0.38
    device = Cell(f"{kind}_{width:g}_{fingers}_{nm(length)}")
    device.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})
    strips = [0.15 + pitch * i for i in range(fingers + 1)]
    gates = [0.34 + length / 2 + pitch * i for i in range(fingers)]

    # gate bar under the fingers
    device.box("GatPoly", gates[0] - 0.15, -0.56, gates[-1] + 0.15, -0.14)
    for x in gates:
        device.box("Cont", x - 0.08, -0.43, x + 0.08, -0.27)
    device.box("Metal1", gates[0] - 0.13, -0.48, gates[-1] + 0.13, -0.22)

    # source comb over the top
    for x in strips[::2]:
        device.box("Metal1", x - 0.08, finger - 0.1, x + 0.08, finger + 0.52)
    device.box("Metal1", strips[0] - 0.08, finger + 0.22, strips[-1] + 0.08, finger + 0.52)

    # drain comb on Metal2
    middle = finger / 2
    for x in strips[1::2]:
        device.box("Metal1", x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)
        device.box("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    device.box("Metal2", strips[1] - 0.145, middle - 0.145, strips[-2] + 0.145, middle + 0.145)
    return device.cell, strips[-1] + 0.15


PMOS, _ = mos("pmos", 32, 8, 0.26)
SWITCH = {bit: mos("nmos", 3.6 * 2 ** bit, 2 * 2 ** bit) for bit in range(5)}

# Stage floor plan (um, stage axis at x = 0, pair emitters at y = 0)
HALF = 31.5                    # half width; stages abut here
BOTTOM, TOP = -5.5, 89.5
NPN_X = 3.85                   # pair origins, 1 um apart across the axis
INPUT_X, OUTPUT_X = 6.6, 10.0
LOAD_X, RESISTOR_X = 3.0, 9.4   # PMOS and rppd origins
VPL_Y, VDDA_Y, VSS_Y = 6.65, 12.5, -4.5
VSS_X, VPL_X, VDDA_X = 30.5, 29.6, 31.3
CAP_X = 4.8                    # inner edge of every MIM of the column
GAP = 1.6                      # MIM to MIM: plates (MIM + 0.6 each side) 0.4 apart, Mn.e 0.24
WIDE_GAP = 2.0                 # main to bit 4, both plates over 10 um: 0.8 apart, Mn.f 0.6
MAIN = 12.7
BANK = [(4, 4), (4, 8), (8, 8), (8, 16), (16, 16)]   # (w, l) of bits 0 to 4
LANE_X = [22.6 + 1.5 * bit for bit in range(5)]       # 20 kOhm bank resistors
TRACK_X = [-0.2 + 0.7 * bit for bit in range(5)]      # band bits in the spine
SWITCH_X = -1.43               # switch origin: source at -3.6, drain -2.33, gate -1.08
SOURCE_X, DRAIN_X, GATE_X, DRAIN_VIA_X = -3.6, -2.33, -1.08, 3.6
SPINE_TIE_X = 1.5


def bank_rows():
    """MIM bottom edge of the main cap and of bits 4 down to 0, stacked up the column."""
    rows, y = {}, 14.5
    rows["main"] = y
    y += MAIN + WIDE_GAP
    for bit in (4, 3, 2, 1, 0):
        rows[bit] = y
        y += BANK[bit][1] + GAP
    return rows


ROWS = bank_rows()


def centre(bit):
    return ROWS[bit] + BANK[bit][1] / 2


def side(stage, sign, load):
    """One half of a stage: its HBT, load, output column and bank resistors."""
    stage.sign = sign

    # HBT and its taps to the channel
    stage.pcell("npn13G2", {"Nx": 4, "le": "0.9u"}, NPN_X, 0)
    stage.vline("Metal1", INPUT_X, -2.0, -1.1)
    stage.via("Metal1", "Metal3", INPUT_X, -1.8)
    stage.vline("Metal3", INPUT_X, BOTTOM, -1.8)
    stage.vline("Metal1", OUTPUT_X, 1.4, 2.0)
    stage.via("Metal1", "Metal4", OUTPUT_X, 1.8)
    stage.vline("Metal4", OUTPUT_X, BOTTOM, 1.8)
    for x in (3.0, 14.0, 20.0):
        stage.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, -5.3)
        stage.via("Metal1", "Metal2", x, -4.6)

    # load: PMOS with its well tie, and the rppd
    stage.place(PMOS, LOAD_X, 7.0)
    stage.box("NWell", 2.6, 6.6, 5.8, 13.4)
    stage.pcell("ntap1", {"w": "1u", "l": "1u"}, 3.5, 12.0)
    stage.vline("Metal1", 4.0, 11.3, VDDA_Y)
    stage.pcell("rppd", {"w": "2u", "l": "2.4u"}, RESISTOR_X, 7.0)
    stage.vline("Metal1", RESISTOR_X + 1.5, 9.6, VDDA_Y)
    stage.via("Metal1", "Metal4", 5.0, VPL_Y)

    # output riser from the output tap to the column
    # The riser starts on the output tap's via stack instead of a collector tap of its own,
    # which keeps the node's wire short.
    stage.via("Metal1", "Metal3", OUTPUT_X, 6.72)
    stage.hline("Metal2", LOAD_X + 4.6, OUTPUT_X, 9.0, 0.29)
    stage.via("Metal2", "Metal3", OUTPUT_X, 9.0)
    stage.vline("Metal3", OUTPUT_X, 1.8, 13.0)
    stage.via("Metal3", "TopMetal1", OUTPUT_X, 13.0)
    stage.vline("TopMetal1", OUTPUT_X, 13.0, ROWS["main"] + 0.5, 1.64)

    # output column: main cap to vss, then the bank caps, top plates joined on TopMetal1
    stage.pcell("cmim", {"w": f"{MAIN}u", "l": f"{MAIN}u"}, CAP_X, ROWS["main"])
    stage.hline("Metal5", CAP_X + MAIN, VSS_X, 20.0, 0.6)
    stage.via("Metal2", "Metal5", VSS_X, 20.0)
    stage.box("TopMetal1", CAP_X + 0.11, ROWS["main"] + 1, CAP_X + 1.75, centre(0))
    for bit, (w, l) in enumerate(BANK):
        stage.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, CAP_X, ROWS[bit])
        y = centre(bit)
        stage.hline("Metal5", 3.45, CAP_X - 0.5, y, 0.6)
        stage.hline("Metal5", CAP_X + w, LANE_X[bit] + 0.25, y, 0.6)

    # bank resistors: bit end level with its cap, other end to vss
    for bit in range(5):
        x, y = LANE_X[bit], centre(bit)
        upward = y - 38.6 < ROWS["main"]
        origin = y + 0.28 if upward else y - 38.28
        stage.pcell("rppd", {"w": "0.5u", "l": "38u"}, x, origin)
        stage.via("Metal1", "Metal5", x + 0.25, y)
        far = origin + 38.28 if upward else origin - 0.28
        stage.via("Metal1", "Metal2", x + 0.25, far)
        stage.hline("Metal2", x + 0.25, VSS_X, far)
    stage.vline("Metal2", VSS_X, VSS_Y, TOP - 0.6, 0.4)

    if load:
        # stands in for the divider or buffer input
        stage.pcell("cmim", {"w": "3.1u", "l": "3.1u"}, 22.0, 3.5)
        stage.box("TopMetal1", 22.7, 4.0, 24.4, 16.0)
        stage.box("TopMetal1", 16.0, 14.3, 24.4, 16.0)
        stage.hline("Metal5", 25.1, VSS_X, 5.0, 0.6)
        stage.via("Metal2", "Metal5", VSS_X, 5.0)


def spine(stage):
    """Switches on the axis, each between its own cap pair, and the band bits beside them."""
    stage.sign = 1
    for bit in range(5):
        cell, width = SWITCH[bit]
        y = centre(bit)
        bottom = y - width / 2
        stage.place(cell, SWITCH_X, bottom, rotation=90)
        stage.via("Metal1", "Metal5", SOURCE_X, y)
        stage.hline("Metal2", DRAIN_X - 0.145, DRAIN_VIA_X, y, 0.29)
        stage.via("Metal2", "Metal5", DRAIN_VIA_X, y)
        gate_y = bottom - 0.35
        stage.vline("Metal1", GATE_X, gate_y - 0.1, bottom + 0.5, 0.26)
        stage.via("Metal1", "Metal3", GATE_X, gate_y)
        stage.hline("Metal3", GATE_X, TRACK_X[bit], gate_y)
        stage.via("Metal3", "Metal4", TRACK_X[bit], gate_y)
        stage.vline("Metal4", TRACK_X[bit], gate_y, TOP)
        stage.pcell("ptap1", {"w": "1u", "l": "1u"}, SPINE_TIE_X - 0.5, y - 0.5)
    stage.vline("Metal1", SPINE_TIE_X, centre(4), TOP - 1.0)
    stage.hline("Metal1", SPINE_TIE_X, VSS_X, TOP - 1.0)
    stage.via("Metal1", "Metal2", VSS_X, TOP - 1.0)


def draw_stage(name, load=False):
    stage = Cell(name)

    # pair and tail strap
    stage.box("Metal2", -3.0, -0.7, 3.0, 0.7)
    for sign in (1, -1):
        side(stage, sign, load)
    stage.sign = 1

    # rails shared by both halves
    stage.hline("Metal4", -HALF, HALF, VPL_Y)
    stage.hline("Metal1", -HALF, HALF, VDDA_Y, 0.4)
    stage.hline("Metal2", -HALF, HALF, VSS_Y, 0.6)
    for x in (-5.065, 5.065):
        stage.hline("Metal1", x, 0, VPL_Y, 0.26)
    spine(stage)
    return stage.cell


STAGES = [draw_stage(f"ring_stage{number}", load=number == 3) for number in (1, 2, 3)]

# Ring floor plan
# Stages 1 and 2 sit side by side and stage 3 hangs below them upside down, so the three
# pairs face one channel. The channel depth makes the 2-to-3 and 3-to-1 links as long as
# the 1-to-2 link (70 um of channel wire on average), and stage 2 is mirrored so that the
# two wires of a link differ by 7 um at most.
DROP = 49.5
CHANNEL_TOP, CHANNEL_BOTTOM = BOTTOM, -DROP - BOTTOM
ring = Cell("ring")
placements = [db.Trans(0, False, nm(-HALF), 0), db.Trans(2, True, nm(HALF), 0),
              db.Trans(0, True, 0, nm(-DROP))]
for stage, trans in zip(STAGES, placements):
    ring.cell.insert(db.CellInstArray(stage.cell_index(), trans))


def link(net, source_x, target_x, y, source_end, target_end):
    """Output (Metal4) to the next base (Metal3) along one Metal5 track of the channel."""
    ring.vline("Metal4", source_x, min(source_end, y), max(source_end, y))
    ring.via("Metal4", "Metal5", source_x, y)
    ring.hline("Metal5", source_x, target_x, y)
    ring.via("Metal3", "Metal5", target_x, y)
    ring.vline("Metal3", target_x, min(target_end, y), max(target_end, y))
    ring.label("Metal5", net, (source_x + target_x) / 2, y)


# stage 1 to 2 at the top of the channel, then 2 to 3 and 3 to 1
# ckn has the longer run, so it takes the shallower track and both wires come to 70 um.
link("ckp", -HALF + OUTPUT_X, HALF + INPUT_X, -11.0, CHANNEL_TOP, CHANNEL_TOP)
link("ckn", -HALF - OUTPUT_X, HALF - INPUT_X, -7.0, CHANNEL_TOP, CHANNEL_TOP)
link("bufp", HALF - OUTPUT_X, -INPUT_X, -16.0, CHANNEL_TOP, CHANNEL_BOTTOM)
link("bufn", HALF + OUTPUT_X, INPUT_X, -20.0, CHANNEL_TOP, CHANNEL_BOTTOM)
link("ring3p", OUTPUT_X, -HALF + INPUT_X, -30.0, CHANNEL_BOTTOM, CHANNEL_TOP)
link("ring3n", -OUTPUT_X, -HALF - INPUT_X, -34.0, CHANNEL_BOTTOM, CHANNEL_TOP)

# supplies and vpl down to stage 3 through the empty corners
for sign in (1, -1):
    ring.sign = sign
    for y in (VDDA_Y, -DROP - VDDA_Y):
        ring.via("Metal1", "Metal3", HALF + VDDA_X, y)
    ring.vline("Metal3", HALF + VDDA_X, -DROP - VDDA_Y, VDDA_Y)
    ring.hline("Metal1", HALF, HALF + VDDA_X, -DROP - VDDA_Y, 0.4)
    for y in (VPL_Y, -DROP - VPL_Y):
        ring.via("Metal3", "Metal4", HALF + VPL_X, y)
    ring.vline("Metal3", HALF + VPL_X, -DROP - VPL_Y, VPL_Y)
    ring.hline("Metal4", HALF, HALF + VPL_X, -DROP - VPL_Y)
    ring.vline("Metal2", HALF + VSS_X, -DROP - VSS_Y - 0.3, VSS_Y, 0.4)
    ring.hline("Metal2", HALF, HALF + VSS_X + 0.2, -DROP - VSS_Y, 0.6)
ring.sign = 1

# band bits: over stages 1 and 2, down the left side, under stage 3
for bit in range(5):
    top_y, bottom_y = TOP + 1.0 + 0.8 * bit, -DROP - TOP - 1.0 - 0.8 * bit
    edge_x = -2 * HALF - 2.0 - 0.8 * bit
    ends = [(-HALF + TRACK_X[bit], TOP, top_y), (HALF - TRACK_X[bit], TOP, top_y),
            (TRACK_X[bit], -DROP - TOP, bottom_y)]
    for x, end_y, bus_y in ends:
        ring.vline("Metal4", x, min(end_y, bus_y), max(end_y, bus_y))
        ring.via("Metal3", "Metal4", x, bus_y)
    ring.hline("Metal3", edge_x, HALF - TRACK_X[bit], top_y)
    ring.hline("Metal3", edge_x, TRACK_X[bit], bottom_y)
    ring.vline("Metal4", edge_x, bottom_y, top_y)
    for y in (top_y, bottom_y):
        ring.via("Metal3", "Metal4", edge_x, y)
    ring.label("Metal3", f"b{bit}", edge_x + 2.0, top_y)

# ports on the rails and tail straps
for name, x, y in (("tail0", -HALF, 0), ("tail1", HALF, 0), ("tail2", 0, -DROP)):
    ring.label("Metal2", name, x, y)
ring.label("Metal4", "vpl", -HALF - 15.0, VPL_Y)
ring.label("Metal1", "vdda", -HALF - 15.0, VDDA_Y)
ring.label("Metal2", "vss", -HALF - 15.0, VSS_Y)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds", db.SaveLayoutOptions())
