import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
UNIT = 14.425
TRIM = 10.415
ALPHA = 2.185

# PLACEMENT
ENCLOSURE = 0.6             # Metal5 plate beyond the MIM
PLATE = UNIT + 2 * ENCLOSURE
LANE = 0.8
LANE_SPACE = 0.6
SHIELD = PLATE + LANE_SPACE + 3 * (LANE + LANE_SPACE)
COLUMN_PITCH = SHIELD + LANE + LANE_SPACE
ROW_PITCH = PLATE + 1.0
ROWS = 3
INSET = 0.7                 # top-plate strap inside the MIM edge, for MIM.e
STUB = 3.0
MIDDLE = 7.21               # stub centre, on the 5 nm grid
TRACK = 2.0
TOP_PITCH = 3.0
BOTTOM_PITCH = 3.7

# Columns of one side, left to right. Every column has one top plate net. Cf2A (a) and
# Cf2B (b) share the middle block in common centroid, with Cs2A and Cs2B inside it.
COLUMNS = ["dummy", "ci", "cs1", "cf1", "ci", "cf1",
           "a", "b", "b", "a", "trim_a", "trim_b", "b", "a", "a", "b",
           "cf1", "trim_ci", "cs1", "ci", "trim_cf1", "dummy"]
CS2 = {(6, 1): "bs2a{s}0", (14, 0): "bs2a{s}1", (14, 2): "bs2a{s}2",
       (15, 1): "bs2b{s}0", (7, 0): "bs2b{s}1", (12, 2): "bs2b{s}2"}

PLATES = {"ci": ("g{s}", "out{s}"), "cf1": ("t1{s}", "bf1{s}"), "cs1": ("t1{s}", None),
          "a": ("ta{s}", "bf2a{s}"), "b": ("tb{s}", "bf2b{s}"),
          "trim_ci": ("g{s}", "out{s}"), "trim_cf1": ("t1{s}", "bf1{s}"),
          "trim_a": ("ta{s}", "bf2a{s}"), "trim_b": ("tb{s}", "bf2b{s}")}
TOP_NETS = ["ta{s}", "tb{s}", "t1{s}", "g{s}"]
BOTTOM_NETS = ["out{s}", "bf1{s}", "bs1{s}0", "bs1{s}1", "bs1{s}2", "bf2a{s}", "bf2b{s}",
               "bs2a{s}0", "bs2a{s}1", "bs2a{s}2", "bs2b{s}0", "bs2b{s}1", "bs2b{s}2"]

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
METAL5 = layout.layer(67, 0)
METAL5_LABEL = layout.layer(67, 25)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)
TOPMETAL1_LABEL = layout.layer(126, 25)

library = db.Library.library_by_name("SG13_dev")
cmim = library.layout().pcell_id("cmim")
variants = {}
top = layout.create_cell("capbank")


def device(size, x, y):
    if size not in variants:
        variants[size] = layout.add_pcell_variant(library, cmim, {"w": f"{size}u", "l": f"{size}u"})
    top.insert(db.DCellInstArray(variants[size], db.DTrans(grid(x), grid(y))))


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y):
    x, y = grid(x), grid(y)
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


# One side is drawn with the middle channel below it (flip = 1). The n side is its mirror
# image about y = 0 (flip = -1), so its lanes run up into the same channel.
def side(s, flip):
    def y(v):
        return flip * v

    width = len(COLUMNS) * COLUMN_PITCH
    array_bottom = 3.0 + (len(BOTTOM_NETS) + 1) * BOTTOM_PITCH
    array_top = array_bottom + ROWS * ROW_PITCH
    vss_bottom = array_bottom - 3.0 - 0.5 * BOTTOM_PITCH
    bottom_track = {net.format(s=s): vss_bottom - (k + 1) * BOTTOM_PITCH
                    for k, net in enumerate(BOTTOM_NETS)}
    vss_track = array_top + 2.0 + 0.5 * TOP_PITCH
    top_track = {net.format(s=s): vss_track + (k + 1) * TOP_PITCH
                 for k, net in enumerate(TOP_NETS)}
    first = COLUMN_PITCH
    last = (len(COLUMNS) - 1) * COLUMN_PITCH - LANE_SPACE
    reach = {}

    # SHIELDS
    # vss tracks lie between the array and both channels, and a vss line, covered on
    # TopMetal1, over the lanes between every two columns, so that a bottom plate sees
    # no other top plate than its own, the same for every unit.
    box(METAL5, 0, y(vss_track - TRACK / 2), width, y(vss_track + TRACK / 2))
    if s == "p":
        label(METAL5_LABEL, "vss", 1.0, y(vss_track))
    box(TOPMETAL1, 0, y(vss_bottom - TRACK / 2), last + 1.0, y(vss_bottom + TRACK / 2))
    for c in range(len(COLUMNS) - 1):
        x = c * COLUMN_PITCH
        box(METAL5, x + SHIELD, 0, x + SHIELD + LANE, y(vss_track))
        cover = (x + PLATE + LANE_SPACE + 0.2, x + SHIELD + LANE - 0.3)
        box(TOPMETAL1, cover[0], y(vss_bottom), cover[1], y(vss_track + 0.7))
        via(sum(cover) / 2, y(vss_track))        # on the vss track, wholly under the cover
        if c > 0:
            via(x + SHIELD + LANE / 2, y(vss_bottom))

    for c, kind in enumerate(COLUMNS):
        x0 = c * COLUMN_PITCH + ENCLOSURE

        # DUMMIES
        # Both plates go to vss, and the plate strip runs through the middle channel
        # to the other side, which joins the two vss tracks.
        if kind == "dummy":
            for r in range(ROWS):
                device(UNIT, x0, y(array_top - ENCLOSURE - r * ROW_PITCH) - (UNIT if flip > 0 else 0))
            box(METAL5, x0 - ENCLOSURE, 0, x0 + UNIT + ENCLOSURE, y(vss_track + TRACK / 2))
            box(TOPMETAL1, x0 + INSET, y(array_bottom + ENCLOSURE + INSET),
                x0 + UNIT - INSET, y(array_top - ENCLOSURE - INSET))
            box(TOPMETAL1, x0 + MIDDLE - STUB / 2, y(array_top - ENCLOSURE - INSET),
                x0 + MIDDLE + STUB / 2, y(vss_track + TRACK / 2))
            via(x0 + MIDDLE - 0.42, y(vss_track))
            via(x0 + MIDDLE + 0.42, y(vss_track))
            continue

        top_net, bottom_net = (n and n.format(s=s) for n in PLATES[kind])
        cells = []
        for r in range(ROWS):
            mim_top = array_top - ENCLOSURE - r * ROW_PITCH
            if kind.startswith("trim"):
                size = [TRIM, ALPHA if kind != "trim_cf1" else None, None][r]
            else:
                size = UNIT
            if size is None:
                continue
            net = CS2.get((c, r), "bs1{s}" + str(r) if kind == "cs1" else bottom_net)
            left = x0 + (TRIM - size) / 2 if size == ALPHA else x0
            cells.append((r, size, left, mim_top, net.format(s=s)))

        # UNITS AND BOTTOM-PLATE LANES
        # Row 0 takes the lane farthest from the plates, so no stub crosses a lane.
        for r, size, left, mim_top, net in cells:
            device(size, left, y(mim_top) - (size if flip > 0 else 0))
            lane = x0 + UNIT + ENCLOSURE + LANE_SPACE + (ROWS - 1 - r) * (LANE + LANE_SPACE)
            centre = mim_top - size / 2
            box(METAL5, left + size, y(centre - 1.0), lane + LANE, y(centre + 1.0))
            box(METAL5, lane, y(centre + 1.0), lane + LANE, y(bottom_track[net] - 0.5))
            via(lane + LANE / 2, y(bottom_track[net]))
            reach[net] = max(reach.get(net, 0), lane + LANE + 0.5)

        # TOP-PLATE STRAP
        # A unit column is strapped across its width. Calpha is strapped to its trim
        # square by a minimum-width bar.
        r, size, left, mim_top, _ = cells[-1]
        if size == ALPHA:
            box(TOPMETAL1, left + 0.27, y(mim_top - size + 0.27), left + size - 0.27,
                y(array_top - ENCLOSURE - INSET))
        elif not kind.startswith("trim"):
            box(TOPMETAL1, x0 + INSET, y(mim_top - size + INSET),
                x0 + UNIT - INSET, y(array_top - ENCLOSURE - INSET))
        box(TOPMETAL1, x0 + MIDDLE - STUB / 2, y(array_top - ENCLOSURE - INSET),
            x0 + MIDDLE + STUB / 2, y(top_track[top_net] + TRACK / 2))
        via(x0 + MIDDLE - 0.42, y(top_track[top_net]))
        via(x0 + MIDDLE + 0.42, y(top_track[top_net]))
        reach[top_net] = x0 + MIDDLE + STUB / 2

    # TRACKS
    # Each track runs from the left edge, where its port is, to its last connection.
    for net, ty in top_track.items():
        box(METAL5, first, y(ty - TRACK / 2), reach[net], y(ty + TRACK / 2))
        label(METAL5_LABEL, net, first + 1.0, y(ty))
    for net, ty in bottom_track.items():
        box(TOPMETAL1, first, y(ty - TRACK / 2), reach[net], y(ty + TRACK / 2))
        label(TOPMETAL1_LABEL, net, first + 1.0, y(ty))


side("p", 1)
side("n", -1)

# OUTPUT
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/capbank.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

if len(sys.argv) > 2:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(target, "sg13g2")
    view.max_hier()
    for layer, colour in ((METAL5, 0x3060d0), (TOPMETAL1, 0xd08020), (layout.layer(36, 0), 0x20a040)):
        info = layout.get_info(layer)
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(sys.argv[2], 640, 330, 0, 0, 0, db.DBox(), False)
