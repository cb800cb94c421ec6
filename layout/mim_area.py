"""MIM area of drawn layouts against the kit's recommended maximum per chip (rule MIM.gR).

    $PYTHON_EXE layout/mim_area.py build/layout/lf.gds build/layout/vco.gds ...
"""
import sys
import klayout.db as db

MIM = (36, 0)
MIM_GR_UM2 = 174800.0

total = 0.0
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    area = mim.area() * layout.dbu ** 2
    total += area
    print("%s: %.0f um2 of MIM" % (top.name, area))
print("total: %.0f um2 of MIM, %.1f %% of MIM.gR's %.0f um2 a chip" % (total, 100 * total / MIM_GR_UM2, MIM_GR_UM2))
