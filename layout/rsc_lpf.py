# RSC-LPF front end layout
import pya

output = globals().get("output", "build/gds/rsc_lpf.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {"m1": ly.layer(8, 2), "m2": ly.layer(10, 2), "m3": ly.layer(30, 2)}
text_layer = {"m1": ly.layer(8, 25), "m2": ly.layer(10, 25), "m3": ly.layer(30, 25)}

top = ly.create_cell("rsc_lpf")
side = ly.create_cell("rsc_lpf_side")


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def pcell(cell, name, params, x, y, rotation=pya.DTrans.R0):
    device = ly.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, x, y)))


# Pads above Metal1 run along the layer's direction and meet the minimum metal area.
CUTS = [("via1", "m1", "m2", 0.19), ("via2", "m2", "m3", 0.19),
        ("via3", "m3", "m4", 0.19), ("via4", "m4", "m5", 0.19)]
METALS = ["m1", "m2", "m3", "m4", "m5"]
PAD = {"m1": (0.145, 0.145), "m2": (0.25, 0.15), "m3": (0.15, 0.25), "m4": (0.25, 0.15), "m5": (0.15, 0.25)}


def stack(cell, x, y, low, high):
    for cut, lower, upper, size in CUTS[METALS.index(low):METALS.index(high)]:
        half_cut = size / 2
        box(cell, cut, x - half_cut, y - half_cut, x + half_cut, y + half_cut)
        for metal in (lower, upper):
            half_x, half_y = PAD[metal]
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def topvia(cell, x, y):
    box(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "m5", x - 0.32, y - 0.32, x + 0.32, y + 0.32)


# set the rails below the devices and the gate buses above them
# TOP has a short bus of its own just under the top-plate switches, because strips down to
# a rail with the others put 8 fF of Metal1 on the top plate.
ROW_TOP = 126.0
RAIL = {"VSS": 108.3, "VCM": 109.0, "VREFN": 109.7, "VREFP": 110.4, "VDD": 111.1,
        "TOP": 121.6, "EPS": 112.5, "SELNB": 112.5, "BOT": 113.2, "TAP1": 113.2, "TAP2": 113.9}
GATE = {"PHI2": 127.0, "TRIM0": 128.2, "PHI1": 129.4, "TRIM1": 130.6, "TRIM2": 131.4,
        "SELP": 132.2, "SELN": 133.0, "TEST": 133.8, "TRIMB0": 134.6, "TRIMB1": 135.4, "TRIMB2": 136.2}
CENTER = 110.0
GLOBAL = ["VSS", "VCM", "VREFN", "VREFP", "VDD"]
TRACK_WIDTH = 0.4

rail_points = {name: [] for name in RAIL}
gate_points = {name: [] for name in GATE}


def drop_to_rail(cell, x, y_from, net):
    y = RAIL[net]
    box(cell, "m1", x - 0.08, y, x + 0.08, y_from)
    stack(cell, x, y, "m1", "m2")
    rail_points[net].append(x)


# Every transistor has its activ top on one line, its strips run down to their rails
# and its gate goes up to its bus.
def transistor(cell, kind, w, l, ng, x0, strips, gate, contact_x=None):
    finger = w / ng
    pitch = l + 0.38
    y0 = ROW_TOP - finger
    pcell(cell, kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x0, y0)
    for k, net in enumerate(strips):
        if net:
            drop_to_rail(cell, x0 + 0.15 + k * pitch, y0 + 0.2, net)

    # join the fingers with a poly bar and contact it
    gate_left = x0 + 0.34
    gate_right = x0 + 0.34 + (ng - 1) * pitch + l
    if contact_x is None:
        contact_x = (gate_left + gate_right) / 2
    box(cell, "poly", min(gate_left, contact_x - 0.15), ROW_TOP + 0.1,
        max(gate_right, contact_x + 0.15), ROW_TOP + 0.56)
    box(cell, "cont", contact_x - 0.08, ROW_TOP + 0.3, contact_x + 0.08, ROW_TOP + 0.46)
    box(cell, "m1", contact_x - 0.13, ROW_TOP + 0.25, contact_x + 0.13, ROW_TOP + 0.51)
    if gate in GATE:
        y = GATE[gate]
        top_y = GATE["SELN"] + 0.145 if gate in ("SELP", "SELN") else y + 0.145
        box(cell, "m1", contact_x - 0.145, ROW_TOP + 0.25, contact_x + 0.145, top_y)
        if gate not in ("SELP", "SELN"):
            stack(cell, contact_x, y, "m1", "m2")
            gate_points[gate].append(contact_x)
    return contact_x


def tap(cell, kind, x0, y0, net):
    pcell(cell, kind, {"w": "1u", "l": "1u"}, x0, y0)
    drop_to_rail(cell, x0 + 0.5, y0 + 0.5, net)


# ---------------------------------------------------------------- one side
print("rsc_lpf: drawing one side")
stubs = {}

# place the top-plate switches, with the eps spine at the far left
print("rsc_lpf: top-plate switches")
eps_x = 2.0
transistor(side, "nmos", 8, 0.13, 2, 3.0, ["EPS", "TOP", "EPS"], "PHI2")
transistor(side, "nmos", 3, 0.25, 2, 4.9, ["VCM", "TOP", "VCM"], "PHI1")
tap(side, "ptap1", 6.6, 116.0, "VSS")

# Each trim group has its switch to TOP, its hold switch to VCM and its own riser to
# the array, 3.5 um from the next group and with no shared rail, because coupling
# between TOPP and a trim group shows up in the code steps. The two wider switches
# have two fingers with TOP on the middle strip.
TRIM_SWITCH = {"TR0": (0.6, 1, 8.0), "TR1": (1.2, 2, 11.5), "TR2": (2.4, 2, 15.0)}
HOLD_WIDTH = 0.3
riser_x = {}
riser_y = {}
for index, (net, (width, fingers, x0)) in enumerate(TRIM_SWITCH.items()):
    strips = ["TOP", None] if fingers == 1 else [None, "TOP", None]
    transistor(side, "nmos", width, 0.13, fingers, x0, strips, "TRIM%d" % index)
    hold_x = x0 + fingers * 0.51 + 0.7
    transistor(side, "nmos", HOLD_WIDTH, 0.13, 1, hold_x, [None, "VCM"], "TRIMB%d" % index)
    riser_x[net] = hold_x + 1.2
    riser_y[net] = ROW_TOP - width / fingers - 0.3
    plate_strips = [x0 + 0.15 + k * 0.51 for k, strip in enumerate(strips) if strip is None]
    for strip_x, strip_top in [(x, ROW_TOP - width / fingers) for x in plate_strips] + [(hold_x + 0.15, ROW_TOP - HOLD_WIDTH)]:
        box(side, "m1", strip_x - 0.08, riser_y[net] - 0.145, strip_x + 0.08, strip_top + 0.2)
        stack(side, strip_x, riser_y[net], "m1", "m2")
    box(side, "m2", plate_strips[0], riser_y[net] - 0.15, riser_x[net], riser_y[net] + 0.15)
    stack(side, riser_x[net], riser_y[net], "m2", "m3")

# place the bottom-plate switches and the local inverter
print("rsc_lpf: bottom-plate switches")
BX = 77.2
transistor(side, "nmos", 10, 0.13, 1, BX, ["BOT", "VCM"], "PHI1")
stubs["own"] = transistor(side, "nmos", 10, 0.13, 1, BX + 2.0, ["BOT", "VREFN"], "SELP")
tap(side, "ptap1", BX + 4.0, 116.0, "VSS")
stubs["other_n"] = transistor(side, "nmos", 4, 0.13, 1, BX + 6.0, ["SELNB", "VSS"], "SELN")
tap(side, "ntap1", BX + 8.2, 116.0, "VDD")
stubs["other_p"] = transistor(side, "pmos", 8, 0.13, 1, BX + 9.5, ["SELNB", "VDD"], "SELN")
box(side, "nwell", BX + 7.96, 115.76, BX + 10.62, 126.31)
selnb_x = transistor(side, "pmos", 100, 0.13, 10, BX + 14.3, ["VREFP", "BOT"] * 5 + ["VREFP"],
                     "SELNB", contact_x=BX + 14.06)
# The VDD well stays under 3 um wide so that no buried layer is generated in it. The
# VREFP well is wider, and its tap sits so that the tap's own nBuLay falls exactly
# inside the generated one, which avoids slivers under NBL.a.
tap(side, "ntap1", BX + 21.0, 116.0, "VREFP")
box(side, "nwell", BX + 13.7, 114.76, BX + 23.24, 126.8)

# drive the VREFP switch gate from the inverter output on M3
stack(side, selnb_x, ROW_TOP + 0.38, "m1", "m3")
box(side, "m1", selnb_x - 0.4, ROW_TOP + 0.235, selnb_x + 0.145, ROW_TOP + 0.525)
box(side, "m3", selnb_x - 0.15, RAIL["SELNB"] - 0.145, selnb_x + 0.15, ROW_TOP + 0.525)
stack(side, selnb_x, RAIL["SELNB"], "m2", "m3")
rail_points["SELNB"].append(selnb_x)

# place the test-mode shorts of the resistor taps
print("rsc_lpf: test switches")
transistor(side, "nmos", 20, 0.13, 2, BX + 24.0, ["VCM", "TAP2", "VCM"], "TEST")
transistor(side, "nmos", 20, 0.13, 2, BX + 26.0, ["VCM", "TAP1", "VCM"], "TEST")
tap(side, "ptap1", BX + 28.5, 116.0, "VSS")

# C1 array: ten fixed units below; above, shifted by half a pitch and spaced by group,
# the trim groups and three more fixed units. Every femtofarad between the plates adds
# to C1, so each unit keeps its own Metal5 island (a shared sheet under the gaps added
# 0.1 fF a unit). TOP joins its units with short TopMetal1 straps and leaves at the
# left end, because a TOP spine around the array read 11 fF to the substrate.
print("rsc_lpf: C1 unit array")
UNIT, UNIT_PITCH, ROW_PITCH = 2.75, 4.6, 4.8
ARRAY_X, ARRAY_Y = 21.5, 115.9
PATTERN = {1: "0112222FFF", 0: "FFFFFFFFFF"}
NET_OF = {"F": "TOP", "0": "TR0", "1": "TR1", "2": "TR2"}
GROUP_GAP = 0.8


def unit_x(row, column):
    if row == 0:
        return ARRAY_X + column * UNIT_PITCH
    groups = sum(1 for k in range(1, column + 1) if PATTERN[1][k] != PATTERN[1][k - 1])
    return ARRAY_X + UNIT_PITCH / 2 + column * UNIT_PITCH + groups * GROUP_GAP


sheet_top = ARRAY_Y + ROW_PITCH + UNIT + 0.6

# strap the bottom plates along each row, and between the rows where the islands overlap
for row in (0, 1):
    for column in range(9):
        x = unit_x(row, column)
        y = ARRAY_Y + row * ROW_PITCH
        box(side, "m5", x + UNIT, y + 1.15, unit_x(row, column + 1), y + 1.65)
for column in (0, 2):
    middle = (unit_x(1, column) + unit_x(0, column) + UNIT) / 2
    box(side, "m5", middle - 0.25, ARRAY_Y + UNIT, middle + 0.25, ARRAY_Y + ROW_PITCH)

# cover each trim group with its own TopMetal1 sheet and take it from its first unit
# to a Metal5 line just above the array
# Lines 3 um up, reached by a TopMetal1 riser from every unit, put 4 to 6 fF on each group.
line_y = {"TR0": sheet_top + 0.7, "TR1": sheet_top + 2.3, "TR2": sheet_top + 3.9}
line_right = {}
for row, pattern in PATTERN.items():
    for column, code in enumerate(pattern):
        x = unit_x(row, column)
        y = ARRAY_Y + row * ROW_PITCH
        pcell(side, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)
upper_y = ARRAY_Y + ROW_PITCH
for code, net in (("0", "TR0"), ("1", "TR1"), ("2", "TR2")):
    first, last = PATTERN[1].index(code), PATTERN[1].rindex(code)
    box(side, "tm1", unit_x(1, first) + 0.08, upper_y + 0.08, unit_x(1, last) + UNIT - 0.08, upper_y + UNIT - 0.08)
    center_x = unit_x(1, first) + UNIT / 2
    box(side, "tm1", center_x - 0.82, upper_y + 1.4, center_x + 0.82, line_y[net] + 0.63)
    topvia(side, center_x, line_y[net])
    line_right[net] = center_x + 0.32
for net, y in line_y.items():
    box(side, "m5", riser_x[net] - 0.3, y - 0.32, line_right[net], y + 0.32)
    stack(side, riser_x[net], y, "m3", "m5")
    box(side, "m3", riser_x[net] - 0.15, riser_y[net] - 0.25, riser_x[net] + 0.15, y + 0.25)

# cover the fixed units' top plates with one TopMetal1 sheet, the lower row and the upper three
first_fixed = PATTERN[1].index("F")
box(side, "tm1", unit_x(0, 0) + 0.08, ARRAY_Y + 0.08, unit_x(0, 9) + UNIT - 0.08, ARRAY_Y + UNIT - 0.08)
box(side, "tm1", unit_x(1, first_fixed) + 0.08, upper_y + 0.08, unit_x(1, 9) + UNIT - 0.08, upper_y + UNIT - 0.08)
box(side, "tm1", unit_x(1, first_fixed) + 0.08, ARRAY_Y + UNIT - 0.2, unit_x(0, 9) + UNIT - 0.08, upper_y + 0.2)
strap_low, strap_high = 0.55, 2.2

# take TOP from the first lower unit up to its bus
top_drop_x = 19.82
top_drop_y = ARRAY_Y + (strap_low + strap_high) / 2
box(side, "tm1", top_drop_x - 0.82, ARRAY_Y + strap_low, ARRAY_X + 0.2, ARRAY_Y + strap_high)
topvia(side, top_drop_x, top_drop_y)
box(side, "m5", top_drop_x - 0.32, top_drop_y - 0.32, top_drop_x + 0.32, RAIL["TOP"] + 0.25)
stack(side, top_drop_x, RAIL["TOP"], "m2", "m5")
rail_points["TOP"].append(top_drop_x)

# take the bottom plate to its rail from a tab on the last lower unit
bot_x, bot_y = unit_x(0, 9) + UNIT + 1.2, ARRAY_Y + 1.4
box(side, "m5", unit_x(0, 9) + UNIT, bot_y - 0.25, bot_x + 0.15, bot_y + 0.25)
stack(side, bot_x, bot_y, "m3", "m5")
box(side, "m3", bot_x - 0.15, RAIL["BOT"] - 0.25, bot_x + 0.15, bot_y + 0.25)
stack(side, bot_x, RAIL["BOT"], "m2", "m3")
rail_points["BOT"].append(bot_x)

# place CP as thirteen fixed units and trim groups of 1, 2 and 4, tops joined on TopMetal1
print("rsc_lpf: pole capacitor CP")
# The block keeps its top-left corner, where eps and VSS reach it, whatever the unit size.
CP_UNIT, CP_GAP, CP_TOP = 24.3, 2.4, 105.6
CP_PITCH = CP_UNIT + CP_GAP
CP_PATTERN = ["F110", "2222", "FFFF", "FFFF", "FFFF"]
CP_STRAP = (CP_UNIT / 2 - 6.0, CP_UNIT / 2 + 6.0)


def cp_origin(row, column):
    return 0.6 + column * CP_PITCH, CP_TOP - CP_UNIT - row * CP_PITCH


for row, pattern in enumerate(CP_PATTERN):
    for column, code in enumerate(pattern):
        x, y = cp_origin(row, column)
        pcell(side, "cmim", {"w": f"{CP_UNIT}u", "l": f"{CP_UNIT}u"}, x, y)

        # join the top plates everywhere and the bottom plates within a group
        if column < 3:
            gap_x = x + CP_UNIT
            box(side, "tm1", gap_x - 0.9, y + CP_STRAP[0], gap_x + CP_GAP + 0.9, y + CP_STRAP[1])
            if pattern[column + 1] == code:
                box(side, "m5", gap_x + 0.1, y + CP_STRAP[0], gap_x + CP_GAP - 0.1, y + CP_STRAP[1])
        if row < 4:
            gap_y = y - CP_GAP
            box(side, "tm1", x + CP_STRAP[0], gap_y - 0.9, x + CP_STRAP[1], y + 0.9)
            if CP_PATTERN[row + 1][column] == code:
                box(side, "m5", x + CP_STRAP[0], gap_y + 0.1, x + CP_STRAP[1], y - 0.1)

# connect the CP top plates to the eps spine
box(side, "tm1", eps_x - 1.0, 105.0, eps_x + 1.0, 107.9)
box(side, "topvia1", eps_x - 0.21, 106.99, eps_x + 0.21, 107.41)
box(side, "m5", eps_x - 0.35, 106.85, eps_x + 0.35, 108.15)
stack(side, eps_x, 107.9, "m3", "m5")

# tie the fixed bottom plates to VSS, the upper unit on Metal5 and the lower block on Metal4
box(side, "m5", 11.7, CP_TOP + 0.3, 12.3, RAIL["VSS"] + 0.3)
stack(side, 12.0, RAIL["VSS"], "m2", "m5")
rail_points["VSS"].append(12.0)
block_x, block_y = CP_UNIT + 0.35, cp_origin(2, 0)[1] + CP_UNIT + 0.3
stack(side, block_x, block_y, "m4", "m5")
box(side, "m4", block_x - 0.15, block_y, block_x + 0.15, RAIL["VSS"] + 0.15)
stack(side, block_x, RAIL["VSS"], "m2", "m4")
rail_points["VSS"].append(block_x)

# place the CP trim switches to VSS and run their drains down on Metal4
# Group 2 lies below the upper row, so its Metal4 passes under a group-1 unit.
print("rsc_lpf: CP trim switches")
CP_SWITCH = [(2, 4, 71.3, 106.55, 73.5, cp_origin(1, 2)[1] + CP_UNIT + 0.3),
             (1, 2, 72.9, 107.1, 60.0, CP_TOP + 0.3),
             (0, 1, 74.5, 107.65, 82.0, CP_TOP + 0.3)]
for bit, width, x0, line_y_cp, drop_x, drop_y in CP_SWITCH:
    transistor(side, "nmos", width, 0.13, 1, x0, [None, "VSS"], "TRIM%d" % bit)
    strip_x = x0 + 0.15
    box(side, "m1", strip_x - 0.08, line_y_cp, strip_x + 0.08, ROW_TOP - width + 0.2)
    stack(side, strip_x, line_y_cp, "m1", "m4")
    box(side, "m4", min(strip_x, drop_x) - 0.15, line_y_cp - 0.15, max(strip_x, drop_x) + 0.15, line_y_cp + 0.15)
    box(side, "m4", drop_x - 0.15, min(drop_y, line_y_cp) - 0.15, drop_x + 0.15, max(drop_y, line_y_cp) + 0.15)
    stack(side, drop_x, drop_y, "m4", "m5")

# hold an off CP group's bottom plate at eps, from above the C1 array, and join it to the group's line
CP_HOLD = [(1, 45.0, 107.1, 60.0), (0, 46.5, 107.65, 74.65), (2, 61.5, 106.55, 71.45)]
for bit, x0, line_y_cp, line_start in CP_HOLD:
    transistor(side, "nmos", HOLD_WIDTH, 0.13, 1, x0, [None, "EPS"], "TRIMB%d" % bit)
    strip_x = x0 + 0.15
    box(side, "m1", strip_x - 0.08, line_y_cp, strip_x + 0.08, ROW_TOP - HOLD_WIDTH + 0.2)
    stack(side, strip_x, line_y_cp, "m1", "m4")
    box(side, "m4", strip_x - 0.15, line_y_cp - 0.15, line_start + 0.15, line_y_cp + 0.15)
tap(side, "ptap1", 47.8, 124.9, "VSS")

# place Rin as 10, 5 and 5 kohm in a line above the gate buses
print("rsc_lpf: input resistors")
RES_Y = 138.6
R3_X = eps_x + 0.28
r2_x = R3_X + 19.2 + 1.86
r1_x = r2_x + 19.2 + 1.86
for x, length in ((R3_X, "19.2u"), (r2_x, "19.2u"), (r1_x, "38.65u")):
    pcell(side, "rppd", {"w": "1u", "l": length, "b": "0"}, x, RES_Y, pya.DTrans.R270)
box(side, "m1", R3_X + 19.33, RES_Y - 0.98, r2_x - 0.13, RES_Y - 0.02)
box(side, "m1", r2_x + 19.33, RES_Y - 0.98, r1_x - 0.13, RES_Y - 0.02)
inp_x = r1_x + 38.65 + 0.28

# run the eps spine from the resistor end past its rail down to CP
stack(side, eps_x, RES_Y - 0.5, "m1", "m3")
box(side, "m3", eps_x - 0.15, 107.755, eps_x + 0.15, RES_Y - 0.355)
stack(side, eps_x, RAIL["EPS"], "m2", "m3")
rail_points["EPS"].append(eps_x)

# take the tap wires to the test switches, 2 um apart to keep R2 unbridged
for tap_x, net, y, down_x in ((R3_X + 20.13, "TAP2", RES_Y + 0.7, BX + 27.0),
                              (r2_x + 20.13, "TAP1", RES_Y + 2.7, BX + 28.0)):
    box(side, "m1", tap_x - 0.145, RES_Y - 0.98, tap_x + 0.145, y + 0.145)
    stack(side, tap_x, y, "m1", "m2")
    box(side, "m2", tap_x - 0.145, y - 0.2, down_x + 0.145, y + 0.2)
    stack(side, down_x, y, "m2", "m3")
    box(side, "m3", down_x - 0.15, RAIL[net] - 0.145, down_x + 0.15, y + 0.145)
    stack(side, down_x, RAIL[net], "m2", "m3")
    rail_points[net].append(down_x)

# draw the rails and gate buses, the shared ones up to the center line
print("rsc_lpf: rails and buses")
for net, points in rail_points.items():
    end = CENTER if net in GLOBAL else max(points) + 0.2
    box(side, "m2", min(points) - 0.2, RAIL[net] - TRACK_WIDTH / 2, end, RAIL[net] + TRACK_WIDTH / 2)
for net, points in gate_points.items():
    if points:
        box(side, "m2", min(points) - 0.2, GATE[net] - TRACK_WIDTH / 2, CENTER, GATE[net] + TRACK_WIDTH / 2)

# ---------------------------------------------------------------- top
print("rsc_lpf: mirroring the two sides")
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(-CENTER, 0)))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(pya.DTrans.M90, CENTER, 0)))


def left(x):
    return x - CENTER


def right(x):
    return CENTER - x


# cross SELP and SELN over to each side's own switch and the other side's inverter
reach = CENTER - stubs["own"] + 0.3
for net in ("SELP", "SELN"):
    box(top, "m2", -reach, GATE[net] - TRACK_WIDTH / 2, reach, GATE[net] + TRACK_WIDTH / 2)
stack(top, left(stubs["own"]), GATE["SELP"], "m1", "m2")
for x in (left(stubs["other_n"]), left(stubs["other_p"]), right(stubs["own"])):
    stack(top, x, GATE["SELN"], "m1", "m2")
for x in (right(stubs["other_n"]), right(stubs["other_p"])):
    stack(top, x, GATE["SELP"], "m1", "m2")


# place the TRIM inverters, shared by both sides, between the two CP blocks
print("rsc_lpf: trim inverters")
for bit in range(3):
    y = 104.0 - 4.0 * bit
    pcell(top, "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, -2.0, y + 1.5)
    pcell(top, "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 0.8, y + 1.0)
    for gate_x in (-1.595, 1.205):
        box(top, "poly", gate_x - 0.15, y + 2.1, gate_x + 0.15, y + 2.56)
        box(top, "cont", gate_x - 0.08, y + 2.3, gate_x + 0.08, y + 2.46)
    box(top, "m1", -2.6, y + 2.25, 2.6, y + 2.51)

    # join the drains below and take the sources out to the supply spines
    box(top, "m1", -1.42, y + 0.455, -1.26, y + 1.7)
    box(top, "m1", 0.87, y + 0.455, 1.03, y + 1.2)
    box(top, "m1", -2.6, y + 0.455, 1.03, y + 0.745)
    box(top, "m1", -1.93, y + 1.2, -1.77, y + 1.7)
    box(top, "m1", -3.35, y + 1.2, -1.77, y + 1.46)
    box(top, "m1", 1.38, y + 0.1, 1.54, y + 1.2)
    box(top, "m1", 1.38, y + 0.1, 3.35, y + 0.36)

    # bring the input down from TRIM and the output up to TRIMB
    input_x, output_x = -0.6 + 0.6 * bit, -2.4 + 0.6 * bit
    stack(top, input_x, y + 2.38, "m1", "m3")
    box(top, "m3", input_x - 0.15, y + 2.13, input_x + 0.15, GATE["TRIM%d" % bit] + 0.25)
    stack(top, input_x, GATE["TRIM%d" % bit], "m2", "m3")
    stack(top, output_x, y + 0.6, "m1", "m3")
    box(top, "m3", output_x - 0.15, y + 0.35, output_x + 0.15, GATE["TRIMB%d" % bit] + 0.25)
    stack(top, output_x, GATE["TRIMB%d" % bit], "m2", "m3")
pcell(top, "ptap1", {"w": "1u", "l": "1u"}, -2.6, 106.8)
pcell(top, "ntap1", {"w": "1u", "l": "1u"}, 1.0, 106.8)
box(top, "nwell", 0.49, 95.6, 2.24, 108.04)
box(top, "m1", -3.35, 97.0, -3.05, RAIL["VSS"] + 0.145)
box(top, "m1", -3.35, 107.1, -2.1, 107.5)
stack(top, -3.2, RAIL["VSS"], "m1", "m2")
box(top, "m1", 3.05, 96.1, 3.35, RAIL["VDD"] + 0.145)
box(top, "m1", 1.5, 107.1, 3.35, 107.5)
stack(top, 3.2, RAIL["VDD"], "m1", "m2")


def label(name, metal, x, y, port=True):
    if port:
        top.shapes(pin_layer[metal]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        top.shapes(pin_layer[metal]).insert(pya.DText(name, x, y))
    else:
        top.shapes(text_layer[metal]).insert(pya.DText(name, x, y))


# label the ports
print("rsc_lpf: labels")
for net in GLOBAL:
    label(net, "m2", 0.0, RAIL[net])
for net in GATE:
    label(net, "m2", 0.0, GATE[net], port=not net.startswith("TRIMB"))
label("INP", "m1", left(inp_x), RES_Y - 0.5)
label("INN", "m1", right(inp_x), RES_Y - 0.5)
label("EPSP", "m3", left(eps_x), 120.0)
label("EPSN", "m3", right(eps_x), 120.0)

# label the probed inner nets
for suffix, place in (("P", left), ("N", right)):
    label("TOP" + suffix, "m2", place(10.0), RAIL["TOP"], port=False)
    label("BOT" + suffix, "m2", place(70.0), RAIL["BOT"], port=False)
    for index, net in enumerate(("TR0", "TR1", "TR2")):
        label("TR%s%d" % (suffix, index), "m3", place(riser_x[net]), riser_y[net] + 0.3, port=False)

bbox = top.dbbox()
print("rsc_lpf: %.1f x %.1f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))
ly.write(output)
print("rsc_lpf: wrote %s" % output)
