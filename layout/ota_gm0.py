# =============================================================================
# ota_gm0.py               Drawn input OTA with its input pole on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Three device columns, each with its own track bus on its right: A holds the
# input core with both resistors above it, C the nfet bias and mirror, B the
# pfets in one n-well under the pole capacitor. A track is keyed column:net,
# and the tracks of one net in several columns are tied on m3 in a channel
# above the columns.
TRACK_STEP = 0.8
XRP_BODY   = 107.7                              # ten strips, 1077 um
XRP_X0     = 35.0
XR1_BODY   = 163.125                            # four strips, 652.5 um
XR1_WIDTH  = 2.85
XR1_PITCH  = 4.0
XR1_X0     = 50.0
XR1_ORDER  = [0, 1, 3, 4, 2, 0]                 # 0 is a dummy strip

BAR_X      = {"a": 33.0, "c": 85.5, "b": 108.0}
RIGHT      = {"a": 74.3, "c": 96.8, "b": 164.2}
TRACKS     = {
    "a": ["s1", "s2", "vss", "ib", "g", "inn", "x1", "x2", "vk", "f1", "f2"],
    "c": ["vss", "ib", "vbp", "vbc", "vbn", "vk1", "vk", "m1", "m2", "d1", "out"],
    "b": ["vdd", "vbp", "vbc", "vbn", "vk", "f1", "f2", "d1", "out"],
}
CHANNEL    = ["g", "ib", "vk", "f1", "f2", "vbp", "vbc", "vbn", "d1", "out"]
MIM_X      = 115.45
MIM_W      = 45.0
MIM_L      = 44.0
MIM_PITCH  = 46.0
RING_LOW   = -6.0

sheet = draw.Sheet("ota_gm0", [], 0.0, TRACK_STEP)
box, via, via2, via3 = sheet.box, sheet.via, sheet.via2, sheet.via3
row_y, track_x, track_span = sheet.row_y, sheet.track_x, sheet.track_span

for column, nets in TRACKS.items():
    for k, net in enumerate(nets):
        track_x[column + ":" + net] = RIGHT[column] + 1.2 + TRACK_STEP * k


def named(column, nets):
    return tuple(column + ":" + net for net in nets)


def matched(w, pattern, devices, dummy):
    return [(w, devices.get(name, dummy)) for name in "D" + pattern + "D"]


# -----------------------------------------------------------------------------
# Column A: split tails, input pair, drain cascodes
# -----------------------------------------------------------------------------
# Every gap of a long-channel row holds a tap bar, which keeps the wide
# fingers inside the 15 um latch-up reach.
dummy_n = ("vss", "vss", "vss")
dummy_p = ("vdd", "vdd", "vdd")


def column_a(y, w, l, pattern, devices, taps):
    fingers = [(fw, named("a", nets))
               for fw, nets in matched(w, pattern, devices, dummy_n)]
    return sheet.tapped_row(RIGHT["a"], y, l, fingers, "n", taps, BAR_X["a"])


y = column_a(0.0, 40.0, 20.0, "ABBA",
             {"A": ("vss", "ib", "s1"), "B": ("vss", "ib", "s2")}, set(range(7)))
y = column_a(y, 37.5, 1.2, "ABBA" * 8,
             {"A": ("s1", "g", "x1"), "B": ("s2", "inn", "x2")}, {9, 17, 25, 34})
y = column_a(y, 40.0, 0.5, "ABBA",
             {"A": ("x1", "vk", "f1"), "B": ("x2", "vk", "f2")}, {3, 6})
top_a = y

# -----------------------------------------------------------------------------
# Input pole resistor
# -----------------------------------------------------------------------------
# The resistors sit above column A, and the last tap bar of its rows is the
# rail that takes their lower dummy ends. Strips are joined end to end on m1
# from inp at the bottom of slot 1 to g at the bottom of slot 10.
RES_Y0 = top_a + 5.0
row_y["rail_low"] = top_a - 0.65
row_y["rail_xrp_high"] = RES_Y0 + XRP_BODY + 3.0
row_y["rail_xrp_top"] = RES_Y0 + XRP_BODY + 2.4
row_y["rail_xrp_bottom"] = RES_Y0 - 2.4
for slot in range(12):
    x = XRP_X0 + slot
    if slot in (0, 11):
        sheet.resistor(x, XRP_BODY, "rail_xrp_high", "rail_low", y=RES_Y0)
    else:
        sheet.resistor(x, XRP_BODY, "rail_xrp_top", "rail_xrp_bottom", y=RES_Y0)
    if slot in (1, 3, 5, 7, 9):
        box("m1", x - 0.125, RES_Y0 + XRP_BODY + 2.15, x + 1.125, RES_Y0 + XRP_BODY + 2.4)
    if slot in (2, 4, 6, 8):
        box("m1", x - 0.125, RES_Y0 - 2.4, x + 1.125, RES_Y0 - 2.15)
sheet.resistor_implants(XRP_X0, XRP_X0 + 11.0, RES_Y0, XRP_BODY)
sheet.tap(BAR_X["a"] + 0.5, RES_Y0 + XRP_BODY + 2.75, XRP_X0 + 11.5, RES_Y0 + XRP_BODY + 3.25)

inp_x, inp_y = XRP_X0 + 1.0, RES_Y0 - 2.3
g_x, g_y = XRP_X0 + 10.0, RES_Y0 - 2.25
via(g_x, g_y)
via2(g_x, g_y)

# -----------------------------------------------------------------------------
# Degeneration resistor
# -----------------------------------------------------------------------------
# Strips run s1 to s2 as segments 1 to 4. Segments 1 and 2 sit at slots 1
# and 4 and segments 3 and 4 at slots 2 and 3, so the halves nearer s1 and
# s2 share the array centroid. The s2 row lies above the s1 row, so that it
# crosses the s1 track beyond the track's upper end.
chain = ["a:s1", "r1", "r2", "r3", "a:s2"]
for k, name in enumerate(["r1", "r3"]):
    row_y[name] = RES_Y0 + XR1_BODY + 3.0 + TRACK_STEP * k
row_y["rail_xr1_high"] = RES_Y0 + XR1_BODY + 5.0
for k, name in enumerate(["a:s2", "r2", "a:s1"]):
    row_y[name] = RES_Y0 - 3.0 - TRACK_STEP * k

for slot, segment in enumerate(XR1_ORDER):
    x = XR1_X0 + slot * XR1_PITCH
    if segment == 0:
        sheet.resistor(x, XR1_BODY, "rail_xr1_high", "rail_low", w=XR1_WIDTH, y=RES_Y0)
        continue
    first, second = chain[segment - 1], chain[segment]
    nets = (second, first) if segment % 2 else (first, second)
    sheet.resistor(x, XR1_BODY, *nets, w=XR1_WIDTH, y=RES_Y0)

inset = XR1_WIDTH / 2 - 0.175
edge = XR1_X0 + XR1_PITCH * (len(XR1_ORDER) - 1)
sheet.resistor_implants(XR1_X0 - inset, edge + inset, RES_Y0, XR1_BODY)
sheet.tap(BAR_X["a"] + 0.5, row_y["rail_xr1_high"] - 0.25, RIGHT["a"], row_y["rail_xr1_high"] + 0.25)
top_a = row_y["rail_xr1_high"] + 0.25

# -----------------------------------------------------------------------------
# Column C: bias from ib, cascode bias and the mirror
# -----------------------------------------------------------------------------
bias_n = [(8.0, ("vss", "vss", "vss")),
          (8.0, ("vss", "ib", "ib")),           # XMB0
          (8.0, ("vss", "ib", "vbp")),          # XMB1
          (4.0, ("vss", "ib", "vbc")),          # XMB2
          (0.5, ("vss", "vbn", "vbn")),         # XMNC
          (4.0, ("vss", "vk1", "vk1")),         # XMDL
          (4.0, ("vk1", "vk", "vk")),           # XMDK
          (4.0, ("vss", "d1", "m1")),           # XMN1
          (4.0, ("vss", "d1", "m2")),           # XMN2
          (4.0, ("vss", "d1", "m2")),
          (4.0, ("vss", "d1", "m1")),
          (4.0, ("vss", "vss", "vss"))]
fingers = [(w, named("c", nets)) for w, nets in bias_n]
y = sheet.tapped_row(RIGHT["c"], 0.0, 20.0, fingers, "n", set(range(13)), BAR_X["c"])
fingers = [(w, named("c", nets)) for w, nets in
           matched(5.0, "ABBA", {"A": ("m1", "vbn", "d1"), "B": ("m2", "vbn", "out")},
                   dummy_n)]
y = sheet.tapped_row(RIGHT["c"], y, 1.0, fingers, "n", set(range(1, 7)), BAR_X["c"])
top_c = y

# -----------------------------------------------------------------------------
# Column B: pfets in one n-well
# -----------------------------------------------------------------------------
well_left = RIGHT["b"] - 52.5


def column_b(y, w, l, pattern, devices, taps):
    fingers = [(fw, named("b", nets))
               for fw, nets in matched(w, pattern, devices, dummy_p)]
    return sheet.tapped_row(RIGHT["b"], y, l, fingers, "p", taps, well_left - 1.0)


y = column_b(0.0, 52.5, 20.0, "ABBAABBA",
             {"A": ("vdd", "vbp", "f1"), "B": ("vdd", "vbp", "f2")}, set(range(1, 11)))
y = column_b(y, 10.0, 2.0, "ABBA",
             {"A": ("f1", "vbc", "d1"), "B": ("f2", "vbc", "out")}, set(range(1, 7)))
bias_p = [(15.0, ("vdd", "vdd", "vdd")),
          (15.0, ("vdd", "vbp", "vbp")),        # XMPB
          (15.0, ("vdd", "vbp", "vk")),         # XMPK
          (11.0, ("vdd", "vbp", "vbn")),        # XMPB2
          (0.9, ("vdd", "vbc", "vbc")),         # XMPC
          (0.9, ("vdd", "vdd", "vdd"))]
fingers = [(w, named("b", nets)) for w, nets in bias_p]
y = sheet.tapped_row(RIGHT["b"], y, 20.0, fingers, "p", set(range(1, 6)), well_left - 1.0)
top_b = y - 0.5
sheet.well(well_left, 0.0, RIGHT["b"], top_b, net="b:vdd")

# -----------------------------------------------------------------------------
# Pole capacitor
# -----------------------------------------------------------------------------
# Eight tiles in one column over the pfets, the m3 bottom plates (vss) joined
# along the left edge and the m4 top plates (g) through the middle of each
# gap. Nothing below runs on m3, and the vss plates screen the devices from g.
for k in range(8):
    sheet.mim(MIM_X, MIM_PITCH * k, MIM_W, MIM_L)
mim_top = MIM_PITCH * 7 + MIM_L
middle = MIM_X + MIM_W / 2
for k in range(7):
    box("m3", MIM_X - 0.2, MIM_PITCH * k + MIM_L, MIM_X + 2.0, MIM_PITCH * (k + 1))
    box("m4", middle - 1.0, MIM_PITCH * k + MIM_L - 0.5, middle + 1.0, MIM_PITCH * (k + 1) + 0.5)
box("m3", MIM_X - 0.2, RING_LOW - 0.25, MIM_X + 2.0, 0.0)
via2(MIM_X + 0.9, RING_LOW)
via(MIM_X + 0.9, RING_LOW)

# -----------------------------------------------------------------------------
# Channel between columns
# -----------------------------------------------------------------------------
channel_y0 = max(top_a, top_c, top_b + 1.9, mim_top) + 3.0
channel_y = {net: channel_y0 + TRACK_STEP * k for k, net in enumerate(CHANNEL)}
for net, y in channel_y.items():
    xs = []
    for column in TRACKS:
        key = column + ":" + net
        if key in track_x:
            via2(track_x[key], y)
            track_span[key].append(y)
            xs.append(track_x[key])
    if net == "g":
        xs += [g_x, middle]
        box("m3", g_x - 0.25, g_y, g_x + 0.25, y)
        via3(middle, y)
        box("m4", middle - 1.0, mim_top - 0.5, middle + 1.0, y + 0.165)
    box("m3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# -----------------------------------------------------------------------------
# Tracks and rows
# -----------------------------------------------------------------------------
for net in ("a:s1", "a:s2"):
    sheet.join(net, track_x[net])

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
ring_high = channel_y[CHANNEL[-1]] + 2.0
ring_right = track_x["b:out"] + 1.8
sheet.tap(BAR_X["a"], RING_LOW - 0.25, ring_right + 0.5, RING_LOW + 0.25)
sheet.tap(BAR_X["a"], ring_high - 0.25, ring_right + 0.5, ring_high + 0.25)
for x in list(BAR_X.values()) + [ring_right]:
    sheet.tap(x, RING_LOW, x + 0.5, ring_high)
for key in ("a:vss", "c:vss"):
    track_span[key].append(ring_high)
    via(track_x[key], ring_high)
sheet.wires()

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for key in ("b:vdd", "a:inn", "a:ib", "c:out"):
    ys = track_span[key]
    sheet.label(key.split(":")[1], "m2", track_x[key], (min(ys) + max(ys)) / 2)
sheet.label("inp", "m1", inp_x, inp_y)
sheet.label("vss", "m1", BAR_X["a"] + 0.25, RING_LOW)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_gm0.gds")
