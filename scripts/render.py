"""Render a GDS cell to PNG for a visual check: $PYTHON_EXE scripts/render.py IN.gds CELL OUT.png
Layers as a designer reads them: poly red, diffusion green, li1 blue, met1 grey, contacts black/magenta.
Bad input gets one line and exit 2."""
import os
import sys

NAMES = {(66, 20): "poly", (65, 20): "diff", (67, 20): "li1", (68, 20): "met1", (66, 44): "licon", (67, 44): "mcon", (64, 20): "nwell"}
COLOURS = {"poly": 0xff0000, "diff": 0x00aa00, "li1": 0x0000ff, "met1": 0x999999, "licon": 0x000000, "mcon": 0xff00ff, "nwell": 0xeeeecc}


def main(argv):
    if len(argv) != 3:
        return "usage: render.py IN.gds CELL OUT.png"
    gds, cell, png = argv
    if not os.path.isfile(gds):
        return f"render: no GDS file {gds}"
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        return f"render: {sys.executable} has no klayout module (set PYTHON_EXE to a Python that has it)"
    ly = db.Layout()
    ly.read(gds)
    if ly.cell(cell) is None:
        return f"render: no cell {cell} in {gds}"
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "true")
    lv.load_layout(gds)
    lv.select_cell(ly.cell(cell).cell_index(), 0)
    lv.max_hier()
    it = lv.begin_layers()
    while not it.at_end():
        p = it.current().dup()
        key = (p.source_layer, p.source_datatype)
        if key in NAMES:
            c = COLOURS[NAMES[key]]
            p.fill_color = c
            p.frame_color = c
            p.visible = True
            p.dither_pattern = 5 if NAMES[key] in ("met1", "nwell") else (0 if NAMES[key] in ("licon", "mcon") else 2)
        else:
            p.visible = False
        lv.set_layer_properties(it, p)
        it.next()
    lv.zoom_fit()
    lv.save_image(png, 2400, 1200)
    return None


if __name__ == "__main__":
    err = main(sys.argv[1:])
    if err:
        print(err, file=sys.stderr)
        sys.exit(2)
