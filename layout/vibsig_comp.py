import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_comp.gds")
PNG = os.path.join(ROOT, "doc", "layout_comp.png")

drawing = Drawing("vibsig_comp")
place, box, wire, via, label = drawing.place, drawing.box, drawing.wire, drawing.via, drawing.label


def Mos(*args, **options):
    return drawing.mos(*args, **options)


# a 0.15 um device is drawn as a dogbone 0.3 um high; its strips and poly are placed here
class Narrow:
    def __init__(self, kind, x, y, l):
        place(kind, x, y, w="0.15u", l=f"{l:g}u", ng="1")
        self.strips = [x + 0.15, x + 0.59 + l]
        self.poly = (x + 0.37, x + 0.37 + l)
        self.bottom, self.top = y - 0.105, y + 0.405
        self.middle = y + 0.15


def contact(x, y):
    via("GatPoly", "Metal1", x, y)
    box("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


# left edge of a device of the left half (side 1) or of its mirror image (side -1)
def at(x, width, side):
    return x if side == 1 else -x - width


# rows
TAP_Y = 0.0
FOOT_Y = 1.4
TAIL_Y = 2.2
INPUT_Y = 2.8
CROSS_Y = 4.4
PMOS_Y = 6.3
NTAP_Y = 7.7
SET_Y, RESET_Y = 4.65, 7.0
CONTACT_Y = 5.8
DRAIN_Y = 5.65
LEFT, RIGHT = -3.9, 14.5

# strongarm, mirrored about x = 0: the pair, the regeneration pairs and the precharge devices
OUTER, PRE = -3.03, -1.92
halves = {}
for side in (1, -1):
    pair = Mos("nmos", at(OUTER, 0.93, side), INPUT_Y, 1.0, 0.25, gate="bottom")
    nmos = Mos("nmos", at(OUTER, 0.81, side), CROSS_Y, 1.0, 0.13, gate="top", contacted=False)
    pmos = Mos("pmos", at(OUTER, 0.81, side), PMOS_Y, 1.0, 0.13, gate="bottom", contacted=False)
    pre = Mos("pmos", at(PRE, 1.32, side), PMOS_Y, 1.0, 0.13, ng=2, gate="bottom")
    halves[side] = pair, nmos, pmos, pre

    outer = -2.88 * side
    inner = -2.37 * side
    drain = -0.75 * side
    cross = -3.35 * side

    # drain of the pair up to the regeneration nmos, and on to the precharge device on metal2
    box("Metal1", outer - 0.08, INPUT_Y + 1.0, outer + 0.08, CROSS_Y)
    box("Metal1", outer - 0.08, CROSS_Y + 1.0, outer + 0.08, DRAIN_Y)
    via("Metal1", "Metal2", outer, DRAIN_Y)
    via("Metal1", "Metal2", drain, pre.middle)
    wire("Metal2", (outer, DRAIN_Y), (drain, DRAIN_Y), 0.2)
    wire("Metal2", (drain, DRAIN_Y), (drain, pre.middle), 0.2)

    # latch node: regeneration drains and the precharge device
    box("Metal1", inner - 0.08, CROSS_Y + 1.0, inner + 0.08, PMOS_Y)
    wire("Metal1", (inner, pre.middle), (-1.77 * side, pre.middle), 0.16)

    # supply strips up to the well tie
    for x, top in ((outer, pmos.top), (-1.26 * side, pre.top)):
        box("Metal1", x - 0.08, top, x + 0.08, NTAP_Y + 0.2)

    # the joined gates of each inverter, contacted outside the pair
    gate = nmos.gate_x
    box("GatPoly", min(cross, gate), CONTACT_Y - 0.15, max(cross, gate), CONTACT_Y + 0.15)
    contact(cross, CONTACT_Y)
    box("Metal1", cross - 0.13, SET_Y - 0.105, cross + 0.13, RESET_Y + 0.105)

# cross coupling on metal3, setb over the regeneration nmos and resetb over the pmos, far apart
# because a coupling between the two nodes counts twice against the regeneration
via("Metal1", "Metal3", -2.37, SET_Y, pad=(0.5, 0.3))
via("Metal1", "Metal3", 3.35, SET_Y, pad=(0.5, 0.3))
via("Metal1", "Metal3", 2.37, RESET_Y, pad=(0.5, 0.3))
via("Metal1", "Metal3", -3.35, RESET_Y, pad=(0.5, 0.3))

# tail of the pair
wire("Metal1", (-2.25, 3.3), (2.25, 3.3), 0.26)

# tail and foot, one gate line
tail = Narrow("nmos", -0.435, TAIL_Y, 0.13)
foot = Narrow("nmos", -1.37, FOOT_Y, 2.0)
box("GatPoly", -0.065, foot.top, 0.065, tail.bottom)
box("Metal1", 0.205, TAIL_Y + 0.02, 0.365, 3.3)
box("Metal1", -1.30, FOOT_Y + 0.02, -1.14, 2.01)
box("Metal1", -1.30, 1.85, -0.205, 2.01)
box("Metal1", -0.365, 1.85, -0.205, TAIL_Y + 0.28)
box("Metal1", 1.14, TAP_Y + 0.69, 1.30, FOOT_Y + 0.28)
CLOCK_Y = FOOT_Y - 0.26
via("GatPoly", "Metal1", 0.0, CLOCK_Y)
box("GatPoly", -0.15, CLOCK_Y, 0.15, foot.bottom)
box("Metal1", -0.2, CLOCK_Y - 0.14, 0.2, CLOCK_Y + 0.11)

# clock: precharge gates, up the axis on metal4 to the tail
PRE_GATE_Y = halves[1][3].gate_y
wire("Metal1", (-1.26, PRE_GATE_Y), (1.26, PRE_GATE_Y), 0.26)
via("Metal1", "Metal4", 0.0, PRE_GATE_Y)
via("Metal1", "Metal4", 0.0, CLOCK_Y)
wire("Metal4", (0.0, CLOCK_Y), (0.0, PRE_GATE_Y), 0.3)
label("Metal4", "clk", 0.0, 3.8)

# inputs
pair_left, pair_right = halves[1][0], halves[-1][0]
wire("Metal1", (LEFT + 0.2, pair_left.gate_y), pair_left.gate, 0.26)
wire("Metal1", pair_right.gate, (3.4, pair_right.gate_y), 0.26)
label("Metal1", "inp", LEFT + 0.3, pair_left.gate_y)
label("Metal1", "inn", 3.3, pair_right.gate_y)

# sr latch beside the strongarm: four columns, each a pmos over an nmos with one gate, the
# set and reset columns in the middle so that setb and resetb run to the latch equally far
LATCH_Y = INPUT_Y
latch = []
for x in (4.8, 7.24, 9.68, 12.12):
    n = Narrow("nmos", x, LATCH_Y, 0.13)
    p = Narrow("pmos", x, PMOS_Y, 0.5)
    box("GatPoly", n.poly[0], n.top, n.poly[1], p.bottom)
    latch.append((n, p))
(qb_n, qb_p), (set_n, set_p), (reset_n, reset_p), (q_n, q_p) = latch

# series nodes and the pmos pairs
for a, b, y in ((qb_n.strips[1], set_n.strips[0], LATCH_Y), (reset_n.strips[1], q_n.strips[0], LATCH_Y),
                (qb_p.strips[1], set_p.strips[0], PMOS_Y), (reset_p.strips[1], q_p.strips[0], PMOS_Y)):
    box("Metal1", a - 0.08, y + 0.07, b + 0.08, y + 0.23)

# supply and ground
for x in (set_n.strips[1], reset_n.strips[0]):
    box("Metal1", x - 0.08, TAP_Y + 0.69, x + 0.08, LATCH_Y + 0.28)
for x in (qb_p.strips[0], set_p.strips[1], reset_p.strips[0], q_p.strips[1]):
    box("Metal1", x - 0.08, PMOS_Y + 0.02, x + 0.08, NTAP_Y + 0.2)

# setb and resetb, contacted between their columns
MIDDLE = 9.08
SET_CONTACT_Y = SET_Y
RESET_CONTACT_Y = 5.25
box("GatPoly", set_n.poly[0], SET_CONTACT_Y - 0.15, MIDDLE + 0.15, SET_CONTACT_Y + 0.15)
box("GatPoly", MIDDLE - 0.15, RESET_CONTACT_Y - 0.15, reset_n.poly[1], RESET_CONTACT_Y + 0.15)
for y in (SET_CONTACT_Y, RESET_CONTACT_Y):
    contact(MIDDLE, y)
    via("Metal1", "Metal3", MIDDLE, y, pad=(0.5, 0.3))
wire("Metal3", (-3.35, SET_Y), (MIDDLE, SET_Y), 0.2)
wire("Metal3", (-3.35, RESET_Y), (MIDDLE, RESET_Y), 0.2)
wire("Metal3", (MIDDLE, RESET_Y), (MIDDLE, RESET_CONTACT_Y), 0.2)

# q and qb: drains of the outer columns, each crossing to the other outer gate on metal2
def output(nmos_drain, pmos_drain, y, gate):
    box("Metal1", nmos_drain - 0.08, LATCH_Y + 0.02, nmos_drain + 0.08, y + 0.08)
    box("Metal1", pmos_drain - 0.08, y - 0.08, pmos_drain + 0.08, PMOS_Y + 0.28)
    wire("Metal1", (nmos_drain, y), (pmos_drain, y), 0.16)
    via("Metal1", "Metal2", pmos_drain, y)
    wire("Metal2", (pmos_drain, y), (gate, y), 0.2)
    via("Metal1", "Metal2", gate, y)
    contact(gate, y)


Q_Y, QB_Y = 3.7, 5.85
Q_GATE, QB_GATE = 13.96, 4.2
output(qb_n.strips[0], qb_p.strips[1], Q_Y, Q_GATE)
output(q_n.strips[1], q_p.strips[0], QB_Y, QB_GATE)
box("GatPoly", q_n.poly[0], Q_Y - 0.15, Q_GATE, Q_Y + 0.15)
box("GatPoly", QB_GATE, QB_Y - 0.15, qb_n.poly[1], QB_Y + 0.15)
label("Metal1", "q", Q_GATE, Q_Y)
label("Metal1", "qb", QB_GATE, QB_Y)

# ties and well
place("ptap1", LEFT, TAP_Y, w=f"{RIGHT - LEFT:.2f}u", l="0.78u")
place("ntap1", LEFT, NTAP_Y, w=f"{RIGHT - LEFT:.2f}u", l="1u")
box("NWell", LEFT - 0.3, PMOS_Y - 0.31, RIGHT + 0.3, NTAP_Y + 1.24)
label("Metal1", "vss", 0.0, TAP_Y + 0.39)
label("Metal1", "vdd", 0.0, NTAP_Y + 0.5)

drawing.write(GDS)

# picture for the documentation, on request
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, PNG)
