import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_dac_rest.gds")

drawing = Drawing("vibsig_dac_rest")
box, wire, cut, label = drawing.box, drawing.wire, drawing.cut, drawing.label

# devices in one row, left to right, by well: name, kind, w, l, drain, gate, source
# a name starting with "dummy" is a shorted dummy on the well's net
GROUPS = [
    ("vss", "nmos", [
        ("xclamp2", 0.5, 2, "nc", "pd", "vss"),
        ("xclamp", 0.5, 2, "iref", "pd", "nc"),
        ("xref2", 0.5, 4, "nr", "pdb", "iref"),
        ("xref", 0.5, 4, "nx", "pdb", "nr"),
        ("xpdn", 0.5, 0.5, "pdb", "pd", "vss"),
        ("xpdi", 0.5, 0.5, "ibias", "pd", "vss"),
        ("xnb", 2, 8, "ibias", "ibias", "ns0"),
        ("xnpb", 0.5, 8, "pbias", "ibias", "ns0"),
        ("xpds", 1, 1, "ns0", "pdb", "vss"),
        ("xsc", 1, 4, "sm", "sm", "vss"),
        ("xse", 1, 4, "sd", "sm", "vss"),
        ("xsdn", 1, 2, "nd", "sd", "vss"),
    ]),
    ("vdd", "pmos", [
        ("xpdp", 0.5, 0.5, "pdb", "pd", "vdd"),
        ("xpdx", 0.5, 2, "nx", "pdb", "vdd"),
        ("xpdw", 0.5, 0.5, "nw", "pdb", "vdd"),
        ("xpdb", 0.5, 0.5, "pbias", "pdb", "vdd"),
        ("xpb", 1, 4, "pbias", "pbias", "vdd"),
        ("xst", 1, 4, "st", "pbias", "vdd"),
        ("xsk", 2, 4, "nd", "pbias", "vdd"),
    ]),
    # servo input pair as ABBA
    ("st", "pmos", [
        ("dummy1", 2, 2, "st", "st", "st"),
        ("xsa1", 2, 2, "sm", "sense", "st"),
        ("xsb1", 2, 2, "sd", "iout", "st"),
        ("xsb2", 2, 2, "sd", "iout", "st"),
        ("xsa2", 2, 2, "sm", "sense", "st"),
        ("dummy2", 2, 2, "st", "st", "st"),
    ]),
    # bit drivers beside the steering pair, so bit and bitb stay a few microns long
    ("vss", "nmos", [
        ("xbn1", 0.55, 0.13, "bitn", "bitq", "vss"),
        ("xbn2", 0.74, 0.13, "bit", "bitn", "vss"),
        ("xbbn", 0.74, 0.13, "bitb", "bitq", "vss"),
        ("xbitqoff", 0.5, 0.13, "bitq", "pd", "vss"),
    ]),
    ("vdd", "pmos", [
        ("xbp1", 0.84, 0.13, "bitn", "bitq", "vdd"),
        ("xbp2", 1.12, 0.13, "bit", "bitn", "vdd"),
        ("xbbp", 1.12, 0.13, "bitb", "bitq", "vdd"),
    ]),

    # steering pair, its well on the steering node
    ("ns", "pmos", [
        ("dummy3", 2, 0.13, "ns", "ns", "ns"),
        ("xsout", 2, 0.13, "iout", "bitb", "ns"),
        ("xsdump", 2, 0.13, "nd", "bit", "ns"),
        ("dummy4", 2, 0.13, "ns", "ns", "ns"),
    ]),
]

# one horizontal metal2 track a net under the row. The bit lines come first, so the steering
# pair's gates reach them in a few microns: 16 fF on each bit line, a track's length away, put
# 1.5 fC into iin at each rising step at ss. vss runs between bit and bitb, whose 1.9 fF of
# coupling on neighbouring tracks slowed both edges, and bitq, which rises with bit, beside bit.
TRACKS = [
    "bitb", "vss", "bit", "bitq", "bitn", "ns0", "ibias", "pbias", "sm", "sd", "st", "sense", "nd",
    "iout", "ns", "vdd", "nx", "nr", "iref", "nc", "nw", "sz", "pd", "pdb",
]
GAP = 0.9
GROUP_GAP = 3.0
TRACK_TOP, TRACK_PITCH = -1.2, 0.6
TIE_Y = 3.6

points = {net: [] for net in TRACKS}  # net -> [(x, layer of the vertical)]
devices = {}
x = 0.0
wells = []
for net, kind, members in GROUPS:
    left = x
    for name, w, l, drain, gate, source in members:
        device = drawing.mos(kind, x, 0.0, w, l)
        devices[name] = device
        if name.startswith("dummy"):
            # gate, drain and source shorted over the gate bar
            box("Metal1", device.strips[0] - 0.08, device.top - 0.3, device.strips[1] + 0.08, device.gate_y + 0.13)
        for strip, terminal in zip(device.strips, (drain, source)):
            box("Metal1", strip - 0.08, TRACK_TOP - TRACK_PITCH * TRACKS.index(terminal), strip + 0.08, 0.2)
            points[terminal].append((strip, "Metal1"))
        if not name.startswith("dummy"):
            # gate up to its own cut stack, then down over the device on metal3
            riser = device.gate_y + 0.62
            box("Metal1", device.gate_x - 0.13, device.gate_y, device.gate_x + 0.13, riser)
            cut("Metal1", "Metal3", device.gate_x, riser)
            wire("Metal3", (device.gate_x, riser), (device.gate_x, TRACK_TOP - TRACK_PITCH * TRACKS.index(gate)), 0.2)
            points[gate].append((device.gate_x, "Metal3"))
        x = device.right + GAP
    right = x - GAP

    # tie strip above the group, down to its net at the group's left edge
    if kind == "nmos":
        drawing.place("ptap1", left - 0.2, TIE_Y, w=f"{right - left + 0.4:.2f}u", l="0.78u")
    else:
        drawing.place("ntap1", left - 0.2, TIE_Y, w=f"{right - left + 0.4:.2f}u", l="0.78u")
        box("NWell", left - 0.8, -0.8, right + 0.8, TIE_Y + 1.3)
    down = left - 0.5
    box("Metal1", down - 0.08, TRACK_TOP - TRACK_PITCH * TRACKS.index(net), down + 0.08, TIE_Y + 0.6)
    box("Metal1", down - 0.08, TIE_Y + 0.1, left + 0.3, TIE_Y + 0.68)
    points[net].append((down, "Metal1"))
    x += GROUP_GAP

ROW_RIGHT = x - GROUP_GAP

# servo zero: rhigh from sd and the 0.2 pF capacitor, under the tracks right of the row
BOTTOM = TRACK_TOP - TRACK_PITCH * len(TRACKS) - 1.0
RES_X = ROW_RIGHT + 2.0
length = 60e3 / 1360 * 0.5
low_head, high_head = drawing.resistor("rhigh", RES_X, BOTTOM - length, length, 0.5)
box("Metal1", high_head[0] - 0.08, high_head[1], high_head[0] + 0.08, TRACK_TOP - TRACK_PITCH * TRACKS.index("sd"))
points["sd"].append((high_head[0], "Metal1"))
side = RES_X + 1.6
box("Metal1", low_head[0] - 0.2, low_head[1] - 0.2, side + 0.08, low_head[1] + 0.2)
box("Metal1", side - 0.08, low_head[1] - 0.2, side + 0.08, TRACK_TOP - TRACK_PITCH * TRACKS.index("sz"))
points["sz"].append((side, "Metal1"))

CAP_SIDE = 11.5
CAP_X, CAP_Y = RES_X + 6.0, BOTTOM - 13.0
drawing.place("cmim", CAP_X, CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")

# bottom plate (sz) from below on metal3, top plate (nd) from a topmetal1 strap at the cap's left
bottom_x, middle_y = CAP_X + CAP_SIDE / 2, CAP_Y + CAP_SIDE / 2
drawing.via("Metal3", "Metal5", bottom_x, middle_y, columns=2, rows=2)
wire("Metal3", (bottom_x, middle_y), (bottom_x, TRACK_TOP - TRACK_PITCH * TRACKS.index("sz")), 0.3)
points["sz"].append((bottom_x, "Metal3"))
strap_x = CAP_X - 2.2
drawing.via("Metal3", "TopMetal1", strap_x, middle_y, columns=2, rows=2)
box("TopMetal1", strap_x - 0.9, middle_y - 0.9, CAP_X + 1.0, middle_y + 0.9)
wire("Metal3", (strap_x, middle_y), (strap_x, TRACK_TOP - TRACK_PITCH * TRACKS.index("nd")), 0.3)
points["nd"].append((strap_x, "Metal3"))

# substrate ties beside the resistor and under the capacitor's side
drawing.place("ptap1", RES_X - 1.6, BOTTOM - length, w="0.78u", l=f"{length:.2f}u")

# tracks, and the cuts where a vertical meets its own track
for index, net in enumerate(TRACKS):
    y = TRACK_TOP - TRACK_PITCH * index
    xs = [px for px, _ in points[net]]
    if not xs:
        raise SystemExit(f"net {net} has no connection")
    wire("Metal2", (min(xs) - 0.3, y), (max(xs) + 0.3, y), 0.2)
    for px, layer in points[net]:
        cut(layer, "Metal2", px, y) if layer == "Metal1" else cut("Metal2", "Metal3", px, y)

# ports on their tracks at the left, the core's nets (nx, nw, ns, ns0, iout) too
for net in ("vdd", "vss", "pd", "iref", "ibias", "bitq", "iout", "nx", "nw", "ns", "ns0", "sense", "nd"):
    y = TRACK_TOP - TRACK_PITCH * TRACKS.index(net)
    label("Metal2", net, min(px for px, _ in points[net]), y)

drawing.write(GDS)
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, os.path.join(ROOT, "build", "layout", "vibsig_dac_rest.png"))
