"""Row noise of the bank"""

import math

import pytest

from homogain.bank_noise import bank_noise_figures, column_estimate, split_parts
from homogain.noise import BOLTZMANN, CHANNEL_GAIN
from homogain.table import MeasurementError

VALUES = {"noise_reset_far_v": 100e-6, "noise_signal_far_v": 200e-6, "cs_far_f": 1e-12,
          "cp_far_f": 40e-15, "cl_far_f": 1e-12, "vref_gain_far": 5.16}


def parts(own_reset, shared_reset, own_signal, shared_signal):
    return {("reset", "far"): (0.0, {"xbank.xfar.xota.m1": own_reset, "xbank.xbias.xr1": shared_reset}),
            ("signal", "far"): (0.0, {"xbank.xfar.xota.m1": own_signal, "xbank.xnext_far.xrsw": 1e-6,
                                      "xrvref.r1": shared_signal})}


def test_split_keeps_the_column_pixel_and_next_stage_apart():
    own, shared = split_parts({"xbank.xfar.x1": 1.0, "xbank.xpix_far.m": 2.0, "xbank.xnext_far.r": 3.0,
                               "xbank.xfarther.m": 4.0, "xbank.xgb16.m": 5.0}, "far")
    assert set(own) == {"xbank.xfar.x1", "xbank.xpix_far.m", "xbank.xnext_far.r"}
    assert set(shared) == {"xbank.xfarther.m", "xbank.xgb16.m"}


def test_split_refuses_a_reading_without_shared_sources():
    with pytest.raises(MeasurementError):
        split_parts({"xbank.xfar.x1": 1.0}, "far")


def test_row_noise_is_the_shared_parts_referred_to_the_input():
    figures = bank_noise_figures(VALUES, parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)
    row = math.hypot(12e-6, 40e-6 / CHANNEL_GAIN)
    assert figures["row_noise_far_uv"] == pytest.approx(1e6 * row)
    column = column_estimate(100e-6, 200e-6, 1e-6, 1e-12, 40e-15, 1e-12, 85.0)
    assert figures["column_noise_far_uv"] == pytest.approx(1e6 * column)
    assert figures["row_noise_fraction"] == pytest.approx(row / column)
    assert figures["row_reset_far_bias_uv"] == pytest.approx(12.0)
    assert figures["row_signal_far_vref_level_uv"] == pytest.approx(10.0)


def test_column_estimate_takes_the_switch_floor():
    kt = BOLTZMANN * (85 + 273.15)
    floor = math.sqrt(kt * 1.04e-12) / 1e-12
    estimate = column_estimate(1e-9, 0.0, 0.0, 1e-12, 40e-15, 1e-12, 85.0)
    sample = math.sqrt(kt / 1e-12) / CHANNEL_GAIN
    assert estimate == pytest.approx(math.hypot(floor, sample))


def test_a_loop_that_does_not_hold_gives_no_figure():
    with pytest.raises(MeasurementError):
        bank_noise_figures(dict(VALUES, vref_gain_far=1.2), parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)
