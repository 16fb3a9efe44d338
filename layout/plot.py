"""Generated plot: renders a block's GDS to doc/plots/layout_BLOCK.png.

Usage: $PYTHON_EXE layout/plot.py BLOCK [GDS] [PNG]
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Drawn layers and port labels only. Cuts and the MIM top plates are left out,
# so that the devices under the MIMs stay readable.
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "89/44",
         "67/5", "68/5", "69/5", "70/5", "71/5"}


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.set_config("text-font", "1")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(png, width, min(height, 2 * width), 0, 1, 0, box, False)


def main():
    block = sys.argv[1]
    gds = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "gds", block + ".gds")
    png = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "doc", "plots", "layout_%s.png" % block)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    render(gds, png)
    print("wrote", png)


if __name__ == "__main__":
    main()
