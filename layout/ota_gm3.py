# =============================================================================
# ota_gm3.py               Drawn attenuator input OTA on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# XR1 is 65 strips of the unit that ota_gm4's XR1 is drawn from (four
# strips there), so gm3 / gm4 is a ratio of identical strips.
UNIT       = 59.05
STRIPS     = 65
RES_PITCH  = 1.0
RAIL_HIGH  = -1.5
P_BOTTOM   = 2.5
N_RIGHT    = 0.0
STEP       = 0.8
N_TRACKS   = ["s2", "s1", "inn", "inp", "vss", "ib", "f1", "f2", "d1",
              "out", "m1", "m2", "vbp", "vbn"]
P_TRACKS   = ["vbp", "vbn", "s2", "f1", "f2", "d1", "out", "vdd"]
SHARED     = ["vbp", "vbn", "s2", "f1", "f2", "d1", "out"]
P_WIDTH    = 12.25
WELL_GAP   = 6.5

sheet = draw.Sheet("ota_gm3", N_TRACKS, N_RIGHT + 1.2, STEP)
box, via, row_y, track_x = sheet.box, sheet.via, sheet.row_y, sheet.track_x
for k, net in enumerate(P_TRACKS):
    track_x[net + "_p"] = track_x[N_TRACKS[-1]] + 2 * STEP + STEP * k
P_FACE = track_x["vdd_p"] + 1.2

# The pfet column is drawn on a second sheet, left of its own bus, and
# copied in mirrored about x = P_FACE so that the two buses meet.
psheet = draw.Sheet("ota_gm3_p", [], 0.0)
psheet.track_x = {net: 2 * P_FACE - track_x[net + "_p"] for net in P_TRACKS}


def narray(y, w, l, pattern, devices):
    return sheet.array(N_RIGHT, y, w, l, pattern, devices)


def parray(y, w, l, pattern, devices):
    return psheet.array(P_FACE, y, w, l, pattern, devices, kind="p")


# -----------------------------------------------------------------------------
# Nfet column
# -----------------------------------------------------------------------------
# Every matched pair is common-centroid with a dummy at both ends. Fingers
# stay at 10 um or less, within latch-up reach of the ring's left side.
y = narray(0.0, 10.0, 2.0, "ABBABAABBAABABBA",
           {"A": ("s1", "inp", "f1"), "B": ("s2", "inn", "f2")})
y = narray(y + 3.0, 6.0, 8.0, "ABBABAAB",
           {"A": ("vss", "ib", "s1"), "B": ("vss", "ib", "s2")})
y = narray(y + 3.0, 10.0, 8.0, "AABAA",
           {"A": ("vss", "ib", "ib"), "B": ("vss", "ib", "vbp")})
y = narray(y + 3.0, 5.0, 1.0, "ABBA",
           {"A": ("m1", "vbn", "d1"), "B": ("m2", "vbn", "out")})
y = narray(y + 3.0, 3.5, 20.0, "ABBA",
           {"A": ("vss", "d1", "m1"), "B": ("vss", "d1", "m2")})
n_top = sheet.array(N_RIGHT, y + 3.0, 0.5, 20.0, "A", {"A": ("vss", "vbn", "vbn")}, ends=False)

# -----------------------------------------------------------------------------
# Pfet column
# -----------------------------------------------------------------------------
# Each cascode has its own n-well on its source, and its end dummies are
# tied to that source rather than to vdd, which would forward-bias the well.
y = P_BOTTOM
for net, drain in (("f1", "d1"), ("f2", "out")):
    bottom = y
    y = parray(y, 10.0, 1.0, "AAAAAAAA", {"A": (net, "s2", drain), "D": (net, net, net)})
    psheet.well(P_FACE - 10.0, bottom, P_FACE, y - 0.5, net=net)
    y += WELL_GAP

bottom = y
y = parray(y, P_WIDTH, 20.0, "ABBABAAB",
           {"A": ("vdd", "vbp", "f1"), "B": ("vdd", "vbp", "f2")})
y = parray(y + 3.0, 10.0, 20.0, "AB",
           {"A": ("vdd", "vbp", "vbp"), "B": ("vdd", "vbp", "vbn")})
psheet.well(P_FACE - P_WIDTH, bottom, P_FACE, y - 0.5)
p_top = y + 1.4
sheet.paste_mirrored(psheet, P_FACE)

# -----------------------------------------------------------------------------
# Bus jumpers on m3
# -----------------------------------------------------------------------------
# Each jumper sits midway along the overlap of its two tracks, or midway
# across the gap between them, so that the tracks grow no more than they
# must. Its y is rounded to 0.05 um to keep the via2 cuts on the grid, and
# jumpers stay 1 um apart.
def jumper_y(net):
    ys, ps = sheet.track_span[net], sheet.track_span[net + "_p"]
    return round((max(min(ys), min(ps)) + min(max(ys), max(ps))) * 10) / 20


placed = []
for net in sorted(SHARED, key=jumper_y):
    y = max([jumper_y(net)] + [previous + 1.0 for previous in placed])
    placed.append(y)
    for name in (net, net + "_p"):
        sheet.via2(track_x[name], y)
        sheet.track_span.setdefault(name, []).append(y)
    box("m3", track_x[net], y - 0.25, track_x[net + "_p"], y + 0.25)

# -----------------------------------------------------------------------------
# Resistor strips
# -----------------------------------------------------------------------------
# XR1 lies below both columns. Its centre strip sits in the middle slot;
# the s1 half climbs through the slots k % 4 in (0, 3) of the others and
# the s2 half returns through k % 4 in (1, 2), so both halves share the
# centre. With an odd count s1 ends at the bottom and s2 at the top.
def slot_x(slot):
    return N_RIGHT - 7.7 + RES_PITCH * (slot + 1)


centre = STRIPS // 2
others = [slot for slot in range(STRIPS) if slot != centre]
first = [slot for k, slot in enumerate(others) if k % 4 in (0, 3)]
second = [slot for k, slot in enumerate(others) if k % 4 in (1, 2)][::-1]
order = first + [centre] + second
nodes = ["s1"] + ["r%d" % k for k in range(1, STRIPS)] + ["s2"]
strips = {}
for k, slot in enumerate(order):
    lower, upper = nodes[k], nodes[k + 1]
    strips[slot] = (upper, lower) if k % 2 == 0 else (lower, upper)

# inner rows packed into as few levels as their spans allow
spans = {}
for slot, (top_net, bottom_net) in strips.items():
    spans.setdefault((top_net, "top"), []).append(slot_x(slot))
    spans.setdefault((bottom_net, "bottom"), []).append(slot_x(slot))


def pack(side):
    return draw.pack([(min(xs), max(xs), net) for (net, where), xs in spans.items()
                      if where == side and net not in ("s1", "s2")])


top_levels, top_count = pack("top")
bottom_levels, bottom_count = pack("bottom")
row_y["rail_high"] = RAIL_HIGH
row_y["s2"] = RAIL_HIGH - 2.0
res_top = row_y["s2"] - 3.0 - STEP * top_count
res_y = res_top - UNIT
for net, k in top_levels.items():
    row_y[net] = res_top + 3.0 + STEP * k
for net, k in bottom_levels.items():
    row_y[net] = res_y - 3.0 - STEP * k
row_y["s1"] = res_y - 3.0 - STEP * bottom_count
row_y["rail_low"] = row_y["s1"] - STEP

for slot, (top_net, bottom_net) in strips.items():
    sheet.resistor(slot_x(slot), UNIT, top_net, bottom_net, y=res_y)
for slot in (-1, STRIPS):
    sheet.resistor(slot_x(slot), UNIT, "rail_high", "rail_low", y=res_y)
sheet.resistor_implants(slot_x(-1), slot_x(STRIPS), res_y, UNIT)
sheet.join("s2", track_x["s2"])

# s1 leaves its bottom row past the last strip and comes up on m3
jog_x = slot_x(STRIPS) + 2.0
jog_y = row_y["s2"] + 1.0
sheet.row_span["s1"].append(jog_x)
sheet.via2(jog_x, row_y["s1"])
box("m3", jog_x - 0.25, row_y["s1"], jog_x + 0.25, jog_y + 0.25)
box("m3", track_x["s1"] - 0.25, jog_y - 0.25, jog_x + 0.25, jog_y + 0.25)
sheet.via2(track_x["s1"], jog_y)
sheet.track_span["s1"].append(jog_y)

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# A bar across the block between the strips and the columns ends the dummy
# strips, and the ring's left side keeps every nfet within latch-up reach.
PORTS, PIN_Y = ("ib", "inp", "inn", "out"), -0.8
for net in PORTS:
    sheet.track_span[net].append(PIN_Y)
sheet.track_span["vdd_p"].append(PIN_Y)
sheet.wires()

left = N_RIGHT - 11.35
right = max(slot_x(STRIPS) + 3.65, P_FACE + P_WIDTH + 1.2 + 1.25)
top_y = max(n_top, p_top) + 1.5
rail_high, rail_low = row_y["rail_high"], row_y["rail_low"]
sheet.ring(left, rail_low, right, top_y)
sheet.tap(left + 0.25, rail_high - 0.25, right - 0.25, rail_high + 0.25)
box("m2", track_x["vss"] - 0.2, min(sheet.track_span["vss"]) - 0.16,
    track_x["vss"] + 0.2, top_y)
via(track_x["vss"], top_y)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in PORTS:
    sheet.label(net, "m2", track_x[net], PIN_Y)
sheet.label("vdd", "m2", track_x["vdd_p"], PIN_Y)
sheet.label("vss", "m1", left, (rail_high + top_y) / 2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_gm3.gds")
