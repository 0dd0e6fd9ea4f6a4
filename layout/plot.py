import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES.replace("/opt/pdk", __import__("os").environ.get("PDK_ROOT", "/opt/pdk")))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
