"""Latch-up and wide-metal rules"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rule_check.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, cell="probe", unit=0.001):
    layout = db.Layout()
    layout.dbu = unit
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom):
    return [(ACTIV, (left, bottom, left + 1, bottom + 1)),
            (PSD, (left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)),
            (CONT, (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))]


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def check(path, lu_b, wide_metal):
    result, figures = run(path)
    print(f"{path.name}: expect LU.b {lu_b}, wide metal {wide_metal}, "
          f"got {figures.get('lu_b_violations')}, {figures.get('wide_metal_violations')}")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_violations"] == lu_b
    assert figures["wide_metal_violations"] == wide_metal
    assert figures["layout_rule_violations"] == lu_b + wide_metal
    return result.stdout


def violations(stdout):
    found = []
    for line in stdout.splitlines():
        match = re.fullmatch(r"violation: cell (\S+), rule (\S+), box \((\S+), (\S+); (\S+), (\S+)\) um",
                             line)
        if match:
            found.append((match.group(1), match.group(2), *map(float, match.group(3, 4, 5, 6))))
    return found


def refused(*paths):
    result, figures = run(*paths)
    print(f"{[Path(path).name for path in paths]}: exit {result.returncode}, "
          f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert not figures
    return result.stderr


# clean layout

def test_clean_layout_passes(tmp_path):
    shapes = tie(0, 0)

    # NMOS within reach, PMOS and well tie far off inside NWell
    shapes += [(ACTIV, (5, 0, 10, 2)),
               (NWELL, (40, -5, 60, 15)),
               (ACTIV, (45, 0, 50, 2)), (PSD, (44.8, -0.2, 50.2, 2.2)),
               (ACTIV, (52, 0, 53, 1)), (CONT, (52.42, 0.42, 52.58, 0.58))]

    # wide lines at their legal spaces
    shapes += [(METAL1, (0, 10, 2, 10.5)), (METAL1, (0, 10.72, 2, 10.88)),
               (METAL2, (0, 10, 2, 10.5)), (METAL2, (0, 10.74, 2, 10.94)),
               (METAL3, (0, 20, 12, 32)), (METAL3, (0, 32.6, 12, 32.8)),
               (TOPMETAL2, (0, 40, 60, 46)), (TOPMETAL2, (0, 51, 60, 53))]
    stdout = check(draw(tmp_path / "clean.gds", shapes), 0, 0)
    assert "clean.gds: LU.b 0 violations" in stdout


# LU.b

def test_n_plus_beyond_the_only_tie(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (26, 0, 28, 1))]
    stdout = check(draw(tmp_path / "far.gds", shapes), 1, 0)
    assert violations(stdout) == [("probe", "LU.b", 26, 0, 28, 1)]


def test_far_corner_of_n_plus_is_caught(tmp_path):
    # near corner 9 um from the tie, far corner 25.6 um
    shapes = tie(0, 0) + [(ACTIV, (10, 0, 25, 10))]
    stdout = check(draw(tmp_path / "corner.gds", shapes), 1, 0)
    cell, rule, left, bottom, right, top = violations(stdout)[0]
    print(f"far piece from x = {left} to {right}, y = {bottom} to {top}")
    assert (right, top) == (25, 10)
    assert left > 1 + (20**2 - 9**2) ** 0.5 - 0.01


def test_reach_is_euclidean(tmp_path):
    # far corner on the diagonal, under 15 um from the tie on either axis
    step = 19.9 / 2**0.5
    inside = tie(0, 0) + [(ACTIV, (step - 1, step - 1, 1 + step, 1 + step))]
    check(draw(tmp_path / "inside.gds", inside), 0, 0)
    step = 20.5 / 2**0.5
    outside = tie(0, 0) + [(ACTIV, (step - 1, step - 1, 1 + step, 1 + step))]
    check(draw(tmp_path / "outside.gds", outside), 1, 0)


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (5, 0, 6, 1))]
    check(draw(tmp_path / "no_contact.gds", shapes), 1, 0)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (5, 0, 6, 1))]
    check(draw(tmp_path / "well_tie.gds", shapes), 1, 0)


def test_n_plus_inside_nwell_is_exempt(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (30, -5, 40, 5)), (ACTIV, (32, 0, 38, 1))]
    check(draw(tmp_path / "nwell.gds", shapes), 0, 0)


# wide-metal spacing

def test_metal1_beside_wide_line(tmp_path):
    shapes = [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 0.86))]
    stdout = check(draw(tmp_path / "m1.gds", shapes), 0, 1)
    assert violations(stdout)[0][:2] == ("probe", "M1.e")


def test_metal1_beside_narrow_line_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 2, 0.25)), (METAL1, (0, 0.45, 2, 0.61))]
    check(draw(tmp_path / "m1_narrow.gds", shapes), 0, 0)


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL3, "M3.e"),
                                         (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_upper_metal_beside_wide_line(tmp_path, layer, rule):
    shapes = [(layer, (0, 0, 2, 0.5)), (layer, (0, 0.73, 2, 0.93))]
    stdout = check(draw(tmp_path / "mn.gds", shapes), 0, 1)
    assert violations(stdout)[0][1] == rule


def test_metal3_beside_very_wide_line(tmp_path):
    shapes = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 12, 12.7))]
    stdout = check(draw(tmp_path / "m3.gds", shapes), 0, 1)
    assert violations(stdout)[0][1:] == ("M3.f", 0, 12, 12, 12.5)


def test_topmetal2_beside_wide_line(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    stdout = check(draw(tmp_path / "tm2.gds", shapes), 0, 1)
    assert violations(stdout)[0][1] == "TM2.bR"


def test_short_run_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0.5, 0.7, 1.3, 0.86))]
    check(draw(tmp_path / "short.gds", shapes), 0, 0)


def test_notch_of_one_polygon(tmp_path):
    shapes = [(METAL1, (0, 0, 3, 0.5)), (METAL1, (0, 0.5, 0.16, 0.86)), (METAL1, (0, 0.7, 3, 0.86))]
    check(draw(tmp_path / "notch.gds", shapes), 0, 1)


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 1.2))]
    check(draw(tmp_path / "pair.gds", shapes), 0, 1)


def test_thin_line_beside_narrow_neck_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 3, 0.5)), (METAL1, (3, 0.1, 6, 0.26)), (METAL1, (3, 0.46, 6, 0.62))]
    check(draw(tmp_path / "neck.gds", shapes), 0, 0)


# several files

def test_figures_add_up_over_files(tmp_path):
    first = draw(tmp_path / "first.gds", tie(0, 0) + [(ACTIV, (26, 0, 28, 1))], "first")
    second = draw(tmp_path / "second.gds", [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 0.86))],
                  "second")
    result, figures = run(first, second)
    print(f"two files: {figures}")
    assert result.returncode == 0, result.stderr
    assert figures == {"lu_b_violations": 1, "wide_metal_violations": 1,
                       "layout_rule_violations": 2}
    assert f"{second}: wide-metal spacing 1 violations" in result.stdout


# files that cannot be checked

def test_missing_file_fails(tmp_path):
    good = draw(tmp_path / "good.gds", [(METAL1, (0, 0, 1, 1))])
    assert "no such file" in refused(good, tmp_path / "missing.gds")


def test_garbled_file_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a stream file\n")
    assert "not a GDSII stream" in refused(text)

    # cut a real stream in half
    data = draw(tmp_path / "whole.gds", [(METAL1, (0, 0, 1, 1))]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    assert "unreadable GDS" in refused(cut)


def test_layout_without_top_cell_fails(tmp_path):
    path = tmp_path / "no_cell.gds"
    db.Layout().write(str(path))
    assert "no top cell" in refused(path)


def test_empty_layout_fails(tmp_path):
    assert "is empty" in refused(draw(tmp_path / "empty.gds", []))


def test_other_database_unit_fails(tmp_path):
    path = draw(tmp_path / "coarse.gds", [(METAL1, (0, 0, 1, 1))], unit=0.005)
    assert "database unit" in refused(path)


def test_no_arguments_fail():
    refused()


# layouts against the extracted netlist

def test_layout_of_the_netlist_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* probe, extracted\n.subckt probe a b\n.ends probe\n")
    path = draw(tmp_path / "probe.gds", tie(0, 0))
    result, figures = run("--netlist", netlist, path)
    print(f"layout of the netlist: exit {result.returncode}, {figures}")
    assert result.returncode == 0 and figures["layout_rule_violations"] == 0


def test_layout_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* other, extracted\n.subckt other a b\n.ends other\n")
    path = draw(tmp_path / "probe.gds", tie(0, 0))
    assert "is not in" in refused("--netlist", netlist, path)


def test_missing_netlist_fails(tmp_path):
    path = draw(tmp_path / "probe.gds", tie(0, 0))
    assert "cannot read" in refused("--netlist", tmp_path / "absent.spice", path)
