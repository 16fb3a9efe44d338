"""Draws every block that has a layout/BLOCK.py and writes OUTDIR/BLOCK.gds.

Usage: $PYTHON_EXE layout/draw.py OUTDIR
"""

import importlib
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CANDIDATES = ["amplifier", "regulator", "squarer", "powerdown", "ready_comparator"]


def blocks():
    return [name for name in CANDIDATES if os.path.exists(os.path.join(HERE, name + ".py"))]


def write(block, outdir):
    module = importlib.import_module(block)
    layout = db.Layout()
    layout.dbu = 0.001
    top = module.draw(layout)
    if top.name != block:
        raise RuntimeError("layout/%s.py drew a top cell named %s" % (block, top.name))

    # only the top cell's tree, so that no stray cell becomes a second top
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    path = os.path.join(outdir, block + ".gds")
    layout.write(path, options)
    print("wrote", path)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: draw.py OUTDIR")
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    sys.path.insert(0, HERE)
    names = blocks()
    print("drawing:", " ".join(names))
    for block in names:
        write(block, outdir)


if __name__ == "__main__":
    main()
