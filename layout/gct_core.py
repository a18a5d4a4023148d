# =============================================================================
# gct_core.py              Drawn Gilbert-cell core on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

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

sheet = draw.Sheet("gct_core", TRACKS, TRACK_X0, TRACK_STEP)
box, via, row_y, track_x = sheet.box, sheet.via, sheet.row_y, sheet.track_x


def array(y, w, l, pattern, devices):
    return sheet.array(DEV_RIGHT, y, w, l, pattern, devices)


def resistor(x, top_net, bottom_net):
    sheet.resistor(x, BODY, top_net, bottom_net)


# -----------------------------------------------------------------------------
# Degeneration resistor
# -----------------------------------------------------------------------------
# Strips run sa to sb as XR1..XR8. XR1..XR4 sit at slots 1, 4, 5 and 8 and
# XR5..XR8 at slots 2, 3, 6 and 7, so both halves share the array centroid.
chain = ["sa", "r1", "r2", "r3", "r4", "r5", "r6", "r7", "sb"]
for k, name in enumerate(["r1", "r3", "r5", "r7"]):
    row_y[name] = BODY + 3.0 + TRACK_STEP * k
for k, name in enumerate(["r2", "r4", "r6", "sa", "sb", "rail_low"]):
    row_y[name] = -3.0 - TRACK_STEP * k
row_y["rail_high"] = BODY + 3.0 + TRACK_STEP * 4

for slot, segment in enumerate(RES_ORDER):
    x = slot * RES_PITCH
    if segment == 0:
        resistor(x, "rail_high", "rail_low")
        continue
    first, second = chain[segment - 1], chain[segment]
    resistor(x, *((second, first) if segment % 2 else (first, second)))

edge = RES_PITCH * (len(RES_ORDER) - 1)
sheet.resistor_implants(0.0, edge, 0.0, BODY)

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
    sheet.join(net, sheet.track_x[net])
sheet.wires()

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# The dummy strips run straight into the ring on m1, so their rows are the
# ring itself. A bar between the resistor and the fingers keeps every
# diffusion within the 15 um latch-up reach of a tap.
left, right, middle = -4.0, track_x["ob"] + 2.0, DEV_RIGHT - 16.35
bottom, top_y = row_y["rail_low"], row_y["rail_high"]
sheet.ring(left, bottom, right, top_y, bars=(middle,))
box("m2", track_x["vss"] - 0.2, min(sheet.track_span["vss"]) - 0.16,
    track_x["vss"] + 0.2, top_y)
via(track_x["vss"], top_y)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in TRACKS[1:]:
    sheet.label(net, "m2", track_x[net], min(sheet.track_span[net]) + 0.5)
box("m1_pin", left, bottom - 0.25, left + 0.5, bottom + 0.25)
sheet.top.shapes(sheet.index["m1_text"]).insert(draw.db.DText("vss", left + 0.25, bottom))

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gct_core.gds")
