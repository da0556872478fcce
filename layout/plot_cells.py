"""Picture of the drawn OTA cells"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 10.0
HIDDEN = ("TEXT", "ThickGateOx", "HeatTrans", "Substrate", "nBuLay", "prBoundary", "Cont", "Vmim")


def main(paths, out):
    # place the cells side by side in one view
    layout = pya.Layout()
    top = layout.create_cell("ota_cells")
    x = 0.0
    for path in paths:
        if not os.path.exists(path):
            raise RuntimeError(f"{path} is missing")
        source = pya.Layout()
        source.read(path)
        cell = source.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
        print(f"plot_cells: placed {cell.name}, {box.width():.1f} x {box.height():.1f} um")

    # draw with the kit's colours, without markers and texts
    view = pya.LayoutView()
    view.load_layout_from_layout = None
    index = view.create_layout(True)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = "ota_cells"
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if layer.source_name.split(".")[0] in HIDDEN or layer.name.split(".")[0] in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # size the picture to the cells, 12 pixels to the micron
    box = top.dbbox()
    view.save_image(out, int(12 * box.width()) + 40, int(12 * box.height()) + 40)
    print(f"plot_cells: wrote {out}")


# klayout -zz -rd out=doc/ota_layout.png -rd gds="a.gds b.gds" -r layout/plot_cells.py
main(globals()["gds"].split(), globals()["out"])
