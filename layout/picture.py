# ---------------------------------------------------------------------------
# picture.py  PNG of the drawn core for the datasheet
# ---------------------------------------------------------------------------
#
# Run as: klayout -zz -rd gds=FILE.gds -rd lyp=FILE.lyp -rd out=FILE.png
#         -r layout/picture.py

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# substrate ties, implants and marker layers hide the devices
hidden = {(14, 0), (7, 0), (111, 0), (28, 0), (26, 0), (189, 4), (51, 0), (52, 0), (1, 20), (7, 21)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(out, 480, 850)
