"""Offset after CDS of one bank column"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from homogain import post
from homogain.column_offset import measure_column_offset
from homogain.table import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
OPENING = 600e-9
END = 1e-6
COLUMN_OPEN = 1.5715


def write_run(path, vout_end, column_end, vref_end=1.2, amplifier_offset=2e-3, ph_rst=None, gain=4):
    time = np.linspace(0, END, 1001)
    if ph_rst is None:
        ph_rst = np.interp(time, [0, OPENING, OPENING + 1e-9, END], [1.2, 1.2, 0.0, 0.0])

    # settle linearly into the signal phase, from 5 ns after the edge
    settling = [0, OPENING + 5e-9, OPENING + 100e-9, END]
    vout = np.interp(time, settling, [1.2 + amplifier_offset, 1.2 + amplifier_offset, vout_end, vout_end])
    column = np.interp(time, settling, [COLUMN_OPEN, COLUMN_OPEN, column_end, column_end])
    vref = np.interp(time, [0, OPENING, END], [1.2, 1.2, vref_end])
    lines = ["time v(vout) v(col) v(vref) v(ph_rst)"]
    for row in zip(time, vout, column, vref, ph_rst):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    (path / "column_offset.dat").write_text("\n".join(lines) + "\n")
    (path / "run.log").write_text(f"* column_offset at tt\nnominal_gain = {gain}\n")


def test_known_offset(tmp_path):
    # the column rises 100 uV, so 1 mV at the output is 250 uV at the input
    write_run(tmp_path, vout_end=1.2006, column_end=COLUMN_OPEN + 1e-4)
    figures = measure_column_offset(tmp_path)
    print(f"known offset: {figures}")
    assert figures["offset_after_uv"] == pytest.approx(250.0, abs=0.01)
    assert figures["offset_before_uv"] == pytest.approx(2500.0, abs=0.01)
    assert figures["signal_drift_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("gain, vout_end, before", [(1, 1.2002, 4000.0), (8, 1.2016, 2250.0)])
def test_known_offset_at_gains_1_and_8(tmp_path, gain, vout_end, before):
    # the column rises 100 uV, which takes G times that off the output, and 300 uV is left at the input
    write_run(tmp_path, vout_end=vout_end, column_end=COLUMN_OPEN + 1e-4, gain=gain)
    figures = measure_column_offset(tmp_path)
    print(f"gain {gain}: {figures}")
    assert figures["offset_after_uv"] == pytest.approx(300.0, abs=0.01)
    assert figures["offset_before_uv"] == pytest.approx(before, abs=0.01)


@pytest.mark.parametrize("log, message", [("* column_offset at tt\n", "nominal_gain is not printed"),
                                          ("nominal_gain = 4.5\n", "nominal_gain is 4.5, not one of"),
                                          ("nominal_gain = x4\n", "nominal_gain is not a number")])
def test_gain_that_cannot_be_read_fails(tmp_path, log, message):
    write_run(tmp_path, vout_end=1.2006, column_end=COLUMN_OPEN + 1e-4)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError, match=message):
        measure_column_offset(tmp_path)


def test_negative_offset_keeps_its_sign(tmp_path):
    # a column that falls 100 uV raises the output by 400 uV
    write_run(tmp_path, vout_end=1.1994, column_end=COLUMN_OPEN - 1e-4)
    figures = measure_column_offset(tmp_path)
    print(f"negative offset: {figures['offset_after_uv']:.4f} uV")
    assert figures["offset_after_uv"] == pytest.approx(-250.0, abs=0.01)


def test_reference_is_read_at_the_end(tmp_path):
    # VREF 100 uV higher at the sampling instant takes 25 uV off the figure
    write_run(tmp_path, vout_end=1.2010, column_end=COLUMN_OPEN, vref_end=1.2001)
    figures = measure_column_offset(tmp_path)
    print(f"reference at the end: {figures['offset_after_uv']:.4f} uV")
    assert figures["offset_after_uv"] == pytest.approx(225.0, abs=0.01)


def test_drift_of_the_reset_phase(tmp_path):
    write_run(tmp_path, vout_end=1.2, column_end=COLUMN_OPEN)
    figures = measure_column_offset(tmp_path)
    print(f"reset drift: {figures['reset_drift_uv']:.6f} uV")
    assert figures["reset_drift_uv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_column_offset(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "column_offset.dat").write_text("time v(vout) v(vref) v(ph_rst)\n0 1.2 1.2 1.2\n1e-6 1.2 1.2 0\n")
    with pytest.raises(MeasurementError, match="col"):
        measure_column_offset(tmp_path)


def test_cut_off_table_fails(tmp_path):
    shutil.copy(CASES / "column_offset_cut.dat", tmp_path / "column_offset.dat")
    with pytest.raises(MeasurementError, match="fields"):
        measure_column_offset(tmp_path)


def test_reset_that_never_opens_fails(tmp_path):
    write_run(tmp_path, vout_end=1.2, column_end=COLUMN_OPEN, ph_rst=np.full(1001, 1.2))
    with pytest.raises(MeasurementError, match="never switches"):
        measure_column_offset(tmp_path)


def test_second_reset_fails(tmp_path):
    time = np.linspace(0, END, 1001)
    ph_rst = np.interp(time, [0, OPENING, OPENING + 1e-9, 800e-9, 801e-9, END], [1.2, 1.2, 0, 0, 1.2, 1.2])
    write_run(tmp_path, vout_end=1.2, column_end=COLUMN_OPEN, ph_rst=ph_rst)
    with pytest.raises(MeasurementError, match="rises 1 times"):
        measure_column_offset(tmp_path)


def test_post_prints_the_figures(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, vout_end=1.2006, column_end=COLUMN_OPEN + 1e-4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["column_offset"])
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    assert code == 0
    assert out[0] == "offset_after_uv = 250"


def test_post_without_input_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["column_offset"])
    captured = capsys.readouterr()
    assert code == 1 and not captured.out
    assert "cannot read" in captured.err
