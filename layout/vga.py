import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

GDS = "build/layout/vga.gds"
PNG = "doc/vga_layout.png"

PORTS = "VDD VSS VIN VOUT VFB VCM IG IREF2 IB_VGA PRE ISRV GCD GPD".split()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vga")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def um(value):
    return f"{round(value, 3)}u"


# DEVICES
# Each entry is one PCell: n or p, finger width, length, fingers, drain, gate, source.
# Parallel PCells with equal nets are merged by LVS, which is how the matched arrays are split.

def mos(kind, width, length, drain, gate, source, fingers=1):
    return dict(kind=kind, width=width, length=length, fingers=fingers, nets=(drain, gate, source))


def n(*args, **kwargs):
    return mos("n", *args, **kwargs)


def p(*args, **kwargs):
    return mos("p", *args, **kwargs)


def dummy_n(width, length):
    return n(width, length, "VSS", "VSS", "VSS")


# GM1 DOUBLET, COMMON CENTROID
# Twenty 6 um units in one row, mirrored about the centre, so every device has its centroid there.
GM1_UNITS = {
    "1A": ("K1", "G1P", "S1A"), "2A": ("K2", "G1N", "S1A"),
    "1B": ("K1", "G1P", "S1B"), "2B": ("K2", "G1N", "S1B"),
}
GM1_HALF = ["1A", "2B", "1A", "2B", "2A", "1B", "1A", "2B", "1A", "2B"]
gm1 = [dummy_n(6, 3)] + [n(6, 3, *GM1_UNITS[u]) for u in GM1_HALF + GM1_HALF[::-1]] + [dummy_n(6, 3)]

# GM2 DOUBLET
# The two single units (4A, 3B) sit side by side at the centre.
GM2_UNITS = {
    "3A": ("J1", "G2P", "S2A"), "4A": ("J2", "G2N", "S2A"),
    "3B": ("J1", "G2P", "S2B"), "4B": ("J2", "G2N", "S2B"),
}
GM2_ORDER = ["3A", "4B", "3A", "4B", "4A", "3B", "4B", "3A", "4B", "3A"]
gm2 = [dummy_n(4, 4)] + [n(4, 4, *GM2_UNITS[u]) for u in GM2_ORDER] + [dummy_n(4, 4)]


def interleave(first, second):
    return [first, second, second, first]


# OUTPUT MIRRORS, INTERDIGITATED
nmos_mirrors = (
    interleave(n(4, 16, "F2", "F1", "E1"), n(4, 16, "F3", "F1", "E2"))
    + interleave(n(4, 2, "F1", "VCN", "F2", fingers=2), n(4, 2, "VOUT", "VCN", "F3", fingers=2))
    + interleave(n(1, 8, "H2", "H1", "VSS"), n(1, 8, "H3", "H1", "VSS"))
    + interleave(n(2, 1, "H1", "VCN", "H2"), n(2, 1, "VOUT", "VCN", "H3"))
)
pmos_mirrors = (
    interleave(p(8, 4, "Q1", "A1", "D1"), p(8, 4, "R1", "A1", "D2"))
    + interleave(p(4, 2, "A1", "VCP", "Q1", fingers=2), p(4, 2, "VOUT", "VCP", "R1", fingers=2))
    + interleave(p(8, 4, "Q2", "A2", "D3"), p(8, 4, "R2", "A2", "D4"))
    + interleave(p(4, 2, "A2", "VCP", "Q2", fingers=2), p(4, 2, "F1", "VCP", "R2", fingers=2))
    + interleave(p(2, 8, "Q3", "B1", "VDD"), p(2, 8, "R3", "B1", "VDD"))
    + interleave(p(2, 1, "B1", "VCP", "Q3"), p(2, 1, "VOUT", "VCP", "R3"))
    + interleave(p(2, 8, "Q4", "B2", "VDD"), p(2, 8, "R4", "B2", "VDD"))
    + interleave(p(2, 1, "B2", "VCP", "Q4"), p(2, 1, "H1", "VCP", "R4"))
)

gm_cascodes = [
    n(4, 1, "A1", "VC2", "K1", fingers=4), n(4, 1, "A2", "VC2", "K2", fingers=4),
    n(4, 1, "B1", "VC3", "J1"), n(4, 1, "B2", "VC3", "J2"),
]
tails = [
    n(4, 8, "TA", "IGM", "VSS"), n(2, 16, "S1A", "IG", "TA"),
    n(2, 16, "S1B", "IG", "TB"), n(4, 8, "TB", "IGM", "VSS"),
    n(4, 8, "IREF2", "IREF2", "VSS"), n(4, 8, "S2A", "IREF2", "VSS"),
    n(4, 8, "S2B", "IREF2", "VSS"), n(4, 8, "IREF2", "IREF2", "VSS"),
]
pmos_bias = [
    p(0.5, 25, "VCP", "VCP", "VDD"), p(0.5, 25, "VCN", "VCP", "VDD"),
    p(1, 4, "PC2", "PC2", "VDD"), p(1, 4, "VC2", "PC2", "VDD"),
    p(2, 4, "SRVN", "SRVN", "VDD"), p(2, 4, "ISRV", "SRVN", "VDD"),
    p(1, 8, "GCS", "GCS", "VDD"), p(1, 8, "GCD", "GCS", "VDD"),
    p(1, 2, "GPD", "GPD", "VCM"), p(1, 8, "VC3", "GCS", "VDD"),
    p(4, 32, "D1", "VSS", "VDD"), p(4, 32, "D2", "VSS", "VDD"),
    p(4, 32, "D3", "VSS", "VDD"), p(4, 32, "D4", "VSS", "VDD"),
]

# PSEUDO-RESISTOR STACKS
# The stacks fold between the two rows of a slice, so that every joint is a short jumper.

def joints(name, first, last, count):
    return [first] + [f"{name}{index}" for index in range(1, count)] + [last]


def element(kind, length, gate, left, right):
    return mos(kind, 0.3, length, right, gate, left)


r1p = joints("R1P", "G1P", "VGB", 4)
r1n = joints("R1N", "G1N", "VGB", 4)
r2p = joints("R2P", "G2P", "VCM", 12)
r2n = joints("R2N", "G2N", "VFB", 12)


def r1_rows(nets):
    lower = [element("n", 150, "IB_VGA", nets[0], nets[1]), element("n", 150, "IB_VGA", nets[2], nets[3])]
    upper = [element("n", 150, "IB_VGA", nets[1], nets[2]), element("n", 150, "IB_VGA", nets[3], nets[4])]
    return lower, upper


# R2P runs left to right and R2N right to left, interleaved, each alternating NMOS (lower row)
# and PMOS (upper row).
r2_lower, r2_upper = [], []
for position in range(12):
    forward = element("n" if position % 2 == 0 else "p", 30, "GCD" if position % 2 == 0 else "GPD",
                      r2p[position], r2p[position + 1])
    back = 11 - position
    reverse = element("n" if back % 2 == 0 else "p", 30, "GCD" if back % 2 == 0 else "GPD",
                      r2n[back + 1], r2n[back])
    r2_lower.append(forward if position % 2 == 0 else reverse)
    r2_upper.append(reverse if position % 2 == 0 else forward)

r1p_lower, r1p_upper = r1_rows(r1p)
r1n_lower, r1n_upper = r1_rows(r1n)

# ROWS, BOTTOM TO TOP
# Each slice is a lower row, a bus of horizontal Metal3 tracks, and an upper row.
slices = [
    (r1p_lower + r1n_lower, r1p_upper + r1n_upper),
    ([
        n(0.3, 1, "G1P", "PRE", "VGB"), n(0.3, 1, "G1N", "PRE", "VGB"),
        n(0.3, 40, "VGB", "VGB", "NB"), n(0.3, 40, "NC1", "NC1", "NC0"), n(0.3, 30, "VC3", "VC3", "VCM"),
        n(0.5, 50, "VCN", "VCN", "VSS"), n(4, 4, "PC2", "NB", "VSS"), n(7, 2, "VC2", "VC2", "NC1", fingers=2),
        n(4, 4, "NC0", "NC0", "VSS"), n(1, 2, "GCD", "GCD", "VCM"),
    ], [
        n(0.3, 1, "G2P", "PRE", "VCM"), n(0.3, 1, "G2N", "PRE", "VFB"),
        n(0.5, 8, "VCP", "IGM", "VSS"), n(0.4, 4, "GCS", "NB", "VSS"), n(0.4, 4, "GPD", "NB", "VSS"),
        n(4, 4, "NB", "NB", "VSS"), n(5, 4, "SRVN", "NB", "VSS"), n(2, 4, "VCP", "NB", "VSS"),
        n(0.4, 4, "VCM", "NB", "VSS"),
        n(2, 16, "IG", "IG", "IGM"), n(2, 16, "IG", "IG", "IGM"),
        n(4, 8, "IGM", "IGM", "VSS"), n(4, 8, "IGM", "IGM", "VSS"),
        n(0.8, 8, "SRVN", "IGM", "VSS"), n(10, 2, "IB_VGA", "IB_VGA", "VGB", fingers=2),
        n(0.5, 24, "E1", "VDD", "VSS"), n(0.5, 24, "E2", "VDD", "VSS"),
    ]),
    (r2_lower, r2_upper),
    (gm1 + gm_cascodes + tails + gm2 + nmos_mirrors, pmos_mirrors + pmos_bias),
]

# ATTENUATOR CAPACITORS
# Top plate first, as in the schematic. The row is mirrored so that the P and N attenuators match,
# and the two units of each Gm1 capacitor alternate with the other capacitor's.
capacitors = [
    (54.73, "VIN", "G1P"), (62.23, "G1P", "VSS"), (54.73, "VIN", "G1P"), (62.23, "G1P", "VSS"),
    (51, "G2P", "VSS"), (25.8, "VCM", "G2P"), (25.8, "VFB", "G2N"), (51, "G2N", "VSS"),
    (62.23, "G1N", "VSS"), (54.73, "VSS", "G1N"), (62.23, "G1N", "VSS"), (54.73, "VSS", "G1N"),
]

# GEOMETRY
GAP = 1.2            # between devices in a row
PITCH = 0.8          # Metal3 tracks and Metal4 spines
WIRE = 0.3
PAD = 0.4            # Metal2 and Metal3 landing pads meet the minimum area
VIA = 0.19
RING = 1.0           # tap ring width; the kit's n-tap needs 1 um for its buried layer
CLEAR = 1.0          # ring to devices
SLICE_GAP = 2.5
FLOATING_GATES = ("G1P", "G1N", "G2P", "G2N")


def device_width(device):
    return device["fingers"] * (device["length"] + 0.38) + 0.3


def row_length(row):
    return sum(device_width(device) + GAP for device in row) - GAP


def row_height(row):
    return max(device["width"] for device in row)


def terminals(device, x, activ_edge, bus_above):
    """(x, y, net) of every source/drain strip and of the gate strap, on the side facing the bus."""
    pitch = device["length"] + 0.38
    drain, gate, source = device["nets"]
    side = 1 if bus_above else -1
    strip_y = activ_edge - side * 0.15
    points = [(x + 0.15 + index * pitch, strip_y, source if index % 2 == 0 else drain)
              for index in range(device["fingers"] + 1)]
    points.append((x + 0.34 + device["length"] / 2, activ_edge + side * 0.32, gate))
    return points


def draw_device(device, x, activ_edge, bus_above):
    width, fingers = device["width"], device["fingers"]
    y = activ_edge - width if bus_above else activ_edge
    pcell = "nmos" if device["kind"] == "n" else "pmos"
    place(pcell, {"w": um(width * fingers), "l": um(device["length"]), "ng": fingers}, x, y)

    # gate strap in poly with one contact, and Metal1 pads on the strips for the vias
    side = 1 if bus_above else -1
    strap_left = x + 0.34
    strap_right = x + 0.34 + (fingers - 1) * (device["length"] + 0.38) + device["length"]
    box("GatPoly", strap_left, activ_edge + side * 0.14, strap_right, activ_edge + side * 0.5)
    if device["kind"] == "p":
        box("pSD", x - 0.18, activ_edge + side * 0.1, x + device_width(device) + 0.18, activ_edge + side * 0.7)
    for tx, ty, _ in terminals(device, x, activ_edge, bus_above)[:-1]:
        square("Metal1", tx, ty, WIRE)
    gx, gy, _ = terminals(device, x, activ_edge, bus_above)[-1]
    square("Cont", gx, gy, 0.16)
    square("Metal1", gx, gy, WIRE)


def draw_ring(kind, x1, y1, x2, y2):
    pcell = "ptap1" if kind == "n" else "ntap1"
    for bx, by, bw, bh in [(x1, y1, x2 - x1, RING), (x1, y2 - RING, x2 - x1, RING),
                           (x1, y1 + RING, RING, y2 - y1 - 2 * RING), (x2 - RING, y1 + RING, RING, y2 - y1 - 2 * RING)]:
        place(pcell, {"w": um(bw), "l": um(bh)}, bx, by)
    for bx, by, bw, bh in [(x1, y1, x2 - x1, RING), (x1, y2 - RING, x2 - x1, RING),
                           (x1, y1, RING, y2 - y1), (x2 - RING, y1, RING, y2 - y1)]:
        box("Metal1", bx + 0.03, by + 0.03, bx + bw - 0.03, by + bh - 0.03)
    if kind == "p":
        box("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


# PLACEMENT
# Every terminal gets a vertical jumper to its net's track in the bus of its slice: Metal4 from the
# lower row and Metal2 from the upper row, so that jumpers of the two rows never meet.

def row_terminals(row, activ_edge, bus_above, x_left):
    points = []
    x = x_left + RING + CLEAR
    for device in row:
        points.extend(terminals(device, x, activ_edge, bus_above))
        x += device_width(device) + GAP
    return points


def first_seen(nets):
    return list(dict.fromkeys(nets))


def spaced(nets, start):
    """Track or spine positions at PITCH, the floating gates two pitches from their neighbours."""
    positions, at = {}, start
    for net in nets:
        clear = 2 * PITCH if net in FLOATING_GATES else PITCH
        positions[net] = at + clear
        at += 2 * clear - PITCH
    return positions, at + PITCH - clear


def tie_net(row):
    return "VSS" if row[0]["kind"] == "n" else "VDD"


rows = [row for pair in slices for row in pair]
caps_length = sum(size + 1.2 for size, _, _ in capacitors) + 3 * (len(capacitors) - 1)
width = max(max(row_length(row) for row in rows) + 2 * (RING + CLEAR), caps_length)

y = 0.0
plans = []
for lower, upper in slices:
    ring_bottom = y
    activ_top = ring_bottom + RING + CLEAR + 0.2 + row_height(lower)
    lower_ring_top = activ_top + 0.5 + CLEAR + RING
    nets = first_seen([net for _, _, net in row_terminals(lower, activ_top, True, 0.0)] + [tie_net(lower)]
                      + [net for _, _, net in row_terminals(upper, 0.0, False, 0.0)] + [tie_net(upper)])
    bus_bottom = lower_ring_top + 1.0
    tracks, end = spaced(nets, bus_bottom + 0.5 - PITCH)
    bus_top = end + 0.5 + 1.0
    upper_ring_bottom = bus_top
    activ_bottom = upper_ring_bottom + RING + CLEAR + 0.5
    upper_ring_top = activ_bottom + row_height(upper) + 0.2 + CLEAR + RING
    plans.append(dict(lower=lower, upper=upper, ring_bottom=ring_bottom, activ_top=activ_top,
                      lower_ring_top=lower_ring_top, tracks=tracks, upper_ring_bottom=upper_ring_bottom,
                      activ_bottom=activ_bottom, upper_ring_top=upper_ring_top))
    y = upper_ring_top + SLICE_GAP

cap_bus_bottom = y
cap_nets = first_seen(net for _, top_net, bottom_net in capacitors for net in (top_net, bottom_net))
cap_tracks, end = spaced(cap_nets, cap_bus_bottom + 0.5 - PITCH)
cap_bottom = end + PITCH + 7.0

# SPINES
# Nets that appear in more than one bus are joined by vertical Metal4 spines left of the rows.
bus_list = [plan_["tracks"] for plan_ in plans] + [cap_tracks]
shared = [net for net in sorted({net for tracks in bus_list for net in tracks})
          if sum(net in tracks for tracks in bus_list) > 1]
spine_x, end = spaced(shared, 1.0)
x_left = end + 2.0

# DRAWING
wires = []   # tracks, x, terminal y, net, jumper layer, via stack at the terminal

for plan_ in plans:
    x_right = x_left + width
    for row, edge, bus_above, ring in ((plan_["lower"], plan_["activ_top"], True,
                                        (plan_["ring_bottom"], plan_["lower_ring_top"])),
                                       (plan_["upper"], plan_["activ_bottom"], False,
                                        (plan_["upper_ring_bottom"], plan_["upper_ring_top"]))):
        x = x_left + RING + CLEAR
        for device in row:
            draw_device(device, x, edge, bus_above)
            x += device_width(device) + GAP
        kind = row[0]["kind"]
        draw_ring(kind, x_left, ring[0], x_right, ring[1])
        tie_y = ring[1] - RING / 2 if bus_above else ring[0] + RING / 2
        points = row_terminals(row, edge, bus_above, x_left)
        points.append((x_left + RING / 2, tie_y, tie_net(row)))
        for tx, ty, net in points:
            wires.append((plan_["tracks"], tx, ty, net, "Metal4" if bus_above else "Metal2", True))

# capacitors: bottom plate through a Metal5 tab, top plate through a TopMetal1 strap onto a Metal5 island
x = x_left
for size, top_net, bottom_net in capacitors:
    place("cmim", {"w": um(size), "l": um(size)}, x, cap_bottom)
    box("Metal5", x + 1.5, cap_bottom - 2.6, x + 2.5, cap_bottom - 0.6)
    square("Via4", x + 2.0, cap_bottom - 2.2, VIA)
    square("Metal4", x + 2.0, cap_bottom - 2.2, WIRE)
    wires.append((cap_tracks, x + 2.0, cap_bottom - 2.2, bottom_net, "Metal4", False))
    middle = x + size / 2
    box("TopMetal1", middle - 1.0, cap_bottom - 6.0, middle + 1.0, cap_bottom + 2.0)
    box("Metal5", middle - 1.0, cap_bottom - 6.0, middle + 1.0, cap_bottom - 4.0)
    square("TopVia1", middle, cap_bottom - 4.7, 0.42)
    square("Via4", middle, cap_bottom - 5.6, VIA)
    square("Metal4", middle, cap_bottom - 5.6, WIRE)
    wires.append((cap_tracks, middle, cap_bottom - 5.6, top_net, "Metal4", False))
    x += size + 1.2 + 3.0

# jumpers and tracks
extent = {}
for tracks, tx, ty, net, metal, stacked in wires:
    track_y = tracks[net]
    if metal == "Metal2":
        square("Via1", tx, ty, VIA)
    elif stacked:
        for via, pad in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
            square(via, tx, ty, VIA)
            square(pad, tx, ty, PAD)
    box(metal, tx - WIRE / 2, min(ty, track_y) - WIRE / 2, tx + WIRE / 2, max(ty, track_y) + WIRE / 2)
    square(metal, tx, track_y, WIRE)
    square("Via3" if metal == "Metal4" else "Via2", tx, track_y, VIA)
    key = (id(tracks), net)
    low, high = extent.get(key, (tx, tx))
    extent[key] = (min(low, tx), max(high, tx))

for tracks in bus_list:
    for net, track_y in tracks.items():
        low, high = extent[(id(tracks), net)]
        if net in spine_x:
            low = spine_x[net]
            square("Via3", low, track_y, VIA)
        high = max(high, low + 0.5)
        box("Metal3", low - WIRE / 2, track_y - WIRE / 2, high + WIRE / 2, track_y + WIRE / 2)

for net, sx in spine_x.items():
    heights = [tracks[net] for tracks in bus_list if net in tracks]
    box("Metal4", sx - WIRE / 2, min(heights) - WIRE / 2, sx + WIRE / 2, max(heights) + WIRE / 2)

# PORT LABELS
for net in PORTS:
    tracks = next(tracks for tracks in bus_list if net in tracks)
    low, _ = extent[(id(tracks), net)]
    x = spine_x.get(net, low)
    top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(x + 0.3, tracks[net])))

# OUTPUT
# The PCells' annotation texts (sub!, well, model names) are dropped so that no extractor reads them
# as net names. Only the port labels stay.
top.flatten(-1, True)
for index in layout.layer_indexes():
    if index != layer["Metal3.text"]:
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(shape)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = lay.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
bounds = top.dbbox()
view.save_image(PNG, 1200, round(1200 * bounds.height() / bounds.width()))
