"""Tests of the model's parameters and runs"""

import math
from pathlib import Path

import numpy as np
import pytest

from homogain.model import (CODES, capacitances, closed_loop_gain, level_events, ota_gain, pin_events,
                            row_events, run_model, step_figures)
from homogain.table import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def synthetic_step(size=1.0, tau=20e-9, slew=30e6, vos=2e-3, kick=-0.03, t_step=850e-9, stop=1.4e-6):
    """Return a test-step record: a zero level, a kick, slewing, then an exponential."""
    time = np.arange(0, stop, 0.1e-9)
    vref = np.full_like(time, 1.2)
    start = 1.2 + vos
    vout = np.full_like(time, start)
    after = time >= t_step
    elapsed = time[after] - t_step
    linear = slew * tau
    slewing = max(abs(size) - linear, 0) / slew
    error = np.where(elapsed < slewing, abs(size) - slew * elapsed,
                     min(abs(size), linear) * np.exp(-(elapsed - slewing) / tau))
    vout[after] = start + math.copysign(1, size) * (abs(size) - error)
    vout[after] += kick * np.exp(-elapsed / 0.5e-9) * (elapsed > 0)
    ph_ta = np.where(time < t_step - 50e-9, 1.2, 0.0)
    ph_tb = np.where(time < t_step, 0.0, 1.2)
    return time, vout, vref, ph_ta, ph_tb


def test_closed_loop_gain():
    print("gain of Cs/Cf = 4 with beta = 0.2 and A = 1000")
    assert closed_loop_gain(1e-12, 0.25e-12, 0.0, 1e3) == pytest.approx(4 / (1 + 1 / 200))
    assert closed_loop_gain(1e-12, 0.375e-12, 0.1e-12, 1e6) == pytest.approx(8 / 3, rel=1e-5)


def test_capacitances(tmp_path):
    log = tmp_path / "capacitors.log"
    log.write_text("cs_f = 1.0e-12\ncf_f = 2.5e-13\ncsn_f = 1.33e-12\n")
    caps = capacitances(log)
    assert caps["cs_f"] == pytest.approx(1e-12)
    assert caps["cf_f"] == pytest.approx(0.25e-12)
    assert caps["cp_f"] == pytest.approx(0.08e-12)


@pytest.mark.parametrize("text", ["cs_f = 1e-12\ncf_f = 2.5e-13\n",
                                  "cs_f = 1e-12\ncf_f = 2.5x-13\ncsn_f = 1.3e-12\n",
                                  "cs_f = 1e-12\ncf_f = 2.5e-13\ncsn_f = 1.1e-12\n",
                                  "cs_f = 0\ncf_f = 2.5e-13\ncsn_f = 1.3e-12\n"])
def test_capacitances_refuse_bad_logs(tmp_path, text):
    print("a missing, garbled or impossible capacitor fails")
    log = tmp_path / "capacitors.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        capacitances(log)


def test_ota_gain(tmp_path):
    log = tmp_path / "ota_gain.log"
    log.write_text("gain_low_db = 100\ngain_mid_db = 120\ngain_high_db = 90\n")
    assert ota_gain(log) == pytest.approx(1e6)
    log.write_text("gain_mid_db = 0\n")
    with pytest.raises(MeasurementError):
        ota_gain(log)


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_step_figures(size):
    print(f"slewing then exponential step of {size} V")
    figures = step_figures(*synthetic_step(size=size))
    assert figures["vos_v"] == pytest.approx(2e-3, abs=1e-6)
    assert figures["tau_s"] == pytest.approx(20e-9, rel=0.01)
    assert figures["doublet_v"] < 4e-6
    assert figures["slew_v_per_s"] == pytest.approx(30e6, rel=0.02)


def test_step_figures_tell_tau_and_slew_apart():
    print("a halved time constant and a doubled slew limit are both seen")
    fast = step_figures(*synthetic_step(tau=10e-9))
    steep = step_figures(*synthetic_step(slew=60e6, tau=10e-9))
    assert fast["tau_s"] == pytest.approx(10e-9, rel=0.01)
    assert steep["slew_v_per_s"] == pytest.approx(60e6, rel=0.02)


@pytest.mark.parametrize("share", [1e-3, -1e-3])
def test_step_figures_see_a_slow_tail(share):
    print(f"a doublet of {share * 1e3:g} mV with an 80 ns time constant")
    time, vout, vref, ph_ta, ph_tb = synthetic_step()
    after = time >= 850e-9
    vout[after] -= share * np.exp(-(time[after] - 850e-9) / 80e-9)
    figures = step_figures(time, vout, vref, ph_ta, ph_tb)
    grid = np.arange(850e-9, 1.4e-6, 0.25e-9)
    error = np.abs(np.interp(grid, time, vout) - np.mean(vout[time >= 1.35e-6]))
    late = grid[np.flatnonzero(error <= 0.01)[0]] - 850e-9 + 8 * figures["tau_s"]
    assert figures["doublet_v"] == pytest.approx(abs(share) * math.exp(-late / 80e-9), abs=8e-6)
    assert figures["doublet_v"] > 20e-6


def test_step_figures_refuse_an_unsettled_end():
    time, vout, vref, ph_ta, ph_tb = synthetic_step(stop=0.95e-6)
    with pytest.raises(MeasurementError):
        step_figures(time, vout, vref, ph_ta, ph_tb)


def test_step_figures_need_the_switch_edges():
    time, vout, vref, ph_ta, _ = synthetic_step()
    with pytest.raises(MeasurementError):
        step_figures(time, vout, vref, ph_ta, np.zeros_like(time))


def test_pin_and_level_events():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    pin = pin_events(time, np.array([0.0, 1.2, 1.2, 0.0]), "ph_rst", 0.6)
    assert pin[0] == (0.0, CODES["ph_rst"], 0.0)
    assert sorted(event[2] for event in pin[1:]) == [0.0, 1.0]
    assert [event[0] for event in pin[1:]] == pytest.approx([0.5e-9, 2.5e-9])
    level = level_events(time, np.array([1.0, 1.0, 1.1, 1.1]), "col")
    assert [event[2] for event in level] == [1.0, 1.1]


def test_model_settles_to_its_gain_and_offset(tmp_path):
    print("two settled rows through the model in Icarus")
    parameters = {"CS_F": 1e-12, "CF_F": 0.25e-12, "CP_F": 0.1e-12, "A_OTA": 1e6, "TAU_S": 20e-9,
                  "SLEW_V_PER_S": 30e6, "VOS_V": 2e-3, "NOISE_V": 0.0, "SEED": 1,
                  "VOUT_MIN_V": 0.0, "VOUT_MAX_V": 3.3}
    output, _ = run_model(parameters, row_events((0.05, 0.25), vref=1.2, col_reset=1.6), tmp_path, ROOT)
    gain = closed_loop_gain(1e-12, 0.25e-12, 0.1e-12, 1e6)
    assert output == pytest.approx([1.202 + gain * 0.05, 1.202 + gain * 0.25], abs=1e-6)


def test_model_gain_follows_cf(tmp_path):
    print("Cf of three units gives a gain of 8/3")
    parameters = {"CS_F": 1e-12, "CF_F": 0.375e-12, "CP_F": 0.1e-12, "A_OTA": 1e6, "TAU_S": 20e-9,
                  "SLEW_V_PER_S": 30e6, "VOS_V": 0.0, "NOISE_V": 0.0, "SEED": 1,
                  "VOUT_MIN_V": 0.0, "VOUT_MAX_V": 3.3}
    output, _ = run_model(parameters, row_events((0.05, 0.25), vref=1.2, col_reset=1.6), tmp_path, ROOT)
    assert (output[1] - output[0]) / 0.2 == pytest.approx(8 / 3, rel=1e-4)


def test_model_follows_its_settling_law(tmp_path):
    print("output 40 ns into a 1 V step: slewing, then exponential")
    tau, slew = 20e-9, 30e6
    parameters = {"CS_F": 1e-12, "CF_F": 0.25e-12, "CP_F": 0.0, "A_OTA": 1e9, "TAU_S": tau,
                  "SLEW_V_PER_S": slew, "VOS_V": 0.0, "NOISE_V": 0.0, "SEED": 1,
                  "VOUT_MIN_V": 0.0, "VOUT_MAX_V": 3.3}
    events = [(0.0, CODES["vref"], 1.2), (0.0, CODES["col"], 1.6), (0.0, CODES["ph_col"], 1.0),
              (0.0, CODES["ph_ta"], 0.0), (0.0, CODES["ph_tb"], 0.0), (0.0, CODES["ph_rst"], 1.0),
              (500e-9, CODES["ph_rst"], 0.0), (600e-9, CODES["col"], 1.35),
              (640e-9, CODES["probe"], 0.0)]
    output, _ = run_model(parameters, events, tmp_path, ROOT)
    slewing = (1.0 - slew * tau) / slew
    expected = 2.2 - slew * tau * math.exp(-(40e-9 - slewing) / tau)
    assert output[0] == pytest.approx(expected, abs=2e-3)
    assert abs(output[0] - 2.2) > 0.05


def test_model_refuses_events_out_of_order(tmp_path):
    events = [(1e-6, CODES["vref"], 1.2), (0.5e-6, CODES["probe"], 0.0)]
    with pytest.raises(MeasurementError):
        run_model({"TAU_S": 20e-9}, events, tmp_path, ROOT)
