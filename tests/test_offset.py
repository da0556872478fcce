"""Offset before and after CDS"""

import numpy as np
import pytest

from homogain.offset import measure_offset, offset_figures
from homogain.table import MeasurementError


def test_known_offsets():
    # 2 mV of OTA offset and 3 mV at the output of a row with no signal
    figures = offset_figures(2e-3, 1.203, 0.0, 1.2, 4)
    assert figures["offset_before_uv"] == pytest.approx(2500.0)
    assert figures["offset_after_uv"] == pytest.approx(750.0)


@pytest.mark.parametrize("gain, output, before, after", [(1, 1.2004, 4000.0, 300.0), (8, 1.2032, 2250.0, 300.0)])
def test_known_offsets_at_gains_1_and_8(gain, output, before, after):
    # 2 mV of OTA offset is (1 + G)/G times that before CDS; the column fell 0.1 mV, which accounts for
    # G times 0.1 mV of the output, and the 0.3 mV left at the input is G times that at the output
    figures = offset_figures(2e-3, output, 1e-4, 1.2, gain)
    print(f"gain {gain}: {figures}")
    assert figures["offset_before_uv"] == pytest.approx(before, abs=1e-6)
    assert figures["offset_after_uv"] == pytest.approx(after, abs=1e-6)


def test_signs_are_kept_and_magnitudes_given():
    figures = offset_figures(-2e-3, 1.197, 0.0, 1.2, 4)
    assert figures["offset_before_uv"] == pytest.approx(-2500.0)
    assert figures["offset_after_uv"] == pytest.approx(-750.0)
    assert figures["offset_before_abs_uv"] == pytest.approx(2500.0)
    assert figures["offset_after_abs_uv"] == pytest.approx(750.0)


def test_column_drift_is_taken_out():
    # a column that fell by 0.1 mV accounts for 0.4 mV of the output
    figures = offset_figures(0.0, 1.2004, 1e-4, 1.2, 4)
    assert figures["offset_after_uv"] == pytest.approx(0.0, abs=1e-9)


def write_row(path, vout_reset, vout_sample, rows=1, log="nominal_gain = 4\n"):
    time = np.arange(0, 3e-6 * rows, 1e-9)
    phase = time % 3e-6
    ph_rst = np.where(phase < 1.2e-6, 1.2, 0.0)
    sample = np.where((phase >= 2.5e-6) & (phase < 2.55e-6), 1.2, 0.0)
    vout = np.where(phase < 1.2e-6, vout_reset, vout_sample)
    col = np.full_like(time, 1.57)
    vref = np.full_like(time, 1.2)
    lines = ["time vout col vref ph_rst sample"]
    for row in zip(time, vout, col, vref, ph_rst, sample):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    if log is not None:
        (path.parent / "run.log").write_text(log)


def test_measure_from_waveforms(tmp_path):
    write_row(tmp_path / "offset.dat", 1.2012, 1.2008)
    figures = measure_offset(tmp_path)
    assert figures["offset_before_uv"] == pytest.approx(1500.0, abs=1e-3)
    assert figures["offset_after_uv"] == pytest.approx(200.0, abs=1e-3)


@pytest.mark.parametrize("gain, before, after", [(1, 2400.0, 800.0), (8, 1350.0, 100.0)])
def test_measure_at_gains_1_and_8(tmp_path, gain, before, after):
    write_row(tmp_path / "offset.dat", 1.2012, 1.2008, log=f"* offset\nnominal_gain = {gain}\n")
    figures = measure_offset(tmp_path)
    print(f"gain {gain}: {figures}")
    assert figures["offset_before_uv"] == pytest.approx(before, abs=1e-3)
    assert figures["offset_after_uv"] == pytest.approx(after, abs=1e-3)


@pytest.mark.parametrize("log, message", [(None, "run.log: cannot read"),
                                          ("vref_v = 1.2\n", "nominal_gain is not printed"),
                                          ("nominal_gain = four\n", "nominal_gain is not a number"),
                                          ("nominal_gain = 3\n", "nominal_gain is 3, not one of 1, 2, 4, 8"),
                                          ("nominal_gain = 4\nnominal_gain = 8\n", "different values")])
def test_gain_that_cannot_be_read_fails(tmp_path, log, message):
    print(f"run.log {log!r} is refused")
    write_row(tmp_path / "offset.dat", 1.2012, 1.2008, log=log)
    with pytest.raises(MeasurementError, match=message):
        measure_offset(tmp_path)


def test_two_rows_fail(tmp_path):
    write_row(tmp_path / "offset.dat", 1.2012, 1.2008, rows=2)
    with pytest.raises(MeasurementError, match="expected 1"):
        measure_offset(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure_offset(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "offset.dat").write_text("time vout col ph_rst sample\n0 1 1 0 0\n1e-9 1 1 1 1\n")
    with pytest.raises(MeasurementError, match="vref"):
        measure_offset(tmp_path)
