import os

import pya

OUTPUT = os.environ.get("GDS", "build/gds/weald_slice.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("weald_slice")

LAYERS = {
    "NWell": (31, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, angle=0, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.DCplxTrans(1, angle, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    found = []
    for item in cell.begin_shapes_rec(layer(name)):
        if not item.shape().is_text():
            found.append(item.shape().dbox.transformed(item.dtrans()).transformed(trans))
    return found


def via(x, y, bottom, top_layer, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
          vt1_columns=1, vt1_rows=1)


# every net reaches its own Metal3 track through a Metal2 drop or a plate tab
drops = []
tabs = []
marks = {}


def drop(net, x, y, width=0.3):
    drops.append((net, x, y, width))


# transistors, drain on the left strip and source on the right
# the wide switches hang below the row, gate contact on top, so that the
# small devices' drops to the channel stay short
def mos(kind, x, w, l, drain, gate, source, wide=False):
    hang = w > 1.5
    cell, trans = place(kind, x, -w if hang else 0, w=f"{w}u", l=f"{l}u", ng="1")
    strips = sorted(shapes_of(cell, trans, "Metal1"), key=lambda b: b.left)
    poly = shapes_of(cell, trans, "GatPoly")[0]
    rows = 2 if wide else 1
    reach = 0.9 if wide else 0.75
    span = 0.6 if wide else 0.26
    for strip, net, side in ((strips[0], drain, -1), (strips[-1], source, 1)):
        centre = strip.center().x + side * reach
        edge = strip.bottom + span if hang else strip.top
        box("Metal1", strip.center().x, edge - span, centre + side * 0.15, edge)
        via(centre, edge - span / 2, "Metal1", "Metal2", rows=rows)
        drop(net, centre, edge - span / 2, 0.6 if wide else 0.3)
    gate_x = poly.center().x
    gate_y = 0.45 if hang else -0.45
    box("GatPoly", poly.left, gate_y, poly.right, poly.top if hang else poly.bottom)
    via(gate_x, gate_y, "GatPoly", "Metal2")
    box("Metal1", gate_x - 0.15, gate_y - 0.17, gate_x + 0.15, gate_y + 0.17)
    drop(gate, gate_x, gate_y)
    return strips[-1].right + reach + 0.2


def tap(kind, x, net):
    width = "1u" if kind == "ntap1" else "0.78u"
    cell, trans = place(kind, x, 0, w=width, l="0.78u")
    pad = shapes_of(cell, trans, "Metal1")[0]
    via(pad.center().x, pad.center().y, "Metal1", "Metal2")
    drop(net, pad.center().x, pad.center().y)
    return pad.right + 0.2


# bootstrap MIMs hang below the row, top plate first
def mim(x, size, top_net, bottom_net):
    y = -size - 1.0
    place("cmim", x + 0.6, y, w=f"{size}u", l=f"{size}u")
    tabs.append((top_net, "TopMetal1", x + 2.2, y + size / 2, 2.0))
    tabs.append((bottom_net, "Metal5", x + size - 0.3, y + size, 1.4))
    return x + size + 1.6


def row(entries, x):
    for entry in entries:
        if entry[0] == "tap":
            x = tap(entry[1], x + 0.4, entry[2]) + 0.4
        elif entry[0] == "mim":
            x = mim(x + 0.4, *entry[1:])
        elif entry[0] == "gap":
            marks[entry[1]] = x
            x += entry[2]
        else:
            kind, w, l, drain, gate, source = entry[:6]
            wide = len(entry) > 6
            x = mos(kind, x + (1.7 if wide else 1.1), w, l, drain, gate, source, wide)
    return x


def well(entries, x):
    start = x
    end = row(entries, x + 1.0) + 0.4
    devices = [e[1] for e in entries if e[0] == "pmos"]
    hanging = max([w for w in devices if w > 1.5], default=0.0)
    standing = max([w for w in devices if w <= 1.5], default=0.78)
    box("NWell", start, -hanging - 0.9, end, standing + 0.7)
    return end + 1.2


# device row, from the rest switches through the boost chain to the transfer switches
x = row([
    ("tap", "ptap1", "VSS"),
    ("nmos", 2.0, 0.13, "ab", "g2", "VSS", True),
    ("nmos", 2.0, 0.13, "bb", "g2", "VSS", True),
    ("tap", "ptap1", "VSS"),
    ("nmos", 2.0, 0.13, "at", "gr", "VIN", True),
    ("nmos", 2.0, 0.13, "bt", "gr", "VIN", True),
    ("mim", 9.5, "gr", "g2"),
    ("nmos", 0.3, 0.3, "gr", "gx", "VIN"),
    ("nmos", 0.3, 0.3, "gx", "gr", "VIN"),
    ("tap", "ptap1", "VSS"),
], 0.0)
x = well([
    ("pmos", 0.3, 0.13, "g5", "gr", "gx"),
    ("tap", "ntap1", "gx"),
], x)
x = row([
    ("mim", 9.5, "gx", "gxd"),
    ("gap", "xr2", 3.2),
    ("nmos", 0.7, 0.13, "g2", "T", "VSS"),
    ("nmos", 1.0, 0.13, "gxd", "tb", "VSS"),
    ("nmos", 0.3, 0.13, "tb", "T", "VSS"),
    ("nmos", 0.7, 0.13, "g5", "tb", "VSS"),
    ("tap", "ptap1", "VSS"),
], x)
x = well([
    ("pmos", 0.5, 0.13, "tb", "T", "VOUT"),
    ("pmos", 0.5, 0.13, "gxd", "tb", "xs"),
    ("gap", "xs", 1.2),
    ("tap", "ntap1", "VOUT"),
], x)
x = row([
    ("nmos", 0.5, 0.13, "n7", "g5", "VSS"),
    ("nmos", 0.5, 0.13, "g7", "R3", "n7"),
    ("nmos", 0.7, 0.13, "g8", "g5", "R3"),
    ("tap", "ptap1", "VSS"),
    ("nmos", 3.5, 0.13, "ab", "g5", "VIN", True),
], x)
x = well([
    ("pmos", 0.6, 0.13, "g7", "g5", "VOUT"),
    ("pmos", 0.8, 0.13, "g8", "g5", "VOUT"),
    ("pmos", 0.3, 0.13, "g7", "R3", "VOUT"),
    ("tap", "ntap1", "VOUT"),
    ("pmos", 11.0, 0.13, "VOUT", "g8", "at", True),
    ("pmos", 2.5, 0.13, "VOUT", "g7", "bt", True),
], x)
x = well([
    ("pmos", 2.0, 0.13, "bb", "g6", "at", True),
    ("pmos", 0.3, 0.13, "g6", "T", "at"),
    ("pmos", 0.3, 0.13, "g6", "R3", "at"),
    ("tap", "ntap1", "at"),
], x)
x = row([
    ("mim", 5.0, "g6", "g7"),
    ("tap", "ptap1", "VSS"),
], x)
row_end = x

# timer resistors under the row
# xr2 is two 75 um bodies in series, folded so that its tb and g2 ends sit together
RES_Y = -14.0
for y, net, offset in ((RES_Y, "tb", 0.0), (RES_Y - 2.0, "g2", 1.4)):
    x0 = marks["xr2"] + 2.6
    cell, trans = place("rhigh", x0, y, 270, w="0.5u", l="75u", b="0")
    near, far = sorted(shapes_of(cell, trans, "Metal1"), key=lambda b: b.left)
    box("Metal1", near.left - offset, near.bottom, near.right, near.top)
    via(near.center().x - offset, near.center().y, "Metal1", "Metal2")
    drop(net, near.center().x - offset, near.center().y)
    box("Metal1", far.left, far.bottom, far.right, RES_Y - 0.3)

# xrx, its vout end brought out under the row to the cell's right side
x0 = marks["xs"] + 0.6 - 50.0 - 0.28
cell, trans = place("rhigh", x0, RES_Y - 4.0, 270, w="0.5u", l="50u", b="0")
out, xs = sorted(shapes_of(cell, trans, "Metal1"), key=lambda b: b.left)
via(xs.center().x, xs.center().y, "Metal1", "Metal2")
drop("xs", xs.center().x, xs.center().y)
via(out.center().x, out.center().y, "Metal1", "Metal2")
box("Metal2", out.center().x - 0.15, out.center().y, out.center().x + 0.15, RES_Y - 6.0)
box("Metal2", out.center().x - 0.15, RES_Y - 6.15, row_end + 0.5, RES_Y - 5.85)
drop("VOUT", row_end + 0.5, RES_Y - 6.15)

# channel, one Metal3 track a net, the boosted and gate nets lowest
TRACKS = [
    ("g6", 0.2), ("g5", 0.2), ("gx", 0.2), ("gr", 0.2), ("tb", 0.2), ("gxd", 0.2), ("g2", 0.2),
    ("g7", 0.2), ("g8", 0.2), ("n7", 0.2), ("xs", 0.2),
    ("T", 0.4), ("R3", 0.4), ("VSS", 1.0), ("VIN", 1.5), ("VOUT", 1.5),
    ("ab", 1.5), ("at", 1.5), ("bb", 1.5), ("bt", 1.5),
]
track_y = {}
y = 2.0
for net, width in TRACKS:
    track_y[net] = (y + width / 2, width)
    y += width + (0.8 if width < 0.3 else 0.6)
channel_top = y

# flying capacitors above the channel, ca bottom plate on ab and cb bottom plate on bt
# each is two halves in parallel, because MIM.g allows at most 5625 um2 a device
CAP_Y = channel_top + 4.0
HALF = 45.6
for x0 in (0.6, 95.6):
    for y0 in (CAP_Y, CAP_Y + HALF + 1.8):
        place("cmim", x0, y0, w="91.2u", l=f"{HALF}u")
    box("Metal5", x0, CAP_Y + HALF, x0 + 91.2, CAP_Y + HALF + 1.8)
    box("TopMetal1", x0 + 10.0, CAP_Y + HALF - 2.0, x0 + 81.2, CAP_Y + HALF + 3.8)
TAB_X = {"ab": 80.0, "at": 87.0, "bb": 99.0, "bt": 106.0}
for net, name in (("ab", "Metal5"), ("at", "TopMetal1"), ("bb", "TopMetal1"), ("bt", "Metal5")):
    tabs.append((net, name, TAB_X[net], CAP_Y + 2.0, 3.0))

# drops, tabs and tracks
extent = {}
for net, x, y, width in drops:
    centre, track_width = track_y[net]
    box("Metal2", x - width / 2, y, x + width / 2, centre + track_width / 2)
    via(x, centre, "Metal2", "Metal3", columns=2 if width > 0.5 else 1,
        rows=2 if track_width > 1.0 else 1)
    extent.setdefault(net, []).append(x)

for net, name, x, edge, width in tabs:
    centre, track_width = track_y[net]
    box(name, x - width / 2, centre, x + width / 2, edge)
    via(x, centre, "Metal3", name, columns=max(2, int(width / 0.8)), rows=2)
    extent.setdefault(net, []).append(x)

for net, (centre, width) in track_y.items():
    xs = extent[net]
    box("Metal3", min(xs) - 0.8, centre - width / 2, max(xs) + 0.8, centre + width / 2)

# ports
for net in ("VIN", "VOUT", "VSS", "T", "R3"):
    centre, width = track_y[net]
    x = min(extent[net]) - 0.4
    box("Metal3.pin", x - 0.3, centre - width / 2, x + 0.3, centre + width / 2)
    top.shapes(layer("Metal3.text")).insert(pya.DText(net, x, centre))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, row ends at {row_end:.1f}")
