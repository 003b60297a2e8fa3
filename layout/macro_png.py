import os
import sys

import klayout.lay as lay


def main(gds, png, width=1600):
    if not os.path.exists(gds):
        sys.exit(f"missing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.name != "antsw_macro":
        sys.exit(f"{gds} has no single top cell antsw_macro")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        sys.exit(f"missing {layers}")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    height = int(width * top.dbbox().height() / top.dbbox().width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
