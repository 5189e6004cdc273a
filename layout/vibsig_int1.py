import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_int1.gds")
PNG = os.path.join(ROOT, "doc", "layout_int1.png")

drawing = Drawing("vibsig_int1")
place, box, wire, via, label, resistor = (
    drawing.place, drawing.box, drawing.wire, drawing.via, drawing.label, drawing.resistor)
Mos = drawing.mos


def stub(x, y1, y2, width=0.16):
    box("Metal1", x - width / 2, y1, x + width / 2, y2)


def tap(x, y):
    via("Metal1", "Metal2", x, y)


# rows
RAIL_Y = 4.3
NMOS_Y = 6.4
PMOS_Y = 19.5
RST_Y, PD_Y, PDB_Y = 8.7, 9.6, 10.5
MIRG_Y, D2_Y, PB_Y = 12.5, 13.3, 11.2
VDD_Y = 38.0
VIN_X = 18.6
VOUT_X = 67.0

# substrate tie under the nmos, stopped short of the comp line at the right
place("ptap1", 0.3, RAIL_Y, w="98.7u", l="0.78u")
RAIL_TOP = RAIL_Y + 0.69
label("Metal1", "vss", 1.0, RAIL_Y + 0.39)

# bias and power-down nmos
xnb = Mos("nmos", 1.0, NMOS_Y, 0.5, 2.0, contacts=2)
xnt = Mos("nmos", 4.5, NMOS_Y, 0.5, 2.0, contacts=2)
xpdn = Mos("nmos", 9.0, NMOS_Y, 0.5, 0.5)
xrst = Mos("nmos", 12.0, NMOS_Y, 0.45, 2.0, contacts=2)
xclamp = Mos("nmos", 16.0, NMOS_Y, 1.0, 0.5)
for device in (xnb, xnt, xpdn):
    stub(device.strips[0], RAIL_TOP - 0.1, NMOS_Y)

# ibias diode and its copy
stub(xnb.strips[1], xnb.top, xnb.gate_y + 0.13)
wire("Metal1", xnb.gate, xnt.gate, 0.26)
label("Metal1", "ibias", xnb.strips[1], xnb.gate_y)

# reset switch and clamp, joined on vin below the row, away from their gate lines above
JUMP_Y = 5.65
for device in (xrst, xclamp):
    stub(device.strips[1], JUMP_Y - 0.15, NMOS_Y)
wire("Metal1", (xrst.strips[1] - 0.08, JUMP_Y), (VIN_X, JUMP_Y))
via("Metal1", "Metal3", VIN_X, JUMP_Y)

# rst and pd from the left edge
stub(xrst.gate_x, xrst.gate_y, RST_Y)
tap(xrst.gate_x, RST_Y)
wire("Metal2", (0.6, RST_Y), (xrst.gate_x, RST_Y))
label("Metal2", "rst", 0.6, RST_Y)
for device in (xpdn, xclamp):
    stub(device.gate_x, device.gate_y, PD_Y)
    tap(device.gate_x, PD_Y)
wire("Metal2", (0.6, PD_Y), (xclamp.gate_x, PD_Y))
label("Metal2", "pd", 0.6, PD_Y)

# pdb
for x, low in ((xpdn.strips[1], xpdn.top), (xclamp.strips[0], xclamp.top)):
    stub(x, low, PDB_Y)
    tap(x, PDB_Y)

# pb runs on Metal4, clear of the d2 lanes on Metal2
stub(xnt.strips[1], xnt.top, PB_Y)
via("Metal1", "Metal4", xnt.strips[1], PB_Y)

# reset switch's far side goes straight up to c1's bottom plate
VOUT_TAP_Y = 12.0
stub(xrst.strips[0], xrst.top, VOUT_TAP_Y)
via("Metal1", "Metal4", xrst.strips[0], VOUT_TAP_Y)

# bias pmos and power-down pmos, in a well of their own
xpb = Mos("pmos", 1.0, PMOS_Y, 4.0, 1.0, gate="bottom", contacts=2)
xpoff = Mos("pmos", 4.5, PMOS_Y, 0.5, 0.5, gate="bottom")
xpdp = Mos("pmos", 8.0, PMOS_Y, 0.5, 0.5, gate="bottom")
LEFT_TAP_Y = 24.5
place("ntap1", 0.8, LEFT_TAP_Y, w="8.6u", l="0.78u")
box("NWell", 0.3, 18.5, 9.9, 25.6)
for device in (xpb, xpoff, xpdp):
    stub(device.strips[0], device.top, LEFT_TAP_Y + 0.2)
box("Metal1", 0.88, LEFT_TAP_Y + 0.3, 1.48, VDD_Y + 0.2)
tap(1.18, VDD_Y)

box("Metal1", xpb.gate_x, xpb.gate_y - 0.13, xpb.strips[1] + 0.08, PMOS_Y + 0.2)
stub(xpb.gate_x, PB_Y, xpb.gate_y)
via("Metal1", "Metal4", xpb.gate_x, PB_Y)
stub(xpoff.strips[1], PB_Y, PMOS_Y)
via("Metal1", "Metal4", xpoff.strips[1], PB_Y)
stub(xpoff.gate_x, PDB_Y, xpoff.gate_y)
tap(xpoff.gate_x, PDB_Y)
stub(xpdp.strips[1], PDB_Y, PMOS_Y)
tap(xpdp.strips[1], PDB_Y)
stub(xpdp.gate_x, PD_Y, xpdp.gate_y)
tap(xpdp.gate_x, PD_Y)
wire("Metal2", (xpoff.gate_x, PDB_Y), (xclamp.strips[0], PDB_Y))

# input pair, common centroid in the tail's well, dummies at both ends
PAIR_X, PAIR_PITCH = 23.0, 2.98
ROW1_Y, ROW2_Y = PMOS_Y, PMOS_Y + 8.0
PAIR_MAP = ["DABBAD", "DBAABD"]
TAIL_LANES = (ROW1_Y - 1.0, ROW2_Y + 6.0)
CASG_LANES = (ROW1_Y - 2.5, ROW2_Y + 7.5)
D2_LANES = (ROW1_Y - 4.0, ROW2_Y + 9.0)
VIN_LANE, VCM_LANE = ROW1_Y + 6.0, ROW1_Y + 7.0
TAIL_X, CASG_X, D2_X = 43.6, 45.0, 46.4

pair_ends = {"A": [], "B": []}
for row, (line, y) in enumerate(zip(PAIR_MAP, (ROW1_Y, ROW2_Y))):
    gate = "top" if row == 0 else "bottom"
    below = row == 0
    edge = y if below else y + 5.0
    for c, kind in enumerate(line):
        unit = Mos("pmos", PAIR_X + c * PAIR_PITCH, y, 5.0, 2.0, gate=gate)
        if kind == "D":
            # gate, source and drain shorted to the tail
            top, bottom = (unit.gate_y + 0.13, unit.top) if below else (unit.y, unit.gate_y - 0.13)
            for x in unit.strips:
                box("Metal1", x - 0.08, bottom, x + 0.08, top)
            box("Metal1", unit.strips[0] - 0.08, unit.gate_y - 0.13, unit.strips[1] + 0.08, unit.gate_y + 0.13)
        else:
            # gate down or up to its lane
            lane = VIN_LANE if kind == "A" else VCM_LANE
            x = unit.gate_x - 0.6 if below else unit.gate_x + 0.6
            stub(x, min(unit.gate_y, lane), max(unit.gate_y, lane))
            tap(x, lane)
            pair_ends[kind].append(x)
            drain_lane = (CASG_LANES if kind == "A" else D2_LANES)[row]
            stub(unit.strips[1], min(edge, drain_lane), max(edge, drain_lane))
            tap(unit.strips[1], drain_lane)
        tail_lane = TAIL_LANES[row]
        stub(unit.strips[0], min(edge, tail_lane), max(edge, tail_lane))
        tap(unit.strips[0], tail_lane)

PAIR_RIGHT = PAIR_X + 6 * PAIR_PITCH - 0.3
for x in (PAIR_X - 2.0, PAIR_RIGHT + 1.0):
    place("ntap1", x, ROW1_Y, w="1u", l=f"{ROW2_Y + 5.0 - ROW1_Y:.2f}u")
    stub(x + 0.5, TAIL_LANES[0], TAIL_LANES[1], 0.3)
    for lane in TAIL_LANES:
        tap(x + 0.5, lane)
box("NWell", PAIR_X - 2.4, ROW1_Y - 0.6, PAIR_RIGHT + 2.4, ROW2_Y + 5.6)

for row in range(2):
    wire("Metal2", (PAIR_X - 1.5, TAIL_LANES[row]), (TAIL_X, TAIL_LANES[row]))
    wire("Metal2", (PAIR_X + PAIR_PITCH, CASG_LANES[row]), (CASG_X, CASG_LANES[row]))
    wire("Metal2", (PAIR_X + PAIR_PITCH, D2_LANES[row]), (D2_X, D2_LANES[row]))
    for x, lane in ((TAIL_X, TAIL_LANES[row]), (CASG_X, CASG_LANES[row]), (D2_X, D2_LANES[row])):
        via("Metal2", "Metal3", x, lane)
wire("Metal3", (TAIL_X, TAIL_LANES[0]), (TAIL_X, TAIL_LANES[1]), 0.4)

# vin wide from the clamp to c1's top plate, vcm labelled on its lane
wire("Metal2", (VIN_X, VIN_LANE), (max(pair_ends["A"]), VIN_LANE), 0.5)
via("Metal2", "Metal3", VIN_X, VIN_LANE)
wire("Metal2", (PAIR_X - 1.0, VCM_LANE), (max(pair_ends["B"]), VCM_LANE))
label("Metal2", "vcm", PAIR_X - 1.0, VCM_LANE)

# cascode mirror, units of A (xn3c over xn3) and B (xn4c over xn4) as ABBA
MIRROR_X, MIRROR_PITCH = 27.0, 2.3
CASCODE_Y = NMOS_Y + 3.0
mirror, cascode = [], []
for k, kind in enumerate("ABBA"):
    x = MIRROR_X + k * MIRROR_PITCH
    low = Mos("nmos", x, NMOS_Y, 2.0, 1.0, gate="bottom", contacted=False)
    high = Mos("nmos", x, CASCODE_Y, 2.0, 1.0, contacted=False)
    stub(low.strips[0], RAIL_TOP - 0.1, NMOS_Y)
    stub(low.strips[1], low.top, CASCODE_Y)
    lane = MIRG_Y if kind == "A" else D2_Y
    stub(high.strips[0], high.top, lane)
    tap(high.strips[0], lane)
    mirror.append(low)
    cascode.append(high)

# the units of each side share their middle node, as the schematic's single devices do
for pair, y in (((0, 3), CASCODE_Y - 0.25), ((1, 2), CASCODE_Y - 0.75)):
    for k in pair:
        tap(mirror[k].strips[1], y)
    wire("Metal2", (mirror[pair[0]].strips[1], y), (mirror[pair[1]].strips[1], y), 0.2)

MIRG_CONTACT = (MIRROR_X - 1.0, NMOS_Y - 0.3)
box("GatPoly", MIRG_CONTACT[0] - 0.4, NMOS_Y - 0.5, mirror[-1].x + 1.34, NMOS_Y - 0.1)
via("GatPoly", "Metal1", *MIRG_CONTACT)
stub(MIRG_CONTACT[0], MIRG_CONTACT[1] - 0.13, MIRG_Y, 0.26)
tap(MIRG_CONTACT[0], MIRG_Y)

CASG_CONTACT = (cascode[-1].x + 3.0, cascode[-1].top + 0.3)
box("GatPoly", cascode[0].x + 0.34, cascode[0].top + 0.1, CASG_CONTACT[0] + 0.4, cascode[0].top + 0.5)
via("GatPoly", "Metal1", *CASG_CONTACT)
wire("Metal1", CASG_CONTACT, (CASG_X, CASG_CONTACT[1]), 0.26)
via("Metal1", "Metal3", CASG_X, CASG_CONTACT[1])

# output stage: xn5 under xp6, xpt beside it
xn5 = Mos("nmos", 55.0, NMOS_Y, 8.0, 2.0, ng=2)
for x in xn5.strips[::2]:
    stub(x, RAIL_TOP - 0.1, NMOS_Y)
NOUT_Y = NMOS_Y + 2.0
tap(xn5.strips[1], NOUT_Y)
wire("Metal2", (xn5.strips[1], NOUT_Y), (VOUT_X, NOUT_Y))
via("Metal2", "Metal3", VOUT_X, NOUT_Y)
stub(xn5.gate_x, xn5.gate_y, D2_Y)
tap(xn5.gate_x, D2_Y)

xpt = Mos("pmos", 46.8, PMOS_Y, 16.0, 1.0, ng=4, gate="bottom")
xp6 = Mos("pmos", 54.0, PMOS_Y, 40.0, 1.0, ng=8, gate="bottom")
RIGHT_TAP_Y = PMOS_Y + 6.0
place("ntap1", 46.4, RIGHT_TAP_Y, w="19.2u", l="0.78u")
box("NWell", 46.0, 18.5, 66.0, RIGHT_TAP_Y + 1.1)
for device in (xpt, xp6):
    for x in device.strips[::2]:
        stub(x, device.top, RIGHT_TAP_Y + 0.2)
box("Metal1", 64.9, RIGHT_TAP_Y + 0.3, 65.5, VDD_Y + 0.2)
tap(65.2, VDD_Y)
wire("Metal2", (1.18, VDD_Y), (65.2, VDD_Y), 0.6)
label("Metal2", "vdd", 30.0, VDD_Y)

wire("Metal1", xpt.gate, xp6.gate, 0.26)
stub(xpt.gate_x, PB_Y, xpt.gate_y)
via("Metal1", "Metal4", xpt.gate_x, PB_Y)
wire("Metal4", (xpb.gate_x, PB_Y), (xpt.gate_x, PB_Y))

TAIL_Y = PMOS_Y + 2.0
for x in xpt.strips[1::2]:
    tap(x, TAIL_Y)
wire("Metal2", (TAIL_X, TAIL_Y), (xpt.strips[3], TAIL_Y))
via("Metal2", "Metal3", TAIL_X, TAIL_Y)

POUT_Y = PMOS_Y + 2.5
for x in xp6.strips[1::2]:
    tap(x, POUT_Y)
wire("Metal2", (xp6.strips[1], POUT_Y), (VOUT_X, POUT_Y))
via("Metal2", "Metal3", VOUT_X, POUT_Y)

# resistors under the tie: xrcas folded in two, rc beside them
RCAS_X, RCAS_L = 24.0, 54.15
casg_end, rcas_fold_a = resistor("rppd", RCAS_X, 0.3, RCAS_L, 0.5, horizontal=True)
mirg_end, rcas_fold_b = resistor("rppd", RCAS_X, 1.7, RCAS_L, 0.5, horizontal=True)
wire("Metal1", rcas_fold_a, rcas_fold_b)
via("Metal1", "Metal3", *casg_end)
wire("Metal3", casg_end, (CASG_X, casg_end[1]), 0.4)
tap(*mirg_end)
wire("Metal2", mirg_end, (mirg_end[0], MIRG_Y))
wire("Metal2", (mirg_end[0], MIRG_Y), (cascode[-1].strips[0], MIRG_Y))

RC_X, RC_L = 42.0, 59.08
d2_end, comp_end = resistor("rppd", RC_X, 3.1, RC_L, 0.5, horizontal=True)
tap(*d2_end)
wire("Metal2", d2_end, (D2_X, d2_end[1]))
via("Metal2", "Metal3", D2_X, d2_end[1])
wire("Metal2", (cascode[1].strips[0], D2_Y), (xn5.gate_x, D2_Y))
via("Metal2", "Metal3", D2_X, D2_Y)

wire("Metal3", (CASG_X, casg_end[1]), (CASG_X, CASG_LANES[1]), 0.4)
wire("Metal3", (D2_X, d2_end[1]), (D2_X, D2_LANES[1]), 0.4)

# c1: four units of 4 pF, bottom plates merged into one, top plates strapped
C1_X, C1_Y, C1_SIDE, C1_PITCH = 1.0, 41.0, 51.64, 53.64
for i in range(2):
    for j in range(2):
        place("cmim", C1_X + i * C1_PITCH, C1_Y + j * C1_PITCH, w=f"{C1_SIDE}u", l=f"{C1_SIDE}u")
C1_RIGHT = C1_X + C1_PITCH + C1_SIDE
C1_TOP = C1_Y + C1_PITCH + C1_SIDE
box("Metal5", C1_X - 0.6, C1_Y - 0.6, C1_RIGHT + 0.6, C1_TOP + 0.6)
box("TopMetal1", C1_X + C1_SIDE - 4.0, C1_Y + 10.0, C1_X + C1_PITCH + 4.0, C1_Y + 14.0)
for i in range(2):
    x = C1_X + i * C1_PITCH + 10.0
    box("TopMetal1", x, C1_Y + C1_SIDE - 4.0, x + 4.0, C1_Y + C1_PITCH + 4.0)

# vin: the clamp's jumper, the pair's lane and c1's top plate on one wide line
VIN_TOP = C1_Y - 2.5
wire("Metal3", (VIN_X, JUMP_Y), (VIN_X, VIN_TOP), 0.6)
via("Metal3", "TopMetal1", VIN_X, VIN_TOP)
box("TopMetal1", VIN_X - 1.0, VIN_TOP, VIN_X + 1.0, C1_Y + 2.0)
label("Metal3", "vin", VIN_X, 30.0)

# vout: both ends of the output stage and the reset switch to the bottom plates
for x in (xrst.strips[0], VOUT_X):
    box("Metal5", x - 0.6, C1_Y - 2.0, x + 0.6, C1_Y)
wire("Metal4", (xrst.strips[0], VOUT_TAP_Y), (xrst.strips[0], C1_Y - 1.5))
via("Metal4", "Metal5", xrst.strips[0], C1_Y - 1.5)
wire("Metal3", (VOUT_X, NOUT_Y), (VOUT_X, C1_Y - 1.5), 0.6)
via("Metal3", "Metal5", VOUT_X, C1_Y - 1.5)
label("Metal3", "vout", VOUT_X, 30.0)

# cc beside the output stage, bottom plate joined to c1's, top plate out to rc
CC_X, CC_Y, CC_SIDE = 71.0, 7.0, 28.28
place("cmim", CC_X, CC_Y, w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
box("Metal5", CC_X - 0.6, CC_Y + CC_SIDE, CC_X + CC_SIDE + 0.6, C1_Y)
COMP_X, COMP_Y = comp_end[0] + 0.04, CC_Y + 3.0
box("TopMetal1", CC_X + CC_SIDE - 2.0, COMP_Y - 1.0, COMP_X + 0.82, COMP_Y + 1.0)
via("Metal1", "TopMetal1", COMP_X, COMP_Y)
wire("Metal1", (COMP_X, COMP_Y), (COMP_X, comp_end[1]))
wire("Metal1", (COMP_X, comp_end[1]), comp_end)

drawing.write(GDS)

# picture for the documentation, on request
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, PNG, 600, 820)
