"""Tests of the bank's flat-field record"""

import math
from pathlib import Path

import numpy as np
import pytest

from homogain import bank_records
from homogain.model import CODES, run_model
from homogain.records import read_parameters
from homogain.table import MeasurementError
from homogain.tester import read_bank_record

CASES = Path(__file__).resolve().parent / "cases" / "bank_records"
ROOT = Path(__file__).resolve().parents[1]

# 15 samples each side of the mean have a sample standard deviation of
# their distance from it times sqrt(30/29)
SPREAD_FACTOR = math.sqrt(30 / 29)


def spreads(share=1e-3, sigma_uv=300.0):
    return {"gain_sigma_over_mean": share, "offset_sigma_uv": sigma_uv}


# samples of the mismatch runs

def test_samples_of_a_run():
    print("30 gains of 4.004 and 3.996 from run.log, 30 offsets of 400 and -200 uV from post.log")
    gains = bank_records.read_samples(CASES / "run", "column_match", "gain")
    offsets = bank_records.read_samples(CASES / "run", "column_offset", "offset_after_uv")
    assert list(gains) == list(range(1, 31))
    assert (gains[1], gains[15], gains[16], gains[30]) == (4.004, 4.004, 3.996, 3.996)
    assert (offsets[1], offsets[30]) == (400.0, -200.0)


def test_spread_known_answers():
    gains = bank_records.read_samples(CASES / "run", "column_match", "gain")
    offsets = bank_records.read_samples(CASES / "run", "column_offset", "offset_after_uv")
    figures = bank_records.spread_figures(gains.values(), offsets.values())
    print(f"spreads: {figures}")
    assert (figures["gain_samples"], figures["offset_samples"]) == (30, 30)
    assert figures["gain_mean"] == pytest.approx(4.0, abs=1e-12)
    assert figures["gain_sigma_over_mean"] == pytest.approx(0.001 * SPREAD_FACTOR, rel=1e-9)
    assert figures["offset_mean_uv"] == pytest.approx(100.0, abs=1e-9)
    assert figures["offset_sigma_uv"] == pytest.approx(300.0 * SPREAD_FACTOR, rel=1e-9)


@pytest.mark.parametrize("case, message", [("short", "29 mismatch samples of gain at tt, 30 are needed"),
                                           ("garbled", "tt_sample_17: run.log: gain is not a number"),
                                           ("unprinted", "tt_sample_9: gain is not printed"),
                                           ("absent", "no such folder")])
def test_short_or_garbled_samples_are_refused(case, message):
    print(f"{case}: the samples are refused")
    with pytest.raises(MeasurementError, match=message):
        bank_records.read_samples(CASES / case, "column_match", "gain")


def test_offset_correlation_known_answer():
    # after CDS 400 uV in samples 1-15 and -200 uV in 16-30, about their mean +-300 uV; before CDS
    # 2000, 1000 and 0 uV in samples 1-10, 11-20 and 21-30, about their mean +-1000 uV or 0; the
    # products sum to 6e6, the squares to 2.7e6 and 2e7, so r = 6e6 / sqrt(5.4e13) = sqrt(2/3)
    print("offsets before and after CDS of the run's 30 samples")
    before = bank_records.read_samples(CASES / "run", *bank_records.BEFORE_FIGURE)
    after = bank_records.read_samples(CASES / "run", *bank_records.OFFSET_FIGURE)
    assert (before[10], before[11], before[21]) == (2000.0, 1000.0, 0.0)
    assert bank_records.offset_correlation(before, after) == pytest.approx(math.sqrt(2 / 3), rel=1e-12)

    # the sign follows the offsets after CDS
    negated = {number: -value for number, value in after.items()}
    assert bank_records.offset_correlation(before, negated) == pytest.approx(-math.sqrt(2 / 3), rel=1e-12)


@pytest.mark.parametrize("case, message", [("short", "29 mismatch samples of offset_before_uv at tt, 30 are needed"),
                                           ("garbled", "tt_sample_17: post.log: offset_before_uv is not a number")])
def test_short_or_garbled_offsets_before_cds_are_refused(case, message):
    print(f"{case}: the offsets before CDS are refused")
    with pytest.raises(MeasurementError, match=message):
        bank_records.read_samples(CASES / case, *bank_records.BEFORE_FIGURE)


def test_offset_correlation_refuses_unpaired_or_flat_samples():
    after = {number: float(number) for number in range(1, 31)}
    with pytest.raises(MeasurementError, match="not of the same samples"):
        bank_records.offset_correlation({number: 1.0 for number in range(2, 32)}, after)
    with pytest.raises(MeasurementError, match="29 samples"):
        bank_records.offset_correlation({number: float(number) for number in range(1, 30)},
                                        {number: 1.0 for number in range(1, 30)})
    with pytest.raises(MeasurementError, match="same in every sample"):
        bank_records.offset_correlation({number: 5.0 for number in range(1, 31)}, after)
    with pytest.raises(MeasurementError, match="not finite"):
        bank_records.offset_correlation({**after, 7: math.nan}, after)


def test_spread_needs_thirty_finite_samples():
    with pytest.raises(MeasurementError, match="29 samples of the gain"):
        bank_records.spread_figures([4.0] * 29, [0.0] * 30)
    with pytest.raises(MeasurementError, match="not finite"):
        bank_records.spread_figures([4.0] * 29 + [math.nan], [0.0] * 30)


def test_spreads_agree_with_signoff():
    rows = bank_records.spread_rows(CASES / "bank.toml", root=CASES)
    assert rows == {"column_gain_match": ("gain", "sigma/mean"),
                    "column_offset_spread": ("offset_after_uv", "sigma")}
    figures = {"gain_sigma_over_mean": 0.001 * SPREAD_FACTOR, "offset_sigma_uv": 300.0 * SPREAD_FACTOR}
    compared = bank_records.compare_spreads(CASES / "run" / "spec" / "values.csv", rows, figures)
    assert [row for row, _, _ in compared] == ["column_gain_match", "column_offset_spread"]
    with pytest.raises(MeasurementError, match="not of one run"):
        bank_records.compare_spreads(CASES / "values_other_run.csv", rows, figures)


# columns on the model

def test_draws_follow_the_seed_and_the_spreads():
    parameters = read_parameters(CASES / "model_parameters.json")
    gain, offset_v = bank_records.model_figures(parameters)
    gains, offsets = bank_records.draw_columns(parameters, spreads(), count=1000)
    again, _ = bank_records.draw_columns(parameters, spreads(), count=1000)
    assert np.array_equal(gains, again)
    assert offset_v == pytest.approx(parameters["QOS_C"] / parameters["CF_G4_F"] / gain)
    assert np.std(gains / gain - 1, ddof=1) == pytest.approx(1e-3, rel=0.07)
    assert np.std(offsets, ddof=1) == pytest.approx(300e-6, rel=0.07)
    assert np.mean(offsets) == pytest.approx(offset_v, abs=3 * 300e-6 / math.sqrt(1000))


def test_column_parameters_set_the_gain_through_cs():
    parameters = read_parameters(CASES / "model_parameters.json")
    column = bank_records.column_parameters(parameters, 4.01, 300e-6)
    gain = column["CS_F"] * column["A_OTA"] / (column["A_OTA"] * column["CF_G4_F"] + column["CS_F"]
                                               + column["CF_G4_F"] + column["CP_G4_F"])
    assert gain == pytest.approx(4.01, rel=1e-12)
    assert column["QOS_C"] / column["CF_G4_F"] == pytest.approx(4.01 * 300e-6)
    assert column["NOISE_V"] == 0.0
    with pytest.raises(MeasurementError):
        bank_records.column_parameters(parameters, -4.0, 0.0)


def test_column_stimulus_has_three_rows():
    events = bank_records.column_events()
    probes = [instant for instant, code, _ in events if code == CODES["probe"]]
    assert len(probes) == 3
    assert [instant for instant, _, _ in events] == sorted(instant for instant, _, _ in events)
    tb_closes = [instant for instant, code, value in events if code == CODES["ph_tb"] and value == 1.0]
    assert len(tb_closes) == 1 and probes[1] < tb_closes[0] < probes[2]


def test_model_gives_each_column_its_draw(tmp_path):
    print("three columns through the model: flat field, test zero and test step")
    parameters = read_parameters(CASES / "model_parameters.json")
    gains = np.array([3.95, 4.0, 4.05])
    offsets = np.array([-1e-3, 0.0, 2e-3])
    outputs, _ = bank_records.run_columns(parameters, gains, offsets, tmp_path)
    for gain, offset, (flat, zero, step) in zip(gains, offsets, outputs):
        assert flat == pytest.approx(1.2 + gain * (0.15 + offset), abs=1e-6)
        assert zero == pytest.approx(1.2 + gain * offset, abs=1e-6)
        assert step - zero == pytest.approx(gain * 0.25, abs=1e-6)
    draws = bank_records.draw_agreement(outputs, gains, offsets)
    assert draws["draws_ok"]

    # a column whose draw is off by a factor of 2 is seen
    assert not bank_records.draw_agreement(outputs, gains, 2 * offsets + 1e-4)["draws_ok"]


def test_record_of_the_columns_goes_through_the_tester(tmp_path):
    print("two columns written as a bank record, the second with a gain of 4.05")
    outputs = np.array([[1.8, 1.2 + 4.0 * 5e-4, 1.2 + 4.0 * 5e-4 + 1.0],
                        [1.8, 1.2 - 4.05 * 1e-4, 1.2 - 4.05 * 1e-4 + 4.05 * 0.25]])
    record = tmp_path / "bank_record.txt"
    record.write_text(bank_records.bank_record(outputs))
    assert "nominal_gain = 4" in record.read_text().splitlines()
    bank = read_bank_record(record)
    assert bank["columns"][0]["offset_in_mv"] == pytest.approx(0.5, abs=1e-6)
    assert bank["columns"][1]["gain_test"] == pytest.approx(4.05, abs=1e-6)
    assert bank["failed"] == [1]


# profile and acceptance

def test_expected_profile_known_answer():
    # G = 4, fall + offset = 0.1505 V, s = 1e-3, d = 300 uV
    mean, sigma = bank_records.expected_profile(4.0, 500e-6, spreads(), fall=0.15)
    assert mean == pytest.approx(1.2 + 4.0 * 0.1505)
    assert sigma == pytest.approx(4.0 * math.sqrt((1e-3 * 0.1505) ** 2 + (300e-6) ** 2 + (1e-3 * 300e-6) ** 2))


def profile_outputs(scale=1.0, shift=0.0, count=1000):
    generator = np.random.default_rng(11)
    gains = 4.0 * (1 + 1e-3 * generator.standard_normal(count))
    offsets = 500e-6 + 300e-6 * generator.standard_normal(count)
    flat = 1.2 + gains * (0.15 + offsets)
    mean = np.mean(flat)
    return mean + scale * (flat - mean) + shift


def test_profile_verdict_accepts_its_draws():
    verdict = bank_records.profile_verdict(profile_outputs(), 4.0, 500e-6, spreads())
    print(f"profile: sigma {verdict['sigma_v']:.4g} V against {verdict['sigma_expected_v']:.4g} V")
    assert verdict["sigma_ok"] and verdict["mean_ok"]
    assert verdict["sigma_band"] == pytest.approx(3 / math.sqrt(2000))
    assert verdict["input_sigma_v"] == pytest.approx(verdict["sigma_v"] / 4.0)
    assert verdict["input_mean_v"] == pytest.approx((verdict["mean_v"] - 1.2) / 4.0 - 0.15)


@pytest.mark.parametrize("scale, shift", [(2.0, 0.0), (0.5, 0.0), (1.0, 5e-4), (1.0, -5e-4)])
def test_profile_verdict_sees_a_wrong_profile(scale, shift):
    print(f"profile spread times {scale}, mean moved by {shift * 1e3} mV")
    verdict = bank_records.profile_verdict(profile_outputs(scale, shift), 4.0, 500e-6, spreads())
    assert not (verdict["sigma_ok"] and verdict["mean_ok"])


def test_report_writes_a_missed_record_down():
    parameters = read_parameters(CASES / "model_parameters.json")
    profile = bank_records.profile_verdict(profile_outputs(2.0), 4.0, 500e-6, spreads())
    figures = {"gain_samples": 30, "gain_mean": 4.0, "gain_sigma_over_mean": 1e-3, "offset_samples": 30,
               "offset_mean_uv": 100.0, "offset_sigma_uv": 300.0, "offset_correlation": 0.8165,
               "correlation_samples": 30}
    bank = {"failed": [7], "nominal_gain": 4,
            "columns": {7: {"gain_test": 4.05, "offset_in_mv": 0.3, "failures": ["gain_test outside 3.96 to 4.04"]}},
            "spread": {"columns": 1000, "gain_sigma_over_mean": 1e-3, "offset_in_sigma_mv": 0.3,
                                      "gain_worst": 4.05, "gain_worst_column": 7, "offset_in_worst_mv": 1.2,
                                      "offset_in_worst_column": 3}}
    draws = {"flat_error_v": 1e-9, "gain_error": 1e-9, "draws_ok": True}
    text, accepted = bank_records.report(figures, [], parameters, profile, draws, bank, 1.0,
                                         {"parameters": "model_parameters.json", "run": "run"})
    assert not accepted
    assert text.startswith(".. Generated by make bank-records")
    assert "The record is not accepted" in text
    assert "1 (7)" in text
    assert "7       4.050000   0.3000        gain_test outside 3.96 to 4.04" in text
    assert "not compared with signoff's own" in text
    assert "missed" in text
    assert "correlation coefficient of 0.817" in " ".join(text.split())
    assert "gain farthest from 4" in text
