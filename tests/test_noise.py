"""Noise estimate"""

import pytest

from homogain.noise import (contributors, group_of, measure_mode, measure_noise, measure_noise_modes, mode_estimate,
                            noise_estimate, read_parts)
from homogain.table import MeasurementError

# At 85 C kT is 4.9448e-21 J. At gain 4 the switch floor on Cs + Cf + Cp =
# 1.35 pF, referred by 1.35/1, is 81.7036 uV, and kT/C of the 1 pF next stage
# over 4 is 17.5798 uV.
BENCH = {"noise_signal_v": 200e-6, "noise_signal_node_v": 300e-6, "noise_reset_node_v": 150e-6,
         "cs_f": 1e-12, "cf_f": 0.25e-12, "cp_f": 0.1e-12, "cl_f": 1e-12, "channel_gain": 4.0,
         "vout_op": 1.21, "vref_op": 1.2, "temp_c": 85.0}
GAIN_1 = dict(BENCH, cf_f=1e-12, channel_gain=1.0)
GAIN_8 = dict(BENCH, cf_f=0.125e-12, channel_gain=8.0)

PARTS = """ inoise_total = 3.0e+01
onoise_total = 4.7707e-05
onoise_total_n.xchannel.xota.xbranch.xm1.nsg13_hv_nmos = 2.0e+01
onoise_total_n.xchannel.xota.xbranch.xm1.nsg13_hv_nmos_idid = 3.0e-05
onoise_total_n.xchannel.xota.xbranch.xm1.nsg13_hv_nmos_flicker = 0.0e+00
onoise_total_n.xchannel.xota.xbranch.xm1.nsg13_hv_nmos_flicker = 1.2e-05
onoise_total_n.xchannel.xframe.xcds.xmrn.nsg13_hv_nmos = 9.0e+00
onoise_total_n.xchannel.xframe.xcds.xmrn.nsg13_hv_nmos_idid = 1.6e-05
onoise_total_n.xpix.xrcol.nr1 = 4.0e+00
onoise_total_n.xpix.xrcol.nr1_body thermal noise = 1.2e-05
onoise_total_n.xpix.xrcol.nr1_end 1 resistance thermal noise = 1.6e-05
onoise_total_n.xnext.xrsw.nr1 = 7.0e+00
onoise_total_n.xnext.xrsw.nr1_body thermal noise = 2.4e-05
"""
# parts in uV: ota sqrt(30^2 + 12^2) = 32.311, switches 16, bench sqrt(12^2 + 16^2) = 20,
# next stage 24; sum sqrt(30^2 + 12^2 + 16^2 + 12^2 + 16^2 + 24^2) = 47.707


def write_parts(path, text=PARTS):
    path.write_text(text)
    return path


def test_reset_noise_above_the_switch_floor():
    figures = noise_estimate(noise_reset_v=100e-6, **BENCH)
    print(f"reset charge above kT/C: {figures}")
    assert figures["vn_reset_uv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["vn_signal_uv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vn_sample_uv"] == pytest.approx(17.5798, abs=1e-3)
    assert figures["vn_switch_floor_uv"] == pytest.approx(81.7036, abs=1e-3)
    assert figures["vn_in_uv"] == pytest.approx(113.1771, abs=1e-3)


def test_switch_floor_above_reset_noise():
    figures = noise_estimate(noise_reset_v=30e-6, **BENCH)
    print(f"kT/C above the reset charge: {figures}")
    assert figures["vn_reset_uv"] == pytest.approx(81.7036, abs=1e-3)
    assert figures["vn_in_uv"] == pytest.approx(97.3885, abs=1e-3)


def test_estimate_at_gain_1():
    # floor sqrt(kT 2.1 pF)/1 pF = 101.9022 uV above the 100 uV reading, signal 200/1, sample 70.3192/1
    figures = noise_estimate(noise_reset_v=100e-6, **GAIN_1)
    print(f"gain 1: {figures}")
    assert figures["vn_switch_floor_uv"] == pytest.approx(101.9022, abs=1e-3)
    assert figures["vn_reset_uv"] == pytest.approx(101.9022, abs=1e-3)
    assert figures["vn_signal_uv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["vn_sample_uv"] == pytest.approx(70.3192, abs=1e-3)
    assert figures["vn_in_uv"] == pytest.approx(235.2209, abs=1e-3)
    # node reading 150 uV times 2.1, 300/1 and 70.3192/1
    assert figures["vn_node_bound_uv"] == pytest.approx(440.6470, abs=1e-3)


def test_estimate_at_gain_8():
    # floor sqrt(kT 1.225 pF)/1 pF = 77.8291 uV below the 100 uV reading, signal 200/8, sample 70.3192/8
    figures = noise_estimate(noise_reset_v=100e-6, **GAIN_8)
    print(f"gain 8: {figures}")
    assert figures["vn_switch_floor_uv"] == pytest.approx(77.8291, abs=1e-3)
    assert figures["vn_reset_uv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["vn_signal_uv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["vn_sample_uv"] == pytest.approx(8.7899, abs=1e-3)
    assert figures["vn_in_uv"] == pytest.approx(103.4517, abs=1e-3)
    assert figures["vn_node_bound_uv"] == pytest.approx(187.7434, abs=1e-3)


def test_measured_gain_refers_the_terms():
    print("a measured gain of 7.992 at nominal 8 divides the signal terms")
    figures = noise_estimate(noise_reset_v=100e-6, **dict(GAIN_8, channel_gain=7.992))
    assert figures["vn_signal_uv"] == pytest.approx(200 / 7.992, abs=1e-6)
    assert figures["vn_in_uv"] == pytest.approx(103.4585, abs=1e-3)


@pytest.mark.parametrize("changes, message", [({"channel_gain": 12.04}, "not the selected Cf"),
                                              ({"cf_f": 0.125e-12}, "not the selected Cf"),
                                              ({"channel_gain": -4.0}, "not a positive gain"),
                                              ({"cf_f": 0.0}, "must be positive")])
def test_gain_that_the_capacitors_do_not_give_fails(changes, message):
    print(f"{changes} is refused")
    with pytest.raises(MeasurementError, match=message):
        noise_estimate(noise_reset_v=100e-6, **dict(BENCH, **changes))


def test_next_stage_switch_counted_once():
    short = noise_estimate(noise_reset_v=100e-6, next_stage_v=40e-6, **BENCH)
    print(f"next stage switch below kT/C: {short['vn_sample_uv']:.4f} uV")
    assert short["vn_sample_uv"] == pytest.approx(14.4585, abs=1e-3)
    assert short["vn_in_uv"] == pytest.approx(112.7344, abs=1e-3)
    full = noise_estimate(noise_reset_v=100e-6, next_stage_v=80e-6, **BENCH)
    print(f"next stage switch above kT/C: {full['vn_sample_uv']:.4f} uV")
    assert full["vn_sample_uv"] == 0
    assert full["vn_in_uv"] == pytest.approx(111.8034, abs=1e-3)


# node reading times 1.35, or the floor sqrt(kT/1.35 pF) = 60.5212 uV times 1.35 where it is above
@pytest.mark.parametrize("node_reset, bound", [(150e-6, 216.6571), (50e-6, 112.2921)])
def test_node_reading_bound(node_reset, bound):
    figures = noise_estimate(noise_reset_v=100e-6, **dict(BENCH, noise_reset_node_v=node_reset))
    print(f"node reading {1e6 * node_reset:.0f} uV at SN: bound {figures['vn_node_bound_uv']:.4f} uV")
    assert figures["vn_node_bound_uv"] == pytest.approx(bound, abs=1e-3)
    assert figures["vn_in_uv"] == pytest.approx(113.1771, abs=1e-3)


def test_temperature_counts():
    figures = noise_estimate(noise_reset_v=100e-6, **dict(BENCH, temp_c=27.0))
    assert figures["vn_sample_uv"] == pytest.approx(16.0935, abs=1e-3)


@pytest.mark.parametrize("vout_op", [1.26, 1.14])
def test_operating_point_outside_window_fails(vout_op):
    with pytest.raises(MeasurementError, match="more than 50 mV"):
        noise_estimate(noise_reset_v=100e-6, **dict(BENCH, vout_op=vout_op))


def test_negative_reading_fails():
    with pytest.raises(MeasurementError, match="negative"):
        noise_estimate(noise_reset_v=-1e-6, **BENCH)


def test_parts_sum_sub_components(tmp_path):
    total, parts = read_parts(write_parts(tmp_path / "parts.txt"))
    print(f"parts: {parts}")
    assert total == 4.7707e-5
    assert parts["xchannel.xota.xbranch.xm1.nsg13_hv_nmos"] == pytest.approx(32.3110e-6, rel=1e-5)
    assert parts["xchannel.xframe.xcds.xmrn.nsg13_hv_nmos"] == pytest.approx(16e-6)
    assert parts["xpix.xrcol.nr1"] == pytest.approx(20e-6)
    assert parts["xnext.xrsw.nr1"] == pytest.approx(24e-6)


def test_contributor_groups(tmp_path):
    _, parts = read_parts(write_parts(tmp_path / "parts.txt"))
    groups = contributors(parts, 0.5)
    print(f"groups at half scale: {groups}")
    assert groups["ota"] == pytest.approx(16.1555, abs=1e-3)
    assert groups["switches"] == pytest.approx(8.0)
    assert groups["bench"] == pytest.approx(10.0)
    assert groups["next_stage"] == pytest.approx(12.0)
    assert groups["bias"] == 0 and groups["drivers"] == 0


@pytest.mark.parametrize("instance, group", [
    ("xchannel.xota.xbn.xma.nsg13_hv_pmos", "ota"), ("xchannel.xframe.xbias.xrb.nr1", "bias"),
    ("xchannel.xframe.xcds.xmcn.nsg13_hv_nmos", "switches"),
    ("xchannel.xframe.xdrv_rst.xmn7.nsg13_hv_nmos", "drivers"),
    ("xnext.xrsw.nr1", "next_stage"), ("xvref.xrsrc.nr1", "bench")])
def test_group_of(instance, group):
    assert group_of(instance) == group


def test_unknown_channel_source_fails():
    with pytest.raises(MeasurementError, match="belongs to no channel block"):
        group_of("xchannel.xextra.xm1.nsg13_hv_nmos")


def test_parts_that_miss_the_total_fail(tmp_path):
    text = PARTS.replace("onoise_total = 4.7707e-05", "onoise_total = 6.0e-05")
    with pytest.raises(MeasurementError, match="not onoise_total"):
        read_parts(write_parts(tmp_path / "parts.txt", text))


def test_garbled_parts_line_fails(tmp_path):
    text = PARTS.replace("= 1.6e-05\n", "= 1.6e-0x\n", 1)
    with pytest.raises(MeasurementError, match="is not 'name = number'"):
        read_parts(write_parts(tmp_path / "parts.txt", text))


def test_parts_without_total_fail(tmp_path):
    text = PARTS.replace("onoise_total = 4.7707e-05\n", "")
    with pytest.raises(MeasurementError, match="no onoise_total"):
        read_parts(write_parts(tmp_path / "parts.txt", text))


def test_missing_parts_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_parts(tmp_path / "absent.txt")


def write_run(tmp_path, reset_total=4.7707e-5, bench=BENCH):
    values = dict(bench, noise_reset_v=reset_total, noise_signal_v=4.7707e-5)
    del values["temp_c"]
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:e}\n" for name, value in values.items()))
    write_parts(tmp_path / "noise_reset_parts.txt")
    write_parts(tmp_path / "noise_signal_parts.txt")


def test_noise_run(tmp_path):
    write_run(tmp_path)
    figures = measure_noise(tmp_path, 85.0)
    print(f"noise run: {figures}")
    # reset 81.7036 (floor), signal 11.9268, sample sqrt(70.3192^2 - 24^2)/4 = 16.5242
    assert figures["vn_in_uv"] == pytest.approx(84.2067, abs=1e-3)
    assert figures["reset_ota_uv"] == pytest.approx(32.3110, abs=1e-3)
    assert figures["signal_ota_uv"] == pytest.approx(8.0778, abs=1e-3)
    assert figures["signal_next_stage_uv"] == pytest.approx(6.0, abs=1e-6)


def test_noise_run_at_gain_8(tmp_path):
    write_run(tmp_path, bench=GAIN_8)
    figures = measure_noise(tmp_path, 85.0)
    print(f"noise run at gain 8: {figures}")
    # reset 77.8291 (floor), signal 47.707/8, sample 66.0969/8; contributors of the signal phase over 8
    assert figures["vn_in_uv"] == pytest.approx(78.4933, abs=1e-3)
    assert figures["vn_sample_uv"] == pytest.approx(8.2621, abs=1e-3)
    assert figures["reset_ota_uv"] == pytest.approx(32.3110, abs=1e-3)
    assert figures["signal_ota_uv"] == pytest.approx(4.0389, abs=1e-3)
    assert figures["signal_next_stage_uv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("name, line, message", [("channel_gain", None, "channel_gain is not printed"),
                                                 ("cf_f", None, "cf_f is not printed"),
                                                 ("channel_gain", "channel_gain = 4x", "not a number"),
                                                 ("channel_gain", "channel_gain = nan", "not finite")])
def test_missing_or_garbled_gain_fails(tmp_path, name, line, message):
    print(f"{name}: {line or 'not printed'}")
    write_run(tmp_path)
    lines = [text for text in (tmp_path / "run.log").read_text().splitlines() if not text.startswith(name)]
    if line is not None:
        lines.append(line)
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        measure_noise(tmp_path, 85.0)


def test_parts_of_another_run_fail(tmp_path):
    write_run(tmp_path, reset_total=6e-5)
    with pytest.raises(MeasurementError, match="noise_reset_v is 6e-05 V but its parts file has 4.7707e-05 V"):
        measure_noise(tmp_path, 85.0)


def test_missing_scalar_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise_reset_v = 1e-4\nnoise_signal_v = 2e-4\ncs_f = 1e-12\n")
    with pytest.raises(MeasurementError, match="is not printed"):
        measure_noise(tmp_path, 85.0)


# terms of the other gains, without the node readings
def mode_values(bench):
    return {name: value for name, value in bench.items() if not name.endswith("_node_v")}


@pytest.mark.parametrize("gain, bench, expected", [(1, GAIN_1, 235.2209), (8, GAIN_8, 103.4517)])
def test_mode_estimate_matches_the_gain_4_formula(gain, bench, expected):
    figures = mode_estimate(gain, noise_reset_v=100e-6, **mode_values(bench))
    print(f"gain {gain}: {figures}")
    assert figures["vn_in_uv"] == pytest.approx(expected, abs=1e-3)
    assert "vn_node_bound_uv" not in figures


@pytest.mark.parametrize("gain, bench", [(8, GAIN_1), (1, GAIN_8), (1, dict(BENCH, cf_f=0.5e-12, channel_gain=2.0))])
def test_mode_estimate_of_another_mode_fails(gain, bench):
    print(f"a run at gain {bench['channel_gain']:g} is refused as gain {gain}")
    with pytest.raises(MeasurementError, match="not in that mode"):
        mode_estimate(gain, noise_reset_v=100e-6, **mode_values(bench))


def test_mode_estimate_refuses_an_operating_point_off_vref():
    with pytest.raises(MeasurementError, match="more than 50 mV"):
        mode_estimate(1, noise_reset_v=100e-6, **mode_values(dict(GAIN_1, vout_op=1.3)))


# gain 1: reset 200 uV above its floor sqrt(kT 2.14 pF)/1 pF = 102.8682, signal 150/1, and the
# next stage's switch covers its kT/C; gain 8: reset 120 above 77.5108, signal 400/8, sample 70.3192/8
MODE_LINES = {1: {"vout_op_g1": 1.21, "channel_gain_g1": 1.0, "cf_f_g1": 1e-12, "cp_f_g1": 0.14e-12,
                  "noise_signal_g1_v": 150e-6, "noise_reset_g1_v": 200e-6},
              8: {"vout_op_g8": 1.19, "channel_gain_g8": 8.0, "cf_f_g8": 0.125e-12, "cp_f_g8": 0.09e-12,
                  "noise_signal_g8_v": 400e-6, "noise_reset_g8_v": 120e-6}}
MODE_PARTS = {1: "onoise_total = 1.5e-04\nonoise_total_n.xnext.xrsw.nr1 = 9.0e+00\n"
                 "onoise_total_n.xnext.xrsw.nr1_body thermal noise = 1.5e-04\n",
              8: "onoise_total = 4.0e-04\nonoise_total_n.xchannel.xota.xm1.m = 9.0e+00\n"
                 "onoise_total_n.xchannel.xota.xm1.m_idid = 4.0e-04\n"}


def write_mode_run(tmp_path, lines=MODE_LINES, parts=MODE_PARTS):
    write_run(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        for gain in lines:
            log.write("".join(f"{name} = {value:e}\n" for name, value in lines[gain].items()))
    for gain, text in parts.items():
        write_parts(tmp_path / f"noise_signal_g{gain}_parts.txt", text)


def test_noise_run_with_other_gains(tmp_path):
    write_mode_run(tmp_path)
    figures = measure_noise_modes(tmp_path, 85.0)
    print(f"noise run with gains 1 and 8: {figures}")
    assert figures["vn_in_uv"] == pytest.approx(84.2067, abs=1e-3)
    assert figures["vn_in_g1_uv"] == pytest.approx(250.0, abs=1e-3)
    assert figures["vn_sample_g1_uv"] == 0
    assert figures["vn_in_g8_uv"] == pytest.approx(130.2968, abs=1e-3)
    assert figures["vn_signal_g8_uv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vn_sample_g8_uv"] == pytest.approx(8.7899, abs=1e-3)
    names = list(figures)
    assert names.index("vn_in_g1_uv") == names.index("vn_in_g8_uv") - 1


def test_swapped_gain_lines_fail(tmp_path):
    write_mode_run(tmp_path, lines={1: {name.replace("g8", "g1"): value for name, value in MODE_LINES[8].items()},
                                    8: {name.replace("g1", "g8"): value for name, value in MODE_LINES[1].items()}},
                   parts={1: MODE_PARTS[8], 8: MODE_PARTS[1]})
    with pytest.raises(MeasurementError, match="not in that mode"):
        measure_noise_modes(tmp_path, 85.0)


def test_missing_gain_8_line_fails(tmp_path):
    lines = {1: MODE_LINES[1], 8: {name: value for name, value in MODE_LINES[8].items() if name != "cp_f_g8"}}
    write_mode_run(tmp_path, lines=lines)
    with pytest.raises(MeasurementError, match="cp_f_g8 is not printed"):
        measure_noise_modes(tmp_path, 85.0)


def test_missing_gain_1_parts_fail(tmp_path):
    write_mode_run(tmp_path, parts={8: MODE_PARTS[8]})
    with pytest.raises(MeasurementError, match="noise_signal_g1_parts.txt: cannot read"):
        measure_mode(tmp_path, 85.0, 1)


def test_gain_8_parts_of_another_run_fail(tmp_path):
    write_mode_run(tmp_path, parts={1: MODE_PARTS[1], 8: MODE_PARTS[1]})
    with pytest.raises(MeasurementError, match="noise_signal_g8_v is 0.0004 V but noise_signal_g8_parts.txt"):
        measure_mode(tmp_path, 85.0, 8)


def test_garbled_gain_1_reading_fails(tmp_path):
    write_mode_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("noise_reset_g1_v = 2.000000e-04", "noise_reset_g1_v = 2.0e-O4"))
    with pytest.raises(MeasurementError, match="noise_reset_g1_v is not a number"):
        measure_noise_modes(tmp_path, 85.0)

