import sys

import klayout.db as db

gds_folder, out, *gaps = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
for name in ("TAPHV", "INVHV_X1", "FILLHV_1"):
    layout.read(f"{gds_folder}/{name}.gds")
top = layout.create_cell("ROWS")
site = 480

# one row a gap, taps at both ends, the gap filled with inverters and one filler where the count needs it
y = 0
for gap in map(int, gaps):
    x = 0
    names = ["TAPHV"] + ["INVHV_X1"] * (gap // 3) + ["FILLHV_1"] * (gap % 3) + ["TAPHV"]
    for name in names:
        cell = layout.cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))
        x += round(cell.bbox_per_layer(layout.layer(189, 4)).width())
    y += 20 * 5040

layout.write(out)
