import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_bias.gds")
PNG = os.path.join(ROOT, "doc", "layout_bias.png")

drawing = Drawing("vibsig_bias")
place, box, wire, via, label, resistor = (
    drawing.place, drawing.box, drawing.wire, drawing.via, drawing.label, drawing.resistor)


def Mos(*args, **options):
    return drawing.mos(*args, **options)


# a 0.15 um device is drawn as a dogbone 0.3 um high, contacted above
class Narrow:
    def __init__(self, kind, x, y, l, gate="top"):
        place(kind, x, y, w="0.15u", l=f"{l:g}u", ng="1")
        self.strips = [x + 0.15, x + 0.59 + l]
        self.gate_x = x + 0.37 + l / 2
        self.middle = y + 0.15
        if gate == "top":
            self.gate_y = y + 0.56
            box("GatPoly", x + 0.37, y + 0.40, x + 0.37 + l, self.gate_y)
            low, high = self.gate_y - 0.08, self.gate_y + 0.28
        else:
            self.gate_y = y - 0.26
            box("GatPoly", x + 0.37, self.gate_y, x + 0.37 + l, y - 0.10)
            low, high = self.gate_y - 0.28, self.gate_y + 0.08
        via("GatPoly", "Metal1", self.gate_x, self.gate_y)
        box("Metal1", self.gate_x - 0.13, low, self.gate_x + 0.13, high)


def down(x, top, bottom=0.69):
    box("Metal1", x - 0.08, bottom, x + 0.08, top)


def column(x, low, high):
    wire("Metal3", (x, low), (x, high), 0.2)


def track(y, left, right):
    wire("Metal2", (left, y), (right, y), 0.2)


# rows
TAP_Y = 0.0
N_Y = 2.0
P_Y = 10.0
NTAP_Y = 15.2
LEFT, RIGHT = -7.5, 50.5

# nmos row: xn1 (A) among the eight units of xn2 (B), dummies (D) at the ends
UNIT_MAP = "D B B B B A B B B B D"
PITCH = 2.2
sense = Mos("nmos", -2.4, N_Y, 4.0, 1.0)
down(sense.strips[0], N_Y)
units = []
for k, symbol in enumerate(UNIT_MAP.split()):
    x = k * PITCH
    if symbol == "D":
        unit = Mos("nmos", x, N_Y, 4.0, 1.0, gate="bottom")
        box("Metal1", x + 0.07, TAP_Y + 0.69, x + 1.61, unit.gate_y + 0.13)
        for strip in unit.strips:
            box("Metal1", strip - 0.08, unit.gate_y, strip + 0.08, N_Y + 0.5)
    else:
        unit = Mos("nmos", x, N_Y, 4.0, 1.0)
    units.append((symbol, unit))

# gate line n1, with xn1 as its diode
N1_Y = units[1][1].gate_y
box("Metal1", sense.gate_x - 0.47, N1_Y - 0.13, units[-2][1].gate_x + 0.47, N1_Y + 0.13)
core = next(unit for symbol, unit in units if symbol == "A")
box("Metal1", core.strips[1] - 0.08, core.top, core.strips[1] + 0.08, N1_Y)
down(core.strips[0], N_Y)

# sources of xn2 to the resistor, drains to the cascode
NS_Y, N2_Y = 3.0, 4.0
first = units[1][1]
for symbol, unit in units:
    if symbol == "B":
        via("Metal1", "Metal2", unit.strips[0], NS_Y)
        via("Metal1", "Metal2", unit.strips[1], N2_Y)
track(NS_Y, first.strips[0] - 0.1, units[-2][1].strips[0])

# cascode and the power-down cut
cascode = Mos("nmos", 26.4, N_Y, 4.0, 1.0)
cut = Mos("nmos", 28.6, N_Y, 1.0, 0.13)
via("Metal1", "Metal2", cascode.strips[0], N2_Y)
track(N2_Y, first.strips[1], cascode.strips[0])
box("Metal1", cascode.strips[1] - 0.08, 2.4, cut.strips[0] + 0.08, 2.6)

# power-down switches, inverter, start-up and the cascode's diode
n1off = Mos("nmos", 30.0, N_Y, 0.5, 0.13)
inverter_n = Mos("nmos", 31.4, N_Y, 0.5, 0.13)
kickoff = Narrow("nmos", 32.8, N_Y, 0.13)
start = Narrow("nmos", 34.2, N_Y, 0.13, gate="bottom")
diode = Narrow("nmos", 35.6, N_Y, 10.0)
for x in (n1off.strips[0], inverter_n.strips[0], kickoff.strips[0], diode.strips[0]):
    down(x, N_Y + 0.1)
PD_Y = n1off.gate_y
box("Metal1", n1off.gate_x - 0.13, PD_Y - 0.13, kickoff.gate_x + 0.13, PD_Y + 0.13)
label("Metal1", "pd", n1off.gate_x, PD_Y)

# kick from xkickoff's drain under to the start-up gate
box("Metal1", kickoff.strips[1] - 0.08, start.gate_y - 0.1, kickoff.strips[1] + 0.08, N_Y + 0.2)
box("Metal1", kickoff.strips[1] - 0.08, start.gate_y - 0.1, start.gate_x + 0.13, start.gate_y + 0.08)

# diode of the cascode bias
CB_Y = diode.gate_y
box("Metal1", diode.gate_x - 0.13, CB_Y - 0.08, diode.strips[1] + 0.08, CB_Y + 0.28)
box("Metal1", diode.strips[1] - 0.08, N_Y + 0.1, diode.strips[1] + 0.08, CB_Y)

# pmos row: the mirror pair, the three outputs beside it, dummies at the ends
P_MAP = ["D", "xp1", "xp2", "ib_dac", "ib_int1", "ib_int2", "D"]
P_PITCH = 5.4
mirror = {}
for k, name in enumerate(P_MAP):
    x = k * P_PITCH
    if name == "D":
        unit = Mos("pmos", x, P_Y, 4.0, 4.0)
        box("Metal1", x + 0.07, unit.top, x + 4.61, NTAP_Y + 0.2)
        continue
    unit = Mos("pmos", x, P_Y, 4.0, 4.0, gate="bottom")
    mirror[name] = unit
    down(unit.strips[0] if name != "xp2" else unit.strips[1], NTAP_Y + 0.2, unit.top)
    if name.startswith("ib_"):
        x = unit.strips[1]
        box("Metal1", x - 0.15, P_Y + 1.5, x + 0.15, P_Y + 2.5)
        label("Metal1", name, x, P_Y + 2.0)

cascode_bias = Mos("pmos", 37.8, P_Y, 1.0, 4.0, gate="bottom")
pb_off = Mos("pmos", 43.2, P_Y, 0.5, 0.13, gate="bottom")
inverter_p = Mos("pmos", 44.7, P_Y, 0.3, 0.5, gate="bottom")
divider_switch = Mos("pmos", 46.6, P_Y, 1.0, 0.5, gate="bottom")
for device in (cascode_bias, pb_off, inverter_p, divider_switch):
    down(device.strips[0], NTAP_Y + 0.2, device.top)

# gate line pb, with xp2 as its diode
PB_Y = mirror["xp1"].gate_y
box("Metal1", mirror["xp1"].gate_x - 1.32, PB_Y - 0.13, cascode_bias.gate_x + 1.32, PB_Y + 0.13)
xp2 = mirror["xp2"]
box("Metal1", xp2.strips[0] - 0.08, PB_Y, xp2.strips[0] + 0.08, P_Y)

# pb off switch to the gate line over metal2
PB_LINK_Y = 10.25
via("Metal1", "Metal2", 39.0, PB_Y)
via("Metal1", "Metal2", pb_off.strips[1], PB_LINK_Y)
wire("Metal2", (39.0, PB_Y), (39.0, PB_LINK_Y), 0.2)
track(PB_LINK_Y, 39.0, pb_off.strips[1])

# pd gates of the inverter and the divider switch
box("Metal1", inverter_p.gate_x - 0.13, PB_Y - 0.13, divider_switch.gate_x + 0.13, PB_Y + 0.13)

# tracks between the rows, metal2 along and metal3 down to the devices. pd, pdb and kick, which
# swing at each power-down edge, keep to the lower tracks, away from the pb line, because a
# step on pb passes through the large output devices' gate charge into the outputs
T_PD, T_PDB, T_KICK, T_N1, T_CB, T_PB = 6.9, 7.35, 7.8, 8.25, 8.7, 9.15


def drop(x, y, to, pad=(0.3, 0.5)):
    via("Metal1", "Metal3", x, y, pad=pad)
    column(x, min(y, to), max(y, to))
    via("Metal2", "Metal3", x, to)


xp1 = mirror["xp1"]
drop(xp1.strips[1], N1_Y, T_N1)
column(xp1.strips[1], N1_Y, P_Y + 2.0)
via("Metal1", "Metal3", xp1.strips[1], P_Y + 2.0)
drop(n1off.strips[1], N_Y + 0.25, T_N1)
box("Metal1", start.strips[0] - 0.145, N_Y + 0.02, start.strips[0] + 0.145, N_Y + 0.4)
drop(start.strips[0], start.middle, T_N1)
track(T_N1, xp1.strips[1], start.strips[0])

PB_DROP = 33.0
drop(cut.strips[1], N_Y + 0.5, T_PB)
box("Metal1", start.strips[1] - 0.145, N_Y + 0.02, start.strips[1] + 0.145, N_Y + 0.4)
drop(start.strips[1], start.middle, T_PB)
drop(PB_DROP, PB_Y, T_PB, pad=(0.5, 0.3))
track(T_PB, cut.strips[1], start.strips[1])

KICK_CAP = (53.0, T_KICK)
drop(sense.strips[1], N_Y + 3.0, T_KICK)
drop(kickoff.strips[1], kickoff.middle, T_KICK)
track(T_KICK, sense.strips[1], KICK_CAP[0])

CB_DROP = 41.5
drop(cascode.gate_x, cascode.gate_y, T_CB)
drop(CB_DROP, CB_Y, T_CB)
drop(cascode_bias.strips[1], P_Y + 0.8, T_CB, pad=(0.5, 0.3))
track(T_CB, cascode.gate_x, cascode_bias.strips[1])

PDB_CUT = 28.4
PDB_CAP = (48.3, T_PDB)
box("Metal1", PDB_CUT - 0.13, cut.gate_y - 0.13, cut.gate_x, cut.gate_y + 0.13)
drop(PDB_CUT, cut.gate_y, T_PDB)
drop(inverter_n.strips[1], N_Y + 0.25, T_PDB)
drop(pb_off.gate_x, PB_Y, T_PDB, pad=(0.5, 0.3))
box("Metal1", inverter_p.strips[1] - 0.145, P_Y, inverter_p.strips[1] + 0.145, P_Y + 0.4)
drop(inverter_p.strips[1], P_Y + 0.15, T_PDB)
track(T_PDB, PDB_CUT, PDB_CAP[0])

PD_DROP = 31.36
drop(PD_DROP, PD_Y, T_PD)
drop(divider_switch.gate_x, PB_Y, T_PD, pad=(0.5, 0.3))
track(T_PD, PD_DROP, divider_switch.gate_x)

# core resistor under the nmos row, four segments in a meander from ns to the tie
R_X = 5.0
heads = [resistor("rppd", R_X, -2.75 - 1.5 * k, 31.75, 0.5, horizontal=True) for k in range(4)]
for k in range(3):
    side = 1 if k % 2 == 0 else 0
    wire("Metal1", heads[k][side], heads[k + 1][side])
ns_head = heads[0][0]
via("Metal1", "Metal3", *ns_head)
column(ns_head[0], ns_head[1], NS_Y)
via("Metal2", "Metal3", ns_head[0], NS_Y)
track(NS_Y, ns_head[0], first.strips[0])
vss_head = heads[3][0]
wire("Metal1", vss_head, (3.5, vss_head[1]))
wire("Metal1", (3.5, vss_head[1]), (3.5, TAP_Y + 0.39))

# vcm divider above the pmos row: eight segments interleaved, five of the top leg (T) and three
# of the bottom leg (B), between dummies
R_MAP = "D T B T T B T B T D"
H_X, H_Y, H_PITCH = -2.0, 18.0, 1.5
LENGTH = {"D": 50.0, "T": 50.0, "B": 50.4}
rows = [resistor("rhigh", H_X, H_Y + H_PITCH * k, LENGTH[symbol], 0.5, horizontal=True)
        for k, symbol in enumerate(R_MAP.split())]
L, R = rows[0][0][0], rows[0][1][0]


def join(x, first_row, last_row, side):
    for k in (first_row, last_row):
        head = rows[k][side]
        via("Metal1", "Metal2", *head)
        track(head[1], min(x, head[0]) - 0.25, max(x, head[0]) + 0.25)
        via("Metal2", "Metal3", x, head[1])
    column(x, rows[first_row][side][1], rows[last_row][side][1])


# top leg dtop, 1, 3, 4, 6, 8, vcm; bottom leg vcm, 2, 5, 7, vss
wire("Metal1", rows[3][1], rows[4][1])
join(R + 0.7, 6, 8, 1)
join(R + 0.7, 2, 5, 1)
join(L - 0.7, 1, 3, 0)
join(L - 0.7, 4, 6, 0)
join(L - 1.4, 5, 7, 0)
join(L - 2.1, 2, 8, 0)

# dummies and the bottom leg's end to ground, on both sides
join(R + 1.4, 0, 9, 1)
join(R + 1.4, 0, 7, 1)
join(L - 2.8, 0, 9, 0)
for x in (R + 1.4, L - 2.8):
    column(x, TAP_Y + 0.39, rows[0][0][1])
    via("Metal1", "Metal3", x, TAP_Y + 0.39)

# dtop from the divider switch
dtop = rows[1][1]
via("Metal1", "Metal3", divider_switch.strips[1], P_Y + 0.5)
column(divider_switch.strips[1], P_Y + 0.5, dtop[1])
via("Metal1", "Metal2", *dtop)
track(dtop[1], divider_switch.strips[1], dtop[0])
via("Metal2", "Metal3", divider_switch.strips[1], dtop[1])

# vcm and its capacitor above the divider
VCM_X = L - 2.1
CAP_Y = H_Y + H_PITCH * 10 + 2.0
label("Metal3", "vcm", VCM_X, rows[5][0][1])
column(VCM_X, rows[8][0][1], CAP_Y + 2.0)
via("Metal3", "TopMetal1", VCM_X, CAP_Y + 2.0)
box("TopMetal1", VCM_X - 0.9, CAP_Y + 1.1, H_X + 3.0, CAP_Y + 2.9)
place("cmim", H_X, CAP_Y, w="36.5u", l="36.5u")
GROUND_X = L - 2.8
column(GROUND_X, rows[9][0][1], CAP_Y + 5.0)
wire("Metal3", (GROUND_X, CAP_Y + 5.0), (H_X + 2.0, CAP_Y + 5.0), 0.3)
via("Metal3", "Metal5", H_X + 2.0, CAP_Y + 5.0, columns=2, rows=2)

# kick capacitor beside the small devices: kick on the bottom plate, pdb on the top plate
place("cmim", 51.0, 2.0, w="20u", l="20u")
via("Metal2", "Metal5", *KICK_CAP, columns=2, rows=2)
via("Metal2", "TopMetal1", *PDB_CAP)
box("TopMetal1", PDB_CAP[0] - 0.9, PDB_CAP[1] - 0.9, 54.0, PDB_CAP[1] + 0.9)

# ties and well
place("ptap1", LEFT, TAP_Y, w=f"{RIGHT - LEFT:.2f}u", l="0.78u")
place("ntap1", -0.5, NTAP_Y, w="48.8u", l="1u")
box("NWell", -0.8, P_Y - 0.31, 48.6, NTAP_Y + 1.24)
label("Metal1", "vss", 20.0, TAP_Y + 0.39)
label("Metal1", "vdd", 20.0, NTAP_Y + 0.5)

drawing.write(GDS)

# picture for the documentation, on request
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, PNG)
