# klayout -zz -r kit/png.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp
# Picture of a cell layout, all hierarchy levels, with the kit's layer colours.
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.load_layer_props(lyp)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.zoom_fit()
lv.save_image(png, 460, 520)
