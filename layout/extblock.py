# Magic writes no EXTBlock (111/0) for rppd: draw it over every salicide block (28/0) of the GDS.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
salblock = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
top.shapes(layout.layer(111, 0)).insert(salblock.merged())
layout.write(sys.argv[1])
