# =============================================================================
# detector.py              Drawn overload detector on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Strips of one unit body make up both dividers: 16 for XRH and 19 for each
# of XRL1..XRL3, which the schematic gives as l = 1723.2 and 2046.3.
BODY         = 107.7
RES_PITCH    = 1.0
RH_STRIPS    = 16
RL_STRIPS    = 57
FINGER_GAP   = 0.5
GROUP_GAP    = 3.5
TRACK_STEP   = 0.8
BAND_STEP    = 1.0
PORTS        = ["vdd", "vss", "amp", "vcm", "inp", "fr", "ib", "ovl", "fast"]
QUIET        = {"vdd", "vcm", "vhi", "vlo", "ib", "pb", "qd", "tu", "tl", "ft", "fs",
                "fr", "suv", "slv", "kn", "snp", "na", "nb"}
SERIES       = {"r", "su", "sl"}

sheet = draw.Sheet("detector", [], 0.0, TRACK_STEP)
box, via = sheet.box, sheet.via


# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------
# Devices as drawn: kind, l and the nets of source, gate and drain. LVS
# holds this table to circuits/detector.sp.
DEVICES = {
    "XMB0":   ("n", 20,   ("vss", "ib", "ib")),
    "XMB1":   ("n", 20,   ("vss", "ib", "pb")),
    "XMPB":   ("p", 8,    ("vdd", "pb", "pb")),
    "XMH":    ("n", 20,   ("vss", "ib", "vhi")),
    "XMLP":   ("p", 8,    ("vdd", "pb", "vcm")),
    "XML":    ("n", 20,   ("vss", "ib", "vlo")),
    "XMFA":   ("n", 2,    ("fa", "amp", "vdd")),
    "XMFH":   ("n", 2,    ("fh", "vhi", "vdd")),
    "XMSA":   ("n", 20,   ("vss", "ib", "fa")),
    "XMSH":   ("n", 20,   ("vss", "ib", "fh")),
    "XMTU":   ("n", 20,   ("vss", "ib", "tu")),
    "XMU1":   ("n", 2,    ("tu", "fh", "du")),
    "XMU2":   ("n", 2,    ("tu", "fa", "cu")),
    "XMU3":   ("p", 2,    ("vdd", "du", "du")),
    "XMU4":   ("p", 2,    ("vdd", "du", "cu")),
    "XMU5":   ("p", 1,    ("vdd", "cu", "tripu")),
    "XMU6":   ("n", 20,   ("vss", "ib", "tripu")),
    "XMTL":   ("p", 8,    ("vdd", "pb", "tl")),
    "XML1":   ("p", 2,    ("tl", "amp", "dl")),
    "XML2":   ("p", 2,    ("tl", "vlo", "cl")),
    "XML3":   ("n", 4,    ("vss", "dl", "dl")),
    "XML4":   ("n", 4,    ("vss", "dl", "cl")),
    "XML5":   ("n", 1,    ("vss", "cl", "tripl")),
    "XML6":   ("p", 8,    ("vdd", "pb", "tripl")),
    "XMK2":   ("n", 0.5,  ("vss", "tripl", "tn")),
    "XMK3":   ("n", 0.5,  ("vss", "tripu", "tn")),
    "XMK4":   ("p", 0.5,  ("kn", "tripl", "tn")),
    "XMK5":   ("p", 0.5,  ("vdd", "tripu", "kn")),
    "XMK6":   ("p", 0.5,  ("vdd", "tn", "hold")),
    "XMQ0":   ("p", 8,    ("vdd", "pb", "qd")),
    "XMD0":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD1":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD2":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD3":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD4":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD5":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD6":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD7":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD8":   ("n", 10,   ("vss", "qd", "qd")),
    "XMD9":   ("n", 10,   ("vss", "qd", "qd")),
    "XMR1":   ("n", 10,   ("r1", "qd", "hold")),
    "XMR2":   ("n", 10,   ("r2", "qd", "r1")),
    "XMR3":   ("n", 10,   ("r3", "qd", "r2")),
    "XMR4":   ("n", 10,   ("r4", "qd", "r3")),
    "XMR5":   ("n", 10,   ("r5", "qd", "r4")),
    "XMRB":   ("n", 0.5,  ("vss", "swn", "r5")),
    "XMR6":   ("n", 10,   ("r6", "qd", "r5")),
    "XMR7":   ("n", 10,   ("r7", "qd", "r6")),
    "XMR8":   ("n", 10,   ("r8", "qd", "r7")),
    "XMR9":   ("n", 10,   ("r9", "qd", "r8")),
    "XMR10":  ("n", 10,   ("r10", "qd", "r9")),
    "XMR11":  ("n", 10,   ("r11", "qd", "r10")),
    "XMR12":  ("n", 10,   ("r12", "qd", "r11")),
    "XMR13":  ("n", 10,   ("r13", "qd", "r12")),
    "XMR14":  ("n", 10,   ("r14", "qd", "r13")),
    "XMR15":  ("n", 10,   ("vss", "qd", "r14")),
    "XMI1":   ("p", 4,    ("vdd", "hold", "hn")),
    "XMI2":   ("n", 4,    ("vss", "hold", "hn")),
    "XMI3":   ("p", 0.15, ("vdd", "hn", "ovl")),
    "XMI4":   ("n", 0.15, ("vss", "hn", "ovl")),
    "XMSuI1": ("p", 0.5,  ("vdd", "tripu", "tun")),
    "XMSuI2": ("n", 0.5,  ("vss", "tripu", "tun")),
    "XMSu0":  ("p", 8,    ("vdd", "pb", "su1")),
    "XMSu1":  ("p", 8,    ("su1", "pb", "su2")),
    "XMSu2":  ("p", 8,    ("su2", "pb", "su3")),
    "XMSu3":  ("p", 8,    ("su3", "pb", "suv")),
    "XMSu4":  ("p", 0.5,  ("suv", "tun", "satu")),
    "XMSu5":  ("n", 0.5,  ("vss", "tun", "satu")),
    "XMSlI1": ("p", 0.5,  ("vdd", "tripl", "tln")),
    "XMSlI2": ("n", 0.5,  ("vss", "tripl", "tln")),
    "XMSl0":  ("p", 8,    ("vdd", "pb", "sl1")),
    "XMSl1":  ("p", 8,    ("sl1", "pb", "sl2")),
    "XMSl2":  ("p", 8,    ("sl2", "pb", "sl3")),
    "XMSl3":  ("p", 8,    ("sl3", "pb", "slv")),
    "XMSl4":  ("p", 0.5,  ("slv", "tln", "satl")),
    "XMSl5":  ("n", 0.5,  ("vss", "tln", "satl")),
    "XMN1":   ("n", 0.5,  ("vss", "satu", "sn")),
    "XMN2":   ("n", 0.5,  ("vss", "satl", "sn")),
    "XMN3":   ("p", 0.5,  ("vdd", "satu", "snp")),
    "XMN4":   ("p", 0.5,  ("snp", "satl", "sn")),
    "XMN5":   ("p", 0.5,  ("vdd", "sb", "q")),
    "XMN7":   ("p", 0.5,  ("vdd", "sn", "sa")),
    "XMN8":   ("n", 0.5,  ("vss", "sn", "sa")),
    "XMN9":   ("p", 0.5,  ("vdd", "sa", "sb")),
    "XMN10":  ("n", 0.5,  ("vss", "sa", "sb")),
    "XMN6":   ("n", 0.5,  ("vss", "hn", "q")),
    "XMA1":   ("p", 0.5,  ("vdd", "q", "swn")),
    "XMA2":   ("p", 0.5,  ("vdd", "fr", "swn")),
    "XMA3":   ("n", 0.5,  ("na", "q", "swn")),
    "XMA4":   ("n", 0.5,  ("vss", "fr", "na")),
    "XMA5":   ("p", 0.5,  ("vdd", "swn", "sw")),
    "XMA6":   ("n", 0.5,  ("vss", "swn", "sw")),
    "XMB2":   ("p", 0.5,  ("vdd", "sw", "fastn")),
    "XMB3":   ("p", 0.5,  ("vdd", "tn", "fastn")),
    "XMB4":   ("n", 0.5,  ("nb", "sw", "fastn")),
    "XMB5":   ("n", 0.5,  ("vss", "tn", "nb")),
    "XMB6":   ("p", 0.5,  ("vdd", "fastn", "fast")),
    "XMB7":   ("n", 0.5,  ("vss", "fastn", "fast")),
    "XMFT":   ("n", 20,   ("vss", "ib", "ft")),
    "XMFE":   ("n", 0.5,  ("ft", "sw", "fs")),
    "XMFP":   ("n", 4,    ("fs", "vcm", "fd")),
    "XMFN":   ("n", 4,    ("fs", "inp", "inp")),
    "XMFD":   ("p", 4,    ("vdd", "fd", "fd")),
    "XMFO":   ("p", 4,    ("vdd", "fd", "inp")),
    "XMFU":   ("p", 0.5,  ("vdd", "sw", "fd")),
}


def fingers(*names, w):
    return [(name, w) for name in names]


def centroid(first, second, w):
    """ABBA, each finger half of the device"""
    return fingers(first, second, second, first, w=w)


# -----------------------------------------------------------------------------
# Device groups and columns
# -----------------------------------------------------------------------------
def group(right, y, kind, entries):
    """A stack of fingers with a dummy at each end sized as its neighbour;
    the fingers may differ in w and l. Returns the top of the diffusion."""
    rows = [(entries[0][1], DEVICES[entries[0][0]][1], draw.DUMMY[kind])]
    rows += [(w, DEVICES[name][1], DEVICES[name][2]) for name, w in entries]
    rows += [(entries[-1][1], DEVICES[entries[-1][0]][1], draw.DUMMY[kind])]
    start = y
    for k, (w, length, nets) in enumerate(rows):
        y = sheet.finger(right, y, w, length, nets, flip=k % 2 == 0) + FINGER_GAP
    top = y - FINGER_GAP
    width = max(w for w, length, nets in rows)
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, right - width - 0.25, start - 0.25, right + 0.13, top + 0.25)
    if kind == "p":
        sheet.well(right - width, start, right, top)
    return top


def interleave(nets):
    """Bias and slow nets between the switching ones, to keep long parallel
    lines of two signals apart"""
    quiet = sorted(net for net in nets if net in QUIET or net.rstrip("0123456789") in SERIES)
    loud = sorted(set(nets) - set(quiet))
    order = []
    for k in range(max(len(quiet), len(loud))):
        order += quiet[k:k + 1] + loud[k:k + 1]
    return order


def column_nets(groups):
    nets = set()
    for kind, entries in groups:
        nets |= set(draw.DUMMY[kind])
        for name, w in entries:
            nets |= set(DEVICES[name][2])
    return ["vss"] + interleave(nets - {"vss"})


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# From the bottom: substrate ring, the m3 band that joins the regions, then
# the resistor strips under the MIM tiles and the device columns, each
# column with a substrate tap bar on its left and its own m2 track bus on
# its right.
COLUMNS = [
    [("n", fingers("XMH", "XMSA", "XMSH", "XMU6", w=2.0)),
     ("n", centroid("XMFA", "XMFH", 2.0) + centroid("XMU1", "XMU2", 2.0))],
    [("n", fingers("XMB1", "XML", w=4.0) + fingers("XMB0", w=8.0)
      + fingers("XMTU", w=4.0) + fingers("XMFT", "XMFT", w=8.0))],
    [("n", fingers(*["XMD%d" % k for k in range(10)], "XMR1", "XMR2", "XMR3", w=2.0))],
    [("n", fingers(*["XMR%d" % k for k in range(4, 16)], w=2.0))],
    [("p", fingers("XMPB", "XMLP", "XMTL", w=8.0) + fingers("XML6", "XMQ0", w=4.0)
      + fingers("XMSu0", "XMSl0", "XMSu1", "XMSl1", "XMSu2", "XMSl2", "XMSu3", "XMSl3", w=1.0)),
     ("p", centroid("XMU3", "XMU4", 1.0) + centroid("XML1", "XML2", 4.0)
      + fingers("XMU5", w=2.0))],
    [("n", centroid("XMFP", "XMFN", 2.0) + centroid("XML3", "XML4", 1.0)
      + fingers("XMI2", w=0.5) + fingers("XML5", w=2.0)),
     ("p", centroid("XMFD", "XMFO", 1.0) + fingers("XMI1", w=0.5)),
     ("n", fingers("XMK2", "XMK3", "XMSuI2", "XMSlI2", "XMN1", "XMN2", "XMN8", "XMN10",
                   "XMN6", "XMA6", "XMB7", w=0.5)
      + fingers("XMRB", "XMSu5", "XMSl5", "XMA3", "XMA4", "XMB4", "XMB5", "XMFE", w=1.0)
      + fingers("XMI4", w=2.0)),
     ("p", fingers("XMK4", "XMK5", "XMSuI1", "XMSu4", "XMSlI1", "XMSl4", "XMN3", "XMN4",
                   "XMN5", "XMN7", "XMN9", "XMA1", "XMA2", "XMA5", "XMB2", "XMB3", "XMB6",
                   w=1.0)
      + fingers("XMK6", w=2.0) + fingers("XMFU", w=0.5) + fingers("XMI3", w=4.0))],
]
HOLD_CAP     = 50.0
TIMER_CAP    = 30.0
MODE_CAP     = 15.0
MIM_NETS     = {"hold", "satu", "satl", "q"}
RES_ENDS = {"vdd": (1, "bottom"), "vhi": (RH_STRIPS, "bottom"),
            "vcm": (RH_STRIPS + 1, "bottom"), "vlo": (RH_STRIPS + RL_STRIPS, "top")}

# Nets that leave their region take a line of the band
regions = [set(column_nets(groups)) for groups in COLUMNS]
regions += [set(RES_ENDS), MIM_NETS]
band_nets = interleave({net for region in regions for net in region
                       if sum(net in other for other in regions) > 1 or net in PORTS} - {"vss"})
left = 0.0
band = draw.Band(sheet, band_nets, 3.0, BAND_STEP)
band_y, band_x, band_top = band.y, band.x, band.top

# -----------------------------------------------------------------------------
# Threshold resistors
# -----------------------------------------------------------------------------
# One row of unit strips: a dummy, XRH as 16 strips from vdd to vhi, XRL as
# 57 strips from vcm to vlo, a dummy. Adjacent strips are joined head to
# head on m1, alternately at the top and the bottom.
res_y = band_top + 5.0
res_x0 = left + 3.0
strip_x = [res_x0 + RES_PITCH * k for k in range(RH_STRIPS + RL_STRIPS + 2)]
top_end, bottom_end = res_y + BODY + 2.07, res_y - 2.07
sheet.row_y["rail_top"], sheet.row_y["rail_bottom"] = top_end, bottom_end
for x in strip_x:
    sheet.resistor(x, BODY, "rail_top", "rail_bottom", y=res_y)
sheet.resistor_implants(strip_x[0], strip_x[-1], res_y, BODY)

for first, last in ((1, RH_STRIPS), (RH_STRIPS + 1, RH_STRIPS + RL_STRIPS)):
    for k in range(first, last):
        if (k - first) % 2 == 0:
            box("m1", strip_x[k] - 0.125, top_end - 0.5, strip_x[k + 1] + 0.125, top_end)
        else:
            box("m1", strip_x[k] - 0.125, bottom_end, strip_x[k + 1] + 0.125, bottom_end + 0.5)

for net, (k, end) in RES_ENDS.items():
    y = res_y + BODY + 1.0 if end == "top" else res_y - 1.0
    via(strip_x[k], y)
    box("m2", strip_x[k] - 0.2, band_y[net] - 0.16, strip_x[k] + 0.2, y + 0.16)
    band.drop(net, strip_x[k])

# -----------------------------------------------------------------------------
# Device columns
# -----------------------------------------------------------------------------
column_y = band_top + 4.0
tap_bars = [left]
x = strip_x[-1] + 3.0
tops, columns = [], []
for groups in COLUMNS:
    tap_bars.append(x)
    width = max(w for kind, entries in groups for name, w in entries)
    right = x + 3.0 + width
    nets = column_nets(groups)
    sheet.track_x = {net: right + 1.2 + TRACK_STEP * k for k, net in enumerate(nets)}
    sheet.track_span = {}
    y = column_y
    for kind, entries in groups:
        y = group(right, y, kind, entries) + GROUP_GAP
    tops.append(y)
    columns.append((sheet.track_x, sheet.track_span))
    x = sheet.track_x[nets[-1]] + 1.2

top_y = max(tops) + 3.0
right_edge = x + 1.0

band.wire(columns, top_y)

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# The tiles sit over the resistor row, the timer pair side by side at the
# bottom. Top plates run down to their band lines on m4, the upper tiles'
# beside the timer pair. Bottom plates reach the ring on the left through
# a via stack, XCSl's through XCSu's.
def plate(x, y, size, net, strap_x=None):
    sheet.mim(x, y, size, size)
    if strap_x is None:
        strap_x = x + size / 2
        box("m4", strap_x - 0.5, band_y[net] - 0.165, strap_x + 0.5, y + 1.0)
    else:
        box("m4", x + size - 1.0, y + 1.0, strap_x + 0.5, y + 2.0)
        box("m4", strap_x - 0.5, band_y[net] - 0.165, strap_x + 0.5, y + 2.0)
    sheet.via3(strap_x, band_y[net])
    band_x[net].append(strap_x)


def plate_to_ring(x, y):
    box("m3", left - 0.25, y - 0.5, x, y + 0.5)
    sheet.via2(left, y)
    via(left, y)


mim_x = res_x0 + 0.5
plate(mim_x, res_y, TIMER_CAP, "satu")
plate(mim_x + TIMER_CAP + 3.0, res_y, TIMER_CAP, "satl")
box("m3", mim_x + TIMER_CAP, res_y + TIMER_CAP / 2 - 0.5,
    mim_x + TIMER_CAP + 3.0, res_y + TIMER_CAP / 2 + 0.5)
plate_to_ring(mim_x, res_y + TIMER_CAP / 2)

mode_y = res_y + TIMER_CAP + 3.0
strap_x = mim_x + 2 * TIMER_CAP + 6.0
plate(mim_x, mode_y, MODE_CAP, "q", strap_x)
plate_to_ring(mim_x, mode_y + MODE_CAP / 2)

hold_y = mode_y + MODE_CAP + 3.0
plate(mim_x, hold_y, HOLD_CAP, "hold", strap_x + 2.5)
plate_to_ring(mim_x, hold_y + HOLD_CAP / 2)

# -----------------------------------------------------------------------------
# Band lines
# -----------------------------------------------------------------------------
band.lines()

# -----------------------------------------------------------------------------
# Substrate ring and tap bars on vss
# -----------------------------------------------------------------------------
# The dummy strips run into the tap bars on each side of the resistor row.
sheet.ring(left, 0.0, right_edge, top_y)
for x in tap_bars[1:]:
    sheet.tap(x, band_top + 1.5, x + 0.5, top_y)
for y1, y2 in ((bottom_end, bottom_end + 0.5), (top_end - 0.5, top_end)):
    box("m1", left, y1, strip_x[0] + 0.125, y2)
    box("m1", strip_x[-1] - 0.125, y1, tap_bars[1] + 0.25, y2)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
# Every port but vss has a band line
for net in PORTS[:1] + PORTS[2:]:
    sheet.label(net, "m3", min(band_x[net]), band_y[net])
box("m1_pin", left - 0.25, -0.25, left + 0.25, 0.25)
sheet.top.shapes(sheet.index["m1_text"]).insert(draw.db.DText("vss", left, 0.0))

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
