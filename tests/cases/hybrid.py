"""Rows of kit cells and ibdual cells stacked as in a hybrid floorplan.

Run as python3 tests/cases/hybrid.py OUT.gds after make layouts: a CoreSite row,
a flipped ibdual row sharing its VDD rail, and a CoreSite row sharing the ibdual
row's VSS rail, each filled end to end."""
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
KIT_GDS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_ROW, IBDUAL_ROW = 3780, 5040

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hybrid")
layout.read(str(KIT_GDS))
for name in ("ibdual_tap_1", "ibdual_inv_1"):
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
boundary = layout.layer(189, 4)


def row(names, y, flipped):
    x = 0
    for name in names:
        cell = layout.cell(name)
        frame = cell.bbox_per_layer(boundary)
        # a flipped row is mirrored about its own middle, so its VDD rail lies at y
        trans = db.Trans(db.Trans.M0, x, y + frame.height()) if flipped else db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += frame.width()
    return x


kit = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_1"]
ibdual = ["ibdual_tap_1", "ibdual_inv_1", "ibdual_inv_1", "ibdual_tap_1"]
row(kit, 0, False)
row(ibdual, KIT_ROW, True)
row(kit, KIT_ROW + IBDUAL_ROW, False)
layout.write(sys.argv[1])
