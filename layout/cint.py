# =============================================================================
# cint.py                  Drawn servo integrating capacitor on sky130A
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

TILE_W, TILE_L = 30.0, 49.9
GAP     = 3.0
COLUMNS = 2
ROWS    = 5

sheet = draw.Sheet("cint", ["vss", "int"], 0.0)
box = sheet.box
span_x = COLUMNS * TILE_W + (COLUMNS - 1) * GAP
span_y = ROWS * TILE_L + (ROWS - 1) * GAP

# -----------------------------------------------------------------------------
# Tiles
# -----------------------------------------------------------------------------
def origin(column, row):
    return column * (TILE_W + GAP), row * (TILE_L + GAP)


# The bottom plates are one m3 sheet on vss, and the top plates' m4 rings
# join across the gaps.
for column in range(COLUMNS):
    for row in range(ROWS):
        sheet.mim(*origin(column, row), TILE_W, TILE_L)
box("m3", -0.2, -0.2, span_x + 0.2, span_y + 0.2)

# each ring to the next, up the columns and across the rows
for column in range(COLUMNS):
    x = origin(column, 0)[0] + TILE_W / 2
    for row in range(ROWS - 1):
        top = origin(0, row)[1] + TILE_L
        box("m4", x - 0.5, top - 0.9, x + 0.5, top + GAP + 0.9)
for row in range(ROWS):
    y = origin(0, row)[1] + 0.4
    box("m4", TILE_W - 0.2, y - 0.3, TILE_W + GAP + 0.2, y + 0.5)

# int leaves below the middle of the array on m4 and drops to m3
exit_x = span_x / 2
box("m4", exit_x - 1.0, -4.0, exit_x + 1.0, 0.9)
for dx in (-0.4, 0.4):
    sheet.via3(exit_x + dx, -3.4)
box("m3", exit_x - 1.0, -4.0, exit_x + 1.0, -2.8)
sheet.label("int", "m3", exit_x, -3.4)

# -----------------------------------------------------------------------------
# Substrate ring on vss
# -----------------------------------------------------------------------------
left, right = -3.0, span_x + 3.0
bottom, top = -7.0, span_y + 3.0
sheet.ring(left, bottom, right, top)
ring_y = span_y / 2
box("m3", left - 0.25, ring_y - 0.5, 0.0, ring_y + 0.5)
sheet.via(left, ring_y)
sheet.via2(left, ring_y)
sheet.label("vss", "m3", -1.5, ring_y)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cint.gds")
