import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import ROOT, Drawing, snap  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "vibsig_dac_core.gds")
PNG = os.path.join(ROOT, "doc", "layout_core.png")

drawing = Drawing("vibsig_dac_core")
place, box, wire, via, label, resistor = (
    drawing.place, drawing.box, drawing.wire, drawing.via, drawing.label, drawing.resistor)


def Mos(*args, **options):
    return drawing.mos(*args, **options)


# mirror array
# rows are listed top first. A and B are units of p0 and p1, a digit is a unit of that trim bit's
# leg, and X is a dummy that pairs with the lone unit of leg 4
UNIT_MAP = """
0 0 0 0 A B A B A
B A B 1 1 A B A B
A B A B 2 2 A B A
0 0 0 0 4 B 1 1 3
A B A B A B A B A
3 1 1 B X 0 0 0 0
A B A 2 2 B A B A
B A B A 1 1 B A B
A B A B A 0 0 0 0
"""
UNIT_W, UNIT_L = 6.0, 12.0
PITCH_X, PITCH_Y = 13.4, 8.0
LANES = [0.50 + 0.72 * k for k in range(8)]

core = [line.split() for line in UNIT_MAP.strip().splitlines()][::-1]
ROWS, COLUMNS = len(core) + 2, len(core[0]) + 2
grid = [["X"] * COLUMNS for _ in range(ROWS)]
for r, line in enumerate(core):
    for c, symbol in enumerate(line):
        grid[r + 1][c + 1] = symbol

units = {}
for r in range(ROWS):
    for c in range(COLUMNS):
        units[r, c] = Mos("pmos", c * PITCH_X, r * PITCH_Y, UNIT_W, UNIT_L, contacts=8)

ARRAY_LEFT, ARRAY_RIGHT = -1.6, (COLUMNS - 1) * PITCH_X + 12.68 + 1.6
ARRAY_TOP = ROWS * PITCH_Y - 1.30 + 0.78

# well ties between the rows, joined by rails at both ends
for r in range(ROWS + 1):
    place("ntap1", ARRAY_LEFT, r * PITCH_Y - 1.30, w=f"{ARRAY_RIGHT - ARRAY_LEFT:.2f}u", l="0.78u")
for x in (ARRAY_LEFT + 0.08, ARRAY_RIGHT - 0.68):
    box("Metal1", x, -1.21, x + 0.6, ARRAY_TOP - 0.09)
box("NWell", ARRAY_LEFT - 0.5, -1.80, ARRAY_RIGHT + 0.5, ARRAY_TOP + 0.5)

# dummies: gate, source and drain on the tie below
for (r, c), unit in units.items():
    if grid[r][c] != "X":
        continue
    for x in unit.strips:
        box("Metal1", x - 0.08, unit.y - 0.70, x + 0.08, unit.gate_y + 0.13)
    box("Metal1", unit.strips[0] - 0.08, unit.gate_y - 0.13, unit.strips[1] + 0.08, unit.gate_y + 0.13)

# gate line, split around dummies
for r in range(1, ROWS - 1):
    c = 1
    while c < COLUMNS - 1:
        if grid[r][c] == "X":
            c += 1
            continue
        end = c
        while end + 1 < COLUMNS - 1 and grid[r][end + 1] != "X":
            end += 1
        y = units[r, c].gate_y
        box("Metal1", units[r, c].x + 0.34, y - 0.13, units[r, end].x + 12.34, y + 0.13)
        c = end + 1

# trim chains: runs of adjacent units, top row first, each run from its drain end at the left
points = {}  # net -> [(row, x)]


def connect(net, r, x):
    points.setdefault(net, []).append((r, x))


chains = {}
for r in range(ROWS - 2, 0, -1):
    c = 1
    while c < COLUMNS - 1:
        symbol = grid[r][c]
        end = c
        while symbol.isdigit() and end + 1 < COLUMNS - 1 and grid[r][end + 1] == symbol:
            end += 1
        if symbol.isdigit():
            chains.setdefault(symbol, []).append((r, c, end))
        c = end + 1

for bit, runs in chains.items():
    for index, (r, first, last) in enumerate(runs):
        head = f"d{bit}" if index == 0 else f"j{bit}{index}"
        tail = "s1" if index == len(runs) - 1 else f"j{bit}{index + 1}"
        connect(head, r, units[r, first].strips[0])
        connect(tail, r, units[r, last].strips[1])
        for c in range(first, last):
            box("Metal1", units[r, c].strips[1] - 0.08, units[r, c].middle - 0.15,
                units[r, c + 1].strips[0] + 0.08, units[r, c].middle + 0.15)

for (r, c), unit in units.items():
    if grid[r][c] in "AB":
        drain, source = ("na", "s0") if grid[r][c] == "A" else ("nb", "s1")
        connect(drain, r, unit.strips[0])
        connect(source, r, unit.strips[1])


# vertical lines on Metal3: buses beside the array, and columns over it
BUS = {"s0": ARRAY_LEFT - 1.4, "s1": ARRAY_LEFT - 2.2, "na": ARRAY_RIGHT + 1.4, "nb": ARRAY_RIGHT + 2.2}
# leg 4 heads the same array column as leg 2, so its switches are moved clear
PREFERRED = {"d4": 75.0}
SWITCH_Y = ARRAY_TOP + 1.92
GATE_COLUMNS = [3 * PITCH_X - 0.36, 8 * PITCH_X - 0.36]
columns = {}
taken = [(x, 0.0, SWITCH_Y) for x in GATE_COLUMNS]


def free(x, low, high):
    return all(abs(x - other) >= 0.8 or high < bottom or low > top_y for other, bottom, top_y in taken)


for net in sorted(points):
    rows = [r for r, _ in points[net]]
    if net in BUS:
        columns[net] = BUS[net]
        continue
    if len(set(rows)) == 1 and not net.startswith("d"):
        continue
    low = min(rows) * PITCH_Y
    high = SWITCH_Y if net.startswith("d") else max(rows) * PITCH_Y + PITCH_Y
    start = PREFERRED.get(net, points[net][0][1])
    step = 0.0
    while not free(start + step, low, high):
        step = -step if step > 0 else -step + 0.8
    columns[net] = start + step
    taken.append((start + step, low, high))

# horizontal lines on Metal2: lanes over each row, packed first fit
lanes = {}
for r in range(1, ROWS - 1):
    spans = []
    for net, where in points.items():
        xs = [x for row, x in where if row == r]
        if xs:
            xs.append(columns.get(net, xs[0]))
            middle = (min(xs) + max(xs)) / 2
            spans.append((min(min(xs), middle - 0.1), max(max(xs), middle + 0.1), net))
    ends = [-1e9] * len(LANES)
    for start, end, net in sorted(spans):
        k = next(k for k in range(len(LANES)) if ends[k] + 0.75 <= start)
        ends[k] = end
        lanes[r, net] = r * PITCH_Y + LANES[k]
        wire("Metal2", (start, lanes[r, net]), (end, lanes[r, net]))

bus_ends = {}
for net, where in points.items():
    for r, x in where:
        via("Metal1", "Metal2", x, lanes[r, net])
    if net in columns:
        ys = sorted({lanes[r, net] for r, _ in where})
        for y in ys:
            via("Metal2", "Metal3", columns[net], y)
        end = SWITCH_Y - 1.4 if net.startswith("d") else ys[-1]
        wire("Metal3", (columns[net], ys[0]), (columns[net], end))
        bus_ends[net] = ys[0], ys[-1]

for x in GATE_COLUMNS:
    for r in range(1, ROWS - 1):
        via("Metal1", "Metal3", x, units[r, 1].gate_y)
    wire("Metal3", (x, units[1, 1].gate_y), (x, SWITCH_Y + 0.08))
GATE_TOP = SWITCH_Y + 0.08

# leg switches and inverters above the array, one group over each leg's column,
# in bumps of the array's n-well so that its top tie serves them
NMOS_Y = SWITCH_Y + 2.2
TIE_Y = NMOS_Y + 1.3
TOP = TIE_Y + 1.6
legs = {}
for bit in range(5):
    x = columns[f"d{bit}"] - 1.34
    counted = Mos("pmos", x, SWITCH_Y, 0.5, 0.5)
    dumped = Mos("pmos", x + 1.5, SWITCH_Y, 0.5, 0.5)
    Mos("pmos", x + 3.5, SWITCH_Y, 0.5, 0.5)
    Mos("nmos", x + 3.5, NMOS_Y, 0.5, 0.5, gate="bottom")
    box("NWell", x - 0.6, ARRAY_TOP, x + 5.0, SWITCH_Y + 1.1)

    # joined gates of the dumping switch and the inverter
    box("GatPoly", x + 1.84, SWITCH_Y + 0.60, x + 4.34, SWITCH_Y + 1.00)
    box("GatPoly", x + 3.84, SWITCH_Y + 1.00, x + 4.34, NMOS_Y - 0.10)
    via("Metal1", "Metal3", dumped.gate_x, dumped.gate_y, pad=(0.5, 0.3))
    wire("Metal3", dumped.gate, (dumped.gate_x, TOP - 0.3))
    label("Metal3", f"t{bit}", dumped.gate_x, TOP - 0.3)

    # leg drain between the two switches, down to the array's column
    box("Metal1", x + 0.95, SWITCH_Y - 1.55, x + 1.73, SWITCH_Y + 0.40)
    via("Metal1", "Metal3", x + 1.34, SWITCH_Y - 1.4)

    # counted side to nb
    box("Metal1", x + 0.07, SWITCH_Y - 0.85, x + 0.23, SWITCH_Y)
    via("Metal1", "Metal2", x + 0.15, SWITCH_Y - 0.7)

    # dumped side and the inverter's nmos source to the substrate tie
    box("Metal1", x + 2.45, SWITCH_Y + 0.5, x + 2.61, TIE_Y + 0.2)
    box("Metal1", x + 4.45, NMOS_Y + 0.5, x + 4.61, TIE_Y + 0.2)

    # inverter output
    box("Metal1", x + 3.57, SWITCH_Y, x + 3.73, NMOS_Y + 0.5)
    box("Metal1", counted.gate_x - 0.13, counted.gate_y, counted.gate_x + 0.13, SWITCH_Y + 1.5)
    via("Metal1", "Metal2", counted.gate_x, SWITCH_Y + 1.35)
    via("Metal1", "Metal2", x + 3.65, SWITCH_Y + 1.35)
    wire("Metal2", (counted.gate_x, SWITCH_Y + 1.35), (x + 3.65, SWITCH_Y + 1.35))

    # inverter pmos source to the array's top tie
    box("Metal1", x + 4.45, ARRAY_TOP - 0.3, x + 4.61, SWITCH_Y + 0.5)
    legs[bit] = x

NB_Y = SWITCH_Y - 0.7
wire("Metal2", (legs[0] + 0.15, NB_Y), (BUS["nb"], NB_Y))
via("Metal2", "Metal3", BUS["nb"], NB_Y)
tie_left, tie_right = legs[0] - 1.0, max(legs.values()) + 6.0
place("ptap1", tie_left, TIE_Y, w=f"{tie_right - tie_left:.2f}u", l="0.78u")
label("Metal1", "vss", tie_left + 1.0, TIE_Y + 0.39)

# degeneration resistors under the array, two segments each, interleaved as ABBA
reference_l = snap(68e3 * 25.9375 / 25 / 260 * 1.012 / 2)
output_l = snap(68e3 / 260 * 1.012 / 2)
bank_x = (ARRAY_LEFT + ARRAY_RIGHT - reference_l) / 2
inset = (reference_l - output_l) / 2
r0_low = resistor("rppd", bank_x, -11.0, reference_l, 1.0, horizontal=True)
r1_low = resistor("rppd", bank_x + inset, -9.0, output_l, 1.0, horizontal=True)
r1_high = resistor("rppd", bank_x + inset, -7.0, output_l, 1.0, horizontal=True)
r0_high = resistor("rppd", bank_x, -5.0, reference_l, 1.0, horizontal=True)
wire("Metal1", r0_low[1], r0_high[1])
wire("Metal1", r1_low[1], r1_high[1])

# supply from the array's left rail
rail = ARRAY_LEFT + 0.38
box("Metal1", rail - 0.3, r0_low[0][1] - 0.15, rail + 0.3, -1.21)
wire("Metal1", (rail, r0_low[0][1]), r0_low[0])
wire("Metal1", r0_low[0], (r0_low[0][0], r1_low[0][1]))
wire("Metal1", (r0_low[0][0], r1_low[0][1]), r1_low[0])

for net, head in (("s0", r0_high[0]), ("s1", r1_high[0])):
    via("Metal1", "Metal2", *head)
    wire("Metal2", head, (BUS[net], head[1]))
    via("Metal2", "Metal3", BUS[net], head[1])
    wire("Metal3", (BUS[net], head[1]), (BUS[net], bus_ends[net][0]))

# gain-boost amplifier beside the array
AX = BUS["nb"] + 3.0
tail = Mos("nmos", AX, 0.0, 2.0, 8.0)
sink = Mos("nmos", AX + 18.5, 0.0, 2.0, 8.0)
pair_b = Mos("nmos", AX, 5.0, 16.0, 8.0, ng=2, gate="bottom")
pair_a = Mos("nmos", AX + 18.5, 5.0, 16.0, 8.0, ng=2, gate="bottom")
diode = Mos("pmos", AX + 2.0, 16.0, 24.0, 6.0, ng=2, gate="bottom")
load = Mos("pmos", AX + 20.5, 16.0, 24.0, 6.0, ng=2, gate="bottom", contacted=False)
driver = Mos("pmos", AX + 20.5, 30.5, 24.0, 3.0, ng=4, gate="bottom")

# substrate ties around the nmos
place("ptap1", AX - 1.6, -2.0, w="39u", l="0.78u")
place("ptap1", AX - 1.6, -0.6, w="0.78u", l="13.6u")
place("ptap1", AX + 36.62, -0.6, w="0.78u", l="13.6u")

# bias, tail source and output sink
wire("Metal1", tail.gate, sink.gate, 0.26)
label("Metal1", "nbias", tail.gate_x, tail.gate_y)
for x in (tail.strips[1], sink.strips[1]):
    via("Metal1", "Metal2", x, 0.5)
wire("Metal2", (tail.strips[1], 0.5), (sink.strips[1], 0.5))
label("Metal2", "ns0", AX + 13.0, 0.5)

# tail node
box("Metal1", AX + 0.07, tail.top, AX + 0.23, pair_b.y)
for x in (pair_b.strips[0], pair_b.strips[2], pair_a.strips[0], pair_a.strips[2]):
    via("Metal1", "Metal2", x, 9.0)
wire("Metal2", (pair_b.strips[0], 9.0), (pair_a.strips[2], 9.0))

# inputs from the buses
via("Metal1", "Metal2", *pair_b.gate)
wire("Metal2", (BUS["nb"], pair_b.gate_y), pair_b.gate)
via("Metal2", "Metal3", BUS["nb"], pair_b.gate_y)
via("Metal1", "Metal2", pair_a.strips[1], 3.8)
box("Metal1", pair_a.strips[1] - 0.08, 3.8, pair_a.strips[1] + 0.08, pair_a.gate_y)
wire("Metal2", (BUS["na"], 3.8), (pair_a.strips[1], 3.8))
via("Metal2", "Metal3", BUS["na"], 3.8)

# mirror load and second-stage gate
box("GatPoly", diode.x + 0.34, diode.y - 0.50, load.right - 0.34, diode.y - 0.10)
box("Metal1", pair_b.strips[1] - 0.08, pair_b.top, pair_b.strips[1] + 0.08, diode.y)
box("Metal1", pair_a.strips[1] - 0.08, pair_a.top, pair_a.strips[1] + 0.08, driver.gate_y)

# supply: left tie column, tie above the driver, and a line from the array's right rail
VDD_Y = 2 * PITCH_Y + 6.9
place("ntap1", AX + 0.2, 16.0, w="0.78u", l="22.2u")
place("ntap1", AX + 34.1, 16.0, w="0.78u", l="12u")
place("ntap1", driver.x, 37.4, w=f"{driver.right - driver.x:.2f}u", l="0.78u")
box("Metal1", AX + 0.28, 37.49, driver.x + 0.5, 38.09)
for x in driver.strips[::2]:
    box("Metal1", x - 0.08, driver.top, x + 0.08, 37.6)
box("Metal1", driver.strips[0] - 0.08, driver.top + 0.3, driver.strips[-1] + 0.08, 37.6)
for x in (AX + 0.59, diode.strips[0], diode.strips[2], load.strips[0], load.strips[2]):
    via("Metal1", "Metal2", x, VDD_Y)
via("Metal1", "Metal2", ARRAY_RIGHT - 0.38, VDD_Y)
via("Metal1", "Metal2", AX + 34.49, VDD_Y)
wire("Metal2", (ARRAY_RIGHT - 0.38, VDD_Y), (AX + 34.49, VDD_Y))
box("NWell", AX - 0.4, 14.6, AX + 35.3, 38.7)

# output: sink drain, driver drains and the capacitor's bottom plate
AMP_X = sink.strips[0]
via("Metal1", "Metal3", AMP_X, 1.5)
for x in driver.strips[1::2]:
    via("Metal1", "Metal2", x, driver.middle)
wire("Metal2", (AMP_X, driver.middle), (driver.strips[3], driver.middle))
via("Metal2", "Metal3", AMP_X, driver.middle)
place("cmim", AX + 2.0, 40.0, w="31u", l="31u")
via("Metal3", "Metal5", AMP_X, 45.0, columns=2, rows=2)
wire("Metal3", (AMP_X, 1.5), (AMP_X, 45.0))
label("Metal3", "amp", AMP_X, 20.0)

# zero-nulling resistor from the first-stage output to the top plate
b1_end, bz_end = resistor("rhigh", AX + 35.5, 40.0, snap(90e3 / 1360 * 0.5), 0.5)
wire("Metal1", (pair_a.strips[1], driver.gate_y), (b1_end[0], driver.gate_y), 0.26)
wire("Metal1", (b1_end[0], driver.gate_y), b1_end)
wire("Metal1", bz_end, (bz_end[0], bz_end[1] + 1.6))
via("Metal1", "TopMetal1", bz_end[0], bz_end[1] + 1.6)
box("TopMetal1", AX + 29.0, 69.0, bz_end[0] + 0.82, bz_end[1] + 2.42)

# replica and bulk-driven cascode, each in a well of its own
CORNER_Y = 80.0
replica = Mos("pmos", AX + 2.0, CORNER_Y, 20.0, 0.3, ng=4)
cascode = Mos("pmos", AX + 10.0, CORNER_Y, 20.0, 0.3, ng=4)
for device in (replica, cascode):
    for x in device.strips[::2]:
        box("Metal1", x - 0.08, CORNER_Y - 0.8, x + 0.08, CORNER_Y)
    box("Metal1", device.strips[0] - 0.08, CORNER_Y - 0.8, device.strips[-1] + 0.08, CORNER_Y - 0.5)
    place("ntap1", device.x + 3.6, CORNER_Y, w="0.78u", l="5u")
    box("NWell", device.x - 0.5, CORNER_Y - 1.0, device.x + 4.9, device.top + 1.0)

for x in replica.strips[1::2]:
    box("Metal1", x - 0.08, replica.top, x + 0.08, replica.gate_y)
box("Metal1", replica.gate_x, replica.gate_y - 0.13, replica.x + 4.0, replica.gate_y + 0.13)
box("Metal1", replica.x + 3.7, CORNER_Y + 2.0, replica.x + 4.0, replica.gate_y + 0.13)
label("Metal1", "ny", replica.gate_x, replica.gate_y)

for x in cascode.strips[1::2]:
    via("Metal1", "Metal2", x, cascode.middle)
wire("Metal2", (cascode.strips[1], cascode.middle), (cascode.strips[3], cascode.middle))
label("Metal2", "ns", cascode.strips[1], cascode.middle)
label("Metal1", "nw", cascode.gate_x, cascode.gate_y)
label("Metal1", "well", cascode.x + 3.99, cascode.middle)

for net, y, device in (("na", 78.35, replica), ("nb", 79.1, cascode)):
    via("Metal1", "Metal2", device.gate_x, y)
    box("Metal1", device.gate_x - 0.08, y, device.gate_x + 0.08, CORNER_Y - 0.5)
    wire("Metal2", (BUS[net], y), (device.gate_x, y))
    via("Metal2", "Metal3", BUS[net], y)

wire("Metal3", (BUS["na"], 3.8), (BUS["na"], 78.35))
wire("Metal3", (BUS["nb"], pair_b.gate_y), (BUS["nb"], NB_Y))
label("Metal3", "na", BUS["na"], 40.0)
label("Metal3", "nb", BUS["nb"], 40.0)

# replica's resistor to the array's gate line
ny_end, nx_end = resistor("rppd", AX + 2.0, replica.gate_y + 2.0, snap(10e3 / 260 * 0.506), 0.5, horizontal=True)
wire("Metal1", ny_end, (ny_end[0], replica.gate_y), 0.26)
wire("Metal1", (ny_end[0], replica.gate_y), replica.gate, 0.26)
via("Metal1", "Metal4", *nx_end)
wire("Metal4", nx_end, (nx_end[0], GATE_TOP))
wire("Metal4", (nx_end[0], GATE_TOP), (GATE_COLUMNS[1], GATE_TOP))
via("Metal3", "Metal4", GATE_COLUMNS[1], GATE_TOP)
label("Metal1", "nx", units[1, 1].x + 1.0, units[1, 1].gate_y)
label("Metal1", "vdd", rail, 40.0)

drawing.write(GDS)

# picture for the documentation, on request
if "--picture" in sys.argv[1:]:
    drawing.picture(GDS, PNG)
