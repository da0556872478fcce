"""Tests of the bank's figures"""

import numpy as np
import pytest

from homogain.bank import (EXPLICIT, average, bank_dc_figures, bank_record, bank_start_time, current_match,
                           input_offset, measure_bank_step, measure_bank_test, row_feed)
from homogain.startup import NoStart
from homogain.table import MeasurementError
from homogain.tester import read_bank_record


def test_average_of_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert average(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    assert average(time, 2 * time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)


def test_average_outside_the_data_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average(time, time, 0, 2e-6)


@pytest.mark.parametrize("near, far", [(64e-6, 63e-6), (63e-6, 64e-6)])
def test_current_match_in_both_orders(near, far):
    assert current_match(near, far) == pytest.approx(100 * abs(far / near - 1))
    assert current_match(64e-6, 62.72e-6) == pytest.approx(2.0)


def test_current_match_refuses_a_dead_column():
    with pytest.raises(MeasurementError):
        current_match(64e-6, 0.0)


def test_row_feed_counts_columns():
    # 512 columns of 64 uA, a bias of 100 uA and 16 groups of 27 uA
    row = 512 * 64e-6 + 100e-6 + 16 * 27e-6
    assert row_feed(row, [64e-6, 64e-6, 64e-6], 100e-6, 27e-6) == pytest.approx(512)


def test_row_feed_counts_in_the_smallest_column():
    # columns from 64.3 uA near the bias down to 64 uA at the far end
    row = 512 * 64.15e-6 + 100e-6 + 16 * 27e-6
    assert row_feed(row, [64.3e-6, 64e-6, 64e-6], 100e-6, 27e-6) == pytest.approx(512 * 64.15 / 64)


def test_row_feed_refuses_a_lumped_point_without_its_multiplier():
    # a lumped point of 224 columns drawing one column's current
    row = (512 - 223) * 64e-6 + 100e-6 + 16 * 27e-6
    with pytest.raises(MeasurementError, match="multiplier"):
        row_feed(row, [64e-6, 64e-6, 64e-6], 100e-6, 27e-6)


def test_input_offset_sign_and_scale():
    # the column fell by 0.1 V and the output rose by 0.4 V plus 2 mV
    assert input_offset(0.1, 1.2 + 0.4 + 0.002, 1.2, 4) == pytest.approx(0.0005)
    assert input_offset(0.1, 1.2 + 0.4 - 0.002, 1.2, 4) == pytest.approx(-0.0005)


@pytest.mark.parametrize("gain, output, offset", [(1, 1.2 + 0.1 + 0.002, 0.002), (8, 1.2 + 0.8 + 0.002, 0.00025),
                                                  (8, 1.2 + 0.8 - 0.002, -0.00025)])
def test_input_offset_at_gains_1_and_8(gain, output, offset):
    # the column fell by 0.1 V, which the gain puts at the output, and 2 mV more is over the gain at the input
    print(f"gain {gain}: {1e3 * offset} mV at the input")
    assert input_offset(0.1, output, 1.2, gain) == pytest.approx(offset, abs=1e-12)


def test_bank_record_carries_its_gain(tmp_path):
    print("the bank_test record at gain 8 is judged about 8")
    levels = {"vref_v": 1.2, "vta_v": 1.4, "vtb_v": 1.275}
    outputs = {"near": (1.2024, 2.2024), "dark": (1.2, 2.2), "far": (1.1976, 2.1976)}
    text = bank_record(levels, outputs, 8)
    assert "nominal_gain = 8" in text.splitlines()
    (tmp_path / "record.txt").write_text(text)
    bank = read_bank_record(tmp_path / "record.txt")
    assert bank["nominal_gain"] == 8
    assert bank["failed"] == []
    assert [bank["columns"][number]["gain_test"] for number in EXPLICIT.values()] == \
        [pytest.approx(8.0, abs=1e-9)] * 3
    assert bank["columns"][EXPLICIT["near"]]["offset_in_mv"] == pytest.approx(0.3, abs=1e-9)

    # the same outputs at gain 4 fail the gain limit
    (tmp_path / "record.txt").write_text(bank_record(levels, outputs, 4))
    assert read_bank_record(tmp_path / "record.txt")["failed"] == sorted(EXPLICIT.values())


@pytest.mark.parametrize("measure, table", [(measure_bank_step, "bank_step.dat"),
                                            (measure_bank_test, "bank_test.dat")])
@pytest.mark.parametrize("log, message", [("vref_v = 1.2\n", "nominal_gain is not printed"),
                                          ("nominal_gain = 2x\n", "nominal_gain is not a number"),
                                          ("nominal_gain = 0\n", "nominal_gain is 0, not one of")])
def test_bank_benches_need_their_gain(tmp_path, measure, table, log, message):
    print(f"{table} with run.log {log!r}")
    (tmp_path / table).write_text("time vout_near\n0 1.2\n1e-9 1.2\n")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError, match=message):
        measure(tmp_path)


def dc_values(**changes):
    values = {"near_a": 64e-6, "far_a": 63.5e-6, "bias_a": 100e-6, "group_a": 27e-6,
              "row_a": 512 * 64e-6 + 100e-6 + 16 * 27e-6, "near_early_a": 64.01e-6,
              "vout_near_v": 1.201, "vout_far_v": 1.2005, "vref_v": 1.2}
    values.update(changes)
    return values


def test_bank_dc_figures():
    figures = bank_dc_figures(dc_values())
    assert figures["current_match_pct"] == pytest.approx(100 * 0.5 / 64)
    assert figures["row_columns"] == pytest.approx(512 * 64 / 63.5)


def test_bank_dc_refuses_an_unsettled_bank():
    with pytest.raises(MeasurementError, match="still moves"):
        bank_dc_figures(dc_values(near_early_a=60e-6))


def test_bank_dc_refuses_a_column_off_its_reset_level():
    with pytest.raises(MeasurementError, match="far column"):
        bank_dc_figures(dc_values(vout_far_v=3.3))


def start_waveform(rise_at, final=64e-6, stop=40e-6):
    time = np.linspace(0, stop, 4001)
    current = final * (1 - np.exp(-np.clip(time - rise_at, 0, None) / 1e-6))
    return time, current


def test_bank_start_time_of_an_exponential():
    # 5 % is left 3 time constants after the rise begins
    time, current = start_waveform(rise_at=2e-6)
    seconds = bank_start_time(time, current, current, t_ramp_end=1e-6)
    assert seconds == pytest.approx(2e-6 + 3e-6 - 1e-6, abs=0.02e-6)


def test_bank_start_time_counts_from_the_ramp_end():
    time, current = start_waveform(rise_at=0)
    assert bank_start_time(time, current, current, t_ramp_end=10e-6) == 0


def test_bank_that_never_starts():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(NoStart):
        bank_start_time(time, np.full_like(time, 1e-9), np.full_like(time, 1e-9), t_ramp_end=1e-6)


def test_bank_still_moving_at_the_end():
    time, current = start_waveform(rise_at=36e-6)
    with pytest.raises(NoStart, match="settled"):
        bank_start_time(time, current + 30e-6, current + 30e-6, t_ramp_end=1e-6)
