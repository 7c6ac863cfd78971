# PNG of a GDS for the documentation: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

PDK = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2')

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(PDK, 'libs.tech/klayout/tech/sg13g2.lyp'))
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()

# Hide the dense cut and fill layers, which only grey the picture at this scale.
hidden = {(129, 0), (133, 0), (125, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (51, 0), (63, 0), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype in (2, 25):
        layer.visible = False

view.save_image(png, 900, 560)
