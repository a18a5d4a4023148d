# =============================================================================
# trim_dac.py              Drawn servo trim DAC and quad tail on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

FINGER_GAP = 0.5
GROUP_GAP  = 3.5
TRACK_STEP = 0.8
BAND_STEP  = 1.0
LEG_ROWS   = 15
LEG_COLS   = 5
ROW_PITCH  = 21.08                              # l = 20 finger and its gap
COL_PITCH  = 13.0
PORTS      = ["vdd", "vss", "ibt", "trim4", "trim3", "trim2", "trim1", "trim0",
              "fast", "tail"]

sheet = draw.Sheet("trim_dac", [], 0.0, TRACK_STEP)
box = sheet.box

# -----------------------------------------------------------------------------
# Unit pfet array
# -----------------------------------------------------------------------------
# Every unit of the diode, the fixed leg and the five binary legs sits in one
# grid of 5 columns by 15 rows. XM0U01 takes the centre cell and every other
# group is point-symmetric about it, except that 3 units of the fixed leg
# form a triangle with its centroid at the centre. The 7 cells left over are
# dummies on the same pattern. Both cells of a pair face the same way, since
# fingers alternate in orientation row by row, so each group takes as many
# pairs on odd rows as on even ones to cancel the source-drain asymmetry.
LEG_NETS = {
    "D": ("vdd", "vbd", "vbd"),
    "C": ("vdd", "vbd", "sum"),
    "0": ("vdd", "vbd", "l0"),
    "1": ("vdd", "vbd", "l1"),
    "2": ("vdd", "vbd", "l2"),
    "3": ("vdd", "vbd", "l3"),
    "4": ("vdd", "vbd", "l4"),
    "X": draw.DUMMY["p"],
}
LEG_PAIRS = {"C": 10, "4": 8, "D": 7, "3": 4, "2": 2, "1": 1}


def leg_grid():
    """Letters of the grid, keyed (row, column)"""
    r, c = LEG_ROWS // 2, LEG_COLS // 2
    grid = {(r, c): "0"}
    for cell in ((r + 6, c), (r - 3, c - 2), (r - 3, c + 2)):
        grid[cell] = "C"
    for cell in ((r - 6, c), (r + 3, c + 2), (r + 3, c - 2),
                 (0, 0), (2 * r, 2 * c), (0, 2 * c), (2 * r, 0)):
        grid[cell] = "X"

    def mirror(cell):
        return 2 * r - cell[0], 2 * c - cell[1]

    def distance(cell):
        return ((cell[0] - r) * ROW_PITCH) ** 2 + ((cell[1] - c) * COL_PITCH) ** 2

    free = [(row, col) for row in range(LEG_ROWS) for col in range(LEG_COLS)
            if (row, col) not in grid]
    pairs = sorted({min(cell, mirror(cell)) for cell in free}, key=distance)

    # half of each group's pairs on odd rows, half on even
    shares, side = {}, 0
    for leg, count in LEG_PAIRS.items():
        shares[leg] = [count // 2, count // 2]
        if count % 2:
            shares[leg][side] += 1
            side = 1 - side

    # spread each group from the centre outwards in proportion to its size
    for parity in (0, 1):
        cells = [cell for cell in pairs if cell[0] % 2 == parity]
        share = {leg: shares[leg][parity] for leg in LEG_PAIRS}
        assert sum(share.values()) == len(cells)
        taken = dict.fromkeys(LEG_PAIRS, 0)
        for k, cell in enumerate(cells):
            leg = max(LEG_PAIRS, key=lambda g: share[g] * (k + 1) / len(cells) - taken[g])
            taken[leg] += 1
            grid[cell] = grid[mirror(cell)] = leg
    return grid


grid = leg_grid()
leg_columns = [[LEG_NETS[grid[row, col]] for row in range(LEG_ROWS)]
               for col in range(LEG_COLS)]

# -----------------------------------------------------------------------------
# Nfet columns
# -----------------------------------------------------------------------------
# The five series sink units sit between the ten diode units, five on each
# side. In the divide by 100, Q1..Q5 run up one column beside five sum diode
# units and Q6..Q10 up the next beside the other five, so the chain and the
# diode share a centroid and every series unit abuts its neighbour. XMQF1
# tops the first of these columns and a dummy the second.
def chain(prefix, gate, count, first, last):
    """Series units from drain first to source last, as source, gate, drain"""
    nodes = [first] + ["%s%d" % (prefix, k) for k in range(1, count)] + [last]
    return [(nodes[k + 1], gate, nodes[k]) for k in range(count)]


input_diode = ("vss", "ibt", "ibt")
sink = chain("s", "ibt", 5, "vbd", "vss")
sum_diode = ("vss", "sum", "sum")
tail_chain = chain("t", "sum", 10, "tail", "vss")
switches = [("sum", "trim%d" % k, "l%d" % k) for k in range(5)]
switches.append(("tf", "fast", "tail"))

# Each column is a list of groups: kind, w, l and the nets of every unit
COLUMNS = [[("p", 2.0, 20.0, units)] for units in leg_columns]
COLUMNS += [
    [("n", 2.0, 10.0, [input_diode] * 5 + sink + [input_diode] * 5),
     ("n", 1.0, 4.0, switches)],
    [("n", 2.0, 20.0, tail_chain[:5] + [sum_diode] * 5 + [("vss", "sum", "tf")])],
    [("n", 2.0, 20.0, [sum_diode] * 5 + tail_chain[5:] + [draw.DUMMY["n"]])],
]


# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------
def group(right, y, kind, w, l, units):
    """A stack of equal fingers with a dummy at each end; pfets get their
    n-well. Returns the top of the diffusion."""
    start = y
    dummy = draw.DUMMY[kind]
    for k, nets in enumerate([dummy] + units + [dummy]):
        y = sheet.finger(right, y, w, l, nets, flip=k % 2 == 0) + FINGER_GAP
    top = y - FINGER_GAP
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, right - w - 0.25, start - 0.25, right + 0.13, top + 0.25)
    if kind == "p":
        sheet.well(right - w, start, right, top)
    return top


def column_nets(groups):
    """Rail first, then the nets in order of appearance"""
    rail = "vdd" if groups[0][0] == "p" else "vss"
    nets = [rail]
    for kind, w, l, units in groups:
        for unit in units:
            nets += [net for net in unit if net not in nets]
    return nets


# Every leg column gets the same tracks, so the grid has one column pitch
LEG_TRACKS = ["vdd", "vbd", "sum", "l0", "l1", "l2", "l3", "l4"]

# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------
# Nets that leave their column, and the ports, take a line of an m3 band
# below the columns.
regions = [set(column_nets(groups)) for groups in COLUMNS]
band_nets = [net for net in ["vdd", "vbd", "sum", "l0", "l1", "l2", "l3", "l4", "ibt",
                             "trim0", "trim1", "trim2", "trim3", "trim4", "fast", "tail",
                             "tf", "t5"]
        if sum(net in region for region in regions) > 1 or net in PORTS]
left = 0.0
band = draw.Band(sheet, band_nets, 3.0, BAND_STEP)
band_y, band_x, band_top = band.y, band.x, band.top

# -----------------------------------------------------------------------------
# Device columns
# -----------------------------------------------------------------------------
# A substrate tap bar runs on the left of every column and its m2 track bus
# on its right.
column_y = band_top + 4.0
tap_bars = []
x = left
tops, columns = [], []
for groups in COLUMNS:
    if x > left:
        tap_bars.append(x)
    width = max(w for kind, w, l, units in groups)
    right = x + 3.0 + width
    nets = LEG_TRACKS if groups[0][0] == "p" else column_nets(groups)
    sheet.track_x = {net: right + 1.2 + TRACK_STEP * k for k, net in enumerate(nets)}
    sheet.track_span = {}
    y = column_y
    for kind, w, l, units in groups:
        y = group(right, y, kind, w, l, units) + GROUP_GAP
    tops.append(y)
    columns.append((sheet.track_x, sheet.track_span))
    x = sheet.track_x[nets[-1]] + 1.2

top_y = max(tops) + 3.0
right_edge = x + 1.0

band.wire(columns, top_y)

band.lines()

# -----------------------------------------------------------------------------
# Substrate ring and tap bars on vss
# -----------------------------------------------------------------------------
sheet.ring(left, 0.0, right_edge, top_y)
for x in tap_bars:
    sheet.tap(x, band_top + 1.5, x + 0.5, top_y)

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for net in PORTS:
    if net != "vss":
        sheet.label(net, "m3", min(band_x[net]), band_y[net])
box("m1_pin", left - 0.25, -0.25, left + 0.25, 0.25)
sheet.top.shapes(sheet.index["m1_text"]).insert(draw.db.DText("vss", left, 0.0))

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_dac.gds")
