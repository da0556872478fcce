"""Latch-up and wide-metal rules"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

LU_B_REACH = 20.0
DISC_VERTICES = 512

# kit rule, layer, space, width above, run above
# The kit leaves TM2.bR unchecked inside inductor regions. It is checked everywhere here.
WIDE_METAL_RULES = [
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A layout that cannot be checked."""


def say(text):
    print(text, flush=True)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    # refuse anything but GDSII
    # The reader also accepts OASIS, CIF and DXF.
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None

    # The width limits are halved on the kit's 1 nm grid, which a coarser unit would break.
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def box_text(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def disc(radius):
    # Each vertex is truncated toward the centre, so the polygon lies inside the circle.
    # The reach then falls short of the radius by less than 2 nm and never exceeds it.
    points = []
    for step in range(DISC_VERTICES):
        angle = 2 * math.pi * step / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    # split active into N+ and contacted P+ outside NWell
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    say(f"  LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    # keep what lies beyond the reach of every tie
    # The reach is Euclidean, from any point of the N+ area to the nearest point of a tie.
    reach = ties.minkowski_sum(disc(to_dbu(layout, LU_B_REACH)))
    reach.merge()
    far = nplus - reach
    far.merge()
    return [polygon.bbox() for polygon in far.each()]


def check_wide_metal(layout, top):
    found = []
    for rule, layer, space, width, run in WIDE_METAL_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue

        # keep the parts wider than the limit
        # A line of exactly the limit vanishes on the shrink, as the rule asks for wider ones.
        half = to_dbu(layout, width) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            say(f"  {rule}: no line wider than {width} um")
            continue

        # measure the wide parts against every metal of the layer
        # Shielding is off because the wide part lies inside the metal and would hide a
        # second wide line. Zero distance is skipped to pass the edges they share. The
        # projection filter takes runs of at least its limit, so 1 dbu is added.
        pairs = wide.separation_check(
            metal, to_dbu(layout, space), False, db.Region.Euclidian, None,
            to_dbu(layout, run) + 1, None, False,
            db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
            db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)

        # merge both directions of a gap into one marker
        markers = pairs.polygons()
        markers.merge()
        say(f"  {rule}: {wide.count()} wide parts, {markers.count()} below {space} um")
        found += [(rule, polygon.bbox()) for polygon in markers.each()]
    return found


def netlist_cells(path):
    """Return the subcircuit names that an extracted netlist defines."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None
    return {line.split()[1] for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def main(arguments):
    # take the extracted netlist that the layouts must belong to
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            print("rule_check: --netlist needs a file", file=sys.stderr)
            return 2
        netlist, arguments = arguments[1], arguments[2:]
    paths = arguments
    if not paths:
        print("usage: rule_check.py [--netlist EXTRACTED.spice] LAYOUT.gds ...", file=sys.stderr)
        return 2

    # read every file first
    # A bad file must stop the run before any figure is printed.
    layouts = []
    try:
        for path in paths:
            say(f"reading {path}")
            layouts.append((path, *load(path)))
        # refuse a layout that the signed-off netlist was not extracted from
        if netlist is not None:
            cells = netlist_cells(netlist)
            say(f"reading {netlist}: {len(cells)} subcircuits")
            for path, layout, top in layouts:
                if top.name not in cells:
                    raise CheckError(f"{path}: cell {top.name} is not in {netlist}")
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    # measure each top cell
    totals = {"lu_b": 0, "wide_metal": 0}
    summary = []
    for path, layout, top in layouts:
        say(f"checking {top.name} from {path}")
        far = check_lu_b(layout, top)
        for box in far:
            say(f"violation: cell {top.name}, rule LU.b, box {box_text(layout, box)} um")
        spaces = check_wide_metal(layout, top)
        for rule, box in spaces:
            say(f"violation: cell {top.name}, rule {rule}, box {box_text(layout, box)} um")
        totals["lu_b"] += len(far)
        totals["wide_metal"] += len(spaces)
        summary.append(f"{path}: LU.b {len(far)} violations")
        summary.append(f"{path}: wide-metal spacing {len(spaces)} violations")

    # report the figures
    for line in summary:
        say(line)
    say(f"lu_b_violations = {totals['lu_b']}")
    say(f"wide_metal_violations = {totals['wide_metal']}")
    say(f"layout_rule_violations = {totals['lu_b'] + totals['wide_metal']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
