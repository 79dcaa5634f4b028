import sys

import klayout.db as db
import klayout.lay as lay

# fill colours by GDS layer, drawn in this order; metals and the MIM hatched
STYLE = {
    (64, 20): (0x606060, 1), (65, 20): (0x2ca02c, 1), (65, 44): (0x1a6b1a, 1),
    (66, 20): (0xd62728, 1), (67, 20): (0xff9f1c, 1), (68, 20): (0x1f5fd6, 5),
    (69, 20): (0xc030c0, 5), (70, 20): (0x17becf, 9), (71, 20): (0x8c8c20, 9),
    (89, 44): (0xffffff, 9),
}

gds, png = sys.argv[1], sys.argv[2]
left, right = float(sys.argv[3]), float(sys.argv[4])

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")

entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    info = view.cellview(0).layout().get_info(properties.layer_index())
    style = STYLE.get((info.layer, info.datatype))
    properties.visible = style is not None
    if style:
        properties.fill_color = properties.frame_color = style[0]
        properties.dither_pattern = style[1]
    view.set_layer_properties(entry, properties)
    entry.next()

# a window on the front section and the first stages, at the line's full height
bbox = view.cellview(0).layout().top_cell().dbbox()
height = bbox.height()
view.zoom_box(db.DBox(left, bbox.bottom - 0.5, right, bbox.top + 0.5))
width_px = int(sys.argv[5]) if len(sys.argv) > 5 else 1800
view.save_image(png, width_px, int(width_px * (height + 1.0) / (right - left)))
