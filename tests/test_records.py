"""Tests of the model's long records"""

import json

import numpy as np
import pytest

from homogain import records
from homogain.table import MeasurementError


def test_end_point_inl():
    print("a bow of 1.2 mV in the middle of a straight line")
    x = np.linspace(0, 0.3, 11)
    y = 1.2 + 4 * x
    y[5] += 1.2e-3
    gain, inl = records.end_point_inl(x, y)
    assert gain == pytest.approx(4.0)
    assert np.max(np.abs(inl)) == pytest.approx(0.1)
    assert inl[5] == pytest.approx(0.1)


def test_noise_verdict_matches_its_parameters():
    print("1000 normal draws of 500 uV around an offset of 2 mV")
    outputs = 1.202 + 500e-6 * np.random.default_rng(7).standard_normal(1000)
    verdict = records.noise_verdict(outputs, 2e-3, 500e-6)
    assert verdict["rms_ok"] and verdict["offset_ok"]
    assert verdict["rms_v"] == pytest.approx(500e-6, rel=0.07)


@pytest.mark.parametrize("scale, shift", [(2.0, 0.0), (0.5, 0.0), (1.0, 1e-4), (1.0, -1e-4)])
def test_noise_verdict_sees_a_wrong_record(scale, shift):
    print(f"rms times {scale}, mean moved by {shift * 1e3} mV")
    outputs = 1.202 + shift + scale * 500e-6 * np.random.default_rng(7).standard_normal(1000)
    verdict = records.noise_verdict(outputs, 2e-3, 500e-6)
    assert not (verdict["rms_ok"] and verdict["offset_ok"])


def test_read_noise_estimate(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt temp=85,134.9,uV rms,schematic\n"
                      "noise_stretch,tt temp=85,134.9,uV rms,schematic\n")
    assert records.read_noise_estimate(values) == (pytest.approx(134.9), "tt temp=85")


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nnoise,tt,1x4,uV rms,schematic\n",
                                  "row,where,value,unit,netlist\nnoise,tt,134,uV,s\nnoise,slow,120,uV,s\n"])
def test_read_noise_estimate_refuses_bad_values(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(MeasurementError):
        records.read_noise_estimate(values)


def test_read_parameters_needs_every_parameter(tmp_path):
    print("parameters of a single Cf and an offset voltage, as the model took before its gain modes")
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"CS_F": 1e-12, "CF_F": 0.25e-12, "CP_F": 0.1e-12, "A_OTA": 1e6, "TAU_S": 2e-8,
                                "SLEW_V_PER_S": 3e7, "VOS_V": 2e-3, "VOUT_MAX_V": 3.3}))
    with pytest.raises(MeasurementError, match="no CF_G1_F.*CP_G8_F.*QOS_C"):
        records.read_parameters(path)
    with pytest.raises(MeasurementError):
        records.read_parameters(tmp_path / "missing.json")
