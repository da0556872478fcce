"""Picture of the routed sequencer"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIXELS_PER_UM = 3


def main(path, out):
    # read the routed block
    if not os.path.exists(path):
        raise RuntimeError(f"{path} is missing, run make flow first")
    view = pya.LayoutView()
    view.load_layout(path, True)
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"{path} holds no drawn cell")
    box = cell.dbbox()
    print(f"plot_layout: read {cell.name}, {box.width():.1f} x {box.height():.1f} um")

    # draw the gates and metals in the kit's colours
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        name = layer.source_name.split(".")[0] or layer.name.split(".")[0]
        layer.visible = name in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    view.save_image(out, int(PIXELS_PER_UM * box.width()) + 20, int(PIXELS_PER_UM * box.height()) + 20)
    print(f"plot_layout: wrote {out}")


# klayout -zz -rd gds=build/flow/.../6_final.gds -rd out=doc/sequencer_layout.png -r flow/plot_layout.py
main(globals()["gds"], globals()["out"])
