# Gm-C integrator layout
import pya

output = globals().get("output", "build/gds/gmc_integrator.gds")

# Device sizes: (w, l, ng) in um, as in spice/gmc_integrator.spice
SIZE = {
    "MR1": (30, 1, 6), "MR2": (240, 1, 48), "MR3": (15, 1, 3), "MR4": (15, 1, 3),
    "MR5": (15, 1, 3), "MR6": (15, 1, 3), "MS1": (0.5, 20, 1), "MS2": (5, 1, 1),
    "MS3": (1, 1, 1), "MT": (640, 1, 128), "MI": (1280, 0.3, 256), "MC": (80, 0.3, 16),
    "MNC": (72, 0.5, 16), "MSINK": (200, 1, 40), "MBP": (5, 0.3, 1), "MBS": (5, 1, 1),
    "MCT": (35, 1, 7), "MSS": (10, 0.3, 2), "MCD": (20, 1, 4), "MT0": (4, 0.13, 1), "MT1": (8, 0.13, 1),
    "MT2": (16, 0.13, 2), "MF": (30, 1, 6), "MFL": (3, 8, 1), "MA": (30, 0.13, 6), "MA2": (60, 0.5, 12),
    "MAL": (10, 8, 2), "MNB": (4, 1, 1),
}
RES = {"Rref": (1, 21.3), "RD": (1, 12), "Rs": (0.5, 79), "RE": (1, 7.02)}
CAP = {"CI": 11.74, "CN": 18, "CB": 44.7, "CF": 25.8}

# Each large device is split into equal PCell instances.
SPLIT = {"MI": 16, "MT": 8, "MR2": 2, "MSINK": 2}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gmc_integrator")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: ly.layer(LAYERS[name][0], 2) for name in ("m1", "m2", "m3", "m4")}
text_layer = {name: ly.layer(LAYERS[name][0], 25) for name in ("m1", "m2", "m3", "m4")}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}

tagged = {name: [] for name in SPACE}


def box(name, x1, y1, x2, y2, net=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(shape)
    if net is not None and name in tagged:
        tagged[name].append((shape, net))


def pcell(name, params, x, y, rotation=pya.DTrans.R0):
    device = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, x, y)))


def hwire(name, net, y, x1, x2, width):
    box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2, net)


def vwire(name, net, x, y1, y2, width):
    box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), net)


# Pads above Metal1 run along the layer's direction and meet the minimum metal area.
CUTS = [("via1", "m1", "m2"), ("via2", "m2", "m3"), ("via3", "m3", "m4"), ("via4", "m4", "m5")]
METALS = ["m1", "m2", "m3", "m4", "m5"]
PAD = {"m1": (0.145, 0.145), "m2": (0.25, 0.15), "m3": (0.15, 0.25), "m4": (0.25, 0.15), "m5": (0.15, 0.25)}


def stack(x, y, low, high, net):
    for cut, lower, upper in CUTS[METALS.index(low):METALS.index(high)]:
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            half_x, half_y = PAD[metal]
            box(metal, x - half_x, y - half_y, x + half_x, y + half_y, net)


def topvia(x, y, net):
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.32, y - 0.32, x + 0.32, y + 0.32, net)
    box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)


def pitch(length):
    return length + 0.38


def width_of(length, fingers):
    return fingers * pitch(length) + 0.3


# Gate tracks sit above every row: G0 over the poly bar region, G1 above it.
G0, G1 = 0.95, 1.65
# Source and drain tracks run across the fingers of a 5 um row.
H0, H1, H2 = -0.9, -2.5, -4.1
TRACK = 0.9
GATE_TRACK = 0.4


# Place a MOS PCell with its activ top at `top_y`, a via on each strip to its net's
# track, and a poly bar above the fingers contacted at `contacts` (x positions).
# Strips listed in `up` rise in Metal1 to a contact on the bar, which ties them to the gate.
def mos(kind, w, l, ng, x0, top_y, strips, gate, tracks, gate_y=None, up=(), contacts=None, bar_extra=(0, 0),
        track_width=None):
    finger = w / ng
    step = pitch(l)
    y0 = top_y - finger
    pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x0, y0)
    strip_x = [x0 + 0.15 + k * step for k in range(ng + 1)]
    bars = {}
    for k, net in enumerate(strips):
        x = strip_x[k]
        box("m1", x - 0.08, y0, x + 0.08, top_y, net)
        if net in tracks:
            y = tracks[net]
            if y - 0.145 < y0:
                box("m1", x - 0.08, y - 0.145, x + 0.08, y0, net)
            stack(x, y, "m1", "m2", net)
            bars.setdefault(net, []).append(x)
    for net, xs in bars.items():
        if track_width is None:
            track_width = TRACK if finger >= 4 else 0.4
        hwire("m2", net, tracks[net], min(xs) - 0.25, max(xs) + 0.25, track_width)

    # join the fingers with a poly bar
    gate_left = x0 + 0.34 - bar_extra[0]
    gate_right = x0 + 0.34 + (ng - 1) * step + l + bar_extra[1]
    for k in up:
        gate_left = min(gate_left, strip_x[k] - 0.15)
        gate_right = max(gate_right, strip_x[k] + 0.15)
    box("poly", gate_left, top_y + 0.1, gate_right, top_y + 0.56)

    # contact the bar, over fingers or over rising strips
    points = []
    for k in up:
        x = strip_x[k]
        box("cont", x - 0.08, top_y + 0.3, x + 0.08, top_y + 0.46)
        box("m1", x - 0.08, top_y, x + 0.08, top_y + 0.51, strips[k])
        box("m1", x - 0.13, top_y + 0.25, x + 0.13, top_y + 0.51, strips[k])
        points.append(x)
    if contacts is None and not up:
        centers = [x0 + 0.34 + l / 2 + k * step for k in range(ng)]
        contacts = centers[::4] if ng > 4 else [centers[ng // 2]]
    for x in contacts or []:
        box("cont", x - 0.08, top_y + 0.3, x + 0.08, top_y + 0.46)
        box("m1", x - 0.13, top_y + 0.25, x + 0.13, top_y + 0.51, gate)
        points.append(x)
    if gate_y is not None:
        for x in points:
            box("m1", x - 0.13, top_y + 0.25, x + 0.13, gate_y + 0.145, gate)
            stack(x, gate_y, "m1", "m2", gate)
        hwire("m2", gate, gate_y, min(points) - 0.25, max(points) + 0.25, GATE_TRACK)
    return {"x": strip_x, "bars": bars, "gate": points, "right": x0 + width_of(l, ng), "y0": y0}


def mirror_mos(sign, kind, w, l, ng, x0, top_y, strips, gate, tracks, gate_y=None, up=(), contacts=None,
               bar_extra=(0, 0), track_width=None):
    if sign < 0:
        return mos(kind, w, l, ng, x0, top_y, strips, gate, tracks, gate_y, up, contacts, bar_extra, track_width)
    span = width_of(l, ng)
    flipped = [ng - k for k in up]
    if contacts is None and not up:
        centers = [x0 + 0.34 + l / 2 + k * pitch(l) for k in range(ng)]
        contacts = centers[::4] if ng > 4 else [centers[ng // 2]]
    moved = None if contacts is None else [-x for x in contacts]
    return mos(kind, w, l, ng, -(x0 + span), top_y, list(reversed(strips)), gate, tracks, gate_y,
               flipped, moved, (bar_extra[1], bar_extra[0]), track_width)


def ntap(x, y, length, net, horizontal=True):
    if horizontal:
        pcell("ntap1", {"w": "%gu" % length, "l": "1u"}, x, y)
        box("m1", x + 0.23, y + 0.08, x + length - 0.23, y + 0.92, net)
    else:
        pcell("ntap1", {"w": "1u", "l": "%gu" % length}, x, y)
        box("m1", x + 0.08, y + 0.18, x + 0.92, y + length - 0.18, net)


def ptap(x, y, length, net):
    pcell("ptap1", {"w": "%gu" % length, "l": "1u"}, x, y)
    box("m1", x + 0.23, y + 0.08, x + length - 0.23, y + 0.92, net)


# Vertical resistor: returns the centres of its bottom and top heads
def resistor(x, y_body, w, length, low_net, high_net):
    pcell("rppd", {"w": "%gu" % w, "l": "%gu" % length, "b": "0"}, x, y_body)
    box("m1", x + 0.02, y_body - 0.43, x + w - 0.02, y_body - 0.13, low_net)
    box("m1", x + 0.02, y_body + length + 0.13, x + w - 0.02, y_body + length + 0.43, high_net)
    return (x + w / 2, y_body - 0.28), (x + w / 2, y_body + length + 0.28)


# Horizontal resistor: returns the centres of its left and right heads
def resistor_h(x_body, y, w, length, left_net, right_net):
    pcell("rppd", {"w": "%gu" % w, "l": "%gu" % length, "b": "0"}, x_body, y + w / 2, pya.DTrans.R270)
    box("m1", x_body - 0.43, y - w / 2 + 0.02, x_body - 0.13, y + w / 2 - 0.02, left_net)
    box("m1", x_body + length + 0.13, y - w / 2 + 0.02, x_body + length + 0.43, y + w / 2 - 0.02, right_net)
    return (x_body - 0.28, y), (x_body + length + 0.28, y)


def split(name):
    w, l, ng = SIZE[name]
    parts = SPLIT.get(name, 1)
    return w / parts, l, ng // parts


def alternate(a, b, ng):
    return [a if k % 2 == 0 else b for k in range(ng + 1)]


# ---------------------------------------------------------------- rows
# Activ top of each row; a tap strip or a well gap widens the space to the row above.
GAP, TAP_GAP, WELL_GAP = 2.0, 3.9, 2.6
B1 = 100.0
T1 = B1 - 5 - TAP_GAP
T2 = T1 - 5 - GAP
P = [T2 - 5 - GAP]
P.append(P[0] - 5 - GAP)
P.append(P[1] - 5 - TAP_GAP)
P.append(P[2] - 5 - GAP)
C = P[3] - 5 - WELL_GAP
N1 = C - 5 - GAP
S1 = N1 - 5 - TAP_GAP
S2 = S1 - 5 - GAP
RES_TOP = S2 - 5 - 2.2
# TRIM lines cross the block on Metal4 just above the sinks' gate bar
TRIM_Y = (0.8, 1.35, 1.9)


def tracks_of(row_top, **nets):
    return {net: row_top + offset for net, offset in nets.items()}


# ---------------------------------------------------------------- input pair
print("gmc_integrator: input pair, 4 rows of 8 in common centroid")
pair_w, pair_l, pair_ng = split("MI")
PAIR_W = width_of(pair_l, pair_ng)
DUMMY_PAIR_W = width_of(pair_l, 2)
PAIR_X = [-47.52 + k * (PAIR_W + 0.8) for k in range(8)]
PATTERN = ["ABBAABBA", "BAABBAAB", "BAABBAAB", "ABBAABBA"]
OWN = {"A": ("xn", "EPSP"), "B": ("xp", "EPSN")}
# The drains swap tracks and the gates swap bars from row to row, so that each drain sees both
# gates alike, and vs runs next to the gate bars of the row below.
PAIR_TRACK = 0.5
for row, row_top in enumerate(P):
    first, second = ("xp", "xn") if row % 2 == 0 else ("xn", "xp")
    tracks = tracks_of(row_top, vs=H2, **{first: H0, second: H1})
    gate_y = {"EPSP": row_top + G0, "EPSN": row_top + G1}
    if row % 2:
        gate_y = {"EPSP": row_top + G1, "EPSN": row_top + G0}
    for column, code in enumerate(PATTERN[row]):
        drain, gate = OWN[code]
        mos("pmos", pair_w, pair_l, pair_ng, PAIR_X[column], row_top, alternate("vs", drain, pair_ng), gate,
            tracks, gate_y[gate], track_width=PAIR_TRACK)
    for x0 in (-49.98, 49.98 - DUMMY_PAIR_W):
        mos("pmos", 2 * pair_w / pair_ng, pair_l, 2, x0, row_top, ["VDD"] * 3, "VDD",
            tracks_of(row_top, VDD=H2), up=(0,))

    # carry the drains and gates out to their trunks at the ends
    hwire("m2", "vs", tracks["vs"], PAIR_X[0], PAIR_X[-1] + PAIR_W, PAIR_TRACK)
    hwire("m2", "xn", tracks["xn"], PAIR_X[0], 52.2, PAIR_TRACK)
    hwire("m2", "xp", tracks["xp"], -52.2, PAIR_X[-1] + PAIR_W, PAIR_TRACK)
    hwire("m2", "EPSP", gate_y["EPSP"], -62.3, PAIR_X[-1] + PAIR_W, GATE_TRACK)
    hwire("m2", "EPSN", gate_y["EPSN"], PAIR_X[0], 62.3, GATE_TRACK)
    for sign in (-1, 1):
        hwire("m2", "VDD", tracks["vs"], sign * 51.2, sign * 48.2, PAIR_TRACK)
        stack(sign * 51.0, tracks["vs"], "m2", "m3", "VDD")
    stack(-52.0, tracks["xp"], "m2", "m3", "xp")
    stack(52.0, tracks["xn"], "m2", "m3", "xn")
    stack(-53.0, gate_y["EPSP"], "m2", "m3", "EPSP")
    stack(53.0, gate_y["EPSN"], "m2", "m3", "EPSN")
    for x in (-35.94, -11.98, 11.98, 35.94):
        stack(x, tracks["vs"], "m2", "m3", "vs")

# tie the well in the middle of the pair
tap_y = P[2] + 2.3
ntap(-47.5, tap_y, 95.0, "VDD")
hwire("m2", "VDD", tap_y + 0.5, -51.2, 51.2, 0.6)
for x in (-51.0, -30.0, 30.0, 51.0):
    stack(x, tap_y + 0.5, "m2", "m3", "VDD")
for x in range(-46, 47, 4):
    stack(x, tap_y + 0.5, "m1", "m2", "VDD")

# ---------------------------------------------------------------- tail
print("gmc_integrator: tail, 2 rows of 4")
tail_w, tail_l, tail_ng = split("MT")
TAIL_W = width_of(tail_l, tail_ng)
TAIL_X = [-45.96 + k * (TAIL_W + 0.8) for k in range(4)]
DUMMY_TAIL_W = width_of(tail_l, 2)
for row_top in (T1, T2):
    tracks = tracks_of(row_top, VDD=H0, vs=H2)
    for x0 in TAIL_X:
        mos("pmos", tail_w, tail_l, tail_ng, x0, row_top, alternate("VDD", "vs", tail_ng), "pb", tracks,
            row_top + G0)
    for x0 in (-49.82, 49.82 - DUMMY_TAIL_W):
        mos("pmos", 2 * tail_w / tail_ng, tail_l, 2, x0, row_top, ["VDD"] * 3, "VDD", tracks, up=(0,))
    hwire("m2", "VDD", row_top + H0, -51.2, 51.2, TRACK)
    hwire("m2", "pb", row_top + G0, TAIL_X[0], TAIL_X[-1] + TAIL_W, GATE_TRACK)
    for sign in (-1, 1):
        stack(sign * 51.0, row_top + H0, "m2", "m3", "VDD")
    for x in (-35.94, -11.98, 11.98, 35.94):
        stack(x, row_top + H2, "m2", "m3", "vs")
    stack(0.0, row_top + G0, "m2", "m3", "pb")

tap_y = T1 + 2.3
ntap(-37.0, tap_y, 78.0, "VDD")
hwire("m2", "VDD", tap_y + 0.5, -37.0, 41.0, 0.6)
for x in range(-36, 41, 4):
    stack(x, tap_y + 0.5, "m1", "m2", "VDD")
for x in (-30.0, 30.0):
    stack(x, tap_y + 0.5, "m2", "m3", "VDD")

# run the vs trunks from the tail drains down through the pair
for x in (-35.94, -11.98, 11.98, 35.94):
    vwire("m3", "vs", x, P[3] + H2, T1 + H2, 0.4)
for sign in (-1, 1):
    vwire("m3", "VDD", sign * 51.0, P[3] + H2, T1 + H0, 0.4)
    vwire("m3", "VDD", sign * 30.0, C + H0, T1 + 2.8, 0.4)
for x, net in ((-52.0, "xp"), (52.0, "xn")):
    vwire("m3", net, x, C + H0, P[0] + H0, 0.4)
for x, net in ((-53.0, "EPSP"), (53.0, "EPSN")):
    vwire("m3", net, x, P[3] + G0, P[0] + G1, 0.4)

# ---------------------------------------------------------------- bias row
print("gmc_integrator: bias reference row")
mr2_w, mr2_l, mr2_ng = split("MR2")
MR2_W = width_of(mr2_l, mr2_ng)
tracks = tracks_of(B1, VDD=H0, rs=H1, nk=H2)
w, l, ng = SIZE["MR1"]
mos("pmos", w, l, ng, -width_of(l, ng) / 2, B1, alternate("VDD", "pb", ng), "pb", tracks, B1 + G0,
          up=tuple(range(1, ng + 1, 2)))
for x0 in (-4.29 - 0.8 - MR2_W, 4.29 + 0.8):
    mos("pmos", mr2_w, mr2_l, mr2_ng, x0, B1, alternate("rs", "nk", mr2_ng), "pb", tracks, B1 + G0)
hwire("m2", "VDD", B1 + H0, -38.5, 38.5, TRACK)
hwire("m2", "rs", B1 + H1, -38.5, 38.5, TRACK)
hwire("m2", "nk", B1 + H2, -38.5, 38.5, TRACK)
hwire("m2", "pb", B1 + G0, -38.5, 38.5, GATE_TRACK)
stack(0.0, B1 + G0, "m2", "m3", "pb")
vwire("m3", "pb", 0.0, N1 + H0, B1 + G0, 0.4)
stack(-5.0, B1 + H2, "m2", "m3", "nk")
vwire("m3", "nk", -5.0, N1 + G1, B1 + H2, 0.4)
for x in (-30.0, 30.0):
    stack(x, B1 + H0, "m2", "m3", "VDD")
    vwire("m3", "VDD", x, T1 + 2.8, B1 + H0, 0.4)

# place the cascode bias diode in its own well at the left end, tied to bs above it
w, l, ng = SIZE["MBP"]
MBP_X = -46.0
mos("pmos", w, l, ng, MBP_X, B1, ["bs", "vbpc"], "vbpc", tracks_of(B1, vbpc=H1), B1 + G0, up=(1,))
box("m1", MBP_X + 0.07, B1, MBP_X + 0.23, B1 + 2.3, "bs")
ntap(MBP_X - 0.1, B1 + 2.2, 1.0, "bs", horizontal=False)
box("nwell", MBP_X - 0.34, B1 - 5.31, MBP_X + 1.29, B1 + 3.44)
stack(MBP_X + 0.4, B1 + 2.7, "m1", "m3", "bs")
stack(-45.5, B1 + G0, "m2", "m3", "vbpc")
hwire("m2", "vbpc", B1 + G0, -45.75, -45.2, GATE_TRACK)
vwire("m3", "vbpc", -45.5, C + G1, B1 + G0, 0.4)

# place Rref and Rs above the row
RS_Y, RREF_Y = B1 + 5.0, B1 + 7.0
w, length = RES["Rref"]
(rref_vdd, rref_rs) = resistor_h(-28.0, RREF_Y, w, length, "VDD", "rs")
stack(rref_vdd[0], RREF_Y, "m1", "m3", "VDD")
vwire("m3", "VDD", rref_vdd[0], B1 + H0, RREF_Y, 0.4)
stack(rref_vdd[0], B1 + H0, "m2", "m3", "VDD")
stack(rref_rs[0], RREF_Y, "m1", "m3", "rs")
vwire("m3", "rs", rref_rs[0], B1 + H1, RREF_Y, 0.4)
stack(rref_rs[0], B1 + H1, "m2", "m3", "rs")
w, length = RES["Rs"]
(rs_bs, rs_vs) = resistor_h(MBP_X + 0.7 + 0.28, RS_Y, w, length, "bs", "vs")
stack(rs_bs[0], RS_Y, "m1", "m3", "bs")
vwire("m3", "bs", rs_bs[0], B1 + 2.7, RS_Y, 0.4)
hwire("m3", "bs", B1 + 2.7, MBP_X + 0.4, rs_bs[0], 0.5)
stack(rs_vs[0], RS_Y, "m1", "m3", "vs")
hwire("m3", "vs", RS_Y, 35.94, rs_vs[0], 0.5)
vwire("m3", "vs", 35.94, T1 + H2, RS_Y, 0.4)

# ---------------------------------------------------------------- one side
SIDE_NETS = {
    -1: {"x": "xp", "out": "OUTP", "f": "fp", "s": "sp", "c": "ca", "m": "mp", "eps": "EPSP",
         "t0": "tp0", "t1": "tp1", "t2": "tp2", "vb": "vbncp", "ls": "lsp", "xa": "xap"},
    1: {"x": "xn", "out": "OUTN", "f": "fn", "s": "sn", "c": "cb", "m": "mn", "eps": "EPSN",
        "t0": "tn0", "t1": "tn1", "t2": "tn2", "vb": "vbncn", "ls": "lsn", "xa": "xan"},
}
# Both cascodes keep their inner ends, so a width change leaves the output wiring in place.
MC_RIGHT, MNC_RIGHT = -38.82, -37.22
OUT_X = MC_RIGHT - 0.15 - pitch(SIZE["MC"][1])


def side_mapping(sign):
    """Mirror x for one side, and a horizontal wire drawn in the mirrored frame."""
    def X(x):
        return x if sign < 0 else -x

    def hw(name, net, y, x1, x2, width):
        hwire(name, net, y, X(x1), X(x2), width)

    return X, hw


def draw_side(sign):
    n = SIDE_NETS[sign]
    X, hw = side_mapping(sign)

    # PMOS cascode in its own well, tied to its source
    print("gmc_integrator: side %s cascodes" % n["out"])
    w, l, ng = SIZE["MC"]
    mc_x = MC_RIGHT - width_of(l, ng)
    mirror_mos(sign, "pmos", w, l, ng, mc_x, C, alternate(n["x"], n["out"], ng), "vbpc",
               tracks_of(C, **{n["x"]: H0, n["out"]: H2}), C + G1, track_width=0.5)
    # The well reaches 1.3 um past its tap so that the tap's buried layer lies inside the generated one.
    ntap(X(-51.2) - (1.0 if sign < 0 else 0.0), C - 3.0, 1.0, n["x"], horizontal=False)
    box("nwell", X(-53.5), C - 5.31, X(-38.51), C + 0.31)
    box("m1", X(-51.95), C - 2.5, X(-51.45), C + H0 + 0.145, n["x"])
    hw("m2", n["x"], C + H0, -52.2, mc_x + 0.5, 0.5)
    stack(X(-51.7), C + H0, "m1", "m2", n["x"])
    stack(X(-52.0), C + H0, "m2", "m3", n["x"])
    hw("m2", "vbpc", C + G1, -45.75, MC_RIGHT - 1.0, GATE_TRACK)
    stack(X(-45.5), C + G1, "m2", "m4", "vbpc")

    # NMOS cascode under it, and the output between them
    w, l, ng = SIZE["MNC"]
    mirror_mos(sign, "nmos", w, l, ng, MNC_RIGHT - width_of(l, ng), N1, alternate(n["f"], n["out"], ng), n["vb"],
               tracks_of(N1, **{n["out"]: H0, n["f"]: H2}), N1 + G0, track_width=0.5)
    vwire("m3", n["out"], X(OUT_X), N1 + H0, C + G0, 0.3)
    stack(X(OUT_X), C + H2, "m2", "m3", n["out"])
    stack(X(OUT_X), N1 + H0, "m2", "m3", n["out"])
    stack(X(OUT_X), C + G0, "m2", "m3", n["out"])

    # R_E from the output down to the capacitor node
    w, length = RES["RE"]
    re_x = -56.0
    re_low, re_high = resistor(X(re_x) - (0 if sign < 0 else w), C + H2 - 0.28 - length, w, length, n["m"],
                               n["out"])
    hw("m2", n["out"], C + H2, re_x + 0.5, mc_x + 1.0, 0.5)
    stack(re_high[0], C + H2, "m1", "m2", n["out"])
    box("m1", re_high[0] - 0.3, re_high[1] - 0.15, re_high[0] + 0.3, C + H2 + 0.145, n["out"])
    stack(re_low[0], re_low[1], "m1", "m2", n["m"])
    hw("m2", n["m"], re_low[1], -60.3, re_x + 0.5, 0.4)

    # CMFB sensing pair and its tail
    print("gmc_integrator: side %s common-mode sense" % n["out"])
    w, l, ng = SIZE["MSS"]
    sense = tracks_of(C, **{n["c"]: H1, "VSS": H2, "nc": H2})
    mirror_mos(sign, "pmos", w, l, ng, -36.4, C, [n["c"], "VSS", n["c"]], n["out"], sense, C + G0)
    mirror_mos(sign, "pmos", w, l, ng, -33.94, C, [n["c"], "nc", n["c"]], "VCM", sense, C + G0)
    w, l, ng = SIZE["MCT"]
    mirror_mos(sign, "pmos", w, l, ng, -31.48, C, alternate("VDD", n["c"], ng), "pb",
               tracks_of(C, VDD=H0, **{n["c"]: H1}), C + G0)
    hw("m2", n["c"], C + H1, -36.3, -21.6, TRACK)
    hw("m2", n["out"], C + G0, OUT_X - 0.25, -35.3, GATE_TRACK)
    stack(X(-33.1), C + G0, "m2", "m4", "VCM")
    stack(X(-35.6), C + H2, "m2", "m3", "VSS")
    vwire("m3", "VSS", X(-35.6), S1 + 2.8, C + H2, 0.4)
    stack(X(-35.6), S1 + 2.8, "m2", "m3", "VSS")
    stack(X(-33.26), C + H2, "m2", "m3", "nc")
    vwire("m3", "nc", X(-33.26), S2 + G0, C + H2, 0.4)

    # sinks in two rows under the center, with fp taken over from the cascode
    print("gmc_integrator: side %s sinks" % n["out"])
    w, l, ng = split("MSINK")
    for row_top in (S1, S2):
        mirror_mos(sign, "nmos", w, l, ng, -31.61, row_top, alternate(n["s"], n["f"], ng), "nc",
                   tracks_of(row_top, **{n["f"]: H0, n["s"]: H2}), row_top + G0)
        stack(X(-30.4), row_top + H0, "m2", "m3", n["f"])
        stack(X(-33.26), row_top + G0, "m2", "m3", "nc")
        hw("m2", "nc", row_top + G0, -33.5, -30.0, GATE_TRACK)
        for x in (-27.0, -6.0):
            stack(X(x), row_top + H2, "m2", "m3", n["s"])
    hw("m2", n["f"], N1 + H2, -38.0, -30.2, TRACK)
    stack(X(-30.4), N1 + H2, "m2", "m3", n["f"])
    vwire("m3", n["f"], X(-30.4), S2 + H0, N1 + H2, 0.4)

    # source resistors, ten units in a row
    w, length = RES["RD"]
    heads = []
    for k in range(10):
        heads.append(resistor(X(-23.5 + 2.0 * k) - (0 if sign < 0 else w), RES_TOP - length, w, length, "VSS",
                              n["s"]))
    hw("m1", n["s"], RES_TOP + 0.28, -23.5, -3.5, 0.3)
    hw("m1", "VSS", RES_TOP - length - 0.28, -23.5, -3.5, 0.3)
    for x in (-27.0, -6.0):
        vwire("m3", n["s"], X(x), RES_TOP + 0.28, S1 + H2, 0.4)
    hw("m1", n["s"], RES_TOP + 0.28, -27.2, -23.0, 0.3)
    stack(X(-27.0), RES_TOP + 0.28, "m1", "m3", n["s"])
    stack(X(-6.0), RES_TOP + 0.28, "m1", "m3", n["s"])
    hw("m2", "VSS", RES_TOP - length - 0.28, -25.5, -3.5, 0.4)
    for x in (-22.0, -6.0):
        stack(X(x), RES_TOP - length - 0.28, "m1", "m2", "VSS")
    stack(X(-25.3), RES_TOP - length - 0.28, "m2", "m3", "VSS")
    vwire("m3", "VSS", X(-25.3), RES_TOP - length - 0.28, S1 + 2.8, 0.4)
    stack(X(-25.3), S1 + 2.8, "m2", "m3", "VSS")

    # trim switches beside the sinks
    print("gmc_integrator: side %s trim switches" % n["out"])
    trim_x = {0: -60.0, 1: -57.2, 2: -54.4}
    trim_gate_y = {bit: S1 + TRIM_Y[bit] for bit in range(3)}
    for bit in range(3):
        w, l, ng = SIZE["MT%d" % bit]
        strips = [n["t%d" % bit], "VSS"] if ng == 1 else ["VSS", n["t2"], "VSS"]
        span = width_of(l, ng)
        contact = trim_x[bit] + span + 0.35
        device = mirror_mos(sign, "nmos", w, l, ng, trim_x[bit], S1, strips, "TRIM%d" % bit,
                            tracks_of(S1, VSS=H0), up=(), contacts=[contact], bar_extra=(0, 0.9))
        gate_x = X(contact)
        box("m1", gate_x - 0.13, S1 + 0.25, gate_x + 0.13, trim_gate_y[bit] + 0.145, "TRIM%d" % bit)
        stack(gate_x, trim_gate_y[bit], "m1", "m4", "TRIM%d" % bit)
        drain_x = X(trim_x[bit] + 0.15 + (0.51 if ng == 2 else 0.0))
        stack(drain_x, S1 + H2, "m1", "m3", n["t%d" % bit])
        if S1 + H2 - 0.145 < device["y0"]:
            box("m1", drain_x - 0.08, S1 + H2 - 0.145, drain_x + 0.08, device["y0"], n["t%d" % bit])
    hw("m2", "VSS", S1 + H0, -59.6, -52.9, 0.4)
    stack(X(-55.3), S1 + H0, "m2", "m3", "VSS")
    vwire("m3", "VSS", X(-55.3), S1 + H0, S1 + 2.8, 0.4)
    stack(X(-55.3), S1 + 2.8, "m2", "m3", "VSS")

    # neutralization capacitor beside the pair: top plate on the own drain, bottom on the gate
    print("gmc_integrator: side %s neutralization and C_I" % n["out"])
    size = CAP["CN"]
    cn_x, cn_y = -80.6, 73.0
    pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}, X(cn_x) - (0 if sign < 0 else size), cn_y)
    box("m5", X(cn_x - 0.6), cn_y - 0.6, X(cn_x + size + 0.6), cn_y + size + 0.6, n["eps"])
    box("tm1", X(cn_x + 0.2), cn_y + 0.2, X(cn_x + size - 0.2), cn_y + size - 0.2, n["x"])
    stack(X(-62.3), P[0] + (G0 if sign < 0 else G1), "m2", "m5", n["eps"])
    cn_link = P[0] + H1
    box("tm1", X(-64.0), cn_link - 1.3, X(-59.6), cn_link + 1.3, n["x"])
    topvia(X(-60.5), cn_link, n["x"])
    stack(X(-60.5), cn_link, "m2", "m5", n["x"])
    hw("m2", n["x"], cn_link, -60.8, -51.8, 0.4)
    stack(X(-52.0), cn_link, "m2", "m3", n["x"])

    # C_I array: fixed units around the trim groups
    unit = CAP["CI"]
    # Each unit's Metal5 plate is 0.6 um wider than the MIM on every side, so a plate is 12.94 um wide;
    # plates wider than 10 um that face each other over more than 10 um need 0.6 um between them (M5.f),
    # so the pitch leaves 0.66 um. The array's inner edge stays at x = -61.46.
    unit_pitch = 13.6
    array_x, array_y = -114.6, 4.0
    layout = ["F0FF", "F22F", "F11F", "F22F", "FFFF"]
    net_of = {"F": "VSS", "0": n["t0"], "1": n["t1"], "2": n["t2"]}
    for row, codes in enumerate(layout):
        for column, code in enumerate(codes):
            x = array_x + column * unit_pitch
            y = array_y + row * unit_pitch
            pcell("cmim", {"w": "%gu" % unit, "l": "%gu" % unit}, X(x) - (0 if sign < 0 else unit), y)
            box("m5", X(x - 0.6), y - 0.6, X(x + unit + 0.6), y + unit + 0.6, net_of[code])
            box("tm1", X(x + 0.2), y + 0.2, X(x + unit - 0.2), y + unit - 0.2, n["m"])
            # join the top plates along the row and up the outer columns
            if column < 3:
                box("tm1", X(x + unit - 1.0), y + 3.0, X(x + unit_pitch + 1.0), y + unit - 3.0, n["m"])
            if row < 4 and column in (0, 3):
                box("tm1", X(x + 3.0), y + unit - 1.0, X(x + unit - 3.0), y + unit_pitch + 1.0, n["m"])
            # join fixed bottom plates to their fixed neighbours
            if code == "F" and column < 3 and codes[column + 1] == "F":
                box("m5", X(x + unit), y + 2.0, X(x + unit_pitch), y + unit - 2.0, "VSS")
            if code == "F" and row < 4 and layout[row + 1][column] == "F":
                box("m5", X(x + 2.0), y + unit, X(x + unit - 2.0), y + unit_pitch, "VSS")
            if code != "F":
                stack(X(x + unit / 2), y + unit / 2, "m4", "m5", net_of[code])

    # bring the trim groups out on Metal4 and down to their switches on Metal3
    center = {row: array_y + row * unit_pitch + unit / 2 for row in range(5)}
    drains = {0: trim_x[0] + 0.15, 1: trim_x[1] + 0.15, 2: trim_x[2] + 0.66}
    hw("m4", n["t0"], center[0], array_x + unit_pitch + unit / 2, drains[0], 0.5)
    hw("m4", n["t1"], center[2], array_x + unit_pitch + unit / 2, drains[1], 0.5)
    for row in (1, 3):
        hw("m4", n["t2"], center[row], array_x + unit_pitch + unit / 2, drains[2], 0.5)
    stack(X(drains[0]), center[0], "m3", "m4", n["t0"])
    vwire("m3", n["t0"], X(drains[0]), center[0], S1 + H2, 0.4)
    stack(X(drains[1]), center[2], "m3", "m4", n["t1"])
    vwire("m3", n["t1"], X(drains[1]), S1 + H2, center[2], 0.4)
    for row in (1, 3):
        stack(X(drains[2]), center[row], "m3", "m4", n["t2"])
    vwire("m3", n["t2"], X(drains[2]), center[1], center[3], 0.4)

    # capacitor node from R_E into the top plates, ground from the fixed ring
    ring_x = array_x + 3 * unit_pitch + unit + 0.6
    topvia(X(-60.3), re_low[1], n["m"])
    stack(X(-60.3), re_low[1], "m2", "m5", n["m"])
    box("tm1", X(-63.0), re_low[1] - 0.82, X(-60.3), re_low[1] + 0.82, n["m"])
    box("m5", X(ring_x - 0.2), S1 + 2.55, X(-60.6), S1 + 3.05, "VSS")
    stack(X(-60.9), S1 + 2.8, "m2", "m5", "VSS")


for sign in (-1, 1):
    draw_side(sign)

# ---------------------------------------------------------------- centre of the cascode row
print("gmc_integrator: start-up and centre of the cascode row")
# well over both sense groups and the start-up pull-up, joined to the pair's well
box("nwell", -36.71, C - 5.31, 36.71, P[3] - 4.69)
w, l, ng = SIZE["MS1"]
mos("pmos", w, l, ng, -width_of(l, ng) / 2, C, ["su", "VDD"], "VSS",
          tracks_of(C, su=H1, VDD=H0), C + G1, contacts=[6.0])
hwire("m2", "VDD", C + H0, -31.5, 31.5, TRACK)
hwire("m2", "pb", C + G0, -31.0, 31.0, GATE_TRACK)
stack(0.0, C + G0, "m2", "m3", "pb")
ntap(-18.0, C - 4.0, 36.0, "VDD")
hwire("m2", "VDD", C - 3.5, -18.0, 18.0, 0.6)
for x in range(-16, 17, 4):
    stack(x, C - 3.5, "m1", "m2", "VDD")
for x in (-14.0, 14.0):
    stack(x, C - 3.5, "m2", "m3", "VDD")
    stack(x, C + H0, "m2", "m3", "VDD")
    vwire("m3", "VDD", x, C - 3.5, C + H0, 0.4)
for x in (-30.0, 30.0):
    stack(x, C + H0, "m2", "m3", "VDD")

# MS1's gate to ground
stack(6.0, C + G1, "m2", "m3", "VSS")
vwire("m3", "VSS", 6.0, S1 + 2.8, C + G1, 0.4)
stack(6.0, S1 + 2.8, "m2", "m3", "VSS")

# cross-row Metal4: cascode bias and VCM
hwire("m4", "vbpc", C + G1, -45.7, 45.7, 0.4)
hwire("m4", "VCM", C + G0, -33.3, 33.3, 0.4)
for bit in range(3):
    hwire("m4", "TRIM%d" % bit, S1 + TRIM_Y[bit], -61.0, 61.0, 0.28)

# ---------------------------------------------------------------- centre of the NMOS row
print("gmc_integrator: NMOS bias")
n1 = tracks_of(N1, VSS=H0, pb=H0, nb=H1, vbpc=H1, nm=H2, su=H2)
w, l, ng = SIZE["MR5"]
mos("nmos", w, l, ng, -2.22, N1, ["nm", "pb", "nm", "pb"], "nk", n1, N1 + G1)
mos("nmos", w, l, ng, -7.46, N1, ["nb", "nk", "nb", "nk"], "nk", n1, N1 + G1, up=(1, 3))
mos("nmos", w, l, ng, -12.7, N1, ["VSS", "nb", "VSS", "nb"], "nb", n1, N1 + G1, up=(1, 3))
mos("nmos", w, l, ng, -17.94, N1, ["VSS", "nm", "VSS", "nm"], "nb", n1, N1 + G1)
w, l, ng = SIZE["MBS"]
mos("nmos", w, l, ng, -20.42, N1, ["VSS", "vbpc"], "nb", n1, N1 + G1)
w, l, ng = SIZE["MS2"]
mos("nmos", w, l, ng, -22.9, N1, ["su", "VSS"], "nb", n1, N1 + G1)
w, l, ng = SIZE["MS3"]
mos("nmos", w, l, ng, 3.02, N1, ["pb", "VSS"], "su", tracks_of(N1, pb=H0, VSS=H2), N1 + G1,
          contacts=[5.05], bar_extra=(0, 0.9))
hwire("m2", "nb", N1 + H1, -12.55, -3.17, TRACK)
hwire("m2", "nm", N1 + H2, -17.0, 1.5, TRACK)
hwire("m2", "VSS", N1 + H0, -22.9, -9.0, TRACK)
hwire("m2", "pb", N1 + H0, -1.0, 3.4, TRACK)
hwire("m2", "nb", N1 + G1, -22.5, -9.0, GATE_TRACK)
hwire("m2", "nk", N1 + G1, -6.2, 0.25, GATE_TRACK)
stack(0.0, N1 + H0, "m2", "m3", "pb")
stack(-5.0, N1 + G1, "m2", "m3", "nk")

# start-up node on Metal4 from MS1 to MS2 and MS3
stack(-10.19, C + H1, "m2", "m4", "su")
hwire("m4", "su", C + H1, -22.75, -10.19, 0.4)
stack(-22.75, C + H1, "m3", "m4", "su")
vwire("m3", "su", -22.75, N1 + H2, C + H1, 0.4)
stack(-22.75, N1 + H2, "m2", "m3", "su")
hwire("m4", "su", N1 + G1, 5.05, -10.19, 0.4)
stack(-10.19, N1 + G1, "m3", "m4", "su")
vwire("m3", "su", -10.19, N1 + G1, C + H1, 0.4)
stack(5.05, N1 + G1, "m2", "m4", "su")

# cascode bias down to MBS, VSS of the NMOS sources
stack(-18.9, N1 + H1, "m2", "m3", "vbpc")
vwire("m3", "vbpc", -18.9, N1 + H1, C + G1, 0.4)
stack(-18.9, C + G1, "m3", "m4", "vbpc")
stack(-12.0, N1 + H0, "m2", "m3", "VSS")
vwire("m3", "VSS", -12.0, S1 + 2.8, N1 + H0, 0.4)
stack(-12.0, S1 + 2.8, "m2", "m3", "VSS")
stack(4.55, N1 + H2, "m2", "m3", "VSS")
vwire("m3", "VSS", 4.55, S1 + 2.8, N1 + H2, 0.4)
stack(4.55, S1 + 2.8, "m2", "m3", "VSS")

# ---------------------------------------------------------------- ground strip, sink mirror
print("gmc_integrator: ground strip and sink mirror")
ptap(-61.5, S1 + 2.3, 123.0, "VSS")
hwire("m2", "VSS", S1 + 2.8, -61.2, 61.2, 0.3)
for x in range(-60, 61, 4):
    stack(x, S1 + 2.8, "m1", "m2", "VSS")

w, l, ng = SIZE["MCD"]
mos("nmos", w, l, ng, -2.91, S1, ["sd", "nc", "sd", "nc", "sd"], "nc", tracks_of(S1, sd=H2), S1 + G0,
          up=(1, 3))
hwire("m2", "nc", S1 + G0, -33.5, 33.5, GATE_TRACK)
hwire("m2", "nc", S2 + G0, -33.5, 33.5, GATE_TRACK)
stack(0.0, S1 + H2, "m2", "m3", "sd")
w, length = RES["RD"]
rdd_low, rdd_high = resistor(-0.5, RES_TOP - length, w, length, "VSS", "sd")
stack(0.0, rdd_high[1], "m1", "m3", "sd")
vwire("m3", "sd", 0.0, rdd_high[1], S1 + H2, 0.4)
hwire("m1", "VSS", rdd_low[1], -4.0, 4.0, 0.3)
stack(-3.3, rdd_low[1], "m1", "m2", "VSS")
stack(3.3, rdd_low[1], "m1", "m2", "VSS")
hwire("m2", "VSS", rdd_low[1], -25.5, 25.5, 0.4)

# ---------------------------------------------------------------- boost amplifiers
# NMOS row and PMOS row under the source resistors, capacitors below them
BN, BP = 0.0, -9.0
PTAP_Y, NTAP_Y = -6.8, -15.8
CAP_TOP = -18.5


def draw_boost(sign):
    n = SIDE_NETS[sign]
    X, hw = side_mapping(sign)

    print("gmc_integrator: side %s boost amplifier" % n["out"])
    ls, xa, vb = n["ls"], n["xa"], n["vb"]

    # level shift, amplifier and its stacked device on one gate track
    w, l, ng = SIZE["MF"]
    mirror_mos(sign, "nmos", w, l, ng, -38.0, BN, alternate(n["f"], ls, ng), ls,
               tracks_of(BN, **{ls: H0, n["f"]: H2}), BN + G0, up=(1, 3, 5))
    # Contact the short-channel bar away from its ends, where a contact would overhang the poly.
    w, l, ng = SIZE["MA"]
    centers = [-28.62 + 0.34 + l / 2 + k * pitch(l) for k in (1, 4)]
    mirror_mos(sign, "nmos", w, l, ng, -28.62, BN, alternate("VSS", xa, ng), ls,
               tracks_of(BN, VSS=H2, **{xa: H1}), BN + G0, contacts=centers)
    w, l, ng = SIZE["MA2"]
    mirror_mos(sign, "nmos", w, l, ng, -24.46, BN, alternate(xa, vb, ng), ls,
               tracks_of(BN, **{xa: H1, vb: H0}), BN + G0)
    hw("m2", ls, BN + G0, -37.9, -13.8, GATE_TRACK)
    hw("m2", xa, BN + H1, -28.21, -13.5, TRACK)

    # sink drain from the sinks, ground up to the resistor strip
    stack(X(-30.4), BN + H2, "m2", "m3", n["f"])
    vwire("m3", n["f"], X(-30.4), BN + H2, S2 + H0, 0.4)
    stack(X(-25.3), BN + H2, "m2", "m3", "VSS")
    vwire("m3", "VSS", X(-25.3), BN + H2, RES_TOP - RES["RD"][1] - 0.28, 0.4)

    # load and level-shift current source in the PMOS row
    w, l, ng = SIZE["MAL"]
    mirror_mos(sign, "pmos", w, l, ng, -50.5, BP, alternate("VDD", vb, ng), "VSS",
               tracks_of(BP, VDD=H0, **{vb: H2}), BP + G1)
    hw("m2", vb, BP + H2, -48.2, -41.7, TRACK)
    w, l, ng = SIZE["MFL"]
    mirror_mos(sign, "pmos", w, l, ng, -32.3, BP, ["VDD", ls], "VSS", tracks_of(BP, VDD=H0, **{ls: H1}), BP + G1)
    hw("m2", "VSS", BP + G1, -38.0, -27.7, GATE_TRACK)
    hw("m2", "VDD", BP + H0, -50.6, -32.4, TRACK)
    stack(X(-40.0), BP + H0, "m2", "m3", "VDD")
    vwire("m3", "VDD", X(-40.0), NTAP_Y + 0.5, BP + H0, 0.4)
    stack(X(-40.0), NTAP_Y + 0.5, "m2", "m3", "VDD")

    # shifted node down to the current source, its gate to ground
    stack(X(-23.77), BN + G0, "m2", "m3", ls)
    vwire("m3", ls, X(-23.77), BP + H1, BN + G0, 0.4)
    stack(X(-23.77), BP + H1, "m2", "m3", ls)
    stack(X(-27.96), BP + G1, "m2", "m3", "VSS")
    vwire("m3", "VSS", X(-27.96), BP + G1, BN + H2, 0.4)
    stack(X(-27.96), BN + H2, "m2", "m3", "VSS")
    stack(X(-27.96), PTAP_Y + 0.5, "m2", "m3", "VSS")

    # cascode gate: down from the cascode row to the load, across to the amplifier, on to the capacitor
    stack(X(-48.0), N1 + G0, "m2", "m3", vb)
    vwire("m3", vb, X(-48.0), BP + H2, N1 + G0, 0.4)
    stack(X(-48.0), BP + H2, "m2", "m3", vb)
    stack(X(-48.0), BN + G1, "m2", "m3", vb)
    hw("m2", vb, BN + G1, -48.2, -14.4, GATE_TRACK)
    stack(X(-14.63), BN + G1, "m2", "m3", vb)
    stack(X(-14.63), BN + H0, "m2", "m3", vb)
    if sign < 0:
        vwire("m3", vb, -14.63, -16.6, BN + G1, 0.4)
        stack(-14.63, -16.6, "m3", "m5", vb)
        topvia(-14.63, -16.6, vb)
        box("tm1", -15.45, -18.9, -13.81, -16.6, vb)
    else:
        vwire("m3", vb, 14.63, -19.0, BN + G1, 0.4)
        stack(14.63, -19.0, "m3", "m5", vb)

    # common-mode lead capacitor: top plate on the sense source, bottom on nc
    size = CAP["CF"]
    cf_x = -50.6
    pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}, X(cf_x) - (0 if sign < 0 else size), CAP_TOP - size)
    box("m5", X(cf_x - 0.6), CAP_TOP - size - 0.6, X(cf_x + size + 0.6), CAP_TOP + 0.6, "nc")
    box("tm1", X(cf_x + 0.2), CAP_TOP - size + 0.2, X(cf_x + size - 0.2), CAP_TOP - 0.2, n["c"])
    stack(X(-34.43), C + H1, "m2", "m3", n["c"])
    vwire("m3", n["c"], X(-34.43), -16.6, C + H1, 0.4)
    stack(X(-34.43), -16.6, "m3", "m5", n["c"])
    topvia(X(-34.43), -16.6, n["c"])
    box("tm1", X(-35.25), -18.9, X(-33.61), -16.6, n["c"])
    vwire("m3", "nc", X(-33.26), -19.0, S2 + G0, 0.4)
    stack(X(-33.26), -19.0, "m3", "m5", "nc")


for sign in (-1, 1):
    draw_boost(sign)

# shared by both sides: substrate strip, load bias, well and its tap, the gate capacitor
ptap(-38.5, PTAP_Y, 77.0, "VSS")
hwire("m2", "VSS", PTAP_Y + 0.5, -38.5, 38.5, 0.3)
for x in range(-36, 37, 4):
    stack(x, PTAP_Y + 0.5, "m1", "m2", "VSS")
hwire("m2", "pb", BP + G0, -4.5, 2.25, GATE_TRACK)

# current into nc that recentres the output common mode
w, l, ng = SIZE["MNB"]
mos("pmos", w, l, ng, -4.0, BP, ["VDD", "nc"], "pb", tracks_of(BP, VDD=H0, nc=H1), BP + G0)
stack(-3.85, BP + H0, "m2", "m3", "VDD")
vwire("m3", "VDD", -3.85, NTAP_Y + 0.5, BP + H0, 0.4)
stack(-3.85, NTAP_Y + 0.5, "m2", "m3", "VDD")
stack(-2.47, BP + H1, "m2", "m3", "nc")
vwire("m3", "nc", -2.47, BP + H1, S2 + G0, 0.4)
stack(-2.47, S2 + G0, "m2", "m3", "nc")
stack(2.0, N1 + H0, "m2", "m3", "pb")
vwire("m3", "pb", 2.0, BP + G0, N1 + H0, 0.4)
stack(2.0, BP + G0, "m2", "m3", "pb")
box("nwell", -51.3, NTAP_Y - 1.3, 51.3, BP + 0.31)
ntap(-50.5, NTAP_Y, 101.0, "VDD")
hwire("m2", "VDD", NTAP_Y + 0.5, -50.5, 50.5, 0.6)
for x in range(-48, 49, 4):
    stack(x, NTAP_Y + 0.5, "m1", "m2", "VDD")
for x in (-16.0, 16.0):
    stack(x, C - 3.5, "m2", "m3", "VDD")
    vwire("m3", "VDD", x, NTAP_Y + 0.5, C - 3.5, 0.4)
    stack(x, NTAP_Y + 0.5, "m2", "m3", "VDD")
size = CAP["CB"]
pcell("cmim", {"w": "%gu" % size, "l": "%gu" % size}, -size / 2, CAP_TOP - size)
box("m5", -size / 2 - 0.6, CAP_TOP - size - 0.6, size / 2 + 0.6, CAP_TOP + 0.6, "vbncn")
box("tm1", -size / 2 + 0.2, CAP_TOP - size + 0.2, size / 2 - 0.2, CAP_TOP - 0.2, "vbncp")

# ---------------------------------------------------------------- wells
print("gmc_integrator: wells")
box("nwell", -50.3, P[3] - 5.31, 50.3, T1 + 0.5)
box("nwell", -38.82, T1 + 0.3, 42.68, B1 + 0.31)


# ---------------------------------------------------------------- labels
def label(name, metal, x, y, port=True):
    if port:
        top.shapes(pin_layer[metal]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        top.shapes(pin_layer[metal]).insert(pya.DText(name, x, y))
    else:
        top.shapes(text_layer[metal]).insert(pya.DText(name, x, y))


print("gmc_integrator: labels")
label("EPSP", "m3", -53.0, P[1] + G0)
label("EPSN", "m3", 53.0, P[1] + G1)
label("OUTP", "m3", OUT_X, C - 5.5)
label("OUTN", "m3", -OUT_X, C - 5.5)
label("VCM", "m4", 0.0, C + G0)
for bit in range(3):
    label("TRIM%d" % bit, "m4", 0.0, S1 + TRIM_Y[bit])
label("VDD", "m2", 0.0, tap_y + 0.5)
label("VSS", "m2", 0.0, S1 + 2.8)
label("rs", "m2", 20.0, B1 + H1, port=False)


# ---------------------------------------------------------------- checks
# Fail before writing when two nets come closer than their layer's spacing.
def check_nets():
    problems = []
    for name, shapes in tagged.items():
        by_net = {}
        for shape, net in shapes:
            by_net.setdefault(net, pya.Region()).insert(shape.to_itype(ly.dbu))
        grown = {net: region.merged().sized(int(SPACE[name] / ly.dbu / 2) - 1) for net, region in by_net.items()}
        nets = sorted(grown)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                if not grown[a].bbox().overlaps(grown[b].bbox()):
                    continue
                clash = grown[a] & grown[b]
                if not clash.is_empty():
                    where = clash.bbox().to_dtype(ly.dbu).center()
                    problems.append("%s: %s and %s near (%.2f, %.2f)" % (name, a, b, where.x, where.y))
    return problems


problems = check_nets()
for line in problems:
    print("gmc_integrator: CLASH " + line)

bbox = top.dbbox()
print("gmc_integrator: %.1f x %.1f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))
ly.write(output)
print("gmc_integrator: wrote %s" % output)
if problems:
    raise RuntimeError("%d clashes between nets" % len(problems))
