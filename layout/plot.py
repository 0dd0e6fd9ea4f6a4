import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
TEXT, PORTS = 25, (30, 25)  # the layout script labels every port on Metal3
PLATES = {(36, 0), (67, 0), (126, 0)}  # MIM, Metal5 and TopMetal1
HOLLOW = 1


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    # hide the device generators' pin labels
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = (node.source_layer, node.source_datatype)
        if node.source_datatype == TEXT and source != PORTS:
            node.visible = False
        # Filled plates would make up most of the file.
        if source in PLATES:
            node.dither_pattern = HOLLOW
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, max(1, round(width * box.height() / box.width())))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
