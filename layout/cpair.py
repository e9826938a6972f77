# Matched capacitor pair cpair
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

OUT = "build/gds/cpair.gds"

UNIT = 28.81                  # MIM side, as in cells/cpair.spice
PLATE = UNIT / 2 + 0.6        # half the Metal5 bottom plate, which the PCell grows by 0.6 um
PITCH = 32.0                  # column pitch
CHANNEL = 7.0                 # plate edge to the centre line
EDGE = CHANNEL + 2 * PLATE    # outer plate edge of the upper row
TAP = 4.0                     # width of every plate tap

# Halves of the upper row's units, left to right. Every shape is drawn twice,
# as given and turned by 180 degrees about the centre with the nets swapped.
# This puts P N N P under N P P N, a common centroid, and gives both halves the
# same wiring.
UPPER = ["N", "P", "P", "N"]
COLUMNS = [(index - 1.5) * PITCH for index in range(4)]

# Top-plate buses on TopMetal2 in the middle channel, sump above the centre line.
# They are 6 um apart to keep the coupling between the summing nodes low.
SUM_BUS = (3.0, 5.4)
SUM_TAP = 3.0                 # top taps sit this far right of the column centre

# bottom-plate buses on Metal4 above the upper row: outp nearer, outn farther
NEAR_BUS = (EDGE + 1.5, EDGE + 3.5)
FAR_BUS = (EDGE + 5.5, EDGE + 7.5)
STRAP = (64.5, 66.5)          # outn strap on the right, outp on the left

RING = (STRAP[1] + 3.0, FAR_BUS[1] + 3.0)    # outer corner of the ptap ring


def both(cell, layer, x1, y1, x2, y2):
    draw.rect(cell, layer, x1, y1, x2, y2)
    draw.rect(cell, layer, -x2, -y2, -x1, -y1)


def both_cuts(cell, layer, x1, y1, x2, y2):
    draw.cuts(cell, layer, x1, y1, x2, y2)
    draw.cuts(cell, layer, -x2, -y2, -x1, -y1)


print(f"cpair: drawing 8 units of {UNIT} um, pitch {PITCH} um")
layout = draw.new_layout()
top = layout.create_cell("cpair")

# place one PCell variant eight times
unit = draw.pcell(layout, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
dbu = layout.dbu
for x in COLUMNS:
    origin = pya.Vector(round((x - UNIT / 2) / dbu), round((CHANNEL + 0.6) / dbu))
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Trans.R0, origin)))
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Trans.R180, -origin)))

# join the top plates on TopMetal2
sump_taps = [x + SUM_TAP for x, half in zip(COLUMNS, UPPER) if half == "P"]
sump_taps += [-(x + SUM_TAP) for x, half in zip(COLUMNS, UPPER) if half == "N"]
bottom, top_edge = SUM_BUS
both(top, "TopMetal2", min(sump_taps) - TAP / 2, bottom, max(sump_taps) + TAP / 2, top_edge)
for x, half in zip(COLUMNS, UPPER):
    left, right = x + SUM_TAP - TAP / 2, x + SUM_TAP + TAP / 2
    bus = SUM_BUS if half == "P" else (-SUM_BUS[1], -SUM_BUS[0])
    both(top, "TopMetal1", left, bus[0], right, CHANNEL + 5.0)
    both_cuts(top, "TopVia2", left + 0.5, bus[0] + 0.5, right - 0.5, bus[1] - 0.5)

# join the bottom plates on Metal4
outn_columns = [x for x, half in zip(COLUMNS, UPPER) if half == "P"]
outp_columns = [x for x, half in zip(COLUMNS, UPPER) if half == "N"]
both(top, "Metal4", -STRAP[1], NEAR_BUS[0], max(outp_columns) + TAP / 2, NEAR_BUS[1])
both(top, "Metal4", min(outn_columns) - TAP / 2, FAR_BUS[0], STRAP[1], FAR_BUS[1])
both(top, "Metal4", STRAP[0], -NEAR_BUS[1], STRAP[1], FAR_BUS[1])
for x, half in zip(COLUMNS, UPPER):
    bus = FAR_BUS if half == "P" else NEAR_BUS
    both(top, "Metal5", x - TAP / 2, EDGE - 1.0, x + TAP / 2, bus[1])
    both_cuts(top, "Via4", x - TAP / 2 + 0.05, bus[0] + 0.05, x + TAP / 2 - 0.05, bus[1] - 0.05)

# tie the substrate
draw.ptap_ring(top, -RING[0], -RING[1], RING[0], RING[1])

# label the ports
sump_x = COLUMNS[UPPER.index("P")] + SUM_TAP
outn_x = COLUMNS[UPPER.index("P")]
gap = CHANNEL - 1.0
between = (NEAR_BUS[1] + FAR_BUS[0]) / 2
draw.pin(top, "TopMetal1", "sump", sump_x, gap)
draw.pin(top, "TopMetal1", "sumn", -sump_x, -gap)
draw.pin(top, "Metal5", "outn", outn_x, between)
draw.pin(top, "Metal5", "outp", -outn_x, -between)
draw.pin(top, "Metal1", "vss", 0.0, RING[1] - 0.5)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
draw.write(layout, OUT)
box = top.dbbox()
print(f"cpair: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")
