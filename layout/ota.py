import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
# Drawn parts: kind, w, l, ng, drain, gate, source. The input pair and the loads are drawn
# as two equal parts each, so that their A and B halves can sit in common centroid.
DEVICES = {
    "xmbt": ("nmos", 2, 1, 1, "ibias", "ibias", "nbm"),
    "xmbb": ("nmos", 0.5, 2, 1, "nbm", "ibias", "vss"),
    "xm0t": ("nmos", 20, 1, 2, "tail", "ibias", "tm"),
    "xm0b": ("nmos", 5, 2, 1, "tm", "ibias", "vss"),
    "xm1at": ("nmos", 40, 2, 4, "xa", "inp", "sa"),
    "xm1bt": ("nmos", 40, 2, 4, "xb", "inn", "sb"),
    "xm1ab": ("nmos", 20, 4, 2, "sa", "inp", "tail"),
    "xm1bb": ("nmos", 20, 4, 2, "sb", "inn", "tail"),
    "xm3a": ("pmos", 20, 4, 2, "xa", "cmx", "vdd"),
    "xm3b": ("pmos", 20, 4, 2, "xb", "cmx", "vdd"),
    "xmra": ("pmos", 0.15, 25, 1, "xa", "vss", "cmx"),
    "xmrb": ("pmos", 0.15, 25, 1, "xb", "vss", "cmx"),
    "xmna": ("nmos", 0.15, 40, 1, "xa", "vdd", "cmx"),
    "xmnb": ("nmos", 0.15, 40, 1, "xb", "vdd", "cmx"),
    "xm5a": ("pmos", 16, 1, 2, "outp", "xa", "vdd"),
    "xm5b": ("pmos", 16, 1, 2, "outn", "xb", "vdd"),
    "xm6at": ("nmos", 16, 1, 2, "outp", "ctrl", "ka"),
    "xm6ab": ("nmos", 4, 2, 1, "ka", "ctrl", "vss"),
    "xm6bt": ("nmos", 16, 1, 2, "outn", "ctrl", "kb"),
    "xm6bb": ("nmos", 4, 2, 1, "kb", "ctrl", "vss"),
    "xsna": ("nmos", 10, 0.3, 1, "ma", "phi1", "mxa"),
    "xsnb": ("nmos", 10, 0.3, 1, "mb", "phi1", "mxb"),
    "xspa": ("pmos", 20, 0.3, 2, "ma", "phi1b", "mxa"),
    "xspb": ("pmos", 20, 0.3, 2, "mb", "phi1b", "mxb"),
    "xs1a": ("nmos", 0.5, 0.3, 1, "ba", "phi1", "outp"),
    "xs1b": ("nmos", 0.5, 0.3, 1, "bb", "phi1", "outn"),
    "xs1pa": ("pmos", 1, 0.3, 1, "ba", "phi1b", "outp"),
    "xs1pb": ("pmos", 1, 0.3, 1, "bb", "phi1b", "outn"),
    "xs2a": ("nmos", 0.5, 0.3, 1, "ta", "phi1", "ctrl"),
    "xs2b": ("nmos", 0.5, 0.3, 1, "tb", "phi1", "ctrl"),
    "xs3a": ("nmos", 0.5, 0.3, 1, "ba", "phi2", "vcm"),
    "xs3b": ("nmos", 0.5, 0.3, 1, "bb", "phi2", "vcm"),
    "xs4a": ("nmos", 0.5, 0.3, 1, "ta", "phi2", "ibias"),
    "xs4b": ("nmos", 0.5, 0.3, 1, "tb", "phi2", "ibias"),
}

# ROWS
# Bottom to top. Each part gives the direction of its source, drain and gate stubs (u to
# the channel above, d to the one below); "~" mirrors it. Taps take one direction.
ROWS = [
    ["ptap d", "xs4a uuu", "xs3a uuu", "xs2a uuu", "xs1a uuu", "ptap d", "xm6ab duu",
     "xm6at uuu", "ptap d", "xmbb duu", "xmbt uuu", "xm0t uuu", "xm0b duu", "ptap d",
     "xm6bt uuu ~", "xm6bb duu ~", "ptap d", "xs1b uuu ~", "xs2b uuu ~", "xs3b uuu ~",
     "xs4b uuu ~", "ptap d"],
    ["ptap d", "xsna uuu", "ptap d", "xm1ab duu", "xm1bb duu", "ptap d", "xm1bb duu ~",
     "xm1ab duu ~", "ptap d", "xsnb uuu ~", "ptap d"],
    ["ptap u", "xm1at duu", "xm1bt duu", "ptap u", "xm1bt duu ~", "xm1at duu ~", "ptap u"],
    ["ptap u", "xmna ddu ~", "ptap u", "xmnb ddu", "ptap u"],
    ["ntap d", "xs1pa uuu", "xspa uuu", "xmra uud ~", "ntap d", "xmrb uud", "xspb uuu ~",
     "xs1pb uuu ~", "ntap d"],
    ["ntap u", "xm5a udd", "ntap u", "xm3a udd", "xm3b udd", "ntap u", "xm3b udd ~",
     "xm3a udd ~", "ntap u", "xm5b udd ~", "ntap u"],
]

# CHANNELS
# Tracks of each channel, bottom to top. Nets on one level must not overlap.
CHANNELS = [
    [["vss"]],
    [["ka", "kb", "nbm"], ["ta", "tb", "tm"], ["ba", "bb"], ["outp", "outn"], ["ibias"],
     ["phi2"], ["vcm"], ["ctrl"], ["phi1"], ["tail"], ["vss"]],
    [["phi1"], ["ma", "mb"], ["mxa", "mxb"], ["inp"], ["inn"], ["sa"], ["sb"]],
    [["vss"], [], ["inp"], ["inn"], [], ["xa"], ["xb"], ["cmx"]],
    [["vss"], ["vdd"]],
    [["phi1b"], ["ma", "mb"], ["mxa", "mxb"], ["ba", "bb"], ["cmx"], ["outp", "outn"],
     ["xa"], ["xb"]],
    [["vdd"]],
]

# TRUNKS
# Metal3 verticals in the core: net, x, the channels they join.
TRUNKS = [
    ("vss", -47.0, [0, 1, 3, 4]), ("vss", 47.0, [0, 1, 3, 4]),
    ("vdd", -48.0, [4, 6]), ("vdd", 48.0, [4, 6]),
    ("phi1", 0.0, [1, 2]), ("cmx", 0.0, [3, 5]),
    ("inp", -1.0, [2, 3]), ("inn", 1.0, [2, 3]),
]

# CAPACITORS
# A side: size, MIM corner (x, y above the capacitor base), top plate, bottom plate.
# The B side is its mirror image.
CAPS = {
    "xcca": (31.62, -33.12, 0.0, "ma", "outp"),
    "xc1a": (14.14, -50.26, 0.0, "ctrl", "outp"),
    "xcma": (14.14, -50.26, 17.14, "cmx", "xa"),
    "xc2a": (10.0, -48.19, 34.28, "ta", "ba"),
    "xccxa": (51.64, -53.14, 49.78, "mxa", "outp"),
}

# Each plate drops to a Metal3 trunk: capacitor, plate, x, y, channels that the trunk joins.
STACKS = [
    ("xcca", "top", -28.5, -3.0, [2, 5]),
    ("xcca", "bottom", -25.5, -3.0, [5]),
    ("xccxa", "top", -30.5, 46.78, [2, 5]),
    ("xccxa", "bottom", -22.5, 46.78, [5]),
    ("xc1a", "top", -52.5, 9.57, [1]),
    ("xc1a", "bottom", -53.5, 4.57, [1, 5]),
    ("xcma", "top", -54.5, 26.71, [5]),
    ("xcma", "bottom", -55.5, 21.71, [3, 5]),
    ("xc2a", "top", -56.5, 41.78, [1]),
    ("xc2a", "bottom", -57.5, 36.78, [1, 5]),
]

# NULLING RESISTOR
# A side, straight: left edge, lower end above the base, lower and upper nets, upper trunk x.
RESISTOR = (1.0, 110.0, -61.0, -5.0, "xa", "ma", -59.0)

MIRROR = {"outp": "outn", "xa": "xb", "ma": "mb", "mxa": "mxb", "ta": "tb", "ba": "bb"}

# PORTS AND PROBED NETS
LABELS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "vdd",
          "vss", "ctrl", "xa", "xb", "cmx", "tail", "ma", "mb", "mxa", "mxb", "ta", "tb",
          "ba", "bb"]

GAP = 2.0                   # between parts of a row
MARGIN = 1.0                # row edge to the nearest track
PITCH = 0.7                 # track pitch
TRACK = 0.3
TAP = 1.0

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
ACTIV = layout.layer(1, 0)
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
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)

library = db.Library.library_by_name("SG13_dev")
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        pid = library.layout().pcell_id(name)
        values = {k: str(v) if k in ("ng", "b") else f"{v}u" for k, v in params.items()}
        variants[key] = layout.add_pcell_variant(library, pid, values)
    return variants[key]


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes(cell, layer, trans):
    merged = db.Region(layout.cell(cell).shapes(layer)).merged()
    boxes = [trans * p.bbox().to_dtype(layout.dbu) for p in merged.each()]
    return sorted(boxes, key=lambda b: b.left)


# PLACEMENT
# Every part leaves stubs: (x, y where it starts, direction, net).
rows = []
stubs = [[] for _ in ROWS]
y = 0.0
for r, row in enumerate(ROWS):
    parts = []
    for item in row:
        name, dirs, *flag = item.split()
        if name.endswith("tap"):
            parts.append((name, dirs, False, None, db.DBox(0, 0, TAP, TAP)))
            continue
        kind, w, l, ng = DEVICES[name][:4]
        cell = pcell(kind, w=w, l=l, ng=ng)
        parts.append((name, dirs, bool(flag), cell, layout.cell(cell).dbbox_per_layer(ACTIV)))
    height = max(activ.height() for *_, activ in parts)
    widths = [activ.width() for *_, activ in parts]
    if r > 0:
        y = rows[-1][1] + 2 * MARGIN + PITCH * (len(CHANNELS[r]) - 1)
    x = -(sum(widths) + GAP * (len(parts) - 1)) / 2
    rows.append((y, y + height, x))
    for (name, dirs, mirror, cell, activ), width in zip(parts, widths):
        if cell is None:
            top.insert(db.DCellInstArray(pcell(name + "1", w=TAP, l=height), db.DTrans(x, y)))
            stubs[r].append((x + TAP / 2, y + height - 0.3 if dirs == "u" else y + 0.3, dirs,
                             "vss" if name == "ptap" else "vdd"))
            x += width + GAP
            continue
        kind, w, l, ng, drain, gate, source = DEVICES[name]
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
        else:
            trans = db.DTrans(x, y)
        top.insert(db.DCellInstArray(cell, trans))
        for k, strip in enumerate(shapes(cell, METAL1, db.DTrans())):
            strip = trans * strip
            up = dirs[k % 2] == "u"
            stubs[r].append((strip.center().x, strip.top if up else strip.bottom, dirs[k % 2],
                             source if k % 2 == 0 else drain))

        # GATE BAR AND CONTACT
        fingers = shapes(cell, GATPOLY, trans)
        activ = trans * activ
        xc = activ.left - 0.45 if mirror else activ.right + 0.45
        if dirs[2] == "u":
            yc = max(f.top for f in fingers) + 0.18
        else:
            yc = min(f.bottom for f in fingers) - 0.18
        box(GATPOLY, min(fingers[0].left, xc - 0.18), yc - 0.18,
            max(fingers[-1].right, xc + 0.18), yc + 0.18)
        square(CONT, xc, yc, 0.16)
        square(METAL1, xc, yc, 0.3)
        stubs[r].append((xc, yc, dirs[2], gate))
        x += width + GAP
    y += height


def level_y(c, k):
    if c == 0:
        return -MARGIN - (len(CHANNELS[0]) - 1 - k) * PITCH
    return rows[c - 1][1] + MARGIN + k * PITCH


tracks = {}
for c, levels in enumerate(CHANNELS):
    for k, nets in enumerate(levels):
        for net in nets:
            tracks[c, net] = [level_y(c, k), None, None, k]


def reach(c, net, x):
    track = tracks[c, net]
    track[1] = x if track[1] is None else min(track[1], x)
    track[2] = x if track[2] is None else max(track[2], x)
    return track[0]


# STUBS
# A stub from below may not pass a stub from above at the same x.
ends = {}
vias = {}
for r, row_stubs in enumerate(stubs):
    for x, y0, direction, net in row_stubs:
        c = r + 1 if direction == "u" else r
        ty = reach(c, net, x)
        box(METAL1, x - 0.08, y0, x + 0.08, ty)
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

# CAPACITORS AND RESISTORS
base = rows[-1][1] + MARGIN + 6.0
for side in (1, -1):
    def net_of(net):
        return net if side == 1 else MIRROR.get(net, net)

    for name, (size, x0, y0, top_net, bottom_net) in CAPS.items():
        left = x0 if side == 1 else -x0 - size
        mim = db.DBox(left, base + y0, left + size, base + y0 + size)
        top.insert(db.DCellInstArray(pcell("cmim", w=size, l=size), db.DTrans(left, base + y0)))
        for cap, plate, x, y, channels in STACKS:
            if cap != name:
                continue
            x, y = side * x, base + y
            if x < mim.left:
                tm1 = db.DBox(mim.left + 1.0, y - 1.0, x - 0.8, y + 1.0)
                m5 = db.DBox(mim.left, y - 0.5, x - 0.5, y + 0.5)
            elif x > mim.right:
                tm1 = db.DBox(mim.right - 1.0, y - 1.0, x + 0.8, y + 1.0)
                m5 = db.DBox(mim.right, y - 0.5, x + 0.5, y + 0.5)
            else:
                tm1 = db.DBox(x - 1.0, mim.bottom + 1.0, x + 1.0, y - 0.8)
                m5 = db.DBox(x - 0.5, mim.bottom, x + 0.5, y - 0.5)
            if plate == "top":
                top.shapes(TOPMETAL1).insert(tm1)
                square(TOPVIA1, x, y, 0.42)
                square(METAL5, x, y, 1.0)
            else:
                top.shapes(METAL5).insert(m5)
            square(VIA4, x, y, 0.19)
            square(METAL4, x, y, 0.5)
            square(VIA3, x, y, 0.19)
            net = top_net if plate == "top" else bottom_net
            TRUNKS.append((net_of(net), x, channels, y))

    w, l, x0, y0, lower, upper, upper_x = RESISTOR
    left = x0 if side == 1 else -x0 - w
    top.insert(db.DCellInstArray(pcell("rppd", w=w, l=l, b=0), db.DTrans(left, base + y0)))
    middle = left + w / 2
    heads = ((base + y0 - 0.28, lower, middle), (base + y0 + l + 0.28, upper, side * upper_x))
    for y, net, x in heads:
        square(VIA1, middle, y, 0.19)
        box(METAL2, min(x, middle) - 0.25, y - 0.25, max(x, middle) + 0.25, y + 0.25)
        square(METAL2, x, y, 0.5)
        square(VIA2, x, y, 0.19)
        TRUNKS.append((net_of(net), x, [5], y))

# TRUNKS
for net, x, channels, *end in TRUNKS:
    ys = [reach(c, net, x) for c in channels]
    box(METAL3, x - TRACK / 2, min(ys + end) - 0.15, x + TRACK / 2, max(ys + end) + 0.15)
    for ty in ys:
        square(VIA2, x, ty, 0.19)

# TRACKS
for (c, net), (ty, x1, x2, k) in sorted(tracks.items()):
    if x1 is None:
        raise SystemExit(f"channel {c}: track {net} is unused")
    box(METAL2, x1 - 0.3, ty - TRACK / 2, x2 + 0.3, ty + TRACK / 2)
for (c, n1), (y1, a1, b1, k1) in tracks.items():
    for (d, n2), (y2, a2, b2, k2) in tracks.items():
        if c == d and k1 == k2 and n1 < n2 and a1 - 1.0 < b2 and a2 - 1.0 < b1:
            raise SystemExit(f"channel {c}: tracks {n1} and {n2} overlap")
for n1, x1, c1, *e1 in TRUNKS:
    for n2, x2, c2, *e2 in TRUNKS:
        span1 = [tracks[c, n1][0] for c in c1] + e1
        span2 = [tracks[c, n2][0] for c in c2] + e2
        if n1 < n2 and abs(x1 - x2) < 0.6 and min(span1) < max(span2) and min(span2) < max(span1):
            raise SystemExit(f"trunks {n1} and {n2} overlap at x={x1}")

# WELLS
pmos = [r for r, row in enumerate(ROWS) if any(p.startswith("ntap") for p in row)]
box(NWELL, min(rows[r][2] for r in pmos) - 1.0, rows[pmos[0]][0] - 1.0,
    -min(rows[r][2] for r in pmos) + 1.0, rows[pmos[-1]][1] + 1.0)

# LABELS
for net in LABELS:
    found = [(b - a, c) for (c, n), (ty, a, b, k) in tracks.items() if n == net]
    if found:
        c = max(found)[1]
        ty, a, b, k = tracks[c, net]
        top.shapes(METAL2_LABEL).insert(db.DText(net, db.DTrans((a + b) / 2, ty)))

box(METAL2, -50.0, -3.15, -49.0, -2.85)
top.shapes(METAL2_LABEL).insert(db.DText("phi2b", db.DTrans(-49.5, -3.0)))

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(target, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 480, 640, 0, 0, 0, db.DBox(), False)
