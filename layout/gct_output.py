# =============================================================================
# gct_output.py            Drawn GCT tails, folding and output mirror
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Two device columns, each with its own track bus on its right: N holds the
# nfets, P the pfets in one n-well. A track is keyed column:net, and the six
# nets that both columns use are tied on m3 in a channel above them.
#
# Supply ripple reaches int two ways, so int runs between quiet nets, and
# pg, the output mirror's gate, between the pfet biases, which follow vdd as
# pg does. Capacitance from int to pg couples ripple straight in, and every
# capacitive current of pg to a quiet net is mirrored into int. 20 fF from
# int to pg and 14 fF from pg to vss let 45 pA/V of 100 Hz ripple into int.
TRACK_STEP = 0.8
FINGER_GAP = 0.5
ROW_GAP    = 1.0
RIGHT      = {"n": 6.5, "p": 39.0}
WELL_LEFT  = RIGHT["p"] - 11.5
MIDDLE_BAR = 23.6
RING_LOW   = -4.5
TRACKS     = {
    "n": ["vss", "ibg", "sa", "sb", "ta", "tb", "b0", "b1", "b2", "b3",
          "vbp", "vbpc", "pg", "vbpo", "nm", "vbnc", "oa", "int", "ob"],
    "p": ["vdd", "vbp", "pg", "vbpc", "vbpo", "xb", "xa", "p1", "p2", "fa",
          "fb", "vbnc", "da", "int", "db"],
}
CHANNEL    = ["vbp", "pg", "vbpc", "vbpo", "vbnc", "int"]
PORTS      = {"n": ["ibg", "sa", "sb", "oa", "ob"],
              "p": ["vdd", "fa", "fb", "da", "db", "int"]}
DUMMY      = {"n": ("vss", "vss", "vss"), "p": ("vdd", "vdd", "vdd")}

sheet = draw.Sheet("gct_output", [], 0.0, TRACK_STEP)
box, via, via2 = sheet.box, sheet.via, sheet.via2
track_x, track_span = sheet.track_x, sheet.track_span

for column, nets in TRACKS.items():
    for k, net in enumerate(nets):
        track_x[column + ":" + net] = RIGHT[column] + 1.2 + TRACK_STEP * k


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
def row(column, y, l, fingers):
    """Fingers (width, nets) right-aligned in a column, mirrored finger by
    finger under one implant as wide as the widest; returns the y above"""
    right, start = RIGHT[column], y
    for k, (w, nets) in enumerate(fingers):
        keys = tuple(column + ":" + net for net in nets)
        top = sheet.finger(right, y, w, l, keys, flip=k % 2 == 0)
        y = top + FINGER_GAP
    widest = max(w for w, _ in fingers)
    implant = "nsdm" if column == "n" else "psdm"
    box(implant, right - widest - 0.25, start - 0.25, right + 0.13, top + 0.25)
    return top + ROW_GAP


def matched(column, y, w, l, pattern, devices):
    """A pattern of equal fingers with a dummy at each end"""
    fingers = [(w, devices.get(name, DUMMY[column])) for name in "D" + pattern + "D"]
    return row(column, y, l, fingers)


# -----------------------------------------------------------------------------
# Column N: cascode bias, tails, bias mirrors and quad drain cascodes
# -----------------------------------------------------------------------------
# XMN1 and XMN2 in four 5 um fingers each
y = row("n", 0.0, 2.0, [(5.0, ("vss", "nm", "nm"))] * 4
                      + [(5.0, ("nm", "vbnc", "vbnc"))] * 4)

# The split tails and their replica share one centroid. Each is two 2 um
# fingers of each series part, the lower part (a, b, r) beside the upper
# (A, B, R), and every part has one finger of each orientation.
y = matched("n", y, 2.0, 20.0, "aAbBrRRrBbAa",
            {"a": ("vss", "ibg", "ta"), "A": ("ta", "ibg", "sa"),
             "b": ("vss", "ibg", "tb"), "B": ("tb", "ibg", "sb"),
             "r": ("vss", "ibg", "b0"), "R": ("b0", "ibg", "ibg")})

# XMB1A/B in the 2 um fingers of XMB0A/B. The models are binned by finger
# width, so a mirror drawn in other fingers than its reference would carry
# another current than the schematic's.
y = row("n", y, 20.0, [(2.0, DUMMY["n"]),
                       (2.0, ("vss", "ibg", "b1")),           # XMB1B
                       (2.0, ("vss", "ibg", "b1")),
                       (2.0, ("b1", "ibg", "vbp")),           # XMB1A
                       (2.0, ("b1", "ibg", "vbp")),
                       (0.8, ("b2", "ibg", "vbpc")),          # XMB2A
                       (0.8, ("vss", "ibg", "b2")),           # XMB2B
                       (0.8, ("vss", "ibg", "b3")),           # XMB3B
                       (0.8, ("b3", "ibg", "vbpo")),          # XMB3A
                       (0.8, DUMMY["n"])])

y = matched("n", y, 1.5, 20.0, "ABBA",
            {"A": ("oa", "vbnc", "int"), "B": ("ob", "vbnc", "pg")})
top_n = y - ROW_GAP

# -----------------------------------------------------------------------------
# Column P: folding sources, bias pfets, cascodes and the output mirror
# -----------------------------------------------------------------------------
# XMFA1/2 (A) and XMFB1/2 (B) about the replica XMP0 (P), all in 3 um fingers
y = matched("p", 0.0, 3.0, 20.0, "ABBAPPABBA",
            {"A": ("vdd", "vbp", "fa"), "B": ("vdd", "vbp", "fb"),
             "P": ("vdd", "vbp", "vbp")})

y = row("p", y, 20.0, [(1.0, DUMMY["p"]),
                       (1.0, ("vdd", "vbpc", "p2")),          # XMP1C
                       (1.0, ("p2", "vbpc", "p1")),           # XMP1B
                       (1.0, ("p1", "vbpc", "vbpc")),         # XMP1A
                       (0.6, ("vdd", "vbp", "vbnc")),         # XMP3
                       (0.6, DUMMY["p"])])

y = row("p", y, 2.0, [(8.0, ("vdd", "vbpo", "vbpo"))])       # XMP2

y = matched("p", y, 10.0, 1.0, "ABBA",
            {"A": ("fa", "vbpc", "da"), "B": ("fb", "vbpc", "db")})
y = matched("p", y, 7.5, 20.0, "ABBA",
            {"A": ("vdd", "pg", "xb"), "B": ("vdd", "pg", "xa")})
y = matched("p", y, 1.5, 20.0, "ABBA",
            {"A": ("xb", "vbpo", "pg"), "B": ("xa", "vbpo", "int")})
top_p = y - ROW_GAP
sheet.well(WELL_LEFT, 0.0, RIGHT["p"], top_p, net="p:vdd")

# -----------------------------------------------------------------------------
# Channel between columns
# -----------------------------------------------------------------------------
channel_y0 = max(top_n, top_p + 1.9) + 3.0
channel_y = {net: channel_y0 + TRACK_STEP * k for k, net in enumerate(CHANNEL)}
for net, y in channel_y.items():
    xs = [track_x[column + ":" + net] for column in TRACKS]
    for column in TRACKS:
        key = column + ":" + net
        via2(track_x[key], y)
        track_span[key].append(y)
    box("m3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
ring_high = channel_y[CHANNEL[-1]] + 2.0
ring_right = track_x["p:" + TRACKS["p"][-1]] + 1.6
sheet.ring(0.0, RING_LOW, ring_right, ring_high, bars=(MIDDLE_BAR,))
track_span["n:vss"].append(RING_LOW)
via(track_x["n:vss"], RING_LOW)
sheet.wires()

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for column, nets in PORTS.items():
    for net in nets:
        ys = track_span[column + ":" + net]
        sheet.label(net, "m2", track_x[column + ":" + net], (min(ys) + max(ys)) / 2)
sheet.label("vss", "m1", 0.0, (RING_LOW + ring_high) / 2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gct_output.gds")
