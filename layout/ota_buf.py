# =============================================================================
# ota_buf.py               Drawn output buffer on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

RIGHT  = 12.0
TRACKS = ["vss", "vdd", "ib", "vbp", "vbc", "vbn", "tail", "inp", "inn",
          "f1", "f2", "d1", "m1", "m2", "out"]
MIM_W, MIM_L = 27.0, 28.0

sheet = draw.Sheet("ota_buf", TRACKS, RIGHT + 1.2)
track_x = sheet.track_x


def nfets(y, w, l, pattern, devices, ends=True):
    return sheet.array(RIGHT, y, w, l, pattern, devices, ends=ends) + 0.5


def pfets(y, w, l, pattern, devices, ends=True):
    return sheet.array(RIGHT, y, w, l, pattern, devices, kind="p", ends=ends) + 0.5


# -----------------------------------------------------------------------------
# Input pair, tail and bias nfets
# -----------------------------------------------------------------------------
# The pair and every matched pair below are common-centroid, each device with
# as many fingers of each orientation.
y = nfets(0.0, 10.0, 1.0, "ABBAABBA",
          {"A": ("tail", "inp", "f1"), "B": ("tail", "inn", "f2")})
y = nfets(y, 9.0, 4.0, "TTTTTTTT", {"T": ("vss", "ib", "tail")})
y = nfets(y, 10.0, 4.0, "AA", {"A": ("vss", "ib", "ib")})
y = nfets(y, 8.0, 4.0, "B", {"B": ("vss", "ib", "vbp")}, ends=False)
y = nfets(y, 5.0, 4.0, "C", {"C": ("vss", "ib", "vbc")}, ends=False)
y = nfets(y, 2.0, 4.0, "ABBA", {"A": ("vss", "d1", "m1"), "B": ("vss", "d1", "m2")})
y = nfets(y, 2.5, 1.0, "ABBA", {"A": ("m1", "vbn", "d1"), "B": ("m2", "vbn", "out")})
y = nfets(y, 0.5, 20.0, "N", {"N": ("vss", "vbn", "vbn")}, ends=False)
n_top = y

# -----------------------------------------------------------------------------
# Folding sources, cascodes, bias pfets and slew boost
# -----------------------------------------------------------------------------
p_bottom = y = n_top + 2.5
y = pfets(y, 8.0, 4.0, "ABBAABBAABBA",
          {"A": ("vdd", "vbp", "f1"), "B": ("vdd", "vbp", "f2")})
y = pfets(y, 8.0, 4.0, "AB", {"A": ("vdd", "vbp", "vbp"), "B": ("vdd", "vbp", "vbn")})
y = pfets(y, 5.0, 1.0, "ABBA", {"A": ("f1", "vbc", "d1"), "B": ("f2", "vbc", "out")})
y = pfets(y, 6.0, 1.0, "S", {"S": ("vdd", "f1", "out")})
y = pfets(y, 2.0, 20.0, "C", {"C": ("vdd", "vbc", "vbc")}, ends=False)
sheet.well(RIGHT - 10.0, p_bottom, RIGHT, y - 1.0)
p_top = y - 1.0

# -----------------------------------------------------------------------------
# Compensation capacitor
# -----------------------------------------------------------------------------
# XCC sits above the pfets. Its top plate comes down on m4 to the out track,
# and its bottom plate goes up onto the vss ring.
mim_x, mim_y = RIGHT - 11.0, p_top + 4.0
sheet.mim(mim_x, mim_y, MIM_W, MIM_L)

out_y = mim_y - 2.0
x = track_x["out"]
sheet.box("m4", x - 0.5, out_y - 0.5, x + 0.5, mim_y + 1.0)
sheet.via3(x, out_y)
sheet.via2(x, out_y)
sheet.track_span["out"].append(out_y)

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
# The port tracks reach down to one row of pins above the ring
PORTS, PIN_Y = ("vdd", "ib", "inp", "inn", "out"), -1.5
for net in PORTS:
    sheet.track_span.setdefault(net, []).append(PIN_Y)
sheet.wires()
left, right = RIGHT - 12.0, max(track_x["out"] + 2.0, mim_x + MIM_W + 1.5)
bottom, top = -3.0, mim_y + MIM_L + 3.0
sheet.ring(left, bottom, right, top)

sheet.box("m3", mim_x - 0.2, mim_y + MIM_L, mim_x + 2.0, top)
sheet.via2(mim_x + 0.5, top)
sheet.via(mim_x + 0.5, top)

sheet.box("m2", track_x["vss"] - 0.2, bottom, track_x["vss"] + 0.2,
          min(sheet.track_span["vss"]))
sheet.via(track_x["vss"], bottom)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in PORTS:
    sheet.label(net, "m2", track_x[net], PIN_Y)
sheet.label("vss", "m1", left, (bottom + top) / 2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_buf.gds")
