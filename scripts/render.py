"""Render a GDS cell to PNG for a visual check: $PYTHON_EXE scripts/render.py in.gds CELL out.png"""
import sys
import klayout.db as db
import klayout.lay as lay
gds, cell, png = sys.argv[1:4]
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "true")
lv.load_layout(gds)
lv.max_hier()
names = {(66,20):"poly",(65,20):"diff",(67,20):"li1",(68,20):"met1",(66,44):"licon",(67,44):"mcon",(64,20):"nwell"}
cols = {"poly":0xff0000,"diff":0x00aa00,"li1":0x0000ff,"met1":0x999999,"licon":0x000000,"mcon":0xff00ff,"nwell":0xeeeecc}
it = lv.begin_layers()
while not it.at_end():
    p = it.current().dup()
    key = (p.source_layer, p.source_datatype)
    if key in names:
        c = cols[names[key]]
        p.fill_color = c; p.frame_color = c; p.visible = True
        p.dither_pattern = 5 if names[key] in ("met1","nwell") else (0 if names[key] in ("licon","mcon") else 2)
    else:
        p.visible = False
    lv.set_layer_properties(it, p)
    it.next()
lv.zoom_fit()
lv.save_image(png, 2400, 1200)
