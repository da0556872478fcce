"""Tests of the model's parameters and runs"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from homogain.model import (CODES, capacitances, closed_loop_gain, level_events, mode_gain, model_parameters,
                            ota_gain, output_offset, pin_events, replay_events, row_events, run_model,
                            step_figures)
from homogain.table import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# Capacitor log of a stage with 125 fF units, and Cp growing with the selected units' switches
CAPACITOR_LOG = ("cs_f = 1.0e-12\n"
                 "cf_g1_f = 1.0e-12\ncsn_g1_f = 2.15e-12\n"
                 "cf_g2_f = 5.0e-13\ncsn_g2_f = 1.62e-12\n"
                 "cf_g4_f = 2.5e-13\ncsn_g4_f = 1.36e-12\n"
                 "cf_g8_f = 1.25e-13\ncsn_g8_f = 1.23e-12\n")
MODE_CP_F = {1: 0.15e-12, 2: 0.12e-12, 4: 0.11e-12, 8: 0.105e-12}


def parameters(qos_c=0.0, tau_s=20e-9, slew=30e6, a_ota=1e6, cf=None, cp=None):
    """Return model parameters of an ideal array of 125 fF units."""
    cf = cf or {1: 1e-12, 2: 0.5e-12, 4: 0.25e-12, 8: 0.125e-12}
    cp = cp or MODE_CP_F
    values = {"CS_F": 1e-12}
    values.update({f"CF_G{gain}_F": cf[gain] for gain in (1, 2, 4, 8)})
    values.update({f"CP_G{gain}_F": cp[gain] for gain in (1, 2, 4, 8)})
    values.update({"A_OTA": a_ota, "TAU_S": tau_s, "SLEW_V_PER_S": slew, "QOS_C": qos_c, "NOISE_V": 0.0,
                   "SEED": 1, "VOUT_MIN_V": 0.0, "VOUT_MAX_V": 3.3})
    return values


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
    log.write_text(CAPACITOR_LOG)
    caps = capacitances(log)
    assert caps["cs_f"] == pytest.approx(1e-12)
    assert caps["cf_f"] == pytest.approx({1: 1e-12, 2: 0.5e-12, 4: 0.25e-12, 8: 0.125e-12})
    assert caps["cp_f"] == pytest.approx(MODE_CP_F)


@pytest.mark.parametrize("old, new", [("cf_g8_f = 1.25e-13\n", ""),
                                      ("csn_g2_f = 1.62e-12", "csn_g2_f = 1.6x-12"),
                                      ("csn_g8_f = 1.23e-12", "csn_g8_f = 1.1e-12"),
                                      ("cs_f = 1.0e-12", "cs_f = 0"),
                                      ("cf_g4_f = 2.5e-13", "cf_g4_f = -2.5e-13")])
def test_capacitances_refuse_bad_logs(tmp_path, old, new):
    print(f"a missing, garbled or impossible capacitor fails: {new or 'no ' + old.strip()}")
    log = tmp_path / "capacitors.log"
    log.write_text(CAPACITOR_LOG.replace(old, new))
    with pytest.raises(MeasurementError):
        capacitances(log)


def test_model_parameters_carry_every_mode():
    print("each mode's Cf and Cp, and the residual charge from gain 4's zero row")
    caps = {"cs_f": 1e-12, "cf_f": {1: 1e-12, 2: 0.5e-12, 4: 0.25e-12, 8: 0.125e-12}, "cp_f": MODE_CP_F}
    step = {"tau_s": 18e-9, "slew_v_per_s": 30e6, "vos_v": 0.4e-3}
    values = model_parameters(caps, 1e6, step, 3.3)
    assert values["CF_G8_F"] == pytest.approx(0.125e-12)
    assert values["CP_G1_F"] == pytest.approx(0.15e-12)
    assert values["QOS_C"] == pytest.approx(0.4e-3 * 0.25e-12)
    assert output_offset(values, 4) == pytest.approx(0.4e-3)
    assert output_offset(values, 8) == pytest.approx(0.8e-3)
    assert output_offset(values, 1) == pytest.approx(0.1e-3)


def test_model_parameters_are_the_models_own():
    print("the parameter names match those of the SystemVerilog model")
    text = (ROOT / "model" / "homogain_channel_model.sv").read_text()
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)\s*=", text)) - {"STEP_NS"}
    caps = {"cs_f": 1e-12, "cf_f": {1: 1e-12, 2: 0.5e-12, 4: 0.25e-12, 8: 0.125e-12}, "cp_f": MODE_CP_F}
    step = {"tau_s": 18e-9, "slew_v_per_s": 30e6, "vos_v": 0.4e-3}
    assert set(model_parameters(caps, 1e6, step, 3.3)) == declared


def test_mode_gain():
    print("each mode's gain from its own Cf and Cp, with unequal Cp")
    values = parameters(a_ota=1e3)
    for gain in (1, 2, 4, 8):
        cf = 1e-12 / gain
        beta = cf / (1e-12 + cf + MODE_CP_F[gain])
        assert mode_gain(values, gain) == pytest.approx(gain / (1 + 1 / (1e3 * beta)))
    assert mode_gain(values, 8) < 8 * mode_gain(values, 1)
    with pytest.raises(MeasurementError):
        mode_gain(values, 3)
    with pytest.raises(MeasurementError):
        output_offset(values, 16)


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
    values = parameters(qos_c=2e-3 * 0.25e-12)
    output, _ = run_model(values, row_events((0.05, 0.25), vref=1.2, col_reset=1.6), tmp_path, ROOT)
    gain = closed_loop_gain(1e-12, 0.25e-12, 0.11e-12, 1e6)
    assert output == pytest.approx([1.202 + gain * 0.05, 1.202 + gain * 0.25], abs=1e-6)


def test_model_gain_follows_cf(tmp_path):
    print("Cf of three units at gain 4 gives a gain of 8/3")
    values = parameters(cf={1: 1e-12, 2: 0.5e-12, 4: 0.375e-12, 8: 0.125e-12})
    output, _ = run_model(values, row_events((0.05, 0.25), vref=1.2, col_reset=1.6), tmp_path, ROOT)
    assert (output[1] - output[0]) / 0.2 == pytest.approx(8 / 3, rel=1e-4)


def test_model_takes_each_mode_from_its_pins(tmp_path):
    print("rows at gains 8, 1, 2 and 4 in one run, each with its own Cf and offset")
    values = parameters(qos_c=0.25e-3 * 1e-12)
    modes = [8, 8, 1, 1, 2, 2, 4, 4]
    falls = [fall * 4 / mode for mode, fall in zip(modes, [0.05, 0.25] * 4)]
    output, _ = run_model(values, row_events(falls, vref=1.2, col_reset=1.6, gain=modes), tmp_path, ROOT)
    for index, mode in enumerate(modes):
        expected = 1.2 + 0.25e-3 * mode + mode_gain(values, mode) * falls[index]
        assert output[index] == pytest.approx(expected, abs=1e-6)


def test_model_scales_its_time_constant_by_beta(tmp_path):
    print("a small step at gains 4 and 8, read 60 ns in, against tau times beta at gain 4 over beta")
    tau = 20e-9
    values = parameters(tau_s=tau, slew=1e9, a_ota=1e9)
    beta = {gain: (1e-12 / gain) / (1e-12 + 1e-12 / gain + MODE_CP_F[gain]) for gain in (4, 8)}
    for gain in (4, 8):
        events = [(0.0, CODES["vref"], 1.2), (0.0, CODES["col"], 1.6), (0.0, CODES["ph_col"], 1.0),
                  (0.0, CODES["ph_ta"], 0.0), (0.0, CODES["ph_tb"], 0.0), (0.0, CODES["ph_rst"], 1.0),
                  (0.0, CODES["gain1"], 1.0), (0.0, CODES["gain0"], float(gain == 8)),
                  (500e-9, CODES["ph_rst"], 0.0), (600e-9, CODES["col"], 1.6 - 0.1 / gain),
                  (660e-9, CODES["probe"], 0.0)]
        output, _ = run_model(values, events, tmp_path, ROOT, name=f"tau_{gain}")
        mode_tau = tau * beta[4] / beta[gain]
        error = 0.1 * math.exp(-60e-9 / mode_tau)
        assert 1.3 - output[0] == pytest.approx(error, rel=0.05)


def test_model_follows_its_settling_law(tmp_path):
    print("output 40 ns into a 1 V step: slewing, then exponential")
    tau, slew = 20e-9, 30e6
    values = parameters(tau_s=tau, slew=slew, a_ota=1e9)
    events = [(0.0, CODES["vref"], 1.2), (0.0, CODES["col"], 1.6), (0.0, CODES["ph_col"], 1.0),
              (0.0, CODES["ph_ta"], 0.0), (0.0, CODES["ph_tb"], 0.0), (0.0, CODES["ph_rst"], 1.0),
              (0.0, CODES["gain1"], 1.0), (0.0, CODES["gain0"], 0.0),
              (500e-9, CODES["ph_rst"], 0.0), (600e-9, CODES["col"], 1.35),
              (640e-9, CODES["probe"], 0.0)]
    output, _ = run_model(values, events, tmp_path, ROOT)
    slewing = (1.0 - slew * tau) / slew
    expected = 2.2 - slew * tau * math.exp(-(40e-9 - slewing) / tau)
    assert output[0] == pytest.approx(expected, abs=2e-3)
    assert abs(output[0] - 2.2) > 0.05


def test_model_refuses_a_probe_without_gain_pins(tmp_path):
    print("a stimulus that never sets the gain pins fails")
    events = [event for event in row_events((0.05,), vref=1.2, col_reset=1.6)
              if event[1] not in (CODES["gain1"], CODES["gain0"])]
    with pytest.raises(MeasurementError, match="gain pin"):
        run_model(parameters(), events, tmp_path, ROOT)


def test_row_events_set_the_gain_pins():
    events = row_events((0.1, 0.2), vref=1.2, col_reset=1.6, gain=[8, 1])
    pins = [(instant, code, value) for instant, code, value in events if code in (CODES["gain1"], CODES["gain0"])]
    assert pins[:2] == [(0.0, CODES["gain1"], 1.0), (0.0, CODES["gain0"], 1.0)]
    second = [value for instant, _, value in pins if instant > 2e-6]
    assert second == [0.0, 0.0]
    with pytest.raises(MeasurementError):
        row_events((0.1, 0.2), vref=1.2, col_reset=1.6, gain=[4])
    with pytest.raises(MeasurementError):
        row_events((0.1,), vref=1.2, col_reset=1.6, gain=3)


class Table:
    """A transistor run's table with only the columns that the replay reads."""

    def __init__(self, columns):
        self.columns = columns

    def time(self):
        return self.columns["time"]

    def column(self, name):
        if name not in self.columns:
            raise MeasurementError(f"no column {name}")
        return self.columns[name]


def test_replay_events_carry_the_gain_pins():
    print("gain pins at 1.2 V and 0 V replay as gain 4")
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {name: np.zeros(3) for name in ("ph_rst", "ph_col", "ph_ta", "ph_tb", "col", "vref", "vta", "vtb")}
    columns.update({"time": time, "gain1": np.full(3, 1.2), "gain0": np.zeros(3)})
    events = replay_events(Table(columns), 1.2, [2e-9])
    assert (0.0, CODES["gain1"], 1.0) in events and (0.0, CODES["gain0"], 0.0) in events
    del columns["gain0"]
    with pytest.raises(MeasurementError):
        replay_events(Table(columns), 1.2, [2e-9])


def test_model_refuses_events_out_of_order(tmp_path):
    events = [(1e-6, CODES["vref"], 1.2), (0.5e-6, CODES["probe"], 0.0)]
    with pytest.raises(MeasurementError):
        run_model({"TAU_S": 20e-9}, events, tmp_path, ROOT)
