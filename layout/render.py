# PNG of a GDS for the documentation: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

PDK = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2')

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(PDK, 'libs.tech/klayout/tech/sg13g2.lyp'))
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.max_hier()

# caption under the drawing, on a layer of the view's own
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
caption = layout.layer(255, 0)
top.shapes(caption).insert(pya.DText(f'{top.name} as drawn, {os.path.relpath(gds)}',
                                     pya.DTrans(box.left, box.bottom - 0.04 * box.height())))
view.add_missing_layers()
view.set_config('text-color', '#000000')
view.set_config('default-text-size', str(0.02 * box.height()))
view.zoom_box(box.enlarged(0.02 * box.width(), 0.08 * box.height()))

# Hide the dense cut and fill layers, which only grey the picture at this scale.
hidden = {(129, 0), (133, 0), (125, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (51, 0), (63, 0), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype in (2, 25):
        layer.visible = False

view.save_image(png, 900, 560)
