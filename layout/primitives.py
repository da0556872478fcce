"""Drawing primitives on SG13G2"""

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# label purposes of the metals
TEXT_PURPOSE = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
                "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN_PURPOSE = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
               "Metal5": (67, 2), "TopMetal1": (126, 2)}

# cut layers between metals, with cut size, cut space and enclosures below and above (um)
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.22, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.22, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.22, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.22, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.1, 0.42),
}
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# poly contact
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
CONT_M1_ENCLOSURE = 0.05


def snap(value, grid=0.005):
    return round(value / grid) * grid


def centre(box):
    return (box.left + box.right) / 2


class Device:
    """A placed transistor PCell with its finger geometry in um."""

    def __init__(self, instance, strips, gates, active):
        self.instance = instance
        self.strips = strips
        self.gates = gates
        self.active = active

    @property
    def bbox(self):
        return self.instance.dbbox()


class Drawer:
    """Draws into one cell of a layout, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        number, datatype = LAYERS[name] if name in LAYERS else name
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        """Place a kit PCell with its origin at (x, y) and return the instance."""
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None or variant.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} drew nothing")
        trans = pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        return self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))

    def _shapes_of(self, instance, layer):
        region = pya.Region(instance.cell.begin_shapes_rec(self.layer(layer)))
        region.transform(instance.cplx_trans)
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def mos(self, kind, w, l, ng, x, y, mirror=False):
        """Place an nmosHV or pmosHV and return it with its strips and gates, left to right."""
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        instance = self.pcell("nmosHV" if kind == "n" else "pmosHV", params, x, y, mirror=mirror)
        strips = sorted(self._shapes_of(instance, "Metal1"), key=lambda box: box.left)
        gates = sorted(self._shapes_of(instance, "GatPoly"), key=lambda box: box.left)
        active = max(self._shapes_of(instance, "Activ"), key=lambda box: box.area())
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind}mos ng={ng} gave {len(strips)} strips and {len(gates)} gates")
        return Device(instance, strips, gates, active)

    # vias

    def via(self, lower, upper, x, y, columns=1, rows=1, inner=None):
        """Draw a cut array from metal lower to metal upper centred on (x, y), with its pads.

        The pads only enclose the cuts. A pad that is not joined to a wire is below
        the minimum metal area, so a stack that stands alone gives inner, the
        (width, height) of a landing drawn on each metal between lower and upper.
        """
        first, last = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
        for index in range(first, last):
            bottom, top = METAL_ORDER[index], METAL_ORDER[index + 1]
            cut, size, space, below, above = CUTS[(bottom, top)]
            pitch = size + space
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            x0, y0 = x - width / 2, y - height / 2
            for column in range(columns):
                for row in range(rows):
                    cx, cy = x0 + column * pitch, y0 + row * pitch
                    self.box(cut, cx, cy, cx + size, cy + size)
            self.box(bottom, x0 - below, y0 - below, x0 + width + below, y0 + height + below)
            self.box(top, x0 - above, y0 - above, x0 + width + above, y0 + height + above)
            if inner is not None and top != upper:
                self.box(top, x - inner[0] / 2, y - inner[1] / 2, x + inner[0] / 2, y + inner[1] / 2)

    def poly_contact(self, x, y, columns=1):
        """Draw poly-to-Metal1 contacts centred on (x, y) with their poly and Metal1 pads."""
        pitch = CONT_SIZE + CONT_SPACE
        width = columns * CONT_SIZE + (columns - 1) * CONT_SPACE
        x0, y0 = x - width / 2, y - CONT_SIZE / 2
        for column in range(columns):
            self.box("Cont", x0 + column * pitch, y0, x0 + column * pitch + CONT_SIZE, y0 + CONT_SIZE)
        self.box("GatPoly", x0 - CONT_POLY_ENCLOSURE, y0 - CONT_POLY_ENCLOSURE,
                 x0 + width + CONT_POLY_ENCLOSURE, y0 + CONT_SIZE + CONT_POLY_ENCLOSURE)
        self.box("Metal1", x0 - CONT_M1_ENCLOSURE, y0 - CONT_M1_ENCLOSURE,
                 x0 + width + CONT_M1_ENCLOSURE, y0 + CONT_SIZE + CONT_M1_ENCLOSURE)

    # labels

    def label(self, metal, text, x, y):
        """Label a port on a metal's text purpose at (x, y), which must lie on that metal."""
        number, datatype = TEXT_PURPOSE[metal]
        layer = self.layout.layer(number, datatype)
        self.cell.shapes(layer).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Draw a metal pin box with its label in the middle."""
        self.box(metal, x1, y1, x2, y2)
        number, datatype = PIN_PURPOSE[metal]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    # ties

    def ptap(self, x1, y1, x2, y2):
        """Place a substrate tie filling the box."""
        return self.pcell("ptap1", {"w": f"{snap(x2 - x1)}u", "l": f"{snap(y2 - y1)}u"}, x1, y1)

    def ntap(self, x1, y1, x2, y2):
        """Place an NWell tie filling the box (with its own NWell and nBuLay)."""
        return self.pcell("ntap1", {"w": f"{snap(x2 - x1)}u", "l": f"{snap(y2 - y1)}u"}, x1, y1)

    def ptap_ring(self, x1, y1, x2, y2, width=0.78):
        """Place a closed ring of substrate ties with its inner edge on the box, joined on Metal1."""
        pieces = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                  (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        for piece in pieces:
            self.ptap(*piece)

        # join the pieces, whose own Metal1 stops short of their ends
        for piece in pieces:
            self.box("Metal1", *piece)
        return pya.DBox(x1 - width, y1 - width, x2 + width, y2 + width)

    def bbox(self):
        return self.cell.dbbox()
