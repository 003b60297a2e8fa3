import os
import sys

import klayout.db as db
import klayout.lay as lay

STACKS = ["tx_stack", "rx_stack", "shunt_stack"]
GAP_UM = 20.0


def main(layout_dir, png, width=1400):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for name in STACKS:
        path = os.path.join(layout_dir, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"missing {path}")
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"{path} has no cell {name}")
        box = cell.dbbox()
        target = core.create_cell(name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    merged = os.path.join(layout_dir, "core.gds")
    core.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    height = int(width * top.dbbox().height() / top.dbbox().width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
