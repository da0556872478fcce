"""Figures of the column bank"""

from pathlib import Path

import numpy as np

from homogain.gain import read_nominal_gain
from homogain.ramp import row_samples
from homogain.settling import settling
from homogain.startup import IBIAS_SHARE, NoStart, settled_from
from homogain.table import MeasurementError, read_scalars, read_table
from homogain.tester import RecordError, read_bank_record
from homogain.waveform import logic_edges

COLUMNS = 512
GROUPS = 16

# tap currents in the bank's wrdata tables
TAPS = {"near": "v.xfixture.xbank.vnear_avdd#branch", "far": "v.xfixture.xbank.vfar_avdd#branch",
        "dark": "v.xfixture.xbank.vdark_avdd#branch", "bias": "v.xfixture.xbank.vbias_avdd#branch",
        "group": "v.xfixture.xbank.vg1_avdd#branch"}


def average(time, values, start, stop):
    """Return the mean of a waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s lies outside the data")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(times, time, values), times) / (stop - start))


def row_feed(row_current, column_currents, bias_current, group_current):
    """Return the columns' worth of current fed into the row, refusing a row short of 512 columns.

    The row's current less the bank bias and the 16 group biases is counted
    in units of the smaller of the near and far columns' currents. Every column along
    the row draws at least as much as the far ones, so a row with all its
    multipliers counts at least 512, and a lumped point that has lost its
    multiplier takes at least 29 columns away.
    """
    unit = min(column_currents)
    if unit <= 0:
        raise MeasurementError(f"an explicit column draws {unit:.6g} A")
    worth = (row_current - bias_current - GROUPS * group_current) / unit
    if worth < COLUMNS:
        raise MeasurementError(f"the row draws {worth:.1f} columns' worth, fewer than {COLUMNS}: "
                               "a lumped point has lost its multiplier")
    return worth


def current_match(near_current, far_current):
    """Return the far column's supply current against the near one's, in percent."""
    if near_current <= 0 or far_current <= 0:
        raise MeasurementError(f"tap currents {near_current:.6g} A and {far_current:.6g} A are not positive")
    return 100 * abs(far_current / near_current - 1)


def input_offset(x, y, vref, gain):
    """Return the input-referred offset after CDS of a row at a nominal gain, in V."""
    return (y - vref - gain * x) / gain


def bank_step_figures(table, gain):
    time = table.time()
    ph_rst, sample = table.column("ph_rst"), table.column("sample")
    samples = logic_edges(time, sample, "rising", "sample")
    if samples.size != 2:
        raise MeasurementError(f"sample has {samples.size} rising edges, expected 2 (row 0 and row 1)")

    # read each explicit column's rows
    rows = {}
    for name in ("near", "far", "dark"):
        x, y = row_samples(time, table.column(f"vout_{name}"), table.column(f"col_{name}"), ph_rst, sample)
        rows[name] = (x, y)
    vref = np.interp(samples, time, table.column("vref"))

    # offsets in row 0, with no signal in any column
    offsets = {name: input_offset(rows[name][0][0], rows[name][1][0], vref[0], gain) for name in ("near", "far")}

    # settling of row 1, from after row 0's sample
    later = time > samples[0] + 10e-9
    settle = {}
    for name in ("near", "far"):
        result = settling(time[later], table.column(f"vout_{name}")[later],
                          table.column(f"xfixture.xbank.pix_{name}")[later], ph_rst[later], sample[later])
        if abs(result["step_v"]) < 0.9:
            raise MeasurementError(f"the {name} column steps {result['step_v']:.4f} V, not about 1 V")
        settle[name] = result["t_settle_ns"]

    # crosstalk onto the dark column, row 1 against row 0
    dark_step = rows["dark"][0][1]
    if abs(dark_step) > 1e-3:
        raise MeasurementError(f"the dark column's own column moved {dark_step:.6g} V in row 1")

    # supply currents over row 1
    start, stop = samples[0], samples[1]
    currents = {name: average(time, table.column(key), start, stop) for name, key in TAPS.items()}
    row_current = -average(time, table.column("vavdd#branch"), start, stop)
    dvdd_current = -average(time, table.column("vdvdd#branch"), start, stop)
    worth = row_feed(row_current, [currents["near"], currents["far"]], currents["bias"],
                     currents["group"])

    # power of the near column with its share of the biases and of DVDD
    avdd, dvdd = average(time, table.column("avdd"), start, stop), average(time, table.column("dvdd"), start, stop)
    shared = (currents["bias"] + GROUPS * currents["group"]) / COLUMNS
    power = avdd * (currents["near"] + shared) + dvdd * dvdd_current / COLUMNS

    return {"current_match_pct": current_match(currents["near"], currents["far"]),
            "offset_match_uv": 1e6 * abs(offsets["far"] - offsets["near"]),
            "t_settle_ns": max(settle.values()),
            "crosstalk_uv": 1e6 * abs(rows["dark"][1][1] - rows["dark"][1][0]),
            "power_per_column_uw": 1e6 * power,
            "near_current_ua": 1e6 * currents["near"], "far_current_ua": 1e6 * currents["far"],
            "offset_near_uv": 1e6 * offsets["near"], "offset_far_uv": 1e6 * offsets["far"],
            "t_settle_near_ns": settle["near"], "t_settle_far_ns": settle["far"],
            "row_feed_ma": 1e3 * row_current, "row_columns": worth}


def measure_bank_step(run_dir):
    return bank_step_figures(read_table(Path(run_dir) / "bank_step.dat"), read_nominal_gain(run_dir))


# A held bank is settled when the near column's current moves less than
# this share between the two halves of its last 1.5 us.
SETTLED_SHARE = 1e-3
HELD_VOUT_V = 0.05


def bank_dc_figures(values):
    """Return the current match of the bank held in reset, from its averaged tap currents."""
    if abs(values["near_a"] / values["near_early_a"] - 1) > SETTLED_SHARE:
        raise MeasurementError(f"the near column's current still moves: {values['near_early_a']:.6g} A, "
                               f"then {values['near_a']:.6g} A")
    for name in ("near", "far"):
        if abs(values[f"vout_{name}_v"] - values["vref_v"]) > HELD_VOUT_V:
            raise MeasurementError(f"the {name} column's output sits {values[f'vout_{name}_v']:.4f} V, "
                                   f"not at VREF {values['vref_v']:.4f} V")
    worth = row_feed(values["row_a"], [values["near_a"], values["far_a"]], values["bias_a"],
                     values["group_a"])
    return {"current_match_pct": current_match(values["near_a"], values["far_a"]),
            "near_current_ua": 1e6 * values["near_a"], "far_current_ua": 1e6 * values["far_a"],
            "row_feed_ma": 1e3 * values["row_a"], "row_columns": worth}


def measure_bank_dc(run_dir):
    names = ("near_a", "far_a", "bias_a", "group_a", "row_a", "near_early_a", "vout_near_v", "vout_far_v",
             "vref_v")
    return bank_dc_figures(read_scalars(Path(run_dir) / "run.log", names))


# A column that ends the start-up run below this current never started, and
# the final value is taken only if it holds to this share over the run's last
# 5 us.
STARTED_A = 20e-6
FINAL_SHARE = 5e-3
FINAL_WINDOW_S = 5e-6


def bank_start_time(time, far_current, near_current, t_ramp_end):
    """Return the time after the supply ramp at which the far column's current stays within 5 % of its final value."""
    final = float(far_current[-1])
    if final < STARTED_A or near_current[-1] < STARTED_A:
        raise NoStart(f"the bank did not start: at {time[-1]:.3g} s the far column draws {final:.4g} A "
                      f"and the near one {near_current[-1]:.4g} A")
    tail = time >= time[-1] - FINAL_WINDOW_S
    if time[-1] - FINAL_WINDOW_S < t_ramp_end or np.max(np.abs(far_current[tail] / final - 1)) > FINAL_SHARE:
        raise NoStart("the far column's current has not settled over the run's last 5 us")
    settled = settled_from(time, far_current, final, IBIAS_SHARE * final)
    return max(settled, t_ramp_end) - t_ramp_end


def measure_bank_startup(run_dir):
    run_dir = Path(run_dir)
    table = read_table(run_dir / "bank_startup.dat")
    values = read_scalars(run_dir / "run.log", ["t_ramp_end"])
    seconds = bank_start_time(table.time(), table.column("v.xbank.vfar_avdd#branch"),
                              table.column("v.xbank.vnear_avdd#branch"), values["t_ramp_end"])
    return {"t_start_us": 1e6 * seconds}


# explicit columns of the bank and their numbers in the row
EXPLICIT = {"near": 1, "dark": 511, "far": 512}

# Cs and the BP wire of one column, nominal
COLUMN_CS_F = 8 * 125e-15 + 15e-15


def bank_record(levels, outputs, gain):
    """Return the text of a tester's record of the explicit columns' test-zero and test-step rows."""
    lines = ["# test-mode record of the bank's explicit columns, written by the bank_test bench"]
    lines += [f"{name} = {levels[name]:.9g}" for name in ("vref_v", "vta_v", "vtb_v")]
    lines.append(f"nominal_gain = {gain}")
    for name, number in EXPLICIT.items():
        zero, step = outputs[name]
        lines += [f"column {number}", f"zero_v = {zero:.9g}", f"step_v = {step:.9g}"]
    return "\n".join(lines) + "\n"


def test_charge_columns(charge, vta, vtb):
    """Return the columns' worth of Cs that the VTB source charged at the test step, refusing fewer than 512."""
    worth = charge / (COLUMN_CS_F * (vta - vtb))
    if worth < COLUMNS:
        raise MeasurementError(f"VTB charged {worth:.1f} columns' worth of Cs at the test step, fewer than "
                               f"{COLUMNS}: a lumped point has lost its capacitors' multiplier")
    return worth


def bank_test_figures(table, record_path, gain):
    time = table.time()
    ph_rst, sample = table.column("ph_rst"), table.column("sample")
    samples = logic_edges(time, sample, "rising", "sample")
    if samples.size != 4:
        raise MeasurementError(f"sample has {samples.size} rising edges, expected 4")

    # levels at the pins when the test step's columns sample them
    # VTA is held on BP when S_RST opens in the test-step row, and VTB and
    # VREF are read at its sample, after the switched Cs of the row has drawn
    # its charge.
    reset_ends = logic_edges(time, ph_rst, "falling", "ph_rst")
    reset_ends = reset_ends[(reset_ends > samples[2]) & (reset_ends < samples[3])]
    if reset_ends.size != 1:
        raise MeasurementError(f"ph_rst falls {reset_ends.size} times in the test step row, expected once")
    levels = {"vref_v": float(np.interp(samples[3], time, table.column("vref"))),
              "vta_v": float(np.interp(reset_ends[0], time, table.column("vta"))),
              "vtb_v": float(np.interp(samples[3], time, table.column("vtb")))}

    # normal gain of each column, rows 0 and 1
    normal, outputs = {}, {}
    for name in EXPLICIT:
        x, y = row_samples(time, table.column(f"vout_{name}"), table.column(f"col_{name}"), ph_rst, sample)
        if x[1] == x[0]:
            raise MeasurementError(f"the {name} column's two normal rows have the same column difference")
        normal[name] = (y[1] - y[0]) / (x[1] - x[0])
        outputs[name] = (y[2], y[3])

    # test gain through the tester procedure
    Path(record_path).write_text(bank_record(levels, outputs, gain))
    try:
        bank = read_bank_record(record_path)
    except RecordError as error:
        raise MeasurementError(f"tester: {error}") from None
    figures = {}
    for name, number in EXPLICIT.items():
        test = bank["columns"][number]["gain_test"]
        figures[f"gain_normal_{name}"] = normal[name]
        figures[f"gain_test_{name}"] = test
        figures[f"gain_match_{name}_pct"] = 100 * abs(test / normal[name] - 1)
    figures["gain_match_pct"] = max(figures[f"gain_match_{name}_pct"] for name in EXPLICIT)

    # charge that the VTB source took back over the test step's signal phase
    closings = logic_edges(time, table.column("ph_tb"), "rising", "ph_tb")
    closings = closings[(closings > samples[2]) & (closings < samples[3])]
    if closings.size != 1:
        raise MeasurementError(f"ph_tb rises {closings.size} times in the test step row, expected once")
    current = table.column("v.xfixture.xvtb.vlevel#branch")
    charge = average(time, current, closings[0] - 20e-9, samples[3]) * (samples[3] - closings[0] + 20e-9)
    figures["row_cs_columns"] = test_charge_columns(charge, levels["vta_v"], levels["vtb_v"])
    return figures


def measure_bank_test(run_dir):
    run_dir = Path(run_dir)
    return bank_test_figures(read_table(run_dir / "bank_test.dat"), run_dir / "tester_record.txt",
                             read_nominal_gain(run_dir))
