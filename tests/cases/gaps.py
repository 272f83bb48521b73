"""ibdual_tap_1 and ibdual_inv_1 pairs with 0, 1, 2 and 3 empty sites between them.

Run as python3 tests/cases/gaps.py OUT.gds after make layouts; the kit's DRC on OUT.gds
shows what a placer's gaps do to the template."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SITE = 480
ROW_PITCH = 2 * 5040

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gaps")
for name in ("ibdual_tap_1", "ibdual_inv_1"):
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
tap, inverter = layout.cell("ibdual_tap_1"), layout.cell("ibdual_inv_1")


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    return x + cell.bbox_per_layer(layout.layer(189, 4)).width()


for gap in range(4):
    y = gap * ROW_PITCH
    x = place(inverter, place(tap, 0, y), y)
    place(tap, place(inverter, x + gap * SITE, y), y)

layout.write(sys.argv[1])
