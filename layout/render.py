# integrator1 picture

import os

import pya

LAYERS = {
    (1, 0): 0x30a030, (5, 0): 0xd02020, (31, 0): 0x8080c0, (8, 0): 0x3050e0,
    (10, 0): 0xc0c040, (30, 0): 0x40c0c0, (50, 0): 0xc060c0, (67, 0): 0xe09040,
    (36, 0): 0x906030, (126, 0): 0x808080,
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), color in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 5 if layer in (126, 67, 36) else 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# keep the picture about 800 px wide, framed on the cell itself
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 800
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print("render: wrote %s, %d x %d px, %d bytes" % (png, width, height, os.path.getsize(png)))
