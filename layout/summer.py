import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
UNIT = 9.44                 # 135 fF; Cu 8, Cw 19 and each reservoir 30 units
SWITCH_W = 4.0
SWITCH_L = 0.3

# ARRAY
# Columns -4 to 4, rows -4 to 4. Each signal column has one top plate and carries its u
# units in the rows listed, the rest being w units. The n columns mirror the p columns, and
# the p columns (-3, 1, 2) hold 3, 1 and 4 u units, so Cu and Cw of both sides have their
# centroid at the centre. Columns 0 and -+4 are dummies.
COLUMNS = {-3: ("p", [-2, 0, 2]), 1: ("p", [0]), 2: ("p", [-3, -1, 1, 3]),
           3: ("n", [-2, 0, 2]), -1: ("n", [0]), -2: ("n", [-3, -1, 1, 3])}
DUMMY_COLUMNS = [-4, 0, 4]
ROWS = range(-4, 5)

ENCLOSURE = 0.6             # Metal5 plate beyond the MIM
PLATE = UNIT + 2 * ENCLOSURE
LANE = 0.8
LANE_SPACE = 0.6
COLUMN_PITCH = PLATE + 3 * LANE_SPACE + 2 * LANE
ROW_PITCH = PLATE + 1.0
STRAP = 3.0

# RESERVOIRS
# Three columns of ten units each, beside the array, outer and inner on each side. Their
# Metal5 plates abut into one vss sheet.
RESERVOIR_ROWS = 10
RESERVOIR_COLUMNS = 3
RESERVOIR_GAP = 6.0
RESERVOIRS = {"p": ["up", "wp"], "n": ["un", "wn"]}      # outer, inner

# CHANNELS
# Top plates on Metal5 above the array between vss shields, and out along the comparator
# row. Bottom plates on TopMetal1 below it, one level each, inner reservoirs' nets first.
TOP_TRACK = 1.0
TOP_SPACE = 2.0
RUN_OUT = 60.0
BOTTOM_LEVELS = ["wp", "wn", "up", "un"]
BOTTOM_TRACK = 2.0
BOTTOM_PITCH = 3.7

# SWITCHES
# Transmission gates, NMOS below and PMOS above, at -+x; the n side mirrors the p side.
# Name: x, left net, right net, NMOS gate, PMOS gate (p side).
GATES = [("xr1", 2.0, "sump", "vcm", "p2e", "p2eb"),
         ("xt1", 6.0, "up", "inp", "p1", "p1b"),
         ("xb1", 10.0, "vcm", "up", "p2", "p2b"),
         ("xt3", 14.0, "wp", "outp", "p1", "p1b"),
         ("xb3", 18.0, "vcm", "wp", "p2", "p2b")]
TAPS_X = [0.0, -22.0, 22.0]
MIRROR = {"sump": "sumn", "up": "un", "wp": "wn", "inp": "inn", "outp": "outn"}
MIDDLE = ["inp", "inn", "outp", "outn", "vcm", "up", "un", "wp", "wn", "sump", "sumn"]
NMOS_GATES = ["p1", "p2", "p2e", "vss"]
PMOS_GATES = ["p1b", "p2b", "p2eb", "vdd"]
M2_PITCH = 0.6
DESCENT = {"sump": -4.0, "vss": 0.0, "sumn": 4.0}

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("summer")
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_LABEL = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
METAL5_LABEL = layout.layer(67, 25)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)
TOPMETAL1_LABEL = layout.layer(126, 25)

library = db.Library.library_by_name("SG13_dev")
variants = {}


def grid(v):
    return round(v / 0.005) * 0.005


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {k: str(v) if k == "ng" else f"{v}u" for k, v in params.items()}
        variants[key] = layout.add_pcell_variant(library, library.layout().pcell_id(name), values)
    top.insert(db.DCellInstArray(variants[key], db.DTrans(grid(x), grid(y))))


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def via1(x, y):
    square(METAL1, x, y, 0.31)
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, 0.31)


def via2(x, y):
    square(METAL2, x, y, 0.4)
    square(VIA2, x, y, 0.19)
    square(METAL3, x, y, 0.4)


def via3(x, y):
    square(METAL3, x, y, 0.4)
    square(VIA3, x, y, 0.19)
    square(METAL4, x, y, 0.4)


def via4(x, y):
    square(METAL4, x, y, 0.4)
    square(VIA4, x, y, 0.19)
    square(METAL5, x, y, 0.4)


def topvia(x, y, pad=True):
    if pad:
        box(METAL5, x - 0.8, y - 0.5, x + 0.8, y + 0.5)     # 0.17 beyond both cuts
    square(TOPVIA1, x - 0.42, y, 0.42)
    square(TOPVIA1, x + 0.42, y, 0.42)


def unit(xc, yc):
    pcell("cmim", xc - UNIT / 2, yc - UNIT / 2, w=UNIT, l=UNIT)


# OUTLINE
array_top = max(ROWS) * ROW_PITCH + PLATE / 2
array_edge = max(DUMMY_COLUMNS) * COLUMN_PITCH + PLATE / 2 + LANE_SPACE + LANE
block_top = RESERVOIR_ROWS * PLATE / 2
channel_y = -block_top - 3.0


def level_y(net):
    return channel_y - BOTTOM_LEVELS.index(net) * BOTTOM_PITCH


vss0 = array_top + 1.8                       # 2 um wide, the others 1 um
sump_y = vss0 + 1.0 + TOP_SPACE + TOP_TRACK / 2
vss1 = sump_y + TOP_TRACK + TOP_SPACE
sumn_y = vss1 + TOP_TRACK + TOP_SPACE
vss2 = sumn_y + TOP_TRACK + TOP_SPACE
top_y = {"sump": sump_y, "sumn": sumn_y}

reach = {}                   # x extent of each bottom-plate track


def extend(net, x):
    low, high = reach.get(net, (x, x))
    reach[net] = (min(low, x), max(high, x))


# DUMMY COLUMNS
for c in DUMMY_COLUMNS:
    xc = c * COLUMN_PITCH
    for r in ROWS:
        unit(xc, r * ROW_PITCH)
    box(METAL5, xc - PLATE / 2, -array_top, xc + PLATE / 2, vss0)
    box(TOPMETAL1, xc - STRAP / 2, -array_top + ENCLOSURE + 0.5, xc + STRAP / 2, vss0 + 1.0)
    topvia(xc, vss0, pad=False)

# SIGNAL COLUMNS
lanes = []
for c, (side, u_rows) in COLUMNS.items():
    xc = c * COLUMN_PITCH
    mirror = -1 if side == "n" else 1
    lane_x = {"u": xc - mirror * (PLATE / 2 + LANE_SPACE + LANE / 2),
              "w": xc + mirror * (PLATE / 2 + LANE_SPACE + LANE / 2)}
    highest = {}
    for r in ROWS:
        yc = r * ROW_PITCH
        unit(xc, yc)
        kind = "u" if r in u_rows else "w"
        x = lane_x[kind]
        box(METAL5, xc, yc - 1.0, x + (LANE / 2 if x > xc else -LANE / 2), yc + 1.0)
        highest[kind] = max(highest.get(kind, yc - 1.0), yc + 1.0)
    for kind, x in lane_x.items():
        net = kind + side
        lanes.append((net, x, highest[kind]))

    # TOP-PLATE STRAP
    ty = top_y["sum" + side]
    box(TOPMETAL1, xc - STRAP / 2, -array_top + ENCLOSURE + 0.5, xc + STRAP / 2, ty + 1.0)
    topvia(xc, ty, pad=False)

# LANES
for net, x, high in lanes:
    y = level_y(net)
    box(METAL5, x - LANE / 2, y - 0.5, x + LANE / 2, high)
    square(TOPVIA1, x, y, 0.42)
    extend(net, x)

# RESERVOIRS
block_width = RESERVOIR_COLUMNS * PLATE
for side, sign in (("p", -1), ("n", 1)):
    for k, net in enumerate(reversed(RESERVOIRS[side])):
        inner = array_edge + RESERVOIR_GAP + k * block_width
        left = inner if sign > 0 else -inner - block_width
        for column in range(RESERVOIR_COLUMNS):
            xc = left + PLATE * (column + 0.5)
            for row in range(RESERVOIR_ROWS):
                unit(xc, -block_top + PLATE * (row + 0.5))
            box(TOPMETAL1, xc - STRAP / 2, level_y(net) - BOTTOM_TRACK / 2,
                xc + STRAP / 2, block_top - ENCLOSURE - 0.5)
            extend(net, xc - STRAP / 2)
            extend(net, xc + STRAP / 2)
        box(METAL5, left, -block_top, left + block_width, vss0)
outer = array_edge + RESERVOIR_GAP + 2 * block_width + 2.0

# TOP-PLATE CHANNEL
first_strap = min(COLUMNS) * COLUMN_PITCH - STRAP
for y, height in ((vss0, 2.0), (vss1, TOP_TRACK), (vss2, TOP_TRACK)):
    box(METAL5, -outer, y - height / 2, outer, y + height / 2)
for sign in (-1, 1):
    box(METAL5, sign * outer, vss0 - 1.0, sign * (outer + 2.0), vss2 + TOP_TRACK / 2)
for net, y in top_y.items():
    box(METAL5, first_strap, y - TOP_TRACK / 2, array_edge + RUN_OUT, y + TOP_TRACK / 2)
    label(METAL5_LABEL, net, array_edge + RUN_OUT - 1.0, y)
label(METAL5_LABEL, "vss", -outer + 1.0, vss1)

# SWITCHES
pmos_y = channel_y - (len(BOTTOM_LEVELS) - 1) * BOTTOM_PITCH - BOTTOM_TRACK / 2 \
    - 1.5 - len(PMOS_GATES) * M2_PITCH - 5.5
middle_y = {net: pmos_y - 1.0 - k * M2_PITCH for k, net in enumerate(MIDDLE)}
nmos_y = pmos_y - 2.0 - len(MIDDLE) * M2_PITCH - SWITCH_W
pmos_gate_y = {net: pmos_y + SWITCH_W + 1.5 + k * M2_PITCH for k, net in enumerate(PMOS_GATES)}
nmos_gate_y = {net: nmos_y - 1.5 - k * M2_PITCH for k, net in enumerate(NMOS_GATES)}
spans = {}


def connect(track, net, x):
    low, high = spans.get((track, net), (x, x))
    spans[track, net] = (min(low, x), max(high, x))


for name, x0, left_net, right_net, ngate, pgate in GATES:
    for sign in (-1, 1):
        xc = sign * x0
        nets = (left_net, right_net) if sign < 0 else (MIRROR.get(right_net, right_net),
                                                       MIRROR.get(left_net, left_net))
        pcell("nmos", xc - 0.49, nmos_y, w=SWITCH_W, l=SWITCH_L, ng=1)
        pcell("pmos", xc - 0.49, pmos_y, w=SWITCH_W, l=SWITCH_L, ng=1)
        for dx, net in zip((-0.34, 0.34), nets):
            box(METAL1, xc + dx - 0.08, nmos_y, xc + dx + 0.08, pmos_y + SWITCH_W)
            via1(xc + dx, middle_y[net])
            connect("middle", net, xc + dx)

        # GATE CONTACTS
        for y_end, y_pad, gate, tracks in ((nmos_y - 0.18, nmos_y - 0.55, ngate, nmos_gate_y),
                                           (pmos_y + SWITCH_W + 0.18, pmos_y + SWITCH_W + 0.55,
                                            pgate, pmos_gate_y)):
            box(GATPOLY, xc - 0.15, y_end, xc + 0.15, y_pad - 0.2 if y_pad < y_end else y_pad + 0.2)
            square(CONT, xc, y_pad, 0.16)
            square(METAL1, xc, y_pad, 0.3)
            box(METAL1, xc - 0.08, y_pad, xc + 0.08, tracks[gate])
            via1(xc, tracks[gate])
            connect("gate", gate, xc)

# TAPS
for x in TAPS_X:
    pcell("ptap1", x - 0.5, nmos_y, w=1.0, l=SWITCH_W)
    pcell("ntap1", x - 0.5, pmos_y, w=1.0, l=SWITCH_W)
    box(METAL1, x - 0.15, nmos_y + 0.5, x + 0.15, nmos_gate_y["vss"])
    via1(x, nmos_gate_y["vss"])
    connect("gate", "vss", x)
    box(METAL1, x - 0.15, pmos_y + SWITCH_W - 0.5, x + 0.15, pmos_gate_y["vdd"])
    via1(x, pmos_gate_y["vdd"])
    connect("gate", "vdd", x)
box(NWELL, min(TAPS_X) - 1.5, pmos_y - 0.6, max(TAPS_X) + 1.5, pmos_y + SWITCH_W + 0.6)

# DESCENTS
# sump, vss and sumn come down under the middle dummy column to the switches.
for net, x in DESCENT.items():
    if net == "vss":
        high, low = vss0, nmos_gate_y["vss"]
    else:
        high, low = top_y[net], middle_y[net]
    via4(x, high)
    via3(x, high)
    box(METAL3, x - 0.2, low, x + 0.2, high)
    via2(x, low)
    connect("gate" if net == "vss" else "middle", net, x)

# RISERS
# Each bottom-plate net rises on Metal3 beside the array to its TopMetal1 level.
for net, x in (("up", -array_edge - 2.0), ("wp", -array_edge - 4.0),
               ("un", array_edge + 2.0), ("wn", array_edge + 4.0)):
    y = level_y(net)
    via2(x, middle_y[net])
    box(METAL3, x - 0.2, middle_y[net], x + 0.2, y)
    via3(x, y)
    via4(x, y)
    topvia(x, y)
    connect("middle", net, x)
    extend(net, x)

# TRACKS
for (track, net), (low, high) in spans.items():
    y = middle_y[net] if track == "middle" else {**nmos_gate_y, **pmos_gate_y}[net]
    box(METAL2, low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    label(METAL2_LABEL, net, (low + high) / 2, y)
for net, (low, high) in reach.items():
    y = level_y(net)
    box(TOPMETAL1, low - 1.0, y - BOTTOM_TRACK / 2, high + 1.0, y + BOTTOM_TRACK / 2)
    label(TOPMETAL1_LABEL, net, (low + high) / 2, y)

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/summer.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(target, "sg13g2")
    view.max_hier()
    for number, colour in ((1, 0x20a040), (5, 0xd02020), (30, 0x8040c0), (67, 0x3060d0), (36, 0x70c070), (126, 0xd08020)):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 640, 400, 0, 0, 0, db.DBox(), False)
