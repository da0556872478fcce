"""Tests of the tester procedure"""

import subprocess
import sys
from pathlib import Path

import pytest

from homogain import tester
from homogain.gain import GAINS, OUTPUT_RANGE_V, TEST_LEVELS_V

CASES = Path(__file__).resolve().parent / "cases" / "tester"
ROOT = Path(__file__).resolve().parents[1]


def test_known_record():
    print("gain 3.98, output offset -4 mV")
    figures = tester.read_record(CASES / "good.txt")
    assert figures["gain_test"] == pytest.approx(3.98, abs=1e-12)
    assert figures["offset_out_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert figures["offset_in_mv"] == pytest.approx(-4.0 / 3.98, abs=1e-9)


def test_fields_in_any_order_and_rows_averaged():
    print("reordered fields, three rows of each kind")
    figures = tester.read_record(CASES / "reordered.txt")
    assert figures["gain_test"] == pytest.approx(3.98, abs=1e-9)
    assert figures["offset_out_mv"] == pytest.approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("vta, vtb", [(1.5, 1.25), (1.6, 1.1)])
def test_gain_of_two_level_pairs(vta, vtb):
    print(f"levels {vta} V and {vtb} V")
    figures = tester.tester_figures(1.2, 1.2 + 4.0 * (vta - vtb), vta, vtb, 1.2)
    assert figures["gain_test"] == pytest.approx(4.0, abs=1e-9)
    assert figures["offset_out_mv"] == pytest.approx(0.0, abs=1e-9)


def test_levels_in_the_wrong_order():
    print("VTB above VTA is refused, and the right order gives the gain")
    with pytest.raises(tester.RecordError, match="wrong order"):
        tester.tester_figures(1.2, 0.2, 1.25, 1.5, 1.2)
    assert tester.tester_figures(1.2, 2.2, 1.5, 1.25, 1.2)["gain_test"] == pytest.approx(4.0)


@pytest.mark.parametrize("case, message", [("missing_step.txt", "missing field step_v"),
                                           ("garbled.txt", "vtb_v is not a number"),
                                           ("zero_step.txt", "no step"),
                                           ("flat.txt", "step is zero"),
                                           ("swapped.txt", "wrong order"),
                                           ("gain8_levels_of_gain4.txt",
                                            "by 2 V at gain 8, beyond its 1.2 V range")])
def test_bad_records(case, message):
    print(f"{case} gives an error")
    with pytest.raises(tester.RecordError, match=message):
        tester.read_record(CASES / case)


# records of a mode

@pytest.mark.parametrize("gain", GAINS)
def test_each_mode_levels_stay_in_range(gain):
    vta, vtb = TEST_LEVELS_V[gain]
    swing = gain * (vta - vtb)
    print(f"gain {gain}: vta {vta} V, vtb {vtb} V, output step {swing:g} V")
    assert 0 < swing <= OUTPUT_RANGE_V
    assert 1.1 <= vtb < vta <= 1.7
    levels = {"vref_v": 1.2, "vta_v": vta, "vtb_v": vtb, "nominal_gain": gain}
    tester.check_range(levels)


@pytest.mark.parametrize("case, gain, offset_out", [("gain8.txt", 8.0, 2.4), ("gain1.txt", 1.0, -0.3)])
def test_known_records_at_gains_8_and_1(case, gain, offset_out):
    print(f"{case}: gain {gain}, output offset {offset_out} mV")
    levels, _ = tester.parse_record((CASES / case).read_text())
    assert levels["nominal_gain"] == gain
    figures = tester.read_record(CASES / case)
    assert figures["gain_test"] == pytest.approx(gain, abs=1e-9)
    assert figures["offset_out_mv"] == pytest.approx(offset_out, abs=1e-9)
    assert figures["offset_in_mv"] == pytest.approx(offset_out / gain, abs=1e-9)
    assert tester.column_verdict(figures, levels["nominal_gain"]) == []


def test_gain_8_fails_the_limits_of_gain_4():
    print("a gain-8 record judged about 4 fails the gain limit, and only that")
    figures = tester.read_record(CASES / "gain8.txt")
    assert tester.column_verdict(figures, 4) == ["gain_test outside 3.96 to 4.04"]
    assert tester.column_verdict(figures, 8) == []


def test_record_without_a_gain_is_of_gain_4():
    levels, _ = tester.parse_record((CASES / "good.txt").read_text())
    assert levels["nominal_gain"] == 4


@pytest.mark.parametrize("gain, low, high", [(1, 0.99, 1.01), (2, 1.98, 2.02), (4, 3.96, 4.04), (8, 7.92, 8.08)])
def test_gain_limits_of_each_mode(gain, low, high):
    assert tester.gain_limits(gain) == (pytest.approx(low), pytest.approx(high))


@pytest.mark.parametrize("text, message", [
    ("nominal_gain = eight\n", "line 1: nominal_gain is not a number"),
    ("nominal_gain = 3\n", "line 1: nominal_gain is 3, not one of 1, 2, 4, 8"),
    ("nominal_gain = 16\n", "nominal_gain is 16, not one of"),
    ("nominal_gain = 4.5\n", "nominal_gain is 4.5, not one of"),
    ("nominal_gain = inf\n", "nominal_gain is not finite"),
    ("nominal_gain = 4\nnominal_gain = 4\n", "line 2: nominal_gain is given twice")])
def test_garbled_or_unknown_gain(text, message):
    print(f"{text!r} is refused")
    with pytest.raises(tester.RecordError, match=message):
        tester.parse_record(text)
    with pytest.raises(tester.RecordError, match=message):
        tester.parse_bank_record(text)


def test_gain_written_as_a_decimal():
    levels, _ = tester.parse_record((CASES / "good.txt").read_text() + "nominal_gain = 4.0\n")
    assert levels["nominal_gain"] == 4


def test_bank_at_gain_8():
    print("three columns at gain 8, column 3 beyond the gain limit")
    bank = tester.read_bank_record(CASES / "bank_gain8.txt")
    columns = bank["columns"]
    assert bank["nominal_gain"] == 8
    expected = {1: (8.0, 2.4), 2: (7.96, -8.0), 3: (8.1, 4.0)}
    for number, (gain, offset_out) in expected.items():
        assert columns[number]["gain_test"] == pytest.approx(gain, abs=1e-9)
        assert columns[number]["offset_in_mv"] == pytest.approx(offset_out / gain, abs=1e-9)
    assert columns[3]["failures"] == ["gain_test outside 7.92 to 8.08"]
    assert bank["failed"] == [3]
    assert (bank["spread"]["gain_worst"], bank["spread"]["gain_worst_column"]) == (pytest.approx(8.1), 3)


def test_bank_of_gain_8_judged_at_gain_4():
    print("the same bank without its nominal_gain line fails every column")
    bank = tester.read_bank_record(CASES / "bank_gain8_unmarked.txt")
    assert bank["nominal_gain"] == 4
    assert bank["failed"] == [1, 2, 3]
    assert all(bank["columns"][number]["failures"] == ["gain_test outside 3.96 to 4.04"] for number in (1, 2))


def test_bank_gain_inside_a_column_block():
    text = "vref_v = 1.2\nvta_v = 1.5\nvtb_v = 1.25\ncolumn 1\nnominal_gain = 4\nzero_v = 1.2\nstep_v = 2.2\n"
    with pytest.raises(tester.RecordError, match="line 5: nominal_gain lies in a column block"):
        tester.parse_bank_record(text)


# records that are not text

def test_record_that_is_not_text():
    print("a record written as UTF-16 starts with ff fe")
    assert (CASES / "utf16.txt").read_bytes()[:2] == b"\xff\xfe"
    with pytest.raises(tester.RecordError, match=r"utf16.txt as text \(byte 0 is 0xff, not UTF-8\)"):
        tester.read_record(CASES / "utf16.txt")
    with pytest.raises(tester.RecordError, match="as text"):
        tester.read_bank_record(CASES / "utf16.txt")


def test_command_refuses_a_record_that_is_not_text():
    print("python3 -m homogain.tester on utf16.txt")
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / "utf16.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"homogain.tester: {CASES / 'utf16.txt'}: cannot read")
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("text, message", [("vref_v = 1.2\nvref_v = 1.2\n", "given twice"),
                                           ("vref_v 1.2\n", "not 'name = value'"),
                                           ("gain = 4\n", "unknown field"),
                                           ("vref_v = nan\n", "not finite")])
def test_bad_lines(text, message):
    with pytest.raises(tester.RecordError, match=message):
        tester.parse_record(text)


def test_command_prints_figures():
    print("python3 -m homogain.tester on a good record")
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / "good.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["gain_test = 3.98", "offset_out_mv = -4", "offset_in_mv = -1.005025"]


@pytest.mark.parametrize("case", ["garbled.txt", "swapped.txt", "no_such_record.txt", "bank_missing_field.txt",
                                  "bank_repeated.txt", "bank_garbled.txt", "bank_outside.txt",
                                  "bank_empty_column.txt", "utf16.txt", "gain_unknown.txt"])
def test_command_fails_without_figures(case):
    print(f"python3 -m homogain.tester on {case}")
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / case)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "homogain.tester" in done.stderr


# records of a bank

def test_bank_record_known_answers():
    print("four columns, column 2 beyond the offset limit and column 3 beyond the gain limit")
    bank = tester.read_bank_record(CASES / "bank_good.txt")
    columns = bank["columns"]
    assert list(columns) == [0, 1, 2, 3]
    expected = {0: (4.0, 2.0, 0.5), 1: (3.98, -4.0, -4.0 / 3.98), 2: (4.038, 11.0, 11.0 / 4.038),
                3: (4.05, -1.0, -1.0 / 4.05)}
    for number, (gain, offset_out, offset_in) in expected.items():
        assert columns[number]["gain_test"] == pytest.approx(gain, abs=1e-9)
        assert columns[number]["offset_out_mv"] == pytest.approx(offset_out, abs=1e-9)
        assert columns[number]["offset_in_mv"] == pytest.approx(offset_in, abs=1e-9)
    assert [columns[number]["passed"] for number in columns] == [True, True, False, False]
    assert columns[2]["failures"] == ["offset_in_mv beyond 2.5 mV"]
    assert columns[3]["failures"] == ["gain_test outside 3.96 to 4.04"]
    assert bank["failed"] == [2, 3]

    # gains 4, 3.98, 4.038, 4.05: mean 4.017, squared deviations sum to 0.003188
    spread = bank["spread"]
    assert spread["columns"] == 4
    assert spread["gain_mean"] == pytest.approx(4.017, abs=1e-12)
    assert spread["gain_sigma_over_mean"] == pytest.approx((0.003188 / 3) ** 0.5 / 4.017, rel=1e-6)
    assert spread["offset_in_mean_mv"] == pytest.approx(0.4930455, abs=1e-6)
    assert spread["offset_in_sigma_mv"] == pytest.approx(1.609296, abs=1e-5)
    assert (spread["gain_worst"], spread["gain_worst_column"]) == (pytest.approx(4.05), 3)
    assert (spread["offset_in_worst_mv"], spread["offset_in_worst_column"]) == (pytest.approx(11.0 / 4.038), 2)
    assert spread["columns_failed"] == 2


def test_bank_record_in_another_order():
    print("the same bank with its columns reordered and column 1's rows averaged")
    good = tester.read_bank_record(CASES / "bank_good.txt")
    reordered = tester.read_bank_record(CASES / "bank_reordered.txt")
    assert list(reordered["columns"]) == [0, 1, 2, 3]
    assert reordered["failed"] == good["failed"]
    for name, value in good["spread"].items():
        assert reordered["spread"][name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("case, offset_column, gain_column", [("bank_two.txt", 4, 9),
                                                              ("bank_two_swapped.txt", 9, 4)])
def test_bank_worst_columns_in_both_orders(case, offset_column, gain_column):
    print(f"{case}: the worst offset lies in column {offset_column}, the worst gain in column {gain_column}")
    spread = tester.read_bank_record(CASES / case)["spread"]
    assert (spread["offset_in_worst_mv"], spread["offset_in_worst_column"]) == (pytest.approx(2.0), offset_column)
    assert (spread["gain_worst"], spread["gain_worst_column"]) == (pytest.approx(3.98), gain_column)

    # two values a and b have a sample standard deviation of |a - b| / sqrt(2)
    assert spread["gain_sigma_over_mean"] == pytest.approx(0.02 / 2 ** 0.5 / 3.99, rel=1e-6)
    assert spread["offset_in_sigma_mv"] == pytest.approx((2.0 + 2.0 / 3.98) / 2 ** 0.5, rel=1e-6)
    assert spread["offset_in_mean_mv"] > 0


@pytest.mark.parametrize("case, message", [("bank_missing_field.txt", r"column 1 \(line 8\): missing field step_v"),
                                           ("bank_repeated.txt", r"line 11: column 1 is given twice \(first at line 5\)"),
                                           ("bank_garbled.txt", "line 10: step_v is not a number"),
                                           ("bank_column_garbled.txt", "line 8: not 'column N'"),
                                           ("bank_outside.txt", "line 5: zero_v lies outside any column block"),
                                           ("bank_empty_column.txt", r"column 5 \(line 8\) has no samples"),
                                           ("bank_single.txt", "two columns or more")])
def test_bad_bank_records(case, message):
    print(f"{case} gives an error")
    with pytest.raises(tester.RecordError, match=message):
        tester.read_bank_record(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("vref_v = 1.2\nvta_v = 1.5\ncolumn 1\nvtb_v = 1.25\nzero_v = 1.2\nstep_v = 2.2\n", "line 4: vtb_v lies in a column block"),
    ("vref_v = 1.2\nvta_v = 1.25\nvtb_v = 1.5\ncolumn 1\nzero_v = 1.2\nstep_v = 0.2\ncolumn 2\nzero_v = 1.2\nstep_v = 0.2\n",
     "column 1: .*wrong order"),
    ("vref_v = 1.2\nvta_v = 1.5\nvtb_v = 1.25\ncolumn 1\nzero_v = 1.2\nstep_v = 2.2\ncolumn 2\nzero_v = 1.2\nstep_v = 1.2\n",
     "column 2: .*step is zero"),
    ("vref_v = 1.2\nvtb_v = 1.25\ncolumn 1\nzero_v = 1.2\nstep_v = 2.2\ncolumn 2\nzero_v = 1.2\nstep_v = 2.2\n",
     "missing field vta_v")])
def test_bad_bank_lines(text, message):
    with pytest.raises(tester.RecordError, match=message):
        tester.bank_figures(*tester.parse_bank_record(text))


def test_single_channel_record_is_not_a_bank():
    assert not tester.is_bank_record((CASES / "good.txt").read_text())
    assert tester.is_bank_record((CASES / "bank_good.txt").read_text())
    with pytest.raises(tester.RecordError, match="not 'name = value'"):
        tester.read_record(CASES / "bank_good.txt")


def test_command_prints_a_bank():
    print("python3 -m homogain.tester on a bank record with two failing columns")
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / "bank_good.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == tester.EXIT_FAILED_COLUMNS
    lines = done.stdout.splitlines()
    assert lines[0] == "column 0: gain_test = 4, offset_out_mv = 2, offset_in_mv = 0.5, pass"
    assert lines[3] == ("column 3: gain_test = 4.05, offset_out_mv = -1, offset_in_mv = -0.2469136,"
                        " fail (gain_test outside 3.96 to 4.04)")
    assert "columns = 4" in lines
    assert "columns_failed = 2" in lines
    assert "offset_in_worst_column = 2" in lines
    assert lines[-1] == "nominal_gain = 4"


def test_command_prints_a_bank_at_gain_8():
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / "bank_gain8.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == tester.EXIT_FAILED_COLUMNS
    lines = done.stdout.splitlines()
    assert lines[0] == "column 1: gain_test = 8, offset_out_mv = 2.4, offset_in_mv = 0.3, pass"
    assert lines[2].endswith("fail (gain_test outside 7.92 to 8.08)")
    assert lines[-1] == "nominal_gain = 8"


def test_command_passes_a_good_bank():
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / "bank_two.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "columns_failed = 0" in done.stdout.splitlines()


@pytest.mark.parametrize("gain, offset, failures", [(3.96, 2.5, 0), (4.04, -2.5, 0), (3.9599, 0.0, 1),
                                                    (4.0401, 0.0, 1), (4.0, -2.5001, 1), (4.0, 2.5001, 1),
                                                    (2.0, 5.0, 2)])
def test_column_limits(gain, offset, failures):
    print(f"gain {gain}, input-referred offset {offset} mV: {failures} failures")
    assert len(tester.column_verdict({"gain_test": gain, "offset_in_mv": offset}, 4)) == failures
