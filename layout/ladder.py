import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
LEG_W = 1.0
LEG_L = 10.48
UNIT = 14.425               # decoupling unit, the capacitor bank's

# LEG ORDER
# Legs sit at positions -36 to 36 around a dummy at 0, one pitch apart. Every segment has an
# odd count, so each takes three odd legs whose positions sum to zero and the rest as mirror
# pairs. Every segment then has its centroid at 0, and a linear gradient leaves the tap
# ratios alone.
SEGMENTS = {"T": [4, 5, -9], "B": [-4, -5, 9], "P": [1, 2, -3], "N": [-1, -2, 3]}
PAIRS = "TBTBPTBTBTNBTBTBTPBTBTBNTBTBTB"          # pairs 6 to 36 but 9
for k, segment in zip([k for k in range(6, 37) if k != 9], PAIRS):
    SEGMENTS[segment] += [k, -k]

# The string runs vrefp, top, thp, midp, vcm_tap, midn, thn, bottom, vrefn. Each segment is
# walked across the row so that its links do not overlap, and the tap links stay short.
ORDER = (sorted(SEGMENTS["T"]) + sorted(SEGMENTS["P"], reverse=True)
         + sorted(SEGMENTS["N"]) + sorted(SEGMENTS["B"], reverse=True))
TAPS = {len(SEGMENTS["T"]): "thp",
        len(SEGMENTS["T"]) + len(SEGMENTS["P"]): "vcm_tap",
        len(SEGMENTS["T"]) + len(SEGMENTS["P"]) + len(SEGMENTS["N"]): "thn"}
DUMMIES = [-37, 0, 37]

# PLACEMENT
PITCH = 2.0
LEVEL = 0.8                 # Metal3 link track pitch
CLEAR = 1.0                 # head to the first track
TAP_TRACK = 2.0
TAP_PITCH = 4.0
PLATE = UNIT + 1.2
GROUP_X = [-2 * PLATE, 0.0, 2 * PLATE]    # left edge of each tap's 2 x 2 block, centred below

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladder")
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_LABEL = layout.layer(30, 25)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
METAL5_LABEL = layout.layer(67, 25)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)

library = db.Library.library_by_name("SG13_dev")
variants = {}


def grid(v):
    return round(v / 0.005) * 0.005


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {k: str(v) if k == "b" else f"{v}u" for k, v in params.items()}
        variants[key] = layout.add_pcell_variant(library, library.layout().pcell_id(name), values)
    top.insert(db.DCellInstArray(variants[key], db.DTrans(grid(x), grid(y))))


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def via12(x, y):
    square(METAL1, x, y, 0.31)
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, 0.31)


def via23(x, y):
    square(VIA2, x, y, 0.19)
    square(METAL2, x, y, 0.31)


def via34(x, y):
    square(METAL3, x, y, 0.4)
    square(VIA3, x, y, 0.19)
    square(METAL4, x, y, 0.4)


def via45(x, y):
    square(METAL4, x, y, 0.4)
    square(VIA4, x, y, 0.19)


# LEGS
head = {"bottom": -0.28, "top": LEG_L + 0.28}
for k in ORDER + DUMMIES:
    pcell("rppd", k * PITCH - LEG_W / 2, 0, w=LEG_W, l=LEG_L, b=0)

# LINKS
# Link n joins leg n to leg n + 1, below the row for odd n and above it for even n, so
# vrefp and vrefn end above, thp and thn below, and vcm_tap above.
links = {"top": [], "bottom": []}
for n in range(1, len(ORDER)):
    side = "bottom" if n % 2 else "top"
    links[side].append((ORDER[n - 1] * PITCH, ORDER[n] * PITCH, TAPS.get(n, f"n{n}")))
ends = [(ORDER[0] * PITCH, "vrefp"), (ORDER[-1] * PITCH, "vrefn")]

tracks = {}
for side, items in links.items():
    levels = []
    for a, b, net in sorted(items, key=lambda item: min(item[:2])):
        lo, hi = min(a, b), max(a, b)
        for k, last in enumerate(levels):
            if lo > last + 1.0:
                levels[k] = hi
                break
        else:
            k = len(levels)
            levels.append(hi)
        tracks[net] = (side, k, [a, b])
    depth = len(levels)
    if side == "top":
        for x, net in ends:
            tracks[net] = (side, depth, [x, x - 2.5 * PITCH * (1 if x > 0 else -1)])
            depth += 1
    tracks["vss_" + side] = (side, depth, [d * PITCH for d in DUMMIES])

row_end = max(DUMMIES) * PITCH + 5.0


def level_y(side, k):
    if side == "top":
        return LEG_L + 0.43 + CLEAR + k * LEVEL
    return -0.43 - CLEAR - k * LEVEL


for net, (side, k, xs) in tracks.items():
    ty = level_y(side, k)
    if net.startswith("vss"):
        xs = [-row_end, row_end]
    elif net in ("vrefp", "vrefn"):
        via23(xs[0], ty)
    else:
        for x in xs:
            via23(x, ty)
    box(METAL3, min(xs) - 0.2, ty - 0.2, max(xs) + 0.2, ty + 0.2)

# STUBS
for k in ORDER:
    x = k * PITCH
    for side in ("top", "bottom"):
        joined = [net for net, (s, _, xs) in tracks.items() if s == side and x in xs
                  and not net.startswith("vss")]
        net = joined[0]
        via12(x, head[side])
        box(METAL2, x - 0.15, head[side], x + 0.15, level_y(side, tracks[net][1]))
for k in DUMMIES:
    x = k * PITCH
    for side in ("top", "bottom"):
        ty = level_y(side, tracks["vss_" + side][1])
        via12(x, head[side])
        box(METAL2, x - 0.15, head[side], x + 0.15, ty)
        via23(x, ty)

# SUBSTRATE TIES
# ptap strips at both ends, tied to Metal3 bars that join the two vss tracks.
top_vss = level_y("top", tracks["vss_top"][1])
bottom_vss = level_y("bottom", tracks["vss_bottom"][1])
for sign in (-1, 1):
    x = sign * (row_end - 2.0)
    pcell("ptap1", x - 0.5, 0, w=1.0, l=LEG_L)
    for y in (1.0, LEG_L / 2, LEG_L - 1.0):
        via12(x, y)
        via23(x, y)
    box(METAL2, x - 0.2, 0.8, x + 0.2, LEG_L - 0.8)
    box(METAL3, x - 0.2, bottom_vss - 0.2, x + 0.2, top_vss + 0.2)
    box(METAL3, x - 0.2, bottom_vss - 0.2, sign * row_end, bottom_vss + 0.2)

# TAP TRACKS
# Metal5 tracks below the link channel, each reached by a Metal4 riser from its link. The
# vcm_tap riser crosses the row between two legs.
tap_y = {}
first = bottom_vss - 2.0 - TAP_TRACK / 2
for i, net in enumerate(["thp", "vcm_tap", "thn"]):
    tap_y[net] = first - i * TAP_PITCH
risers = {}
for net in tap_y:
    side, k, xs = tracks[net]
    x = grid(min(xs) + PITCH / 2)
    risers[net] = x
    ty = level_y(side, k)
    via34(x, ty)
    box(METAL4, x - 0.25, ty, x + 0.25, tap_y[net])
    via45(x, tap_y[net])

cap_top = first - 2 * TAP_PITCH - TAP_TRACK / 2 - 2.0
span = [min(GROUP_X) - 2.0, max(GROUP_X) + 2 * PLATE + 2.0]
for net, y in tap_y.items():
    box(METAL5, min(span[0], risers[net] - 1.0), y - TAP_TRACK / 2,
        max(span[1], risers[net] + 1.0), y + TAP_TRACK / 2)
    label(METAL5_LABEL, net, span[0] + 1.0, y)

# DECOUPLING
# Three 2 x 2 blocks whose Metal5 plates abut into one vss sheet. Each block's top plates
# are strapped on TopMetal1 and rise across the other tap tracks to their own.
for g, net in enumerate(["thp", "vcm_tap", "thn"]):
    left = GROUP_X[g]
    for row in range(2):
        for column in range(2):
            pcell("cmim", left + 0.6 + column * PLATE, cap_top - PLATE * (row + 1) + 0.6,
                  w=UNIT, l=UNIT)
    middle = left + PLATE
    for row in range(2):
        yc = cap_top - PLATE * (row + 0.5)
        box(TOPMETAL1, left + 1.0, yc - 1.5, left + 2 * PLATE - 1.0, yc + 1.5)
    box(TOPMETAL1, middle - 1.5, cap_top - 1.5 * PLATE, middle + 1.5, tap_y[net] + TAP_TRACK / 2)
    for dx in (-0.6, 0.6):
        square(TOPVIA1, middle + dx, tap_y[net], 0.42)

# CAPACITOR SHEET TO VSS
sheet_left = min(GROUP_X)
sheet_right = max(GROUP_X) + 2 * PLATE
outer = max(abs(x) for x in risers.values()) + 4.0
outer = max(outer, sheet_right + 4.0, row_end)
for sign, edge in ((-1, sheet_left), (1, sheet_right)):
    x = sign * outer
    box(METAL5, edge, cap_top - 1.0, x + sign * 0.5, cap_top - 3.0)
    box(METAL5, x - 0.5, cap_top - 3.0, x + 0.5, bottom_vss + 0.5)
    via45(x, bottom_vss)
    via34(x, bottom_vss)
    box(METAL3, sign * row_end, bottom_vss - 0.2, x + sign * 0.2, bottom_vss + 0.2)

# LABELS
for net in ("vrefp", "vrefn"):
    side, k, xs = tracks[net]
    label(METAL3_LABEL, net, xs[1], level_y(side, k))
label(METAL3_LABEL, "vss", -row_end + 0.5, bottom_vss)

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ladder.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(target, "sg13g2")
    view.max_hier()
    for number, colour in ((128, 0xd02020), (30, 0x8040c0), (50, 0x40a0a0), (67, 0x3060d0), (36, 0x70c070), (126, 0xd08020)):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 640, 400, 0, 0, 0, db.DBox(), False)
