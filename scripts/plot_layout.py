# KLayout macro behind scripts/plot_layout.tcl: renders one GDS with the kit's layer colours
import os
import pya

gds = os.environ["PLOT_GDS"]
png = os.environ["PLOT_PNG"]
caption = os.environ["PLOT_CAPTION"]
width = int(os.environ.get("PLOT_WIDTH", "600"))
height = int(os.environ.get("PLOT_HEIGHT", "1300"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.environ["PLOT_LYP"])
view.max_hier()
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()

# caption lines above the layout, on a layer of their own
layer = layout.layer(pya.LayerInfo(1000, 0, "caption"))
lines = caption.split("\n") + ["%.2f x %.2f um" % (box.width(), box.height())]
for index, line in enumerate(lines):
    text = pya.DText(line, pya.DTrans(pya.DVector(box.left, box.top + 1.0 + 1.2 * (len(lines) - 1 - index))))
    top.shapes(layer).insert(text)
node = pya.LayerPropertiesNode()
node.source = "1000/0@1"
node.frame_color = 0x000000
node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)

for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                   ("text-visible", "true"), ("text-lazy-rendering", "false")):
    view.set_config(key, value)
view.zoom_box(pya.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 1.6 + 1.2 * len(lines)))
view.save_image(png, width, height)
