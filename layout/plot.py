"""Writes a PNG of a GDS with the drawing layers up to metal 4 (python plot.py IN.gds OUT.png)."""

import sys

import klayout.lay as lay

COLORS = {(64, 20): 0x8080ff, (65, 20): 0x00c000, (66, 20): 0xff4040, (67, 20): 0x8040ff,
          (68, 20): 0x4080ff, (69, 20): 0xff8000, (70, 20): 0x00c0c0, (71, 20): 0xc0c000}

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    color = COLORS.get((info.layer, info.datatype))
    if color is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = props.frame_color = color
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(sys.argv[2], 800, 800)
