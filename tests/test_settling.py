"""Settling time"""

import numpy as np
import pytest

from homogain.settling import measure_settle, settling
from homogain.table import MeasurementError

RESET_END = 1.0e-6
T50 = 1.1e-6
SAMPLE = 6.0e-6
FINAL = 2.2


def pwl(time, pairs):
    pairs = np.array(pairs)
    return np.interp(time, pairs[:, 0], pairs[:, 1])


def bench(error_pairs=None, tau=None):
    """Return time, vout, pix, ph_rst and sample of one long row.

    The output after T50 is FINAL plus an error, either as PWL pairs in time
    after T50 or as a 1 V exponential step with time constant tau.
    """
    time = np.round(np.concatenate((np.arange(0, 7e-6, 0.1e-9), [T50])), 16)
    time = np.unique(time)

    # pixel: leaves 1.9 V in reset, holds 2.0 V, then falls 0.25 V from 1.05 us to 1.15 us
    pix = pwl(time, [(0, 1.9), (0.5e-6, 2.0), (1.05e-6, 2.0), (1.15e-6, 1.75), (7e-6, 1.75)])
    ph_rst = pwl(time, [(0, 0), (0.1e-6, 0), (0.101e-6, 1.2), (RESET_END - 1e-9, 1.2), (RESET_END, 0), (7e-6, 0)])
    sample = pwl(time, [(0, 0), (SAMPLE, 0), (SAMPLE + 1e-9, 1.2), (6.1e-6, 1.2), (6.101e-6, 0), (7e-6, 0)])

    # output: drops to VREF after the sample, so the wrong edge reads 1.2 V
    after = time - T50
    if tau is not None:
        vout = FINAL - np.exp(-np.clip(after, 0, None) / tau)
    else:
        pairs = np.array(error_pairs)
        vout = FINAL + np.interp(after, pairs[:, 0], pairs[:, 1])
    vout[time < T50] = FINAL - 1.0
    vout[time > SAMPLE + 50e-9] = 1.2
    return time, vout, pix, ph_rst, sample


def test_exponential_step():
    figures = settling(*bench(tau=50e-9))
    expected = 50 * np.log(1000)
    print(f"exponential: t_settle {figures['t_settle_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=0.05)


def test_last_exceedance_after_a_ringing_peak():
    # a peak of +3 mV at 200 ns leaves the 1 mV band last
    pairs = [(0, -1.0), (100e-9, -0.5e-3), (200e-9, 3e-3), (300e-9, 0.2e-3), (1e-6, 0), (10e-6, 0)]
    figures = settling(*bench(pairs))
    expected = 200 + 100 * (3e-3 - 1e-3) / (3e-3 - 0.2e-3)
    print(f"ringing peak last: t_settle {figures['t_settle_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=1e-6)


def test_last_exceedance_before_a_ringing_peak():
    # the peak of +0.8 mV stays inside the band, so the undershoot before it counts
    pairs = [(0, -1.0), (100e-9, -2e-3), (150e-9, -0.5e-3), (200e-9, 0.8e-3), (300e-9, 0), (10e-6, 0)]
    figures = settling(*bench(pairs))
    expected = 100 + 50 * (2e-3 - 1e-3) / (2e-3 - 0.5e-3)
    print(f"ringing peak inside: t_settle {figures['t_settle_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=1e-6)


def test_tail_near_the_sample_counts():
    # a slow doublet tail that leaves the band at 4 us
    pairs = [(0, -1.0), (100e-9, -3e-3), (4e-6, -1e-3), (4.9e-6, 0), (10e-6, 0)]
    figures = settling(*bench(pairs))
    print(f"tail: t_settle {figures['t_settle_ns']:.1f} ns")
    assert figures["t_settle_ns"] == pytest.approx(4000, abs=1e-3)


def test_falling_step():
    time, vout, pix, ph_rst, sample = bench(tau=20e-9)
    figures = settling(time, 4.4 - vout, pix, ph_rst, sample)
    assert figures["step_v"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["t_settle_ns"] == pytest.approx(20 * np.log(1000), abs=0.05)


def test_interpolation_between_points():
    # coarse points: t50 falls between 1.05 us and 1.15 us, and the band is left between 1.2 us and 1.5 us
    time = np.array([0, 1.0, 1.001, 1.05, 1.15, 1.2, 1.5, 2.0, 2.001, 2.1]) * 1e-6
    ph_rst = np.array([1.2, 1.2, 0, 0, 0, 0, 0, 0, 0, 0])
    sample = np.array([0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2])
    pix = np.array([2.0, 2.0, 2.0, 2.0, 1.75, 1.75, 1.75, 1.75, 1.75, 1.75])
    vout = np.array([1.2, 1.2, 1.2, 1.2, 2.1, 2.25, 2.2, 2.2, 2.2, 2.2])
    figures = settling(time, vout, pix, ph_rst, sample)

    # vout is 1.2 V at the end of reset and has moved to 1.65 V by t50 = 1.1 us,
    # so the step is 1.0 V and the band 1 mV
    expected = 1e3 * (1.2 + 0.3 * (0.05 - 1e-3) / 0.05 - 1.1)
    print(f"coarse points: t_settle {figures['t_settle_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-12)
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=1e-6)


def test_pixel_without_step_fails():
    time, vout, pix, ph_rst, sample = bench(tau=20e-9)
    with pytest.raises(MeasurementError, match="does not step"):
        settling(time, vout, np.full_like(pix, 2.0), ph_rst, sample)


def test_two_samples_fail():
    time, vout, pix, ph_rst, sample = bench(tau=20e-9)
    sample = sample + pwl(time, [(0, 0), (0.5e-6, 0), (0.501e-6, 1.2), (0.6e-6, 1.2), (0.601e-6, 0), (7e-6, 0)])
    with pytest.raises(MeasurementError, match="2 rising edges"):
        settling(time, vout, pix, ph_rst, sample)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_settle(tmp_path)
    time, vout, pix, ph_rst, sample = bench(tau=20e-9)
    data = np.column_stack((time, vout, ph_rst, sample))
    np.savetxt(tmp_path / "settle.dat", data[::100], fmt="%.12e", header="time vout ph_rst sample", comments="")
    with pytest.raises(MeasurementError, match="no column pix"):
        measure_settle(tmp_path)


def two_rows(first_tau, second_tau):
    """Return the waveforms of two rows back to back, the second 7 us after the first."""
    first = bench(tau=first_tau)
    second = bench(tau=second_tau)
    time = np.concatenate((first[0], second[0][1:] + 7e-6))
    return [time] + [np.concatenate((a, b[1:])) for a, b in zip(first[1:], second[1:])]


def write_settle(path, waveforms):
    np.savetxt(path / "settle.dat", np.column_stack(waveforms), fmt="%.12e",
               header="time v(vout) v(pix) v(ph_rst) v(sample)", comments="")


def test_settle_file(tmp_path):
    write_settle(tmp_path, two_rows(50e-9, 100e-9))
    figures = measure_settle(tmp_path)
    print(f"two rows: t_settle {figures['t_settle_ns']:.3f} ns, gain 8 {figures['t_settle_g8_ns']:.3f} ns")
    assert figures["t_settle_ns"] == pytest.approx(50 * np.log(1000), abs=0.05)
    assert figures["t_settle_g8_ns"] == pytest.approx(100 * np.log(1000), abs=0.05)
    assert figures["step_g8_v"] == pytest.approx(1.0, abs=1e-9)


def test_settle_file_with_one_row_fails(tmp_path):
    write_settle(tmp_path, bench(tau=50e-9))
    with pytest.raises(MeasurementError, match="holds 1 rows"):
        measure_settle(tmp_path)

