"""Channel model parameters and runs"""

import math
import resource
import subprocess
from pathlib import Path

import numpy as np

from homogain.gain import GAINS, SPECIFICATION_GAIN
from homogain.table import MeasurementError, read_scalars
from homogain.waveform import crossings, value_at

# Model sources, from the project root
MODEL_SOURCES = ("model/homogain_channel_model.sv", "tb/model_replay.sv")

# Event codes of the replay stimulus
CODES = {"col": 0, "vref": 1, "vta": 2, "vtb": 3, "ph_rst": 4, "ph_col": 5, "ph_ta": 6, "ph_tb": 7, "probe": 8,
         "gain1": 9, "gain0": 10}
PINS = ("ph_rst", "ph_col", "ph_ta", "ph_tb", "gain1", "gain0")
LEVELS = ("col", "vref", "vta", "vtb")

# Gain pins of each mode, gain1 then gain0
GAIN_CODES = {1: (0, 0), 2: (0, 1), 4: (1, 0), 8: (1, 1)}

# Smallest change of a level that is replayed
LEVEL_RESOLUTION_V = 1e-6

# Exponential fit windows of the step, as shares of the step
TAU_WINDOW = (0.3, 0.003)
DOUBLET_FROM = 0.01
DOUBLET_TAUS = 8
FIT_GRID_S = 0.25e-9
SLOPE_WINDOW_S = 1e-9
SETTLED_V = 50e-6
ICARUS_MINUTES = 10


def capacitances(log):
    """Return Cs, and each mode's selected Cf and rest of the summing node (Cp), in farads.

    The capacitor run prints Cs once and, for every gain, the selected Cf and
    the summing node's total, so Cp includes whatever the mode leaves parked.
    """
    names = ["cs_f"] + [f"{kind}_g{gain}_f" for gain in GAINS for kind in ("cf", "csn")]
    values = read_scalars(log, names)
    cs = values["cs_f"]
    if cs <= 0:
        raise MeasurementError(f"capacitor run gives Cs {cs:g} F")
    cf, cp = {}, {}
    for gain in GAINS:
        cf[gain], total = values[f"cf_g{gain}_f"], values[f"csn_g{gain}_f"]
        if cf[gain] <= 0:
            raise MeasurementError(f"capacitor run gives Cf {cf[gain]:g} F at gain {gain}")
        cp[gain] = total - cs - cf[gain]
        if cp[gain] < 0:
            raise MeasurementError(f"summing node holds {total:g} F at gain {gain}, less than Cs + Cf")
    return {"cs_f": cs, "cf_f": cf, "cp_f": cp}


def ota_gain(log):
    """Return the OTA's DC gain (V/V) at mid range from the ota_gain run's log."""
    gain_db = read_scalars(log, ["gain_mid_db"])["gain_mid_db"]
    if gain_db <= 0:
        raise MeasurementError(f"OTA gain at mid range is {gain_db:g} dB")
    return 10 ** (gain_db / 20)


def closed_loop_gain(cs, cf, cp, a_ota):
    """Return (Cs/Cf) / (1 + 1/(A beta)) with beta = Cf / (Cs + Cf + Cp)."""
    beta = cf / (cs + cf + cp)
    return (cs / cf) / (1 + 1 / (a_ota * beta))


def _decay_time(time, error, start, high, low):
    """Return the time constant of an exponential error between two levels, or None."""
    inside = (time >= start) & (error <= high) & (error >= low)
    if np.count_nonzero(inside) < 4:
        return None
    slope = np.polyfit(time[inside], np.log(error[inside]), 1)[0]
    if slope >= 0:
        raise MeasurementError("the step's error does not decay")
    return -1 / slope


def step_figures(time, vout, vref, ph_ta, ph_tb):
    """Return Vos, tau, the doublet's residue and the slew limit from the short step.

    The zero level is read over the 20 ns before S_TA opens. The step starts
    when S_TB closes, and its final value is the mean of the last 50 ns.
    """
    time = np.asarray(time, dtype=float)
    opens = crossings(time, ph_ta, 0.5 * (np.min(ph_ta) + np.max(ph_ta)), "falling")
    closes = crossings(time, ph_tb, 0.5 * (np.min(ph_tb) + np.max(ph_tb)), "rising")
    if opens.size != 1 or closes.size != 1 or closes[0] <= opens[0]:
        raise MeasurementError("the step needs one opening of S_TA and then one closing of S_TB")
    t_open, t_step = opens[0], closes[0]

    # zero row's level, settled
    window = (time >= t_open - 20e-9) & (time <= t_open - 1e-9)
    earlier = (time >= t_open - 120e-9) & (time <= t_open - 100e-9)
    if not window.any() or not earlier.any():
        raise MeasurementError("no points before S_TA opens")
    zero = float(np.mean(vout[window] - vref[window]))
    if abs(zero - float(np.mean(vout[earlier] - vref[earlier]))) > SETTLED_V:
        raise MeasurementError("the zero row's level has not settled before the step")

    # final value, settled
    tail = time >= time[-1] - 50e-9
    final = float(np.mean(vout[tail]))
    if abs(vout[-1] - value_at(time, vout, time[-1] - 50e-9)) > SETTLED_V:
        raise MeasurementError("the step has not settled at the end of the run")
    start_level = value_at(time, vout, t_step)
    size = final - start_level
    if abs(size) < 0.1:
        raise MeasurementError(f"the step is only {size * 1e3:.1f} mV")

    # resample on a fine grid for the slope and the fit
    grid = np.arange(t_step, time[-1], FIT_GRID_S)
    level = np.interp(grid, time, vout)
    error = np.abs(final - level)

    # Take the slew limit between 10 % and 50 % of the step, after the last
    # time the output lies below 10 %, so the switches' kick at the start of
    # the step does not count.
    below = np.flatnonzero(error >= 0.9 * abs(size))
    first = below[-1] + 1 if below.size else 0
    half = np.flatnonzero(error[first:] <= 0.5 * abs(size))
    if half.size == 0:
        raise MeasurementError("the step never reaches half of its size")
    last = first + half[0]
    span = int(round(SLOPE_WINDOW_S / FIT_GRID_S))
    if last - first < span:
        raise MeasurementError("the step passes from 10 % to 50 % too fast to read its slope")
    slopes = np.abs(level[first + span:last + 1] - level[first:last + 1 - span]) / SLOPE_WINDOW_S
    slew = float(np.max(slopes))
    tau = _decay_time(grid, error, t_step, TAU_WINDOW[0] * abs(size), TAU_WINDOW[1] * abs(size))
    if tau is None:
        raise MeasurementError("too few points to fit the step's time constant")

    # Read what is left after the main exponential has fallen below a few
    # microvolts, the booster doublet's share of the step
    near = np.flatnonzero(error <= DOUBLET_FROM * abs(size))
    if near.size == 0:
        raise MeasurementError("the step never comes within 1 % of its final value")
    late = grid >= grid[near[0]] + DOUBLET_TAUS * tau
    if not late.any():
        raise MeasurementError("the run ends before the step's slow part can be read")
    doublet = float(np.max(error[late]))
    return {"vos_v": zero, "tau_s": tau, "doublet_v": doublet, "slew_v_per_s": slew, "step_v": size}


def model_parameters(caps, a_ota, step, vdd):
    """Return the model's parameters, named as in its SystemVerilog.

    The step runs at gain 4, so its time constant is gain 4's, and the charge
    that S_RST leaves is the zero row's output offset times gain 4's Cf.
    """
    parameters = {"CS_F": caps["cs_f"]}
    parameters.update({f"CF_G{gain}_F": caps["cf_f"][gain] for gain in GAINS})
    parameters.update({f"CP_G{gain}_F": caps["cp_f"][gain] for gain in GAINS})
    parameters.update({"A_OTA": a_ota, "TAU_S": step["tau_s"], "SLEW_V_PER_S": step["slew_v_per_s"],
                       "QOS_C": step["vos_v"] * caps["cf_f"][SPECIFICATION_GAIN],
                       "NOISE_V": 0.0, "SEED": 1, "VOUT_MIN_V": 0.0, "VOUT_MAX_V": vdd})
    return parameters


def mode_gain(parameters, gain):
    """Return the model's closed-loop gain in the mode of the given nominal gain."""
    if gain not in GAINS:
        raise MeasurementError(f"the channel has no mode of gain {gain}")
    return closed_loop_gain(parameters["CS_F"], parameters[f"CF_G{gain}_F"], parameters[f"CP_G{gain}_F"],
                            parameters["A_OTA"])


def output_offset(parameters, gain):
    """Return the model's output offset in volts in the mode of the given nominal gain."""
    if gain not in GAINS:
        raise MeasurementError(f"the channel has no mode of gain {gain}")
    return parameters["QOS_C"] / parameters[f"CF_G{gain}_F"]


def pin_events(time, values, name, threshold):
    """Return (time, code, level) events of a logic pin: its start and each edge."""
    code = CODES[name]
    events = [(float(time[0]), code, float(values[0] > threshold))]
    edges = [(t, code, 1.0) for t in crossings(time, values, threshold, "rising")]
    edges += [(t, code, 0.0) for t in crossings(time, values, threshold, "falling")]
    return events + edges


def level_events(time, values, name):
    """Return events of an analog level wherever it has moved by the resolution."""
    code = CODES[name]
    events = [(float(time[0]), code, float(values[0]))]
    last = values[0]
    for instant, value in zip(time[1:], values[1:]):
        if abs(value - last) >= LEVEL_RESOLUTION_V:
            events.append((float(instant), code, float(value)))
            last = value
    return events


def replay_events(table, vdig, probe_times):
    """Return the model's stimulus from a transistor run's pins and levels."""
    time = table.time()
    events = []
    for name in PINS:
        events += pin_events(time, table.column(name), name, vdig / 2)
    for name in LEVELS:
        events += level_events(time, table.column(name), name)
    events += [(float(t), CODES["probe"], 0.0) for t in probe_times]
    return sorted(events, key=lambda event: (event[0], event[1]))


def write_stimulus(events, path):
    with open(path, "w") as handle:
        for instant, code, value in events:
            handle.write(f"{instant * 1e9:.3f} {code} {value:.9f}\n")


def run_model(parameters, events, run_dir, root, name="model"):
    """Run the model in Icarus on the events and return the output at each probe, and the CPU seconds."""
    run_dir, root = Path(run_dir).resolve(), Path(root).resolve()
    stimulus = run_dir / f"{name}_stimulus.txt"
    results = run_dir / f"{name}_results.txt"
    program = run_dir / f"{name}.vvp"
    write_stimulus(events, stimulus)
    results.unlink(missing_ok=True)

    overrides = []
    for key, value in parameters.items():
        if isinstance(value, int):
            overrides.append(f"-Pmodel_replay.{key}={value}")
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"model parameter {key} is {value}")
            overrides.append(f"-Pmodel_replay.{key}={value:.12e}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    commands = [["iverilog", "-g2012", "-o", str(program), *overrides, *(str(root / s) for s in MODEL_SOURCES)],
                ["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+results={results}"]]
    for command in commands:
        try:
            done = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                  timeout=ICARUS_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{command[0]} ran over {ICARUS_MINUTES} minutes") from None
        except OSError as error:
            raise MeasurementError(f"cannot run {command[0]} ({error.strerror})") from None
        if done.returncode != 0:
            raise MeasurementError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    probes = sum(1 for event in events if event[1] == CODES["probe"])
    try:
        output = np.loadtxt(results, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the model's results ({error})") from None
    if output.shape[0] != probes:
        raise MeasurementError(f"the model wrote {output.shape[0]} of {probes} probes")
    return output[:, 1], cpu


def gain_events(instant, gain):
    """Return the events that set the gain pins to a mode."""
    if gain not in GAIN_CODES:
        raise MeasurementError(f"the channel has no mode of gain {gain}")
    gain1, gain0 = GAIN_CODES[gain]
    return [(instant, CODES["gain1"], float(gain1)), (instant, CODES["gain0"], float(gain0))]


def row_events(rows, vref, col_reset, vta=1.5, vtb=1.25, reset_clocks=24, signal_clocks=24, clock_s=50e-9,
               gain=SPECIFICATION_GAIN):
    """Return the stimulus of normal rows with the given column falls, timed as the sequencer does.

    Each row is a reset phase, one release clock, one transfer clock in which
    the pixel falls 25 ns in, the signal phase and one clock for the sample.
    The probe sits at the sample edge. gain is every row's nominal gain, or a
    sequence of one per row; the pins change as a row starts, as the
    sequencer changes them.
    """
    gains = [gain] * len(rows) if isinstance(gain, int) else list(gain)
    if len(gains) != len(rows):
        raise MeasurementError(f"{len(gains)} gains given for {len(rows)} rows")
    events = [(0.0, CODES["vref"], vref), (0.0, CODES["vta"], vta), (0.0, CODES["vtb"], vtb),
              (0.0, CODES["col"], col_reset), (0.0, CODES["ph_col"], 1.0), (0.0, CODES["ph_ta"], 0.0),
              (0.0, CODES["ph_tb"], 0.0), (0.0, CODES["ph_rst"], 1.0)]
    if gains:
        events += gain_events(0.0, gains[0])
    start = 1e-6
    for fall, row_gain in zip(rows, gains):
        release = start + reset_clocks * clock_s
        transfer = release + clock_s + 25e-9
        sample = release + (2 + signal_clocks) * clock_s
        events += [(start, CODES["ph_rst"], 1.0), (start + 5e-9, CODES["col"], col_reset),
                   *gain_events(start, row_gain),
                   (release, CODES["ph_rst"], 0.0), (transfer, CODES["col"], col_reset - fall),
                   (sample, CODES["probe"], 0.0)]
        start = sample + clock_s
    return sorted(events, key=lambda event: (event[0], event[1]))
