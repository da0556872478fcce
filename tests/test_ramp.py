"""Ramp, test mode and tester procedure"""

import numpy as np
import pytest

from homogain.ramp import measure_ramp, ramp_figures, row_samples
from homogain.table import MeasurementError
from homogain import tester, testmode

ROW_S = 2.6e-6
EDGE_S = 1e-9
VREF = 1.2
LOGIC = 1.2


def row_waveforms(rows):
    """Write the rows as a PWL table: time, vout, col, ph_rst, sample.

    Each row is (column reset level, column difference, settled output). The
    column and the output take other values at the edges that do not count,
    so a wrong edge gives a wrong answer.
    """
    points = {name: [] for name in ("vout", "col", "ph_rst", "sample")}
    previous_signal = 1.3
    for number, (reset, difference, output) in enumerate(rows):
        start = number * ROW_S

        def add(name, offset, value):
            points[name].append((start + offset, value))

        # reset phase from 0.1 us to 1.3 us
        add("ph_rst", 0.0, 0.0)
        add("ph_rst", 0.1e-6, 0.0)
        add("ph_rst", 0.1e-6 + EDGE_S, LOGIC)
        add("ph_rst", 1.3e-6, LOGIC)
        add("ph_rst", 1.3e-6 + EDGE_S, 0.0)

        # column: previous signal, reset level, then the pixel's signal
        add("col", 0.0, previous_signal)
        add("col", 0.2e-6, previous_signal)
        add("col", 0.25e-6, reset)
        add("col", 1.4e-6, reset)
        add("col", 1.5e-6, reset - difference)
        previous_signal = reset - difference

        # output: VREF in reset, settled before the sample, VREF again after it
        add("vout", 0.0, VREF)
        add("vout", 1.35e-6, VREF)
        add("vout", 1.6e-6, output)
        add("vout", 2.45e-6, output)
        add("vout", 2.47e-6, VREF)

        # sample strobe from 2.4 us to 2.5 us
        add("sample", 0.0, 0.0)
        add("sample", 2.4e-6, 0.0)
        add("sample", 2.4e-6 + EDGE_S, LOGIC)
        add("sample", 2.5e-6, LOGIC)
        add("sample", 2.5e-6 + EDGE_S, 0.0)

    end = len(rows) * ROW_S
    # round to 1 fs so that the written times stay distinct
    time = np.unique(np.round(np.concatenate([np.linspace(0, end, int(end / 5e-9) + 1)]
                                             + [np.array(points[name])[:, 0] for name in points]), 15))
    table = {"time": time}
    for name, pairs in points.items():
        pairs = np.array(pairs)
        table[name] = np.interp(time, pairs[:, 0], pairs[:, 1])
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, data, fmt="%.12e", header=header, comments="")


GAIN = 3.98
LEVELS = np.linspace(0.05, 0.30, 9)


def ramp_rows(deviation, offset=0.0):
    rows = [(1.70, 1.0, 3.3)]
    for number, (level, error) in enumerate(zip(LEVELS, deviation)):
        rows.append((1.70 - 0.01 * number, level, VREF + offset + GAIN * level + error))
    return rows


def test_row_samples_use_the_right_edges():
    rows = [(1.70, 0.10, 1.61), (1.65, 0.20, 2.01), (1.60, 0.05, 1.405)]
    table = row_waveforms(rows)
    x, y = row_samples(table["time"], table["vout"], table["col"], table["ph_rst"], table["sample"])
    print(f"rows: x {x}, y {y}")
    assert x == pytest.approx([0.10, 0.20, 0.05], abs=1e-12)
    assert y == pytest.approx([1.61, 2.01, 1.405], abs=1e-12)


@pytest.mark.parametrize("deviation, worst_level", [
    ([0, -0.9e-3, 0.3e-3, 0, 0, 0, 0, 0.5e-3, 0], 2),
    ([0, 0.5e-3, 0, 0, 0, 0, 0.3e-3, -0.9e-3, 0], 8),
])
def test_ramp_gain_and_inl(tmp_path, deviation, worst_level):
    write_table(tmp_path / "ramp.dat", row_waveforms(ramp_rows(deviation)))
    figures = measure_ramp(tmp_path)
    print(f"ramp, worst at level {worst_level}: gain {figures['gain']:.6f}, inl {figures['inl_pct']:.5f} %")
    assert figures["gain"] == pytest.approx(GAIN, abs=1e-9)
    assert figures["inl_pct"] == pytest.approx(100 * 0.9e-3 / 1.2, abs=1e-9)
    assert figures["x_1"] == pytest.approx(0.05, abs=1e-12)
    assert figures["x_9"] == pytest.approx(0.30, abs=1e-12)
    assert figures[f"vout_{worst_level}"] == pytest.approx(
        VREF + GAIN * LEVELS[worst_level - 1] - 0.9e-3, abs=1e-12)


def test_ramp_line_passes_through_the_end_points():
    # an offset and a tilt of the end points move the line, not the INL
    x = np.concatenate(([1.0], LEVELS))
    y = np.concatenate(([3.3], VREF + 0.004 + 4.01 * LEVELS))
    figures = ramp_figures(x, y)
    assert figures["gain"] == pytest.approx(4.01, abs=1e-9)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)

    y[5] += 0.6e-3
    assert ramp_figures(x, y)["inl_pct"] == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("count", [9, 11])
def test_ramp_needs_exactly_nine_levels(count):
    x = np.linspace(0.05, 0.3, count)
    with pytest.raises(MeasurementError, match="rows"):
        ramp_figures(x, 4 * x)


def test_ramp_without_sample_edge_fails(tmp_path):
    table = row_waveforms(ramp_rows(np.zeros(9)))
    table["sample"][:] = 0.0
    write_table(tmp_path / "ramp.dat", table)
    with pytest.raises(MeasurementError, match="sample never switches"):
        measure_ramp(tmp_path)


def test_ramp_with_missing_column_fails(tmp_path):
    table = row_waveforms(ramp_rows(np.zeros(9)))
    del table["col"]
    write_table(tmp_path / "ramp.dat", table)
    with pytest.raises(MeasurementError, match="no column col"):
        measure_ramp(tmp_path)


def test_row_without_its_own_reset_fails():
    table = row_waveforms([(1.7, 0.1, 1.6), (1.7, 0.2, 2.0)])
    second_reset = table["time"] > ROW_S
    table["ph_rst"][second_reset] = 0.0
    with pytest.raises(MeasurementError, match="no reset phase"):
        row_samples(table["time"], table["vout"], table["col"], table["ph_rst"], table["sample"])


# test mode and tester

VTA, VTB = 1.50, 1.25
OFFSET = 0.003


def injection_rows(gain_test):
    return [(1.70, 0.05, VREF + OFFSET + 3.99 * 0.05),
            (1.68, 0.25, VREF + OFFSET + 3.99 * 0.25),
            (1.30, 0.0, VREF + OFFSET),
            (1.30, 0.0, VREF + OFFSET + gain_test * (VTA - VTB))]


@pytest.mark.parametrize("gain_test", [3.98, 4.00])
def test_testmode_figures(tmp_path, gain_test):
    write_table(tmp_path / "testmode.dat", row_waveforms(injection_rows(gain_test)))
    (tmp_path / "run.log").write_text(f"vta_v = {VTA}\nvtb_v = {VTB}\nvref_v = {VREF}\nnominal_gain = 4\n")
    figures = testmode.measure_testmode(tmp_path)
    print(f"testmode: {figures}")
    assert figures["gain_normal"] == pytest.approx(3.99, abs=1e-9)
    assert figures["gain_test"] == pytest.approx(gain_test, rel=1e-7)
    assert figures["gain_match_pct"] == pytest.approx(100 * abs(gain_test / 3.99 - 1), abs=1e-5)
    assert figures["offset_out_mv"] == pytest.approx(3.0, abs=1e-5)
    assert figures["offset_in_mv"] == pytest.approx(3.0 / gain_test, abs=1e-5)
    record = (tmp_path / "tester_record.txt").read_text().splitlines()
    assert "zero_v" in record[-2] and "nominal_gain = 4" in record


def test_testmode_needs_four_rows(tmp_path):
    with pytest.raises(MeasurementError, match="expected 4"):
        testmode.testmode_figures([0.05, 0.25, 0.0], [1.4, 2.2, 1.2], VTA, VTB, VREF, tmp_path / "record.txt", 4)


def test_testmode_without_levels_fails(tmp_path):
    write_table(tmp_path / "testmode.dat", row_waveforms(injection_rows(3.98)))
    (tmp_path / "run.log").write_text(f"vta_v = {VTA}\nvref_v = {VREF}\n")
    with pytest.raises(MeasurementError, match="vtb_v is not printed"):
        testmode.measure_testmode(tmp_path)


@pytest.mark.parametrize("line, message", [("", "nominal_gain is not printed"),
                                           ("nominal_gain = 5\n", "nominal_gain is 5, not one of")])
def test_testmode_without_its_gain_fails(tmp_path, line, message):
    write_table(tmp_path / "testmode.dat", row_waveforms(injection_rows(3.98)))
    (tmp_path / "run.log").write_text(f"vta_v = {VTA}\nvtb_v = {VTB}\nvref_v = {VREF}\n{line}")
    with pytest.raises(MeasurementError, match=message):
        testmode.measure_testmode(tmp_path)
