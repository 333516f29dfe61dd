import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
# kind, w, l, ng, drain, gate, source. The input devices and the latch NMOS are drawn as two
# halves each, which LVS merges back, so that the halves can sit in a cross-coupled quad.
DEVICES = {
    "xref": ("pmos", 0.15, 56, 1, "bias", "vss", "vdd"),
    "xdiode": ("nmos", 0.5, 2, 1, "bias", "bias", "vss"),
    "xsinka": ("nmos", 12, 2, 4, "sinka", "bias", "vss"),
    "xsinkb": ("nmos", 12, 2, 4, "sinkb", "bias", "vss"),
    "xswa": ("nmos", 2, 0.13, 1, "taila", "latch", "sinka"),
    "xswb": ("nmos", 2, 0.13, 1, "tailb", "latch", "sinkb"),
    "xa1": ("nmos", 1.5, 1.6, 1, "da", "sp", "taila"),
    "xa2": ("nmos", 1.5, 1.6, 1, "db", "rp", "taila"),
    "xb1": ("nmos", 1.5, 1.6, 1, "da", "rn", "tailb"),
    "xb2": ("nmos", 1.5, 1.6, 1, "db", "sn", "tailb"),
    "xn1": ("nmos", 1, 0.5, 1, "oa", "ob", "da"),
    "xn2": ("nmos", 1, 0.5, 1, "ob", "oa", "db"),
    "dummy": ("nmos", 1.5, 1.6, 1, "vss", "vss", "vss"),
    "xp1": ("pmos", 1, 0.13, 1, "oa", "ob", "vdd"),
    "xp2": ("pmos", 1, 0.13, 1, "ob", "oa", "vdd"),
    "xrta": ("pmos", 0.5, 0.13, 1, "taila", "latch", "vdd"),
    "xrtb": ("pmos", 0.5, 0.13, 1, "tailb", "latch", "vdd"),
    "xrc": ("pmos", 0.5, 0.13, 1, "da", "latch", "vdd"),
    "xrd": ("pmos", 0.5, 0.13, 1, "db", "latch", "vdd"),
    "xra": ("pmos", 0.5, 0.13, 1, "oa", "latch", "vdd"),
    "xrb": ("pmos", 0.5, 0.13, 1, "ob", "latch", "vdd"),
    "xia": ("pmos", 0.5, 0.13, 1, "ia", "oa", "vdd"),
    "xian": ("nmos", 0.3, 0.13, 1, "ia", "oa", "vss"),
    "xib": ("pmos", 0.5, 0.13, 1, "ib", "ob", "vdd"),
    "xibn": ("nmos", 0.3, 0.13, 1, "ib", "ob", "vss"),
    "xq1p": ("pmos", 0.5, 0.13, 1, "qm", "ib", "vdd"),
    "xq2p": ("pmos", 0.5, 0.13, 1, "q", "qb", "qm"),
    "xq1n": ("nmos", 0.3, 0.13, 1, "q", "ib", "vss"),
    "xq2n": ("nmos", 0.3, 0.13, 1, "q", "qb", "vss"),
    "xb1p": ("pmos", 0.5, 0.13, 1, "bm", "ia", "vdd"),
    "xb2p": ("pmos", 0.5, 0.13, 1, "qb", "q", "bm"),
    "xb1n": ("nmos", 0.3, 0.13, 1, "qb", "ia", "vss"),
    "xb2n": ("nmos", 0.3, 0.13, 1, "qb", "q", "vss"),
}

# The b half is the mirror image of the a half about x = 0.
PAIRS = [("xa1", "xb2"), ("xa2", "xb1"), ("xn1", "xn2"), ("xsinka", "xsinkb"), ("xswa", "xswb"),
         ("xp1", "xp2"), ("xrta", "xrtb"), ("xrc", "xrd"), ("xra", "xrb"), ("xia", "xib"),
         ("xian", "xibn"), ("xq1p", "xb1p"), ("xq2p", "xb2p"), ("xq1n", "xb1n"), ("xq2n", "xb2n"),
         ("da", "db"), ("oa", "ob"), ("ia", "ib"), ("taila", "tailb"), ("sinka", "sinkb"),
         ("sp", "sn"), ("rp", "rn"), ("qm", "bm"), ("q", "qb")]
MIRROR = dict(PAIRS + [(b, a) for a, b in PAIRS])

# ROWS
# Bottom to top: the left half up to the axis, then the parts on the axis. The right half is
# the mirror image. Stub directions are given for source, drain and gate (u to the channel
# above the row, d to the one below). x marks a dummy, which is tied on Metal1 to the tap
# on its outer side, and that tap.
ROWS = [
    (["ntap d"], ["xref duu"]),
    (["ptap d", "xswa uuu", "xsinka dud"], ["xdiode ddd"]),
    (["ptap x", "dummy x", "xn2 ddu", "xb2 ddu", "xb1 ddu"], []),
    (["ptap x", "dummy x", "xn1 ddu", "xa1 ddu", "xa2 ddu"], []),
    (["ptap d", "xb2n duu", "xb1n duu", "xian duu"], []),
    (["ntap u", "xrta udu", "xrc udu", "xra udu", "xp1 udd", "xb2p ddd", "xb1p udd", "xia udd"], []),
]

# CHANNELS
# Metal2 tracks of each channel, bottom to top. Nets on one level must not overlap. da and
# db, and oa and ob, have the same span, mirrored neighbours, and swap order between
# channels, so that both halves get the same wire. A name with a star is a second track of
# that net, a shield that only its trunks reach.
CHANNELS = [
    [["vdd"]],
    [["vss"], ["bias"]],
    [["latch"], ["sinka", "sinkb"], ["vss*"], ["oa"], ["da"], ["db"], ["ob"], ["vss"], ["taila"],
     ["tailb"]],
    [["oa", "ob"], ["sn"], ["rn"], ["db"], ["da"], ["rp"], ["sp"], ["taila", "tailb"]],
    [["sp"], ["ob"], ["oa"], ["sn"], ["rp", "rn"], ["vss"]],
    [["q"], ["qb"], ["bm", "qm"], ["taila", "tailb"], ["ia", "ib"], ["da", "db"], ["vss*"], ["ob"],
     ["oa"], ["vss"]],
    [["latch"], ["vdd"]],
]

# TRUNKS
# Metal3 verticals of the left half (net, x, channels); each is mirrored with its net.
TRUNKS = [
    ("vdd", -30.2, [0, 6]),
    ("q", -19.0, [5]),
    ("taila", -18.0, [2, 3, 5]),
    ("vss", -17.0, [1, 2, 4, 5]),
    ("latch", -16.0, [2, 6]),
    ("oa", -15.0, [2, 3, 4, 5]),
    ("da", -14.0, [2, 3, 5]),
    ("sp", -2.0, [3, 4]),
    ("rp", -0.8, [3, 4]),
]

# PORTS
# Inputs leave at the top edge and the outputs at the bottom edge on Metal3; latch, vdd and
# vss run along the row on Metal2.
TOP_PORTS = ["sp", "sn", "rp", "rn"]
BOTTOM_PORTS = ["q", "qb"]
ROW_PORTS = {"latch": 2, "vdd": 0, "vss": 1}     # net, channel
INNER_LABELS = ["ia", "ib"]

GAP = 1.0                   # between parts of a row
MARGIN = 0.8                # row edge to the nearest track
PITCH = 0.6
TRACK = 0.28
TAP = 1.0
GRID = 0.005
CAP_X = 21.6                # decoupling MIM, right of the core and clear of the qb trunk

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
ACTIV = layout.layer(1, 0)
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_LABEL = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_LABEL = layout.layer(30, 25)
NWELL = layout.layer(31, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)

library = db.Library.library_by_name("SG13_dev")
variants = {}


def grid(v):
    return round(v / GRID) * GRID


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {k: str(v) if k == "ng" else f"{v}u" for k, v in params.items()}
        variants[key] = layout.add_pcell_variant(library, library.layout().pcell_id(name), values)
    return variants[key]


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def merged(cell, layer, trans):
    region = db.Region(layout.cell(cell).shapes(layer)).merged()
    return sorted((trans * p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)


def part_cell(name, height):
    if name.endswith("tap"):
        return pcell(name + "1", w=TAP, l=height)
    kind, w, l, ng = DEVICES[name][:4]
    return pcell(kind, w=w, l=l, ng=ng)


def footprint(name):
    if name.endswith("tap"):
        return TAP, TAP
    activ = layout.cell(part_cell(name, TAP)).dbbox_per_layer(ACTIV)
    return activ.width(), activ.height()


# PLACEMENT
# Every terminal leaves a stub: x, y where it starts, direction, net.
stubs = [[] for _ in ROWS]
rows = []
y = 0.0
for r, (left, centre) in enumerate(ROWS):
    right = [" ".join([MIRROR.get(item.split()[0], item.split()[0]), item.split()[1], "~"])
             for item in reversed(left)]
    items = left + centre + right
    names = [item.split()[0] for item in items]
    height = max([footprint(n)[1] for n in names] + [TAP])
    widths = [footprint(n)[0] for n in names]
    if r > 0:
        y = rows[-1][1] + 2 * MARGIN + PITCH * (len(CHANNELS[r]) - 1)
    y = grid(y)
    span = sum(widths) + GAP * (len(items) - 1)
    xs = []
    x = -span / 2
    for width in widths:
        xs.append(grid(x))
        x += width + GAP
    for k in range(len(right)):
        xs[-1 - k] = -xs[k] - widths[k]
    rows.append((y, y + height, xs[0]))

    for item, x, width in zip(items, xs, widths):
        name, dirs, *flag = item.split()
        mirror = bool(flag)
        if name.endswith("tap"):
            top.insert(db.DCellInstArray(part_cell(name, height), db.DTrans(x, y)))
            if dirs != "x":
                net = "vss" if name == "ptap" else "vdd"
                stubs[r].append((x + TAP / 2, y + height - 0.3 if dirs == "u" else y + 0.3, dirs, net, 0.16))
            continue
        drain, gate, source = DEVICES[name][4:]
        cell = part_cell(name, height)
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y)) if mirror else db.DTrans(x, y)
        top.insert(db.DCellInstArray(cell, trans))
        strips = [trans * s for s in merged(cell, METAL1, db.DTrans())]
        fingers = merged(cell, GATPOLY, trans)
        activ = trans * layout.cell(cell).dbbox_per_layer(ACTIV)

        # GATE BAR AND CONTACT
        xc = activ.right + 0.45 if mirror or item in centre else activ.left - 0.45
        up = dirs[-1] in "ux"
        yc = max(f.top for f in fingers) + 0.18 if up else min(f.bottom for f in fingers) - 0.18
        box(GATPOLY, min(fingers[0].left, xc - 0.18), yc - 0.18, max(fingers[-1].right, xc + 0.18), yc + 0.18)
        square(CONT, xc, yc, 0.16)
        square(METAL1, xc, yc, 0.31)

        if dirs == "x":
            # Dummy: both strips and the gate go to the tap on its outer side.
            tap_x = x - GAP - TAP / 2 if not mirror else x + width + GAP + TAP / 2
            reach_x = [tap_x, xc] + [strip.center().x for strip in strips]
            box(METAL1, tap_x - 0.3, y + height - 0.3, tap_x + 0.3, yc + 0.15)
            box(METAL1, min(reach_x) - 0.15, yc - 0.15, max(reach_x) + 0.15, yc + 0.15)
            for strip in strips:
                box(METAL1, strip.left, strip.top, strip.right, yc)
            continue
        for k, strip in enumerate(strips):
            d = dirs[k % 2]
            stubs[r].append((strip.center().x, strip.top if d == "u" else strip.bottom, d,
                             source if k % 2 == 0 else drain, 0.16))
        stubs[r].append((xc, yc, dirs[2], gate, 0.31))
    y += height


# WELL TIES
# The reference PMOS is 56 um long, and no part of its P+ may lie more than 20 um from an
# N-well tie (LU.a), so taps are added beneath it.
for x in (-10.0, 0.0, 10.0):
    top.insert(db.DCellInstArray(part_cell("ntap", TAP), db.DTrans(x - TAP / 2, -1.35)))
    stubs[0].append((x, -0.35, "d", "vdd", 0.16))


def level_y(c, k):
    if c == 0:
        return -MARGIN - (len(CHANNELS[0]) - 1 - k) * PITCH
    return rows[c - 1][1] + MARGIN + k * PITCH


tracks = {}
for c, levels in enumerate(CHANNELS):
    for k, nets in enumerate(levels):
        for net in nets:
            tracks[c, net] = [grid(level_y(c, k)), None, None, k]


def reach(c, net, x):
    if (c, net) not in tracks:
        raise SystemExit(f"channel {c} has no track for {net}")
    track = tracks[c, net]
    track[1] = x if track[1] is None else min(track[1], x)
    track[2] = x if track[2] is None else max(track[2], x)
    return track[0]


# STUBS
# A stub from below may not pass a stub from above at the same x. Stubs of one net closer
# than a via pitch share one via.
ends = {}
vias = {}
for r, row_stubs in enumerate(stubs):
    for x, y0, direction, net, width in row_stubs:
        c = r + 1 if direction == "u" else r
        ty = reach(c, net, x)
        box(METAL1, x - width / 2, y0, x + width / 2, ty)
        ends.setdefault(c, []).append((x, direction, tracks[c, net][3], net))
        near = [v for v in vias.setdefault((c, net), []) if abs(v - x) < 0.7]
        if near:
            box(METAL1, min(x, near[0]) - 0.155, ty - 0.155, max(x, near[0]) + 0.155, ty + 0.155)
            continue
        vias[c, net].append(x)
        square(METAL1, x, ty, 0.31)
        square(VIA1, x, ty, 0.19)
for c, items in ends.items():
    for x1, d1, k1, n1 in items:
        for x2, d2, k2, n2 in items:
            if d1 == "u" and d2 == "d" and n1 != n2 and abs(x1 - x2) < 0.5 and k1 >= k2:
                raise SystemExit(f"channel {c}: {n1} from below crosses {n2} at x={x1:.2f}")

# DECOUPLING CAPACITOR
# bias is the top plate. Both plates drop to Metal3 beside the MIM, right of the core.
SIZE = 6.0
cap_x = CAP_X
cap_y = rows[1][0]
top.insert(db.DCellInstArray(pcell("cmim", w=SIZE, l=SIZE), db.DTrans(cap_x, cap_y)))
plate_y = cap_y + SIZE / 2
stack_x = {"top": cap_x + SIZE + 1.6, "bottom": cap_x - 1.6}
box(TOPMETAL1, cap_x + SIZE - 1.0, plate_y - 1.0, stack_x["top"] + 0.8, plate_y + 1.0)
square(TOPVIA1, stack_x["top"], plate_y, 0.42)
square(METAL5, stack_x["top"], plate_y, 1.0)
box(METAL5, stack_x["bottom"] - 0.5, plate_y - 0.5, cap_x, plate_y + 0.5)
extra_trunks = []
for plate, net in (("top", "bias"), ("bottom", "vss")):
    x = stack_x[plate]
    square(VIA4, x, plate_y, 0.19)
    square(METAL4, x, plate_y, 0.5)
    square(VIA3, x, plate_y, 0.19)
    extra_trunks.append((net, x, [1], [plate_y]))

# TRUNKS
# Ports at the top and bottom edges extend their trunks to the edge.
height = rows[-1][1] + MARGIN + PITCH * (len(CHANNELS[-1]) - 1) + MARGIN
bottom = level_y(0, 0) - MARGIN
all_trunks = []
for net, x, channels in TRUNKS:
    all_trunks.append((net, x, channels, []))
    all_trunks.append((MIRROR.get(net, net), -x, channels, []))
all_trunks += extra_trunks
edges = {}
spans = []
for net, x, channels, end in all_trunks:
    if net in TOP_PORTS:
        end = end + [height]
        edges[net] = (x, height - 0.3)
    if net in BOTTOM_PORTS:
        end = end + [bottom]
        edges[net] = (x, bottom + 0.3)
    ys = [reach(c, name, x) for c in channels for name in (net, net + "*") if (c, name) in tracks]
    # A trunk also spans the levels of its mirror image, so that a pair of trunks has one
    # length and one neighbour beside it.
    pair = [tracks[c, MIRROR[net]][0] for c in channels if (c, MIRROR.get(net)) in tracks]
    spans.append((net, x, min(ys + end + pair), max(ys + end + pair)))
    box(METAL3, x - 0.15, min(ys + end + pair) - 0.15, x + 0.15, max(ys + end + pair) + 0.15)
    for ty in ys:
        square(VIA2, x, ty, 0.19)
for n1, x1, a1, b1 in spans:
    for n2, x2, a2, b2 in spans:
        if n1 != n2 and abs(x1 - x2) < 0.6 and a1 < b2 + 0.5 and a2 < b1 + 0.5:
            raise SystemExit(f"trunks {n1} and {n2} overlap at x={x1}")

# TRACKS
# A net whose mirror image runs on another level of the channel spans both, so that a tail
# beside them couples alike to da and db, or to oa and ob.
for (c, net), track in list(tracks.items()):
    other = tracks.get((c, MIRROR.get(net)))
    if other and other[3] != track[3]:
        track[1] = other[1] = min(track[1], other[1])
        track[2] = other[2] = max(track[2], other[2])
EDGE = -rows[0][2] + 0.6
for net, c in ROW_PORTS.items():
    reach(c, net, -EDGE + 0.3)
    reach(c, net, EDGE - 0.3)
for (c, net), (ty, x1, x2, k) in sorted(tracks.items()):
    if x1 is None:
        raise SystemExit(f"channel {c}: track {net} is unused")
    box(METAL2, x1 - 0.3, ty - TRACK / 2, x2 + 0.3, ty + TRACK / 2)
for (c, n1), (y1, a1, b1, k1) in tracks.items():
    for (d, n2), (y2, a2, b2, k2) in tracks.items():
        if c == d and k1 == k2 and n1 < n2 and a1 - 1.0 < b2 and a2 - 1.0 < b1:
            raise SystemExit(f"channel {c}: tracks {n1} and {n2} overlap")

# WELLS
for r, (left, centre) in enumerate(ROWS):
    if any(p.startswith("ntap") for p in left + centre):
        bottom_well = -1.6 if r == 0 else rows[r][0] - 1.0
        box(NWELL, rows[r][2] - 1.0, bottom_well, -rows[r][2] + 1.0, rows[r][1] + 1.0)

# LABELS
for net in TOP_PORTS + BOTTOM_PORTS:
    x, ty = edges[net]
    top.shapes(METAL3_LABEL).insert(db.DText(net, db.DTrans(grid(x), grid(ty))))
for net in list(ROW_PORTS) + INNER_LABELS:
    c = max(c for (c, n) in tracks if n == net)
    ty, x1, x2, k = tracks[c, net]
    top.shapes(METAL2_LABEL).insert(db.DText(net, db.DTrans(grid((x1 + x2) / 2), ty)))

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(target, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 640, 480, 0, 0, 0, db.DBox(), False)
