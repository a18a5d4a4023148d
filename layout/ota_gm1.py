# =============================================================================
# ota_gm1.py               Drawn gain-setting load OTA on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Magic extracts the length of xhrpoly as its poly_res marker, so the
# marker is drawn exactly at the schematic's l.
BODY       = 350.0
RES_PITCH  = 1.0
GROUPS     = 28
N_RIGHT    = 0.0
P_FACE     = 21.6
STEP       = 0.8
N_TRACKS   = ["s1", "s2", "inn", "flt", "vss", "ib", "inp", "f1", "f2",
              "d1", "out", "m1", "m2", "vbp", "vbc", "vbn"]
P_TRACKS   = ["vbp", "vbc", "vbn", "f1", "f2", "d1", "out", "vdd"]
SHARED     = ["vbp", "vbc", "vbn", "f1", "f2", "d1", "out"]
MIM_X      = -97.0
MIM_Y      = 120.0
MIM_UNIT   = 25.0
MIM_PITCH  = 27.0

sheet = draw.Sheet("ota_gm1", N_TRACKS, N_RIGHT + 1.2, STEP)
box, via, row_y, track_x = sheet.box, sheet.via, sheet.row_y, sheet.track_x
for k, net in enumerate(P_TRACKS):
    track_x[net + "_p"] = track_x[N_TRACKS[-1]] + 2 * STEP + STEP * k
assert abs(track_x["vdd_p"] + 1.2 - P_FACE) < 1e-6

# The pfet column is drawn on a second sheet, left of its own bus like
# every other column, and copied in mirrored about x = P_FACE so that its
# bus meets the nfet column's bus in the middle.
psheet = draw.Sheet("ota_gm1_p", [], 0.0)
psheet.track_x = {net: 2 * P_FACE - track_x[net + "_p"] for net in P_TRACKS}


def narray(y, w, l, pattern, devices):
    return sheet.array(N_RIGHT, y, w, l, pattern, devices)


def parray(y, w, l, pattern, devices):
    return psheet.array(P_FACE, y, w, l, pattern, devices, kind="p")


# -----------------------------------------------------------------------------
# Nfet column
# -----------------------------------------------------------------------------
# The pair, the tails, the cascodes and the mirror are each common-centroid
# with a dummy at both ends. Fingers stay at 10 um or less so that every
# n-diffusion is within reach of the substrate bar on the left.
y = narray(0.0, 7.5, 2.0, "ABBABAAB",
           {"A": ("s1", "inp", "f1"), "B": ("s2", "flt", "f2")})
y = narray(y + 3.0, 6.0, 8.0, "ABBA",
           {"A": ("vss", "ib", "s1"), "B": ("vss", "ib", "s2")})
y = narray(y + 3.0, 10.0, 8.0, "AABCAA",
           {"A": ("vss", "ib", "ib"), "B": ("vss", "ib", "vbp"), "C": ("vss", "ib", "vbc")})
y = narray(y + 3.0, 2.5, 1.0, "ABBA",
           {"A": ("m1", "vbn", "d1"), "B": ("m2", "vbn", "out")})
y = narray(y + 3.0, 3.5, 20.0, "ABBA",
           {"A": ("vss", "d1", "m1"), "B": ("vss", "d1", "m2")})
n_top = narray(y + 3.0, 0.5, 20.0, "A", {"A": ("vss", "vbn", "vbn")})

# -----------------------------------------------------------------------------
# Pfet column
# -----------------------------------------------------------------------------
y = parray(0.0, 5.0, 1.0, "ABBA",
           {"A": ("f1", "vbc", "d1"), "B": ("f2", "vbc", "out")})
y = parray(y + 3.0, 7.75, 20.0, "ABBABAAB",
           {"A": ("vdd", "vbp", "f1"), "B": ("vdd", "vbp", "f2")})
y = parray(y + 3.0, 10.0, 20.0, "AB",
           {"A": ("vdd", "vbp", "vbp"), "B": ("vdd", "vbp", "vbn")})
y = parray(y + 3.0, 2.0, 20.0, "A", {"A": ("vdd", "vbc", "vbc")})
psheet.well(P_FACE - 10.0, 0.0, P_FACE, y - 0.5)
p_top = y + 1.4
sheet.paste_mirrored(psheet, P_FACE)

# -----------------------------------------------------------------------------
# Bus jumpers on m3
# -----------------------------------------------------------------------------
for k, net in enumerate(SHARED):
    y = 220.0 + 2.0 * k
    for name in (net, net + "_p"):
        sheet.via2(track_x[name], y)
        sheet.track_span.setdefault(name, []).append(y)
    box("m3", track_x[net], y - 0.25, track_x[net + "_p"], y + 0.25)

# -----------------------------------------------------------------------------
# Resistor strips
# -----------------------------------------------------------------------------
# Each group of three slots holds one strip of XR1 (a), XRF1 (b) and XRF2
# (c), in the order abc or cba by turns, so the three share a centroid.
# XR1 climbs through the groups 0, 3, 4, 7, ... and returns through 26,
# 25, 22, 21, ..., so its halves on the s1 and s2 sides share it too.
# XRF1 runs up the groups from inn and XRF2 back down to flt, which puts
# every terminal at the bottom of group 0 or 1, next to the bus.
first = [g for g in range(GROUPS) if g % 4 in (0, 3)]
second = [g for g in range(GROUPS) if g % 4 in (1, 2)][::-1]
chains = {
    "a": (first + second, "s1", "s2"),
    "b": (list(range(GROUPS)), "inn", "fm"),
    "c": (list(range(GROUPS))[::-1], "fm", "flt"),
}


def slot_x(slot):
    return N_RIGHT - 14.6 - RES_PITCH * slot


strips = {}
for letter, (groups, start, end) in chains.items():
    nodes = [start] + [letter + str(k) for k in range(1, GROUPS)] + [end]
    for k, group in enumerate(groups):
        order = "abc" if group % 2 == 0 else "cba"
        slot = 3 * group + order.index(letter)
        lower, upper = nodes[k], nodes[k + 1]
        strips[slot] = (upper, lower) if k % 2 == 0 else (lower, upper)

# rows packed into as few levels as the spans allow
TERMINALS = ["s1", "s2", "inn", "flt"]
spans = {}
for slot, (top_net, bottom_net) in strips.items():
    spans.setdefault((top_net, "top"), []).append(slot_x(slot))
    spans.setdefault((bottom_net, "bottom"), []).append(slot_x(slot))


def pack(side):
    return draw.pack([(min(xs), max(xs), net) for (net, where), xs in spans.items()
                      if where == side and net not in TERMINALS])


top_levels, top_count = pack("top")
bottom_levels, bottom_count = pack("bottom")
for net, k in top_levels.items():
    row_y[net] = BODY + 3.0 + STEP * k
for net, k in bottom_levels.items():
    row_y[net] = -3.0 - STEP * k
for k, net in enumerate(TERMINALS):
    row_y[net] = -3.0 - STEP * (bottom_count + k)
rail_low = -3.0 - STEP * (bottom_count + len(TERMINALS))
row_y["rail_low"] = rail_low
row_y["rail_high"] = max(BODY + 3.0 + STEP * top_count, n_top + 1.5, p_top + 1.5)

for slot, (top_net, bottom_net) in strips.items():
    sheet.resistor(slot_x(slot), BODY, top_net, bottom_net)
for slot in (-1, 3 * GROUPS):
    sheet.resistor(slot_x(slot), BODY, "rail_high", "rail_low")
sheet.resistor_implants(slot_x(3 * GROUPS), slot_x(-1), 0.0, BODY)
for net in TERMINALS:
    sheet.join(net, track_x[net])
sheet.track_span["inn"].append(-1.0)

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# Nine units in three rows: XCF in the middle, XCA1..XCA5 on the bottom
# row and the top corners, and three dummies on vss. The bottom plates are
# one m3 sheet on vss. Top plates leave on m4: flt down the gap left of
# the middle column, out by tabs under the bottom row and by straps past
# the outer columns.
UNITS = {(1, 1): "flt", (0, 0): "out", (1, 0): "out", (2, 0): "out",
         (0, 2): "out", (2, 2): "out", (0, 1): "vss", (2, 1): "vss",
         (1, 2): "vss"}
span = 2 * MIM_PITCH + MIM_UNIT
for column, row in UNITS:
    sheet.mim(MIM_X + MIM_PITCH * column, MIM_Y + MIM_PITCH * row, MIM_UNIT, MIM_UNIT)

# The sheet leaves the gap under the flt strap open, so that the strap
# couples to vss only at its edges.
flt_x = MIM_X + MIM_UNIT + (MIM_PITCH - MIM_UNIT) / 2
plate = draw.db.DBox(MIM_X - 0.2, MIM_Y - 0.2, MIM_X + span + 0.2, MIM_Y + span + 1.2)
hole = draw.db.DBox(flt_x - 0.8, MIM_Y - 0.2, flt_x + 0.8, MIM_Y + MIM_PITCH + MIM_UNIT + 0.2)
sheet.top.shapes(sheet.index["m3"]).insert(
    draw.db.Region(plate.to_itype(sheet.layout.dbu)) - draw.db.Region(hole.to_itype(sheet.layout.dbu)))

# dummies tied to the sheet above themselves
for (column, row), net in UNITS.items():
    if net != "vss":
        continue
    x = MIM_X + MIM_PITCH * column + MIM_UNIT / 2
    top = MIM_Y + MIM_PITCH * row + MIM_UNIT
    box("m4", x - 0.5, top - 0.1, x + 0.5, top + 1.3)
    box("via3", x - 0.1, top + 0.7, x + 0.1, top + 0.9)

# flt
box("m4", flt_x - 0.4, MIM_Y + MIM_PITCH + 11.5, MIM_X + MIM_PITCH, MIM_Y + MIM_PITCH + 13.5)
box("m4", flt_x - 0.4, MIM_Y - 2.3, flt_x + 0.4, MIM_Y + MIM_PITCH + 13.5)
sheet.via3(flt_x, MIM_Y - 2.0)
box("m3", flt_x - 0.25, MIM_Y - 6.25, flt_x + 0.25, MIM_Y - 2.0)
box("m3", flt_x - 0.25, MIM_Y - 6.25, track_x["flt"], MIM_Y - 5.75)
sheet.via2(track_x["flt"], MIM_Y - 6.0)
sheet.track_span["flt"].append(MIM_Y - 6.0)

# out
bus_y = MIM_Y - 4.0
box("m4", MIM_X - 2.0, bus_y - 0.5, MIM_X + span + 2.0, bus_y + 0.5)
for column in range(3):
    x = MIM_X + MIM_PITCH * column + MIM_UNIT / 2
    box("m4", x - 2.0, bus_y, x + 2.0, MIM_Y + 0.1)
for x, edge in ((MIM_X - 2.0, MIM_X), (MIM_X + span + 1.2, MIM_X + span)):
    y = MIM_Y + 2 * MIM_PITCH + MIM_UNIT / 2
    box("m4", x, bus_y, x + 0.8, y + 1.0)
    box("m4", min(x, edge), y - 1.0, max(x + 0.8, edge), y + 1.0)
out_x = MIM_X + span + 1.6
sheet.via3(out_x, bus_y)
box("m3", out_x, bus_y - 0.25, track_x["out"], bus_y + 0.25)
sheet.via2(track_x["out"], bus_y)
sheet.track_span["out"].append(bus_y)

sheet.wires()

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# The dummy strips run straight into the ring on m1. A bar between the
# strips and the nfets keeps every n-diffusion within the 15 um latch-up
# reach of a tap, and the capacitor sheet drops onto the left side.
left = slot_x(3 * GROUPS) - 3.65
right = P_FACE + 10.0 + 1.2 + 1.25
middle = N_RIGHT - 11.35
top_y = row_y["rail_high"]
sheet.ring(left, rail_low, right, top_y, bars=(middle,))
box("m2", track_x["vss"] - 0.2, min(sheet.track_span["vss"]) - 0.16,
    track_x["vss"] + 0.2, top_y)
via(track_x["vss"], top_y)
sheet_y = MIM_Y + MIM_PITCH + MIM_UNIT / 2
box("m3", left - 0.25, sheet_y - 0.5, MIM_X, sheet_y + 0.5)
via(left, sheet_y)
sheet.via2(left, sheet_y)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in ("vss", "ib", "inp", "inn", "out", "flt"):
    sheet.label(net, "m2", track_x[net], min(sheet.track_span[net]) + 0.5)
sheet.label("vdd", "m2", track_x["vdd_p"], min(sheet.track_span["vdd_p"]) + 0.5)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_gm1.gds")
