"""Crossing table"""

import pytest

from homogain import crossings


def test_row_lines_are_read():
    lines = ["loop tt: pm_amplify_deg=94.7",
             "row phase_margin_amplify, met on the schematic: 93.3 deg (at least 60) at ff_hot_3v0",
             "row bias_startup, not measured: 15 of 15 runs gave no value",
             "Not a sign-off."]
    status = crossings.row_status(lines)
    print(f"rows read: {status}")
    assert status == {"phase_margin_amplify": "met on the schematic: 93.3 deg (at least 60) at ff_hot_3v0",
                      "bias_startup": "not measured: 15 of 15 runs gave no value"}


def test_values_are_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/crossings.sim.loop/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "phase_margin_reset,tt,78.8,deg,schematic\n"
                                       "phase_margin_reset,ss_bcs_hot,75.9,deg,schematic\n")
    values = crossings.read_values("loop")
    assert values[("phase_margin_reset", "ss_bcs_hot")] == (75.9, "schematic")
    assert len(values) == 2


def test_missing_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="values.csv is missing"):
        crossings.read_values("loop")


def test_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/crossings.sim.loop/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nphase_margin_reset,tt,n/a,deg,schematic\n")
    with pytest.raises(ValueError):
        crossings.read_values("loop")
