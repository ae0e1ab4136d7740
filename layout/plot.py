import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (71, 20), (89, 44)}
# the plates on m5 and the VSS plates on m3 cover the rest, so only their outlines are drawn
OUTLINED = {(72, 20), (70, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN | OUTLINED
        if source in OUTLINED:
            layer.dither_pattern = 1
            layer.width = 3 if source == (72, 20) else 1
            layer.frame_color = 0x0000c0 if source == (72, 20) else 0x00a0a0
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
