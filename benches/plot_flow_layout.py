"""The routed rr_ctrl as a small PNG, from the flow's GDS and the platform's layer colours.

Usage: $PYTHON_EXE benches/plot_flow_layout.py GDS LAYER_PROPERTIES OUT.png
Needs KLayout's Python module (the kit's Python, $PYTHON_EXE).
"""

import sys

import klayout.lay as lay

# routing layers only: the cells' own shapes would hide the wiring at this size
SHOWN = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def main(gds, properties, out):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = any(layer.name.startswith(name + ".") for name in SHOWN)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(out, 600, 600)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
