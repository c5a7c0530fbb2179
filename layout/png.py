# klayout -zz -r layout/png.py -rd gds=build/layout/pcc_mult.gds -rd png=build/layout/pcc_mult.png
# A picture of a GDS: the top cell, all levels, the kit's usual layers only.
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
# layer colours: diff, tap, poly, li, m1, m2, m3, m4, dnwell, nwell, hi-res poly
colours = {(65, 20): 0x00cc66, (65, 44): 0x99cc00, (66, 20): 0xff3333, (67, 20): 0xaa77ff,
           (68, 20): 0x3377ff, (69, 20): 0xff66cc, (70, 20): 0x33cccc, (71, 20): 0xffaa00,
           (64, 18): 0x888888, (64, 20): 0xcccc66, (86, 20): 0x996633}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in colours:
        lp.fill_color = lp.frame_color = colours[key]
        lp.dither_pattern = 5 if key[0] in (64, 71, 70) else 2
        lp.visible = True
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 950)
