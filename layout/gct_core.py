# =============================================================================
# gct_core.py              Drawn Gilbert-cell core on sky130A
# =============================================================================
import sys

import klayout.db as db

LAYERS = {
    "diff":     (65, 20), "tap":      (65, 44), "nsdm":     (93, 44),
    "psdm":     (94, 20), "poly":     (66, 20), "poly_res": (66, 13),
    "rpm":      (86, 20), "npc":      (95, 20), "licon":    (66, 44),
    "li":       (67, 20), "mcon":     (67, 44), "m1":       (68, 20),
    "via":      (68, 44), "m2":       (69, 20), "m1_text":  (68, 5),
    "m1_pin":   (68, 16), "m2_text":  (69, 5),  "m2_pin":   (69, 16),
}

# Magic extracts the length of xhrpoly as its poly_res marker, so the
# marker is drawn exactly at the schematic's l.
BODY       = 300.0
RES_PITCH  = 1.0
RES_ORDER  = [0, 1, 5, 6, 2, 3, 7, 8, 4, 0]   # 0 is a dummy strip
DEV_RIGHT  = 27.5
TRACK_X0   = DEV_RIGHT + 1.2
TRACK_STEP = 0.8
TRACKS     = ["vss", "sa", "sb", "inp", "inn", "fa", "fb",
              "da", "db", "qt", "oa", "ob"]
DUMMY      = ("vss", "vss", "vss")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gct_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
track_x = {net: TRACK_X0 + TRACK_STEP * k for k, net in enumerate(TRACKS)}
track_span = {}
row_y, row_span = {}, {}


# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------
def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2),
                                            max(x1, x2), max(y1, y2)))


def squares(layer, x1, x2, y1, size, pitch):
    count = int((x2 - x1 - size) / pitch + 1e-6) + 1
    start = x1 + (x2 - x1 - size - pitch * (count - 1)) / 2
    for k in range(count):
        box(layer, start + k * pitch, y1, start + k * pitch + size, y1 + size)


def via(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def strip(net, x, y1, y2):
    """Horizontal m1 from x to the net's vertical m2 track"""
    box("m1", x, y1, track_x[net] + 0.16, y2)
    via(track_x[net], (y1 + y2) / 2)
    track_span.setdefault(net, []).append((y1 + y2) / 2)


def stub(net, x, y):
    """Vertical m1 from y to the net's horizontal m2 row"""
    box("m1", x - 0.125, y, x + 0.125, row_y[net])
    if not net.startswith("vss"):
        via(x, row_y[net])
    row_span.setdefault(net, []).append(x)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def finger(y, w, l, nets, flip):
    """One nfet finger, gate along x, diffusion ending at DEV_RIGHT"""
    source, gate, drain = nets
    lower, upper = (drain, source) if flip else (source, drain)
    x0, x1 = DEV_RIGHT - w, DEV_RIGHT
    gate_y = y + 0.29
    centre = gate_y + l / 2
    box("diff", x0, y, x1, gate_y + l + 0.29)
    box("poly", x0 - 0.13, gate_y, x1 + 0.6, gate_y + l)

    for net, bottom in ((lower, y), (upper, gate_y + l)):
        squares("licon", x0 + 0.1, x1 - 0.1, bottom + 0.06, 0.17, 0.34)
        box("li", x0 + 0.02, bottom + 0.06, x1 - 0.02, bottom + 0.23)
        squares("mcon", x0 + 0.1, x1 - 0.1, bottom + 0.06, 0.17, 0.36)
        strip(net, x0 + 0.04, bottom + 0.03, bottom + 0.26)

    # gate contact beyond the diffusion
    box("licon", x1 + 0.35, centre - 0.085, x1 + 0.52, centre + 0.085)
    box("npc", x1 + 0.25, centre - 0.185, x1 + 0.62, centre + 0.185)
    box("li", x1 + 0.27, centre - 0.15, x1 + 0.6, centre + 0.15)
    box("mcon", x1 + 0.35, centre - 0.085, x1 + 0.52, centre + 0.085)
    strip(gate, x1 + 0.29, centre - 0.15, centre + 0.15)
    return gate_y + l + 0.29


def array(y, w, l, pattern, devices):
    """A row of fingers with a dummy at each end, mirrored finger by finger"""
    start = y
    for k, name in enumerate("D" + pattern + "D"):
        nets = devices.get(name, DUMMY)
        y = finger(y, w, l, nets, flip=k % 2 == 0) + 0.5
    box("nsdm", DEV_RIGHT - w - 0.25, start - 0.25, DEV_RIGHT + 0.13, y - 0.25)
    return y


def resistor(x, top_net, bottom_net):
    """One res_high_po strip, w = 0.35, with 2 um slot contacts at both ends"""
    box("poly", x - 0.175, -2.1, x + 0.175, BODY + 2.1)
    box("poly_res", x - 0.175, 0, x + 0.175, BODY)
    for net, edge, sign in ((top_net, BODY, 1), (bottom_net, 0, -1)):
        box("licon", x - 0.095, edge + sign * 0.02, x + 0.095, edge + sign * 2.02)
        box("li", x - 0.175, edge - sign * 0.06, x + 0.175, edge + sign * 2.1)
        for k in range(6):
            near = edge + sign * (0.035 + 0.36 * k)
            box("mcon", x - 0.085, near, x + 0.085, near + sign * 0.17)
        box("m1", x - 0.125, edge - sign * 0.035, x + 0.125, edge + sign * 2.07)
        stub(net, x, edge + sign * 2.0)


# -----------------------------------------------------------------------------
# Degeneration resistor
# -----------------------------------------------------------------------------
# Strips run sa to sb as XR1..XR8. XR1..XR4 sit at slots 1, 4, 5 and 8 and
# XR5..XR8 at slots 2, 3, 6 and 7, so both halves share the array centroid.
chain = ["sa", "r1", "r2", "r3", "r4", "r5", "r6", "r7", "sb"]
for k, name in enumerate(["r1", "r3", "r5", "r7"]):
    row_y[name] = BODY + 3.0 + TRACK_STEP * k
for k, name in enumerate(["r2", "r4", "r6", "sa", "sb", "vss_low"]):
    row_y[name] = -3.0 - TRACK_STEP * k
row_y["vss_high"] = BODY + 3.0 + TRACK_STEP * 4

for slot, segment in enumerate(RES_ORDER):
    x = slot * RES_PITCH
    if segment == 0:
        resistor(x, "vss_high", "vss_low")
        continue
    first, second = chain[segment - 1], chain[segment]
    resistor(x, *((second, first) if segment % 2 else (first, second)))

edge = RES_PITCH * (len(RES_ORDER) - 1)
box("rpm", -0.64, -2.3, edge + 0.64, BODY + 2.3)
box("psdm", -0.3, -2.22, edge + 0.3, BODY + 2.22)
box("npc", -0.3, -2.2, edge + 0.3, BODY + 2.2)

# -----------------------------------------------------------------------------
# Input pair, load diodes and quad
# -----------------------------------------------------------------------------
# Each array is common-centroid, and every device has as many fingers of
# each orientation, so gradients and the source-drain asymmetry of the
# angled implants cancel.
y = array(0.0, 15.0, 1.0, "ABBABAAB",
          {"A": ("sa", "inp", "fa"), "B": ("sb", "inn", "fb")})
y = array(y + 3.0, 14.0, 14.0, "ABBA",
          {"A": ("vss", "da", "da"), "B": ("vss", "db", "db")})
y = array(y + 3.0, 10.0, 20.0, "ABBA",
          {"A": ("qt", "da", "oa"), "B": ("qt", "db", "ob")})

# -----------------------------------------------------------------------------
# Tracks and rows
# -----------------------------------------------------------------------------
for net in ("sa", "sb"):
    track_span[net].append(row_y[net])
    row_span[net].append(track_x[net])
for net, ys in track_span.items():
    box("m2", track_x[net] - 0.2, min(ys) - 0.16, track_x[net] + 0.2, max(ys) + 0.16)
for net, xs in row_span.items():
    if not net.startswith("vss"):
        box("m2", min(xs) - 0.16, row_y[net] - 0.2, max(xs) + 0.16, row_y[net] + 0.2)

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# The dummy strips run straight into the ring on m1, so their rows are the
# ring itself. A bar between the resistor and the fingers keeps every
# diffusion within the 15 um latch-up reach of a tap.
left, right, middle = -4.0, track_x["ob"] + 2.0, DEV_RIGHT - 16.35
bottom, top_y = row_y["vss_low"], row_y["vss_high"]
for x1, y1, x2, y2 in ((left, bottom - 0.25, right, bottom + 0.25),
                       (left, top_y - 0.25, right, top_y + 0.25),
                       (left - 0.25, bottom, left + 0.25, top_y),
                       (middle - 0.25, bottom, middle + 0.25, top_y),
                       (right - 0.25, bottom, right + 0.25, top_y)):
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box("li", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    if y2 - y1 < 1:
        squares("licon", x1 + 0.1, x2 - 0.1, y1 + 0.165, 0.17, 0.34)
        squares("mcon", x1 + 0.1, x2 - 0.1, y1 + 0.165, 0.17, 0.36)
    else:
        for k in range(int((y2 - y1 - 1.0) / 0.5)):
            box("licon", x1 + 0.165, y1 + 0.6 + 0.5 * k, x2 - 0.165, y1 + 0.77 + 0.5 * k)
            box("mcon", x1 + 0.165, y1 + 0.6 + 0.5 * k, x2 - 0.165, y1 + 0.77 + 0.5 * k)
box("m2", track_x["vss"] - 0.2, min(track_span["vss"]) - 0.16,
    track_x["vss"] + 0.2, top_y)
via(track_x["vss"], top_y)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in TRACKS[1:]:
    x, y = track_x[net], min(track_span[net]) + 0.5
    box("m2_pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(index["m2_text"]).insert(db.DText(net, x, y))
box("m1_pin", left, bottom - 0.25, left + 0.5, bottom + 0.25)
top.shapes(index["m1_text"]).insert(db.DText("vss", left + 0.25, bottom))

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gct_core.gds")
