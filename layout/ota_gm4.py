# =============================================================================
# ota_gm4.py               Drawn attenuator load OTA on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Three device columns, each with its own track bus on its right: A holds the
# split tails and the input pair, C the nfet bias and mirror, B the pfets.
# Tracks are keyed column:net and tied on m3 in a channel above A and C. The
# tail resistors lie below the columns, XCC and XR1 above column A.
STEP       = 0.8
BAR_A      = 0.0
RIGHT_A    = 41.3
TRACKS     = {
    "a": ["vss", "ib", "inp", "inn", "f1", "f2", "nt1", "nt2", "s1", "s2"],
    "c": ["vss", "ib", "nb1", "nb0", "vbp", "vbn", "vbc", "d1", "m1", "m2", "out"],
    "b": ["vdd", "vbp", "vbn", "vbc", "f1", "f2", "d1", "out"],
}
CHANNEL    = ["ib", "f1", "f2", "vbp", "vbn", "vbc", "d1", "out"]
P_WIDTH    = 50.0
COLUMN_Y   = 2.5
RAIL_HIGH  = -1.5
WELL_GAP   = 6.5

# XR1 is four strips of the unit that ota_gm3's XR1 is drawn from. The tail
# resistors share a second unit: XRT1 and XRT2 are four strips each, XRB0
# and XRB1 twenty-nine, which keeps the 7.25 ratio of the tail mirror.
XR1_UNIT   = 59.05
XR1_PITCH  = 1.0
TAIL_UNIT  = 29.25
TAIL_WIDTH = 0.69
TAIL_PITCH = 1.25
MIM_SIDE   = 22.0

BAR_C = RIGHT_A + 1.2 + STEP * (len(TRACKS["a"]) - 1) + 2.0
RIGHT_C = BAR_C + 11.3
BAR_B = RIGHT_C + 1.2 + STEP * (len(TRACKS["c"]) - 1) + 2.0
WELL_LEFT = BAR_B + 3.7
RIGHT_B = WELL_LEFT + P_WIDTH
RIGHT = {"a": RIGHT_A, "c": RIGHT_C, "b": RIGHT_B}

sheet = draw.Sheet("ota_gm4", [], 0.0, STEP)
box, via, via2, via3 = sheet.box, sheet.via, sheet.via2, sheet.via3
row_y, track_x, track_span = sheet.row_y, sheet.track_x, sheet.track_span

for column, nets in TRACKS.items():
    for k, net in enumerate(nets):
        track_x[column + ":" + net] = RIGHT[column] + 1.2 + STEP * k


def named(column, nets):
    return tuple(column + ":" + net for net in nets)


def matched(column, w, pattern, devices, dummy):
    return [(w, named(column, devices.get(name, dummy))) for name in "D" + pattern + "D"]


dummy_n = ("vss", "vss", "vss")
dummy_p = ("vdd", "vdd", "vdd")

# -----------------------------------------------------------------------------
# Column A: split tails and input pair
# -----------------------------------------------------------------------------
# Both rows are common-centroid with a dummy at each end. A tap bar in every
# gap of the tails and in every fifth gap of the pair keeps the wide fingers
# within the 15 um latch-up reach.
fingers = matched("a", 29.0, "ABBA",
                  {"A": ("nt1", "ib", "s1"), "B": ("nt2", "ib", "s2")}, dummy_n)
y = sheet.tapped_row(RIGHT_A, COLUMN_Y, 20.0, fingers, "n", set(range(7)), BAR_A)
fingers = matched("a", 40.0, "ABBA" * 5,
                  {"A": ("s1", "inp", "f1"), "B": ("s2", "inn", "f2")}, dummy_n)
top_a = sheet.tapped_row(RIGHT_A, y, 1.0, fingers, "n", {6, 11, 16, 22}, BAR_A)

# -----------------------------------------------------------------------------
# Column C: bias from ib, the mirror and its cascodes
# -----------------------------------------------------------------------------
bias_n = [(8.0, ("vss", "vss", "vss")),
          (8.0, ("nb0", "ib", "ib")),           # XMB0
          (8.0, ("nb1", "ib", "vbp")),          # XMB1
          (1.0, ("vss", "vbn", "vbn")),         # XMNC
          (4.0, ("vss", "d1", "m1")),           # XMN1
          (4.0, ("vss", "d1", "m2")),           # XMN2
          (4.0, ("vss", "d1", "m2")),
          (4.0, ("vss", "d1", "m1")),
          (4.0, ("vss", "vss", "vss"))]
fingers = [(w, named("c", nets)) for w, nets in bias_n]
y = sheet.tapped_row(RIGHT_C, COLUMN_Y, 20.0, fingers, "n", set(range(10)), BAR_C)
short_n = [(5.0, ("vss", "vss", "vss")),
           (5.0, ("m1", "vbn", "d1")),          # XMN3
           (5.0, ("m2", "vbn", "out")),         # XMN4
           (5.0, ("m2", "vbn", "out")),
           (5.0, ("m1", "vbn", "d1")),
           (10.0, ("vss", "vbc", "vbc")),       # XMNB
           (10.0, ("vss", "vbc", "vbc")),
           (10.0, ("vss", "vss", "vss"))]
fingers = [(w, named("c", nets)) for w, nets in short_n]
top_c = sheet.tapped_row(RIGHT_C, y, 1.0, fingers, "n", set(range(1, 9)), BAR_C)

# -----------------------------------------------------------------------------
# Column B: cascodes in their own wells, then the pfets on vdd
# -----------------------------------------------------------------------------
# Each cascode's n-well is its own source, and its end dummies are tied to
# that source rather than to vdd, which would forward-bias the well.
y = COLUMN_Y
for net, drain in (("f1", "d1"), ("f2", "out")):
    bottom = y
    devices = {"A": named("b", (net, "vbc", drain)), "D": named("b", (net, net, net))}
    y = sheet.array(RIGHT_B, y, 10.0, 1.0, "AAAA", devices, kind="p")
    sheet.well(RIGHT_B - 10.0, bottom, RIGHT_B, y - 0.5, net="b:" + net)
    y += WELL_GAP

bottom_b = y
fingers = matched("b", P_WIDTH, "ABBABAAB",
                  {"A": ("vdd", "vbp", "f1"), "B": ("vdd", "vbp", "f2")}, dummy_p)
y = sheet.tapped_row(RIGHT_B, y, 20.0, fingers, "p", set(range(1, 11)), WELL_LEFT - 1.0)
bias_p = [(10.0, ("vdd", "vdd", "vdd")),
          (10.0, ("vdd", "vbp", "vbp")),        # XMPB
          (10.0, ("vdd", "vbp", "vbp")),
          (10.0, ("vdd", "vbp", "vbn")),        # XMPB2
          (2.0, ("vdd", "vbp", "vbc")),         # XMB2
          (2.0, ("vdd", "vdd", "vdd"))]
fingers = [(w, named("b", nets)) for w, nets in bias_p]
y = sheet.tapped_row(RIGHT_B, y, 20.0, fingers, "p", set(range(1, 6)), WELL_LEFT - 1.0)
top_b = y - 0.5
sheet.well(WELL_LEFT, bottom_b, RIGHT_B, top_b, net="b:vdd")

# -----------------------------------------------------------------------------
# Channel between columns
# -----------------------------------------------------------------------------
channel_y0 = max(top_a, top_c) + 3.0
channel_y = {net: channel_y0 + STEP * k for k, net in enumerate(CHANNEL)}
for net, y in channel_y.items():
    xs = []
    for column in TRACKS:
        key = column + ":" + net
        if key in track_x:
            via2(track_x[key], y)
            track_span.setdefault(key, []).append(y)
            xs.append(track_x[key])
    box("m3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# -----------------------------------------------------------------------------
# Compensation capacitor
# -----------------------------------------------------------------------------
# XCC sits above column A. Its top plate leaves on m4 and m3 to the out
# track of column C, and its bottom plate runs on m3 to the ring's left side.
mim_x, mim_y = BAR_A + 4.0, channel_y[CHANNEL[-1]] + 4.0
sheet.mim(mim_x, mim_y, MIM_SIDE, MIM_SIDE)
strap_y = mim_y + MIM_SIDE / 2
strap_x = mim_x + MIM_SIDE + 2.5
box("m4", mim_x + MIM_SIDE - 1.0, strap_y - 1.0, strap_x + 0.165, strap_y + 1.0)
via3(strap_x, strap_y)
box("m3", strap_x, strap_y - 0.25, track_x["c:out"], strap_y + 0.25)
via2(track_x["c:out"], strap_y)
track_span["c:out"].append(strap_y)
box("m3", BAR_A, strap_y - 1.0, mim_x, strap_y + 1.0)
via2(BAR_A + 0.25, strap_y)
via(BAR_A + 0.25, strap_y)
mim_top = mim_y + MIM_SIDE

# -----------------------------------------------------------------------------
# Tail resistors
# -----------------------------------------------------------------------------
# The tail array lies below the columns. It holds XRB0 (a) and XRB1 (b) in
# abba groups on either side of XRT1 (t) and XRT2 (u) in the middle, the
# right side the left one mirrored with a and b exchanged. XRB0 and XRB1
# start at the right end, next to column C, and end on vss at the bottom;
# XRT1 and XRT2 end on vss at the top.
def chain_strips(slots, start, end, prefix):
    """The nets (top, bottom) of each strip of a chain of strips from start
    to end, alternating top and bottom joints"""
    nodes = [start] + [prefix + str(k) for k in range(1, len(slots))] + [end]
    return {slot: (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            for k, slot in enumerate(slots)}


left = "abba" * 7 + "a"
swap = {"a": "b", "b": "a"}
pattern = left + "tuuttuut" + "".join(swap[letter] for letter in left[::-1])
tail_slots = {letter: [k for k, name in enumerate(pattern) if name == letter]
              for letter in "abtu"}


def tail_x(slot):
    return BAR_A + 3.9 + TAIL_PITCH * (slot + 1)


tail = {}
tail.update(chain_strips(tail_slots["a"][::-1], "c:nb0", "rail_low", "ra"))
tail.update(chain_strips(tail_slots["b"][::-1], "c:nb1", "rail_low", "rb"))
tail.update(chain_strips(tail_slots["t"][::-1], "a:nt1", "rail_high", "rt"))
tail.update(chain_strips(tail_slots["u"][::-1], "a:nt2", "rail_high", "ru"))

# inner rows packed into as few levels as their spans allow
TERMINALS = ["a:nt1", "a:nt2", "c:nb1", "c:nb0"]
spans = {}
for slot, (top_net, bottom_net) in tail.items():
    spans.setdefault((top_net, "top"), []).append(tail_x(slot))
    spans.setdefault((bottom_net, "bottom"), []).append(tail_x(slot))


def pack(side):
    return draw.pack([(min(xs), max(xs), net) for (net, where), xs in spans.items()
                      if where == side and net not in TERMINALS and not net.startswith("rail")])


# Terminal rows stack above the inner rows, each higher row clear of the
# tracks that come down past it to the rows below.
top_levels, top_count = pack("top")
bottom_levels, bottom_count = pack("bottom")
row_y["rail_high"] = RAIL_HIGH
for k, net in enumerate(TERMINALS[::-1]):
    row_y[net] = RAIL_HIGH - 2.0 - STEP * k
tail_top = row_y[TERMINALS[0]] - 3.0 - STEP * top_count
tail_y = tail_top - TAIL_UNIT
for net, k in top_levels.items():
    row_y[net] = tail_top + 3.0 + STEP * k
for net, k in bottom_levels.items():
    row_y[net] = tail_y - 3.0 - STEP * k
row_y["rail_low"] = tail_y - 3.0 - STEP * bottom_count
for k, net in enumerate(TERMINALS):
    xs = spans[(net, "top")] + [track_x[net]]
    for lower in TERMINALS[:k]:
        assert not min(xs) - 0.6 < track_x[lower] < max(xs) + 0.6, (net, lower)

for slot, nets in tail.items():
    sheet.resistor(tail_x(slot), TAIL_UNIT, *nets, w=TAIL_WIDTH, y=tail_y)
for slot in (-1, len(pattern)):
    sheet.resistor(tail_x(slot), TAIL_UNIT, "rail_high", "rail_low", w=TAIL_WIDTH, y=tail_y)
inset = TAIL_WIDTH / 2 - 0.175
sheet.resistor_implants(tail_x(-1) - inset, tail_x(len(pattern)) + inset, tail_y, TAIL_UNIT)
for net in TERMINALS:
    sheet.join(net, track_x[net])

# -----------------------------------------------------------------------------
# Degeneration resistor
# -----------------------------------------------------------------------------
# XR1 stands above column A beside XCC, its ends facing down to the s1 and
# s2 tracks. Strips 1 and 2 take the outer slots and strips 3 and 4 the
# inner ones, so the halves nearer s1 and s2 share the centroid. The s1 row
# lies below the s2 row, so that it ends short of the s2 track.
xr1_x0 = mim_x + MIM_SIDE + 5.0
xr1_bar = channel_y[CHANNEL[-1]] + 2.0
row_y["a:s1"] = xr1_bar + 1.0
row_y["a:s2"] = xr1_bar + 1.8
row_y["r2"] = xr1_bar + 2.6
xr1_y = xr1_bar + 5.6
row_y["r1"] = xr1_y + XR1_UNIT + 3.0
row_y["r3"] = xr1_y + XR1_UNIT + 3.8
row_y["rail_xr1_high"] = xr1_y + XR1_UNIT + 4.6
row_y["rail_xr1_low"] = xr1_bar


def xr1_x(slot):
    return xr1_x0 + XR1_PITCH * (slot + 1)


for slot, (top_net, bottom_net) in chain_strips([0, 3, 2, 1], "a:s1", "a:s2", "r").items():
    sheet.resistor(xr1_x(slot), XR1_UNIT, bottom_net, top_net, y=xr1_y)
for slot in (-1, 4):
    sheet.resistor(xr1_x(slot), XR1_UNIT, "rail_xr1_high", "rail_xr1_low", y=xr1_y)
sheet.resistor_implants(xr1_x(-1), xr1_x(4), xr1_y, XR1_UNIT)
for net in ("a:s1", "a:s2"):
    sheet.join(net, track_x[net])
for y in (row_y["rail_xr1_low"], row_y["rail_xr1_high"]):
    sheet.tap(BAR_A + 0.5, y - 0.25, xr1_x(4) + 1.5, y + 0.25)
xr1_top = row_y["rail_xr1_high"] + 0.25

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# A bar across the block between the strips and the columns takes the upper
# ends of the dummy strips and of XRT1 and XRT2, and the vss tracks.
ring_left = BAR_A + 0.25
ring_right = track_x["b:out"] + 1.8
ring_high = max(top_b + 2.5, mim_top + 3.0, xr1_top + 2.0)
rail_low = row_y["rail_low"]
sheet.ring(ring_left, rail_low, ring_right, ring_high)
sheet.tap(ring_left + 0.25, RAIL_HIGH - 0.25, ring_right - 0.25, RAIL_HIGH + 0.25)
for x in (BAR_C, BAR_B):
    sheet.tap(x, RAIL_HIGH + 0.25, x + 0.5, ring_high - 0.25)
for key in ("a:vss", "c:vss"):
    track_span[key].append(RAIL_HIGH)
    via(track_x[key], RAIL_HIGH)
sheet.wires()

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for key in ("b:vdd", "a:inp", "a:inn", "a:ib", "c:out"):
    ys = track_span[key]
    sheet.label(key.split(":")[1], "m2", track_x[key], (min(ys) + max(ys)) / 2)
sheet.label("vss", "m1", ring_left, (RAIL_HIGH + ring_high) / 2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_gm4.gds")
