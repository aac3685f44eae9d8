"""Picture of a drawn cell for the documents, in the kit's layer colours.

usage: $PYTHON_EXE tools/layout_png.py LAYOUT.gds CELL OUTPUT.png [WIDTH_PX]

Needs the klayout Python module (the tools' own Python has it). Nothing is written unless the
picture was made.
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gds, cell, output = arguments[:3]
    width = int(arguments[3]) if len(arguments) == 4 else 900
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    for path, what in ((gds, "layout"), (properties, "layer properties of the kit")):
        if not os.path.isfile(path):
            print(f"layout_png: no {what} at {path}", file=sys.stderr)
            return 1

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        print(f"layout_png: {gds} has no cell {cell}", file=sys.stderr)
        return 1
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = cell
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    folder = os.path.dirname(os.path.abspath(output))
    handle, scratch = tempfile.mkstemp(dir=folder, suffix=".png")
    os.close(handle)
    try:
        view.save_image(scratch, width, height)
        if os.path.getsize(scratch) == 0:
            raise OSError("empty picture")
        os.replace(scratch, output)
    finally:
        if os.path.exists(scratch):
            os.remove(scratch)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
