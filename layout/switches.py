import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# The array is drawn with its rows along u and its channels stacked in v, then turned by
# M45 (x = v, y = u). The rows then run along the bank's left edge, the far edge is at
# x = 0, and every Metal3 trunk runs across to the bank side, which its ports face.

# SLICES
# p side, one slice per plate that reaches the bank: the net, its port's y on the bank, then
# the switch of each row pair as (n gate, other terminal, width). The p gate is the n gate
# with "b" appended. Each switch has its plate terminal at the port's y.
SLICES = [
    ("outp", 46.25, None, None, None),
    ("bf1p", 42.55, ("p1", "outp", 6), ("p2", "vcm", 6), None),
    ("bs1p0", 38.85, ("p1", "inp", 2), ("p2", "ref1p0", 2), None),
    ("bs1p1", 35.15, ("p1", "inp", 2), ("p2", "ref1p1", 2), None),
    ("bs1p2", 31.45, ("p1", "inp", 2), ("p2", "ref1p2", 2), None),
    ("bf2ap", 27.75, ("a1", "outn", 6), ("a2", "vcm", 6), ("rst", "vcm", 1)),
    ("bf2bp", 24.05, ("b1", "outn", 6), ("b2", "vcm", 6), ("rst", "vcm", 1)),
    ("bs2ap0", 20.35, ("a1", "inn", 1), ("a2ref", "ref2p0", 1), ("a2cm", "vcm", 1)),
    ("bs2ap1", 16.65, ("a1", "inn", 1), ("a2ref", "ref2p1", 1), ("a2cm", "vcm", 1)),
    ("bs2ap2", 12.95, ("a1", "inn", 1), ("a2ref", "ref2p2", 1), ("a2cm", "vcm", 1)),
    ("bs2bp0", 9.25, ("b1", "inn", 1), ("b2ref", "ref2p0", 1), ("b2cm", "vcm", 1)),
    ("bs2bp1", 5.55, ("b1", "inn", 1), ("b2ref", "ref2p1", 1), ("b2cm", "vcm", 1)),
    ("bs2bp2", 1.85, ("b1", "inn", 1), ("b2ref", "ref2p2", 1), ("b2cm", "vcm", 1)),
    ("tap", 111.175, ("a1e", "vcm", 8), ("a2e", "gp", 8), ("rst", "vcm", 1)),
    ("tbp", 114.175, ("b1e", "vcm", 8), ("b2e", "gp", 8), ("rst", "vcm", 1)),
    ("t1p", 117.175, ("p1e", "vcm", 8), ("p2e", "gp", 8), None),
    ("gp", 120.175, None, None, ("rst", "outp", 1)),
]
TOP_PLATES = ["tap", "tbp", "t1p", "gp"]

# DAC LEVELS
# Inverters between vrefp and vrefn beyond the outp slice, each above its select driver:
# level net, its gate on the p side, its driver's input there, then the same on the n
# side, and the NMOS width (the PMOS is twice as wide).
LEVELS = [
    ("ref1p0", "sel0b", "sel0", "sel0buf", "sel0b", 1),
    ("ref1p1", "sel1b", "sel1", "sel1buf", "sel1b", 1),
    ("ref1p2", "sel2b", "sel2", "sel2buf", "sel2b", 1),
    ("ref2p0", "seld0buf", "seld0b", "seld0b", "seld0", 0.5),
    ("ref2p1", "seld1buf", "seld1b", "seld1b", "seld1", 0.5),
    ("ref2p2", "seld2buf", "seld2b", "seld2b", "seld2", 0.5),
]
LEVEL_U = 50.0
LEVEL_PITCH = 4.0

# TRANSFER GATING
# Path B, columns of (NMOS, PMOS) beyond the select drivers: drain, gate, source, width.
# Path A is its mirror image on the n side.
GATING = [
    (("2ref", "2b", "vss", 0.5), ("2ref_mid", "2b", "vdd", 2)),
    (("2ref", "first", "vss", 0.5), ("2ref", "first", "2ref_mid", 2)),
    (("2refb", "2ref", "vss", 0.5), ("2refb", "2ref", "vdd", 1)),
    (("2cmb", "2", "2cm_mid", 1), ("2cm_up", "2", "vdd", 2)),
    (("2cm_mid", "first", "vss", 1), ("2cm_up", "first", "vdd", 2)),
    (("2cmb", "rst", "vss", 0.5), ("2cmb", "rst", "2cm_up", 2)),
    (("2cm", "2cmb", "vss", 0.5), ("2cm", "2cmb", "vdd", 1)),
]
GATING_U = 78.0
GATING_PITCH = 2.4

# ROWS
# From the far edge to the bank: kind, and which edge the parts align to. Channel r lies
# below row r. Switch rows come in pairs around the channel of their switched nets.
ROWS = [("pmos", "top"), ("nmos", "bottom"),      # select drivers and gating
        ("nmos", "top"), ("pmos", "bottom"),      # sampling switches (p1, a1, b1)
        ("pmos", "top"), ("nmos", "bottom"),      # transfer switches and DAC levels
        ("nmos", "top"), ("pmos", "bottom")]      # vcm and reset switches
PAIRS = {"in": (2, 3), "ref": (5, 4), "cm": (6, 7)}
TAPS = {0: [0, 46, 73, 96], 1: [0, 46, 73, 96],
        2: [0, 11.1, 22.2, 33.3, 44.4, 108.7],
        3: [0, 11.1, 22.2, 33.3, 44.4, 108.7],
        4: [0, 11.1, 22.2, 33.3, 44.4, 48.0, 74.0, 108.7],
        5: [0, 11.1, 22.2, 33.3, 44.4, 48.0, 74.0, 108.7],
        6: [0, 11.1, 22.2, 33.3, 44.4, 108.7],
        7: [0, 11.1, 22.2, 33.3, 44.4, 108.7]}


def other(net):
    swap = {"outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}
    if net in swap:
        return swap[net]
    k = -2 if net[-1].isdigit() else -1
    if net.startswith(("bf", "bs", "ref", "t", "g")) and net[k] == "p":
        return net[:k] + "n" + net[k:][1:]
    return net


LOCAL = [s[0] for s in SLICES if s[0] not in ("outp", "gp")]
LOCAL += [other(n) for n in LOCAL]
SELECTS = [n for level in LEVELS for n in (level[1], level[3])]

# CHANNELS
# Tracks of each channel, from the far edge. Nets on one level must not overlap.
CHANNELS = [
    [["vdd"]],
    [["a2ref_mid", "b2ref_mid"], ["a2cm_up", "b2cm_up"], ["a2cm_mid", "b2cm_mid"],
     ["a2ref", "b2ref"], ["a2refb", "b2refb"], ["a2cmb", "b2cmb"], ["a2cm", "b2cm"],
     ["a2", "b2"], ["a2b", "b2b"], ["first"], ["rst"],
     ["sel0", "sel1", "sel2", "seld0", "seld1", "seld2"],
     ["sel0buf", "sel1buf", "sel2buf", "seld0buf", "seld1buf", "seld2buf"],
     ["sel0b"], ["sel1b"], ["sel2b"], ["seld0b"], ["seld1b"], ["seld2b"]],
    [["vss"], ["p1"], ["a1"], ["b1"], ["p1e"], ["a1e"], ["b1e"]],
    [LOCAL, ["inp"], ["outp"], ["vcm"], ["outn"], ["inn"]],
    [["p1b"], ["a1b"], ["b1b"], ["p1eb"], ["a1eb"], ["b1eb"], ["vdd"],
     ["p2b"], ["a2b"], ["b2b"], ["a2refb"], ["b2refb"], ["p2eb"], ["a2eb"], ["b2eb"]],
    [LOCAL, ["vrefp"], ["ref1p0", "ref1n0"], ["ref1p1", "ref1n1"], ["ref1p2", "ref1n2"],
     ["ref2p0", "ref2n0"], ["ref2p1", "ref2n1"], ["ref2p2", "ref2n2"], ["vcm"],
     ["gp", "gn"], SELECTS, ["vrefn"]],
    [["p2"], ["a2"], ["b2"], ["a2ref"], ["b2ref"], ["p2e"], ["a2e"], ["b2e"], ["vss"],
     ["a2cm"], ["b2cm"], ["rst"]],
    [LOCAL + ["gp", "gn"], ["vcm"], ["outp", "outn"]],
    [["a2cmb"], ["b2cmb"], ["rstb"], ["vdd"]],
]

# TRUNKS
# Metal3 across the array: net, u, the channels it joins. Only the ports' own trunks cross
# the middle, so that no phase runs beside one side's plates and not the other's.
TRUNKS = [("rst", 98.0, [1, 6])]
for side, path in ((1, "b"), (-1, "a")):
    for k, (net, c) in enumerate([("2", 6), ("2b", 4), ("2ref", 6), ("2refb", 4), ("2cm", 6),
                                  ("2cmb", 8)]):
        TRUNKS.append((path + net, side * (74.0 + 0.6 * k), [1, c]))
for k, (level, gate_p, input_p, gate_n, input_n, w) in enumerate(LEVELS):
    TRUNKS += [(gate_p, LEVEL_U + k * LEVEL_PITCH + 1.43, [1, 5]),
               (gate_n, -LEVEL_U - k * LEVEL_PITCH - 1.43, [1, 5])]
for side in (1, -1):
    TRUNKS += [("vcm", side * 100.0, [3, 5, 7]), ("vdd", side * 102.0, [0, 4, 8]),
               ("vss", side * 104.0, [2, 6])]

MARGIN = 1.0                # row edge to the nearest track
PITCH = 0.7                 # track pitch
TRACK = 0.3
TAP = 1.0
EDGE = 4.0                  # last channel to the bank side, room for the port stacks
PORT = 2.0                  # port width, as the bank's tracks

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("switches")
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
METAL5_LABEL = layout.layer(67, 25)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)
TOPMETAL1_LABEL = layout.layer(126, 25)

library = db.Library.library_by_name("SG13_dev")
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        pid = library.layout().pcell_id(name)
        values = {k: str(v) if k == "ng" else f"{v}u" for k, v in params.items()}
        variants[key] = layout.add_pcell_variant(library, pid, values)
    return variants[key]


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes(cell, layer, trans):
    merged = db.Region(layout.cell(cell).shapes(layer)).merged()
    boxes = [trans * p.bbox().to_dtype(layout.dbu) for p in merged.each()]
    return sorted(boxes, key=lambda b: b.left)


# PARTS
# Each part: origin u, flipped, kind, w, l, source, gate, drain, stub directions (source,
# drain, gate; u toward the bank). The n side is the mirror image of the p side about u = 0.
parts = [[] for _ in ROWS]


def place(row, u, flip, w, l, source, gate, drain, dirs, mirror=True):
    kind = ROWS[row][0]
    cell = pcell(kind, w=w, l=l, ng=1)
    width = layout.cell(cell).dbbox_per_layer(ACTIV).width()
    parts[row].append((u, flip, cell, source, gate, drain, dirs))
    if mirror:
        parts[row].append((-u - width, not flip, cell, other(source), other(gate),
                           other(drain), dirs))


for net, y, *roles in SLICES:
    for (row_n, row_p), role in zip(PAIRS.values(), roles):
        if role is None:
            continue
        gate, source, w = role
        for row, g in ((row_n, gate), (row_p, gate + "b")):
            dirs = "uud" if ROWS[row][1] == "top" else "ddu"
            place(row, y - 0.83, False, w, 0.3, source, g, net, dirs)

for k, (level, gate_p, input_p, gate_n, input_n, w) in enumerate(LEVELS):
    u = LEVEL_U + k * LEVEL_PITCH
    for row, kind_w, supply in ((5, w, "vrefn"), (4, 2 * w, "vrefp")):
        dirs = "ddd" if row == 5 else "uuu"
        place(row, u, False, kind_w, 0.3, supply, gate_p, level, dirs, mirror=False)
        place(row, -u - 0.98, True, kind_w, 0.3, supply, gate_n, other(level), dirs,
              mirror=False)
    for side, gate, given in ((1, gate_p, input_p), (-1, gate_n, input_n)):
        for row, kind_w, supply in ((1, 0.5, "vss"), (0, 1, "vdd")):
            dirs = "udd" if row == 1 else "duu"
            place(row, u if side > 0 else -u - 0.81, side < 0, kind_w, 0.13, supply, given,
                  gate, dirs, mirror=False)

for k, (nmos, pmos) in enumerate(GATING):
    u = GATING_U + k * GATING_PITCH
    for side, path in ((1, "b"), (-1, "a")):
        for row, (drain, gate, source, w) in ((1, nmos), (0, pmos)):
            drain, gate, source = (n if n in ("vss", "vdd", "first", "rst") else path + n
                                   for n in (drain, gate, source))
            supply = "vss" if row == 1 else "vdd"
            toward = "d" if row == 1 else "u"
            away = "u" if row == 1 else "d"
            dirs = (away if source == supply else toward) + toward + toward
            place(row, u if side > 0 else -u - 0.81, side < 0, w, 0.13, source, gate, drain,
                  dirs, mirror=False)

# PLACEMENT
# Every part leaves stubs: (u, v where it starts, direction, net).
rows = []
stubs = [[] for _ in ROWS]
v = 0.0
for r, (kind, align) in enumerate(ROWS):
    height = max(max(layout.cell(p[2]).dbbox_per_layer(ACTIV).height() for p in parts[r]), TAP)
    if r > 0:
        v = rows[-1][1] + 2 * MARGIN + PITCH * (len(CHANNELS[r]) - 1)
    rows.append((v, v + height))
    tap = "ptap1" if kind == "nmos" else "ntap1"
    supply = "vss" if kind == "nmos" else "vdd"
    direction = "d" if r % 2 == 0 else "u"
    for u in sorted(set(TAPS[r] + [-t for t in TAPS[r]])):
        top.insert(db.DCellInstArray(pcell(tap, w=TAP, l=height), db.DTrans(grid(u - TAP / 2), v)))
        stubs[r].append((u, v + 0.3 if direction == "d" else v + height - 0.3, direction, supply))
    for u, flip, cell, source, gate, drain, dirs in parts[r]:
        activ = layout.cell(cell).dbbox_per_layer(ACTIV)
        base = v if align == "bottom" else v + height - activ.height()
        if flip:
            trans = db.DTrans(db.DTrans.M90, db.DVector(grid(u) + activ.width(), base))
        else:
            trans = db.DTrans(grid(u), base)
        top.insert(db.DCellInstArray(cell, trans))
        for k, strip in enumerate(shapes(cell, METAL1, trans)):
            if flip:
                k = 1 - k
            up = dirs[k] == "u"
            stubs[r].append((strip.center().x, strip.top if up else strip.bottom, dirs[k],
                             source if k == 0 else drain))

        # GATE BAR AND CONTACT
        fingers = shapes(cell, GATPOLY, trans)
        activ = trans * activ
        uc = activ.left - 0.45 if flip else activ.right + 0.45
        if dirs[2] == "u":
            vc = max(f.top for f in fingers) + 0.18
        else:
            vc = min(f.bottom for f in fingers) - 0.18
        box(GATPOLY, min(fingers[0].left, uc - 0.18), vc - 0.18,
            max(fingers[-1].right, uc + 0.18), vc + 0.18)
        square(CONT, uc, vc, 0.16)
        square(METAL1, uc, vc, 0.3)
        stubs[r].append((uc, vc, dirs[2], gate))


def level_v(c, k):
    if c == 0:
        return -MARGIN - (len(CHANNELS[0]) - 1 - k) * PITCH
    return rows[c - 1][1] + MARGIN + k * PITCH


tracks = {}
for c, levels in enumerate(CHANNELS):
    for k, nets in enumerate(levels):
        for net in nets:
            tracks[c, net] = [level_v(c, k), None, None, k]


def reach(c, net, u):
    if (c, net) not in tracks:
        raise SystemExit(f"channel {c}: no track for {net}")
    track = tracks[c, net]
    track[1] = u if track[1] is None else min(track[1], u)
    track[2] = u if track[2] is None else max(track[2], u)
    return track[0]


# STUBS
# A stub from below may not pass a stub from above at the same u.
ends = {}
vias = {}
for r, row_stubs in enumerate(stubs):
    for u, v0, direction, net in row_stubs:
        c = r + 1 if direction == "u" else r
        tv = reach(c, net, u)
        box(METAL1, u - 0.08, v0, u + 0.08, tv)
        ends.setdefault(c, []).append((u, direction, tracks[c, net][3], net))
        near = [x for x in vias.setdefault((c, net), []) if abs(x - u) < 0.7]
        if near:
            box(METAL1, min(u, near[0]) - 0.155, tv - 0.155, max(u, near[0]) + 0.155, tv + 0.155)
            continue
        vias[c, net].append(u)
        square(METAL1, u, tv, 0.31)
        square(VIA1, u, tv, 0.19)
for c, items in ends.items():
    for u1, d1, k1, n1 in items:
        for u2, d2, k2, n2 in items:
            if d1 == "u" and d2 == "d" and n1 != n2 and abs(u1 - u2) < 0.5 and k1 >= k2:
                raise SystemExit(f"channel {c}: {n1} from below crosses {n2} at u={u1:.2f}")

# PORTS
# Each plate's trunk runs to the bank side at its port's y and ends in a stack up to the
# bank's own layer: TopMetal1 for bottom plates, Metal5 for top plates.
edge = rows[-1][1] + MARGIN + PITCH * (len(CHANNELS[-1]) - 1) + EDGE
ports = []
for net, y, *_ in SLICES:
    for name, u in ((net, y), (other(net), -y)):
        channels = sorted(c for (c, n), t in tracks.items() if n == name and t[1] is not None)
        stack = edge - PORT
        TRUNKS.append((name, u, channels, stack))
        ports.append((name, u, net in TOP_PLATES, stack))

# TRUNKS
for net, u, channels, *end in TRUNKS:
    vs = [reach(c, net, u) for c in channels]
    box(METAL3, u - TRACK / 2, min(vs + end) - 0.15, u + TRACK / 2, max(vs + end) + 0.15)
    for tv in vs:
        square(VIA2, u, tv, 0.19)
for name, u, plate_top, stack in ports:
    square(VIA3, u, stack, 0.19)
    square(METAL4, u, stack, 0.5)
    square(VIA4, u, stack, 0.19)
    if plate_top:
        box(METAL5, u - PORT / 2, stack - 0.5, u + PORT / 2, edge)
        top.shapes(METAL5_LABEL).insert(db.DText(name, db.DTrans(db.DVector(u, edge - 0.5))))
    else:
        square(METAL5, u, stack, 1.0)
        square(TOPVIA1, u, stack, 0.42)
        box(TOPMETAL1, u - PORT / 2, stack - 1.0, u + PORT / 2, edge)
        top.shapes(TOPMETAL1_LABEL).insert(db.DText(name, db.DTrans(db.DVector(u, edge - 0.5))))

# TRACKS
for (c, net), (tv, u1, u2, k) in sorted(tracks.items()):
    if u1 is not None:
        box(METAL2, u1 - 0.3, tv - TRACK / 2, u2 + 0.3, tv + TRACK / 2)
for (c, n1), (v1, a1, b1, k1) in tracks.items():
    for (d, n2), (v2, a2, b2, k2) in tracks.items():
        if c == d and k1 == k2 and n1 < n2 and a1 is not None and a2 is not None \
                and a1 - 1.0 < b2 and a2 - 1.0 < b1:
            raise SystemExit(f"channel {c}: tracks {n1} and {n2} overlap")
for n1, u1, c1, *e1 in TRUNKS:
    for n2, u2, c2, *e2 in TRUNKS:
        span1 = [tracks[c, n1][0] for c in c1] + e1
        span2 = [tracks[c, n2][0] for c in c2] + e2
        if n1 < n2 and abs(u1 - u2) < 0.59 and min(span1) < max(span2) and min(span2) < max(span1):
            raise SystemExit(f"trunks {n1} and {n2} overlap at u={u1}")

# WELLS
for first_row, last_row in ((0, 0), (3, 4), (7, 7)):
    reach_u = max(abs(u) + TAP / 2 for r in (first_row, last_row) for u in TAPS[r])
    for r in (first_row, last_row):
        for u, flip, cell, *_ in parts[r]:
            reach_u = max(reach_u, abs(u), abs(u + 1.0))
    box(NWELL, -reach_u - 0.9, rows[first_row][0] - 1.0, reach_u + 0.9, rows[last_row][1] + 1.0)

# LABELS
# Ports that do not face the bank, on their longest track.
for net in ["inp", "inn", "vrefp", "vrefn", "vcm", "vdd", "vss", "first", "rst", "rstb",
            "sel0", "sel1", "sel2", "seld0", "seld1", "seld2"] + \
        [p + s for p in ("p1", "p2", "a1", "a2", "b1", "b2") for s in ("", "b", "e", "eb")]:
    found = [(t[2] - t[1], c) for (c, n), t in tracks.items() if n == net and t[1] is not None]
    if not found:
        raise SystemExit(f"port {net} has no track")
    tv, a, b, k = tracks[max(found)[1], net]
    top.shapes(METAL2_LABEL).insert(db.DText(net, db.DTrans(db.DVector((a + b) / 2, tv))))

top.transform(db.DTrans(db.DTrans.M45))

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/switches.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(target, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 260, 600, 0, 0, 0, db.DBox(), False)
