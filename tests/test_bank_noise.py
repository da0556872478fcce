"""Row noise of the bank"""

import math

import pytest

from homogain.bank_noise import bank_noise_figures, column_estimate, measure_bank_noise, split_parts
from homogain.noise import BOLTZMANN
from homogain.table import MeasurementError

# At gain 4 the gain from VREF is 1 + (1 + 0.04)/0.25 = 5.16, and its window 4.8 to 6.0.
VALUES = {"noise_reset_far_v": 100e-6, "noise_signal_far_v": 200e-6, "cs_far_f": 1e-12,
          "cp_far_f": 40e-15, "cl_far_f": 1e-12, "vref_gain_far": 5.16, "channel_gain": 4.0, "cf_f": 0.25e-12}
GAIN_1 = dict(VALUES, vref_gain_far=2.04, channel_gain=1.0, cf_f=1e-12)
GAIN_8 = dict(VALUES, vref_gain_far=9.32, channel_gain=8.0, cf_f=0.125e-12)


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
    row = math.hypot(12e-6, 40e-6 / 4)
    assert figures["row_noise_far_uv"] == pytest.approx(1e6 * row)
    column = column_estimate(100e-6, 200e-6, 1e-6, 1e-12, 0.25e-12, 40e-15, 1e-12, 4.0, 85.0)
    assert figures["column_noise_far_uv"] == pytest.approx(1e6 * column)
    assert figures["row_noise_fraction"] == pytest.approx(row / column)
    assert figures["row_reset_far_bias_uv"] == pytest.approx(12.0)
    assert figures["row_signal_far_vref_level_uv"] == pytest.approx(10.0)


@pytest.mark.parametrize("values, row_uv, column_uv", [(GAIN_1, math.hypot(12, 40), 234.5872),
                                                       (GAIN_8, 13.0, 103.4517)])
def test_row_noise_at_gains_1_and_8(values, row_uv, column_uv):
    # the column's own estimate: the reset floor sqrt(kT (Cs + Cf + Cp))/Cs, 100.4360 uV at gain 1 and
    # 75.8992 uV at gain 8, or the 100 uV reading, then 200 uV and sqrt(kT/1 pF - 1 uV^2) over the gain
    gain = values["channel_gain"]
    print(f"gain {gain:g}: row {row_uv:.4f} uV, column {column_uv:.4f} uV")
    figures = bank_noise_figures(values, parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)
    assert figures["row_noise_far_uv"] == pytest.approx(row_uv)
    assert figures["row_signal_far_uv"] == pytest.approx(40.0 / gain)
    assert figures["row_signal_far_vref_level_uv"] == pytest.approx(40.0 / gain)
    assert figures["column_noise_far_uv"] == pytest.approx(column_uv, abs=1e-3)


def test_column_estimate_takes_the_switch_floor():
    kt = BOLTZMANN * (85 + 273.15)
    floor = math.sqrt(kt * 1.29e-12) / 1e-12
    estimate = column_estimate(1e-9, 0.0, 0.0, 1e-12, 0.25e-12, 40e-15, 1e-12, 4.0, 85.0)
    sample = math.sqrt(kt / 1e-12) / 4
    assert estimate == pytest.approx(math.hypot(floor, sample))


def test_a_loop_that_does_not_hold_gives_no_figure():
    with pytest.raises(MeasurementError, match="does not hold its loop"):
        bank_noise_figures(dict(VALUES, vref_gain_far=1.2), parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)


def test_the_loop_window_follows_the_gain():
    print("5.16 holds the loop at gain 4, not at gain 8")
    with pytest.raises(MeasurementError, match="outside 8.64 to 10.8"):
        bank_noise_figures(dict(GAIN_8, vref_gain_far=5.16), parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)


def test_a_gain_that_the_capacitors_do_not_give_fails():
    with pytest.raises(MeasurementError, match="not the selected Cf"):
        bank_noise_figures(dict(VALUES, channel_gain=8.0), parts(90e-6, 12e-6, 150e-6, 40e-6), 85.0)


@pytest.mark.parametrize("name, line", [("channel_gain", None), ("cf_f", None),
                                        ("channel_gain", "channel_gain = 4,0")])
def test_missing_or_garbled_gain_fails(tmp_path, name, line):
    print(f"{name}: {line or 'not printed'}")
    lines = [f"{key} = {value:e}" for key, value in VALUES.items() if key != name]
    if line is not None:
        lines.append(line)
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=f"{name} is not (printed|a number)"):
        measure_bank_noise(tmp_path, 85.0)
