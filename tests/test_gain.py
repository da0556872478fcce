"""Gain of each mode"""

import pytest

from homogain import post
from homogain.gain import gain_mode_figures, measure_gain_modes, read_nominal_gain
from homogain.table import MeasurementError


def write_log(path, gains, nominal=None):
    lines = ["* gain_modes at tt"]
    lines += [f"gain_{mode} = {value}" for mode, value in gains.items()]
    if nominal is not None:
        lines.append(f"nominal_gain = {nominal}")
    (path / "run.log").write_text("\n".join(lines) + "\n")


def test_exact_gains():
    figures = gain_mode_figures({1: 1.0, 2: 2.0, 4: 4.0, 8: 8.0})
    print(f"exact gains: {figures}")
    assert figures["gain_error_pct"] == 0


def test_worst_mode_sets_the_error():
    # 1.6 at gain 2 is 20 % low, 7.96 at gain 8 only 0.5 %
    figures = gain_mode_figures({1: 1.001, 2: 1.6, 4: 3.99, 8: 7.96})
    print(f"gain 2 at 1.6: {figures}")
    assert figures["gain_error_pct"] == pytest.approx(20.0)
    assert figures["gain_2"] == 1.6


def test_gain_8_error():
    figures = gain_mode_figures({1: 1.0, 2: 2.0, 4: 4.0, 8: 8.1})
    assert figures["gain_error_pct"] == pytest.approx(1.25)


def test_missing_mode_is_refused():
    with pytest.raises(MeasurementError, match="gain 8"):
        gain_mode_figures({1: 1.0, 2: 2.0, 4: 4.0})


def test_log_with_every_mode(tmp_path):
    write_log(tmp_path, {1: 0.99999, 2: 1.99996, 4: 3.99989, 8: 7.9996})
    figures = measure_gain_modes(tmp_path)
    print(f"from a log: {figures}")
    assert figures["gain_error_pct"] == pytest.approx(0.005)


def test_log_without_a_mode_fails(tmp_path):
    # a mode whose operating point failed prints an empty value
    (tmp_path / "run.log").write_text("gain_1 = \ngain_2 = 2\ngain_4 = 4\ngain_8 = 8\n")
    with pytest.raises(MeasurementError, match="gain_1 is not printed"):
        measure_gain_modes(tmp_path)


def test_post_prints_the_worst_error(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, {1: 1.0, 2: 2.0, 4: 4.04, 8: 8.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain_modes"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "gain_error_pct = 1" in out


@pytest.mark.parametrize("nominal", [1, 8])
def test_nominal_gain_read(tmp_path, nominal):
    write_log(tmp_path, {}, nominal=nominal)
    assert read_nominal_gain(tmp_path) == nominal


def test_nominal_gain_not_a_mode(tmp_path):
    write_log(tmp_path, {}, nominal=3)
    with pytest.raises(MeasurementError, match="not one of"):
        read_nominal_gain(tmp_path)
