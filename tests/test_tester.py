"""Tests of the tester procedure"""

import subprocess
import sys
from pathlib import Path

import pytest

from homogain import tester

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
                                           ("swapped.txt", "wrong order")])
def test_bad_records(case, message):
    print(f"{case} gives an error")
    with pytest.raises(tester.RecordError, match=message):
        tester.read_record(CASES / case)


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


@pytest.mark.parametrize("case", ["garbled.txt", "swapped.txt", "no_such_record.txt"])
def test_command_fails_without_figures(case):
    print(f"python3 -m homogain.tester on {case}")
    done = subprocess.run([sys.executable, "-m", "homogain.tester", str(CASES / case)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "homogain.tester" in done.stderr
