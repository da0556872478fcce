"""OTA cells layout"""

import importlib
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# each cell is drawn by the module of its name
CELLS = ("ota_branch", "booster_n", "booster_p")


def main(out_dir, names):
    os.makedirs(out_dir, exist_ok=True)
    for name in names:
        print(f"draw_ota: drawing {name}")
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        if name not in CELLS:
            raise RuntimeError(f"no cell {name}")
        drawer = importlib.import_module(name).draw(layout)
        if drawer.cell.bbox().empty():
            raise RuntimeError(f"{name} is empty")

        # write the cell alone, with the PCell variants flattened into it
        drawer.cell.flatten(True)
        layout.cleanup()
        path = os.path.join(out_dir, f"{name}.gds")
        layout.write(path)
        print(f"draw_ota: wrote {path}, {drawer.cell.dbbox().width():.2f} x {drawer.cell.dbbox().height():.2f} um")


# klayout -zz -rd out=DIR [-rd cells=a,b] -r layout/draw_ota.py
main(globals().get("out", "build/layout"),
     [name for name in globals().get("cells", ",".join(CELLS)).split(",") if name])
