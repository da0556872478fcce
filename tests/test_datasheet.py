"""Datasheet readers"""

from pathlib import Path

import pytest

from homogain.datasheet import (DatasheetError, agree, assemble, deck_blocks, describe_points,
                                describe_where, limit_text, netlist_sources, number, parse_where,
                                point_folder, read_config, read_model_point, read_pending, read_report,
                                read_run, read_status_table, read_sweep_point, read_values, source_label,
                                spread, status_text, typical_text, value_text)

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"
CELLS = ["bias", "cds_stage", "ota_branch", "booster_n", "booster_p"]


def small_config():
    return read_config(CASES / "signoff" / "small.toml", root=CASES)


def results(partial=True):
    pending = read_pending(CASES / "pending")
    found = assemble([small_config()], [read_run(RUN)], pending, partial)
    return {result.row.name: result for result in found}


# points and formats

def test_point_names():
    assert parse_where("tt temp=85 sample 3") == ("tt", {"temp": "85"}, 3)
    assert parse_where("slow tramp=100n") == ("slow", {"tramp": "100n"}, None)
    assert point_folder("tt temp=-20") == "tt_temp_-20"
    assert point_folder("tt sample 10") == "tt_sample_10"
    assert describe_where("fast temp=-20 sample 2") == "fast, -20 C, sample 2"
    assert describe_where("slow tramp=100u") == "slow, 100us supply ramp"


def test_points_with_samples():
    wheres = ["tt temp=-20", "tt temp=-20 sample 1", "tt temp=-20 sample 2", "fast temp=85", "tt sample 3"]
    assert describe_points(wheres) == "tt, -20 C; tt, -20 C, 2 mismatch samples; fast, 85 C; tt, 1 mismatch sample"


@pytest.mark.parametrize("where", ["", "tt temp", "tt sample", "tt sample x", "tt sample 1 sample 2"])
def test_garbled_point_name(where):
    with pytest.raises(DatasheetError):
        parse_where(where)


def test_counts_print_whole():
    assert value_text(0.0, "") == "0"
    assert value_text(3.0, "") == "3"
    assert value_text(0.0, "ns") == "0.000"
    assert value_text(0.2706, "ns") == "0.2706"


def test_number_keeps_its_digits():
    assert number(4.0) == "4.000"
    assert number(129.44) == "129.4"
    assert number(0.000187, 2) == "0.00019"
    assert number(1.5e-7) == "1.500e-7"
    assert number(4021.0) == "4021"


# configuration and open items

def test_config_rows_in_order():
    config = small_config()
    names = [(row.name, row.specification) for row in config.rows]
    print(f"rows: {names}")
    assert names == [("function", True), ("noise", True), ("noise_stretch", True), ("model_agreement", True),
                     ("offset_after_cds", False)]
    assert [entry["name"] for entry in config.corners] == ["tt", "slow"]
    assert sorted(config.benches) == ["noise", "ramp"]
    assert config.cells == ["bias", "cds_stage", "ota_branch", "booster_n", "booster_p"]
    function = config.rows[0]
    assert (function.bench, function.label, limit_text(function)) == ("ramp", "channel gain | nine levels", "3.92 to 4.08 V/V")
    assert limit_text(config.rows[1]) == "at most 250 uV rms"


def test_missing_config():
    with pytest.raises(DatasheetError, match="cannot read"):
        read_config(CASES / "signoff" / "absent.toml", root=CASES)


def test_pending():
    items = read_pending(CASES / "pending")
    assert items == {"small:spec:model_agreement": "the real-number model is not built yet",
                     "small:spec:noise_stretch": "the stretch noise row is not met yet"}
    with pytest.raises(DatasheetError, match="no reason"):
        read_pending(CASES / "pending_garbled")


# tables of a run

def test_values():
    values = read_values(RUN / "spec" / "values.csv")
    assert values["function"] == [("tt", 4.0012), ("slow", 3.9871)]
    assert values["noise"] == [("tt temp=85", 131.5), ("slow temp=85", 190.25)]
    assert "model_agreement" not in values


def test_garbled_values():
    with pytest.raises(DatasheetError, match="line 3"):
        read_values(CASES / "values_garbled.csv")


def test_missing_values():
    with pytest.raises(DatasheetError, match="cannot read"):
        read_values(CASES / "absent.csv")


def test_status_table():
    table = read_status_table(RUN / "spec" / "table.md")
    gain = table["channel gain | nine levels"]
    assert (gain.worst, gain.where, gain.status, gain.stretch) == (3.9871, "slow", "met", False)
    stretch = table["input-referred noise estimate, stretch"]
    assert (stretch.status, stretch.stretch) == ("missed", True)
    model = table["model against transistors"]
    assert (model.worst, model.status) == (None, "not measured")


def test_garbled_status_table():
    with pytest.raises(DatasheetError, match="unknown status"):
        read_status_table(CASES / "table_garbled.md")


def test_report():
    report = read_report(RUN / "report.json")
    assert report["verdict"] == "OPEN"
    with pytest.raises(DatasheetError, match="not JSON"):
        read_report(CASES / "report_garbled.json")
    with pytest.raises(DatasheetError, match="cannot read"):
        read_report(CASES / "absent.json")


def test_run_folder():
    run = read_run(RUN)
    assert (run.config, run.whole, run.date) == ("small", True, None)
    assert run.command == "signoff run signoff/small.toml"
    assert run.point("noise", "tt temp=85") == RUN / "spec" / "noise" / "tt_temp_85"
    with pytest.raises(DatasheetError, match="no such run folder"):
        read_run(CASES / "absent")
    with pytest.raises(DatasheetError, match="no report.json"):
        read_run(CASES / "signoff")


# netlists

def test_netlist_sources():
    extracted, schematic = netlist_sources(RUN / "spec" / "ramp" / "tt" / "cells.spice", CELLS)
    assert extracted == ["ota_branch", "booster_n", "booster_p"]
    assert schematic == ["bias", "cds_stage"]
    assert source_label(extracted, schematic) == "extracted OTA; schematic bias, CDS stage"
    assert source_label(["ota_branch"], ["booster_n", "booster_p", "bias"]) == \
        "extracted ota_branch; schematic booster_n, booster_p, bias"


def test_garbled_netlist():
    with pytest.raises(DatasheetError, match="has no subcircuit"):
        netlist_sources(CASES / "cells_no_subckt.spice", CELLS)
    with pytest.raises(DatasheetError, match="not a netlist"):
        netlist_sources(RUN / "spec" / "table.md", CELLS)


# rows with their runs

def test_rows_from_a_whole_run():
    found = results()
    function = found["function"]
    print(f"function: typical {typical_text(function)}, worst {function.line.worst} at {function.line.where}")
    assert typical_text(function) == "4.001"
    assert (function.line.worst, function.line.where, status_text(function)) == (3.9871, "slow", "met")
    assert typical_text(found["noise"]) == "131.5"
    assert status_text(found["noise_stretch"]) == \
        "unmet (stretch, gates nothing); open item: the stretch noise row is not met yet"
    assert status_text(found["model_agreement"]) == \
        ("not measured: there is no [[bench]] named model yet; open item: the real-number model is not built yet")
    assert status_text(found["offset_after_cds"]) == "not in these runs"


def test_row_missing_from_the_runs():
    with pytest.raises(DatasheetError, match="offset_after_cds"):
        results(partial=False)


def test_row_in_two_runs():
    with pytest.raises(DatasheetError, match="give one"):
        assemble([small_config()], [read_run(RUN), read_run(RUN)], {}, True)


def test_reread_figure_must_agree():
    agree(4.0012, 4.001200, "gain")
    with pytest.raises(DatasheetError, match="not of one run"):
        agree(2 * 4.0012, 4.0012, "gain")
    with pytest.raises(DatasheetError, match="not of one run"):
        agree(4.0012, 4.0016, "gain")


# sweep and model logs

def test_sweep():
    levels, gains = read_sweep_point(CASES / "sweep" / "good")
    assert len(levels) == 13
    assert (levels[0], levels[-1]) == (1.2, 2.4)
    assert (gains[0], gains[6], gains[-1]) == (110.0, 113.0, 116.0)


def test_sweep_that_missed_its_level():
    with pytest.raises(DatasheetError, match="not 2.4 V"):
        read_sweep_point(CASES / "sweep" / "missed")


def test_sweep_cut_short():
    with pytest.raises(DatasheetError, match="_2400 is not printed"):
        read_sweep_point(CASES / "sweep" / "short")


def test_missing_sweep():
    with pytest.raises(DatasheetError, match="cannot read"):
        read_sweep_point(CASES / "sweep" / "absent")


def test_model_log():
    names = ["cs_ff", "doublet_uv", "max_error_mv"]
    values = read_model_point(CASES / "model" / "good", names)
    assert values == {"cs_ff": 1002.5, "doublet_uv": 60.5, "max_error_mv": 0.62}


def test_model_log_without_a_parameter():
    with pytest.raises(DatasheetError, match="doublet_uv is not printed"):
        read_model_point(CASES / "model" / "short", ["cs_ff", "doublet_uv"])


def test_blocks_that_a_deck_defines():
    assert deck_blocks(CASES / "run" / "spec" / "ota_gain" / "tt_temp_85" / "run.sp") == ["bias"]
    with pytest.raises(DatasheetError, match="cannot read"):
        deck_blocks(CASES / "run" / "spec" / "ota_gain" / "tt" / "run.sp")


# offset spread

def test_spread_known_answer():
    mean, sigma, worst = spread([-3000.0, 1000.0, 2000.0, 4000.0])
    print(f"spread: mean {mean}, sigma {sigma:.4f}, worst {worst}")
    assert mean == 1000.0
    assert sigma == pytest.approx(2943.92029, rel=1e-6)
    assert worst == 4000.0


@pytest.mark.parametrize("values", [[-3.0, 1.0], [1.0, -3.0]])
def test_spread_takes_the_largest_magnitude_in_either_order(values):
    assert spread(values)[2] == 3.0


def test_spread_of_one_sample():
    with pytest.raises(DatasheetError, match="2 values or more"):
        spread([1.0])
