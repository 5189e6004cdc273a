import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing, snap  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_int2.gds")
PNG = os.path.join(ROOT, "doc", "layout_int2.png")

drawing = Drawing("vibsig_int2")
place, box, wire, via, label, resistor = (
    drawing.place, drawing.box, drawing.wire, drawing.via, drawing.label, drawing.resistor)

PORTS = ["vdd", "vss", "pd", "rst", "ibias", "vcm", "vin", "fb", "vout"]
TRACK = 0.9
SEGMENT_PITCH = 1.4
WELL_GAP = 4.2

# channels from the bottom up; a net that spans several is joined by a column on Metal3 near its pins
CHANNELS = ["rppd_bottom", "rppd_top", "rhigh_bottom", "rhigh_top", "gate_n", "mid_n", "mid_p", "gate_p",
            "level_bottom", "caps"]

# the edges get tracks of their own, outermost
LAST = ["fbn", "fb"]

pins = {}  # channel -> [(net, x, where, layer)]


def pin(channel, net, x, where, layer="Metal1"):
    pins.setdefault(channel, []).append((net, snap(x), where, layer))


# devices as (name, kind, w, l, ng, source, gate, drain); dummies have one net throughout
def dummy(kind, w, l, net):
    return ("dummy", kind, w, l, 1, net, net, net)


# level amplifier at the left under rm and cm, the driver at the right, away from vg
P_GROUPS = [
    ("ltail", [
        dummy("pmos", 4.0, 2.0, "ltail"),
        ("xlva", "pmos", 4.0, 2.0, 1, "ltail", "vcm", "ld"),
        ("xlma", "pmos", 4.0, 2.0, 1, "ltail", "m", "la"),
        ("xlmb", "pmos", 4.0, 2.0, 1, "ltail", "m", "la"),
        ("xlvb", "pmos", 4.0, 2.0, 1, "ltail", "vcm", "ld"),
        dummy("pmos", 4.0, 2.0, "ltail"),
    ]),
    ("vdd", [
        ("xls", "pmos", 2.0, 1.0, 1, "vdd", "pb", "g"),
        ("xgoff", "pmos", 0.5, 0.5, 1, "vdd", "pdb", "g"),
        ("xpass", "pmos", 4.0, 0.5, 1, "vdd", "g", "l"),
        ("xlt", "pmos", 4.0, 1.0, 1, "vdd", "pb", "ltail"),
        ("xpoff", "pmos", 0.5, 0.5, 1, "vdd", "pdb", "pb"),
        ("xpdp", "pmos", 0.5, 0.5, 1, "vdd", "pd", "pdb"),
        ("xpb", "pmos", 4.0, 1.0, 1, "vdd", "pb", "pb"),
        ("xpt", "pmos", 8.0, 1.0, 2, "vdd", "pb", "tail"),
        ("xp6", "pmos", 24.0, 1.0, 6, "vdd", "pb", "vout"),
    ]),
    # input pair as ABBA between dummies, in a well on the tail
    ("tail", [
        dummy("pmos", 2.0, 1.0, "tail"),
        ("xp1a", "pmos", 2.0, 1.0, 1, "tail", "vg", "d1"),
        ("xp2a", "pmos", 2.0, 1.0, 1, "tail", "vcm", "d2"),
        ("xp2b", "pmos", 2.0, 1.0, 1, "tail", "vcm", "d2"),
        ("xp1b", "pmos", 2.0, 1.0, 1, "tail", "vg", "d1"),
        dummy("pmos", 2.0, 1.0, "tail"),
    ]),
    ("l", [("xsl", "pmos", 6.0, 0.13, 1, "l", "fbn", "d")]),
    ("vdd", [("xinp", "pmos", 1.0, 0.3, 1, "vdd", "fb", "fbn")]),
]

N_ROW = [
    "tap",
    ("xld", "nmos", 0.5, 1.0, 1, "vss", "ld", "ld"),
    ("xlo", "nmos", 0.5, 1.0, 1, "vss", "ld", "la"),
    ("xlc", "nmos", 0.5, 1.0, 1, "vss", "la", "g"),
    ("xpdn", "nmos", 0.5, 0.5, 1, "vss", "pd", "pdb"),
    "tap",
    ("xnb", "nmos", 0.5, 2.0, 1, "vss", "ibias", "ibias"),
    ("xnt", "nmos", 0.5, 2.0, 1, "vss", "ibias", "pb"),
    "tap",
    # mirror as ABBA between dummies
    dummy("nmos", 1.0, 2.0, "vss"),
    ("xn3a", "nmos", 1.0, 2.0, 1, "vss", "d1", "d1"),
    ("xn4a", "nmos", 1.0, 2.0, 1, "vss", "d1", "d2"),
    ("xn4b", "nmos", 1.0, 2.0, 1, "vss", "d1", "d2"),
    ("xn3b", "nmos", 1.0, 2.0, 1, "vss", "d1", "d1"),
    dummy("nmos", 1.0, 2.0, "vss"),
    "tap",
    ("xn5", "nmos", 6.0, 2.0, 2, "vss", "d2", "vout"),
    ("xrst", "nmos", 0.3, 2.0, 1, "vg", "rst", "mid"),
    "tap",
    ("xsm", "nmos", 1.0, 0.13, 1, "d", "fbn", "m"),
    ("xinn", "nmos", 0.5, 0.13, 1, "vss", "fb", "fbn"),
    "tap",
]


def width(device):
    _, _, _, l, ng, *_ = device
    return ng * (l + 0.38) + 0.30


# resistor arrays
# Units of 4.8 um of rhigh and 12.6 um of rppd lose the same 2.1% to their heads (320 and 140 Ohm), so
# the ratios within and across the two kinds hold as in the schematic, and every value reads 2% high.
RHIGH = {"xr2": (96.353, 20, "vin", "vg"), "xrh": (138.971, 29, "m", "vss"), "xrcen": (484.853, 101, "vg", "vss")}
RPPD = {"xrz": (151.631, 12, "mid", "vout"), "xrd": (618.338, 49, "d", "vg"), "xrl": (354.462, 28, "l", "m")}


def interleave(chains):
    total = sum(count for _, count, *_ in chains.values())
    placed = dict.fromkeys(chains, 0)
    order = []
    for k in range(total):
        name = max(chains, key=lambda n: chains[n][1] * (k + 1) / total - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def array(kind, chains, loose):
    matched = snap(sum(length / count for length, count, *_ in chains.values()) / len(chains))
    ends = [(kind, None, matched)] * 2
    segments = ends + [(kind, name, matched) for name in interleave(chains)] + ends
    nets = {name: (a, b) for name, (_, _, a, b) in chains.items()}
    for name, (other, length, count, a, b) in loose.items():
        segments += [(other, name, snap(length / count))] * count
        nets[name] = (a, b)
    return segments, nets


# rc needs no matching and ends the rppd row
rhigh_segments, rhigh_nets = array("rhigh", RHIGH, {})
rppd_segments, rppd_nets = array("rppd", RPPD, {"xrc": ("rppd", 29.538, 3, "d2", "comp")})

# rm gets a row of its own under cm: every 20 fF of wire on lz puts a pole at 11 MHz behind its
# 700 kOhm, near the level loop's crossover. An odd count puts lz at the top.
level_segments = [("rhigh", "xrm", snap(216.176 / 19))] * 19
level_nets = {"xrm": ("la", "lz")}

# capacitors, top plate first
# c2 in two halves, as the kit allows 5625 um2 a device
CAPS = [("xcm", 25.82, "lz", "g"), ("xc2a", 57.735, "vg", "mid"), ("xc2b", 57.735, "vg", "mid"),
        ("xcc", 19.15, "comp", "vout"), ("xcf", 36.51, "l", "m"), ("xcl", 63.25, "l", "vss")]

LEFT = 0.0

# x of every element
p_row = []
x = LEFT
for net, devices in P_GROUPS:
    start = x
    p_row.append(("tap", x, net))
    x += 1.8
    for device in devices:
        p_row.append((device, x, net))
        x += width(device) + 1.0
        if device[0] in ("xpass", "xpdp"):
            p_row.append(("tap", x - 0.2, net))
            x += 2.6
    if net in ("tail", "ltail"):
        p_row.append(("tap", x - 0.2, net))
        x += 2.6
    p_row.append(("well", start, x - 1.0, net))
    x += WELL_GAP

n_row = []
x = LEFT
for device in N_ROW:
    if device == "tap":
        n_row.append(("tap", x - 0.2, "vss"))
        x += 2.6
        continue
    n_row.append((device, x, "vss"))
    x += width(device) + 1.0

rhigh_x = [LEFT + k * SEGMENT_PITCH for k in range(len(rhigh_segments))]
rppd_x = [LEFT + k * SEGMENT_PITCH for k in range(len(rppd_segments))]
level_x = [LEFT + k * SEGMENT_PITCH for k in range(len(level_segments))]

cap_x = []
x = LEFT + 2.0
for name, side, *_ in CAPS:
    cap_x.append(x)
    x += side + 4.0


# pins by channel
def chain_pins(segments, nets, xs, bottom, top):
    joins = {}
    for name in nets:
        mine = [k for k, (_, owner, _) in enumerate(segments) if owner == name]
        a, b = nets[name]
        ends = {(mine[0], "bottom"): a}
        for step in range(len(mine) - 1):
            side = "top" if step % 2 == 0 else "bottom"
            ends[(mine[step], side)] = ends[(mine[step + 1], side)] = f"{name}.{step}"
        last = "top" if (len(mine) - 1) % 2 == 0 else "bottom"
        ends[(mine[-1], last)] = b
        joins.update(ends)
    for k, (_, owner, _) in enumerate(segments):
        for side, channel in (("bottom", bottom), ("top", top)):
            net = joins[(k, side)] if owner else "vss"
            pin(channel, net, xs[k] + 0.25, side)


chain_pins(rppd_segments, rppd_nets, rppd_x, "rppd_bottom", "rppd_top")
chain_pins(rhigh_segments, rhigh_nets, rhigh_x, "rhigh_bottom", "rhigh_top")
chain_pins(level_segments, level_nets, level_x, "level_bottom", "caps")


def strips(device, x):
    _, _, _, l, ng, source, gate, drain = device
    return [(source if k % 2 == 0 else drain, x + 0.15 + k * (l + 0.38)) for k in range(ng + 1)]


def gate_x(device, x):
    _, _, _, l, ng, *_ = device
    return x + 0.34 + ((ng - 1) * (l + 0.38) + l) / 2


for item in p_row:
    if item[0] == "tap":
        pin("mid_p", item[2], item[1] + 0.5, "tap")
    elif item[0] != "well":
        device, x, _ = item
        for net, sx in strips(device, x):
            pin("mid_p", net, sx, "strip")
        pin("gate_p", device[6], gate_x(device, x), "gate")

for item in n_row:
    if item[0] == "tap":
        pin("mid_n", "vss", item[1] + 0.5, "tap")
    else:
        device, x, _ = item
        for net, sx in strips(device, x):
            pin("mid_n", net, sx, "strip")
        pin("gate_n", device[6], gate_x(device, x), "gate")

for (name, side, top, bottom), x in zip(CAPS, cap_x):
    pin("caps", bottom, x + 1.5, "bottom", "Metal3")
    pin("caps", top, x + side / 2, "top", "Metal3")

# columns, each near the middle of its net's pins and clear of the others and of the capacitors' stubs
channels_of, xs_of = {}, {}
for channel, items in pins.items():
    for net, x, *_ in items:
        channels_of.setdefault(net, set()).add(CHANNELS.index(channel))
        xs_of.setdefault(net, []).append(x)
taken = [(x, CHANNELS.index("caps"), CHANNELS.index("caps")) for net, x, _, layer in pins["caps"] if layer == "Metal3"]
COLUMN_X = {}
for net in sorted(channels_of, key=lambda n: (-len(xs_of[n]), n)):
    if len(channels_of[net]) < 2:
        continue
    low, high = min(channels_of[net]), max(channels_of[net])
    xs = sorted(xs_of[net])
    start = snap(xs[len(xs) // 2] + 0.6)
    step = 0.0
    while any(abs(start + step - x) < 1.2 and low <= top and high >= bottom for x, bottom, top in taken):
        step = -step if step > 0 else -step + 0.6
    COLUMN_X[net] = snap(start + step)
    taken.append((COLUMN_X[net], low, high))


def rank(net):
    if net in LAST:
        return (1, LAST.index(net))
    return (0, -len(xs_of[net]))


# tracks packed first fit, each net whole on one track
tracks = {}  # (channel, net) -> index
counts = {}
for channel, items in pins.items():
    spans = {}
    for net, x, *_ in items:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    ends = []
    for net in sorted(spans, key=rank):
        low, high = spans[net]
        if net in COLUMN_X:
            low, high = min(low, COLUMN_X[net]), max(high, COLUMN_X[net])
        index = next((k for k, end in enumerate(ends) if end + 1.2 <= low and net not in LAST), len(ends))
        if index == len(ends):
            ends.append(high)
        else:
            ends[index] = high
        tracks[channel, net] = (index, low, high)
    counts[channel] = len(ends)


def depth(channel):
    return counts.get(channel, 0) * TRACK


# heights
P_TALL = max(item[0][2] / item[0][4] for item in p_row if item[0] not in ("tap", "well"))
N_TALL = max(item[0][2] / item[0][4] for item in n_row if item[0] != "tap")
RPPD_TALL = max(length for *_, length in rppd_segments)
RHIGH_TALL = max(length for *_, length in rhigh_segments)
LEVEL_TALL = max(length for *_, length in level_segments)

# blocks from the bottom up; a channel's first track lies its clearance from its block
CLEAR = 1.2
y = 0.0
rppd_bottom_first = y + depth("rppd_bottom") - TRACK + 0.5
RPPD_Y = rppd_bottom_first + CLEAR + 0.5
rppd_top_first = RPPD_Y + RPPD_TALL + CLEAR + 0.5
y = rppd_top_first + depth("rppd_top")
RHIGH_Y = y + depth("rhigh_bottom") + CLEAR + 1.0
rhigh_bottom_first = RHIGH_Y - CLEAR - 0.5
rhigh_top_first = RHIGH_Y + RHIGH_TALL + CLEAR + 0.5
y = rhigh_top_first + depth("rhigh_top")
N_Y = y + depth("gate_n") + CLEAR + 1.0
gate_n_first = N_Y - 0.55 - CLEAR
mid_n_first = N_Y + N_TALL + CLEAR
P_Y = mid_n_first + depth("mid_n") + depth("mid_p") + CLEAR + 1.0
mid_p_first = P_Y - CLEAR
gate_p_first = P_Y + P_TALL + 0.55 + CLEAR
LEVEL_Y = gate_p_first + depth("gate_p") + depth("level_bottom") + CLEAR + 1.0
level_bottom_first = LEVEL_Y - CLEAR - 0.5
caps_first = LEVEL_Y + LEVEL_TALL + CLEAR + 0.5 + depth("caps") - TRACK
CAP_Y = caps_first + 0.6 + 1.5 + 0.82 + CLEAR

FIRST = {
    "rppd_bottom": (rppd_bottom_first, -1), "rppd_top": (rppd_top_first, 1),
    "rhigh_bottom": (rhigh_bottom_first, -1), "rhigh_top": (rhigh_top_first, 1),
    "gate_n": (gate_n_first, -1), "mid_n": (mid_n_first, 1),
    "mid_p": (mid_p_first, -1), "gate_p": (gate_p_first, 1),
    "level_bottom": (level_bottom_first, -1), "caps": (caps_first, -1),
}


def track_y(channel, net):
    first, direction = FIRST[channel]
    return snap(first + direction * tracks[channel, net][0] * TRACK)


# resistor arrays
head_y = {}
for segments, xs, base, bottom, top in ((rppd_segments, rppd_x, RPPD_Y, "rppd_bottom", "rppd_top"),
                                        (rhigh_segments, rhigh_x, RHIGH_Y, "rhigh_bottom", "rhigh_top"),
                                        (level_segments, level_x, LEVEL_Y, "level_bottom", "caps")):
    for (kind, owner, length), x in zip(segments, xs):
        low, high = resistor(kind, x, base, length, 0.5)
        head_y[bottom, snap(x + 0.25)] = low[1]
        head_y[top, snap(x + 0.25)] = high[1]


# rows
def mos_row(row, base, gate):
    for item in row:
        if item[0] == "well":
            _, start, end, net = item
            box("NWell", start - 0.6, base - 0.6, end + 0.6, base + P_TALL + 0.6)
            continue
        if item[0] == "tap":
            place("ntap1" if gate == "top" else "ptap1", item[1], base, w="1u", l="0.78u")
            continue
        device, x, _ = item
        _, kind, w, l, ng, *_ = device
        mos = drawing.mos(kind, x, base, w, l, ng=ng, gate=gate)
        # a gate shorter than a contact gets a wider poly pad
        if l < 0.3:
            low, high = (0.22, 0.18) if gate == "top" else (0.18, 0.22)
            box("GatPoly", mos.gate_x - 0.2, mos.gate_y - low, mos.gate_x + 0.2, mos.gate_y + high)


mos_row(p_row, P_Y, "top")
mos_row(n_row, N_Y, "bottom")

# capacitors and their plates' landings
for (name, side, top, bottom), x in zip(CAPS, cap_x):
    place("cmim", x, CAP_Y, w=f"{side:g}u", l=f"{side:g}u")
    via("Metal3", "Metal5", x + 1.5, CAP_Y + 1.5)
    landing = snap(CAP_Y - 0.6 - 1.5 - 0.31)
    centre = snap(x + side / 2)
    via("Metal3", "TopMetal1", centre, landing)
    box("TopMetal1", centre - 0.82, landing - 0.82, centre + 0.82, CAP_Y + 2.0)
    head_y["caps", snap(x + 1.5)] = CAP_Y + 1.5
    head_y["caps", centre] = landing


def pin_y(channel, x, where):
    if channel == "mid_p":
        return P_Y + (0.39 if where == "tap" else 0.0)
    if channel == "gate_n":
        return N_Y - 0.32
    return head_y[channel, x]


# stubs from the pins to their tracks
row_tops = {}
for item in n_row:
    if item[0] == "tap":
        row_tops[snap(item[1] + 0.5)] = N_Y + 0.39
    else:
        device, x, _ = item
        for _, sx in strips(device, x):
            row_tops[snap(sx)] = N_Y + device[2] / device[4]
gate_tops = {}
for item in p_row:
    if item[0] not in ("tap", "well"):
        device, x, _ = item
        gate_tops[snap(gate_x(device, x))] = P_Y + device[2] / device[4] + 0.32

for channel, items in pins.items():
    for net, x, where, layer in items:
        if channel == "mid_n":
            start = row_tops[x]
        elif channel == "gate_p":
            start = gate_tops[x]
        else:
            start = pin_y(channel, x, where)
        end = track_y(channel, net)
        if layer == "Metal1":
            half = 0.13 if where == "gate" else 0.08
            box("Metal1", x - half, min(start, end), x + half, max(start, end))
            via("Metal1", "Metal2", x, end)
        else:
            wire("Metal3", (x, start), (x, end))
            via("Metal2", "Metal3", x, end)

# tracks and columns
column_ys = {}
for (channel, net), (index, low, high) in tracks.items():
    y = track_y(channel, net)
    if high - low < 0.4:
        low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
    wire("Metal2", (low, y), (high, y))
    if net in COLUMN_X:
        via("Metal2", "Metal3", COLUMN_X[net], y)
        column_ys.setdefault(net, []).append(y)
    elif net in PORTS:
        label("Metal2", net, (low + high) / 2, y)

for net, ys in column_ys.items():
    wire("Metal3", (COLUMN_X[net], min(ys)), (COLUMN_X[net], max(ys)))
    if net in PORTS:
        label("Metal3", net, COLUMN_X[net], (min(ys) + max(ys)) / 2)

drawing.write(GDS)

# picture for the documentation, on request
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, PNG)
