"""Input-referred noise estimate"""

import bisect
import math
from pathlib import Path

from homogain.table import MeasurementError, read_scalars

BOLTZMANN = 1.380649e-23
OPERATING_POINT_WINDOW_V = 0.05
SUM_TOLERANCE = 0.02
SCALARS = ["noise_reset_v", "noise_reset_node_v", "noise_signal_v", "noise_signal_node_v",
           "cs_f", "cf_f", "cp_f", "cl_f", "channel_gain", "vout_op", "vref_op"]
PARTS_FILES = {"reset": "noise_reset_parts.txt", "signal": "noise_signal_parts.txt"}
GROUPS = ("ota", "bias", "switches", "drivers", "next_stage", "bench")
ESTIMATE_NOTE = ("vn_in_uv is an estimate from .noise plus kT/C,"
                 " not a periodic noise analysis of the clocked channel;"
                 " vn_node_bound_uv is the node-voltage reading, a bound")
MODES_NOTE = "vn_in_g1_uv and vn_in_g8_uv are the same estimate at gains 1 and 8"

# gains that the noise testbench runs beside gain 4, and what each prints
OTHER_GAINS = (1, 8)
MODE_SCALARS = ("vout_op", "channel_gain", "cf_f", "cp_f")
MODE_NOISE = ("noise_signal", "noise_reset")

# The measured gain must lie within this share of Cs/Cf. The OTA's finite
# gain takes well under 1 % off, so a larger difference means that cf_f is
# not the Cf that the gain pins select.
GAIN_AGREEMENT = 0.1

# channel blocks by instance path, the rest belongs to the bench
CHANNEL_GROUPS = {"xchannel.xota.": "ota", "xchannel.xframe.xbias.": "bias",
                  "xchannel.xframe.xcds.": "switches", "xchannel.xframe.xdrv_": "drivers"}
NEXT_STAGE_SWITCH = "xnext.xrsw."


def read_parts(path):
    """Return (total, {device path: rms}) from a printed noise2 plot.

    The plot's own device totals are wrong for the kit's MOS, so each device is
    the sum in power of its sub-components (idid, igig, flicker, body thermal
    noise, ...), and the sum over devices is checked against onoise_total.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path.name}: cannot read ({error.strerror})") from None

    # collect the output-referred lines
    total = None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("onoise_total"):
            continue
        name, separator, value = line.rpartition(" = ")
        try:
            value = float(value)
        except ValueError:
            separator = ""
        if not separator or not math.isfinite(value):
            raise MeasurementError(f"{path.name}: line {number} is not 'name = number': {line.strip()}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_"):
            lines.append((name[len("onoise_total_"):], value))
    if total is None:
        raise MeasurementError(f"{path.name}: no onoise_total")
    if not lines:
        raise MeasurementError(f"{path.name}: no device lines")

    # keep the sub-components, whose names extend a device's name
    # A bank's plot has tens of thousands of lines, so both look-ups go by
    # sorted order and by the name's own underscores, not by pairs of names.
    names = sorted({name for name, _ in lines})
    devices = set()
    for name in names:
        after = bisect.bisect_left(names, name + "_")
        if after < len(names) and names[after].startswith(name + "_"):
            devices.add(name)
    powers = {}
    for name, value in lines:
        if name in devices:
            continue
        device = name
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in devices:
                device = name[:cut]
                break
            cut = name.rfind("_", 0, cut)
        powers[device] = powers.get(device, 0.0) + value ** 2

    # strip the device-type letter
    parts = {}
    for device, power in powers.items():
        letter, dot, instance = device.partition(".")
        parts[instance if dot else device] = math.sqrt(power)
    summed = math.sqrt(sum(value ** 2 for value in parts.values()))
    if total > 0 and abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(
            f"{path.name}: the parts sum to {summed:.4g} V, not onoise_total {total:.4g} V")
    return total, parts


def group_of(instance):
    """Return the contributor group of a noise source's instance path."""
    for prefix, group in CHANNEL_GROUPS.items():
        if instance.startswith(prefix):
            return group
    if instance.startswith(NEXT_STAGE_SWITCH):
        return "next_stage"
    if instance.startswith("xchannel."):
        raise MeasurementError(f"noise source {instance} belongs to no channel block")
    return "bench"


def contributors(parts, scale):
    """Return each group's rms, times scale, in uV."""
    powers = dict.fromkeys(GROUPS, 0.0)
    for instance, value in parts.items():
        powers[group_of(instance)] += value ** 2
    return {group: 1e6 * scale * math.sqrt(power) for group, power in powers.items()}


def check_gain(channel_gain, cs_f, cf_f):
    """Refuse a measured channel gain that the printed Cs and Cf do not give."""
    if channel_gain <= 0:
        raise MeasurementError(f"channel_gain is {channel_gain:g}, not a positive gain")
    if min(cs_f, cf_f) <= 0:
        raise MeasurementError("cs_f and cf_f must be positive")
    ratio = cs_f / cf_f
    if abs(channel_gain / ratio - 1) > GAIN_AGREEMENT:
        raise MeasurementError(f"channel_gain {channel_gain:.5g} is more than {100 * GAIN_AGREEMENT:.0f} % from"
                               f" cs_f/cf_f = {ratio:.5g}, so cf_f is not the selected Cf")


def estimate_terms(noise_reset_v, noise_signal_v, cs_f, cf_f, cp_f, cl_f, channel_gain, temp_c, next_stage_v=0.0):
    """Return the input-referred terms of the estimate in V: reset, signal, sample and switch_floor.

    The reset sample holds Cs, the selected Cf and Cp, because CFB sits at
    VREF when S_RST opens. The signal-phase terms are divided by the
    measured channel gain.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    switch_floor = math.sqrt(kt * (cs_f + cf_f + cp_f)) / cs_f

    # take the reset sample, not below the switch's kT/C
    reset = max(noise_reset_v, switch_floor)

    # count the next stage's kT/C once
    # The .noise at its capacitor holds its switch's thermal noise, which
    # integrates to about kT/C. Only a shortfall is added.
    sample_power = max(kt / cl_f - next_stage_v ** 2, 0.0)
    return {"reset": reset, "signal": noise_signal_v / channel_gain,
            "sample": math.sqrt(sample_power) / channel_gain, "switch_floor": switch_floor}


def check_readings(vout_op, vref_op, cs_f, cf_f, cp_f, cl_f, channel_gain, readings):
    """Refuse an operating point off VREF, a capacitor, gain or noise reading that cannot be."""
    if abs(vout_op - vref_op) > OPERATING_POINT_WINDOW_V:
        raise MeasurementError(
            f"vout_op {vout_op:.4f} V is {1e3 * abs(vout_op - vref_op):.1f} mV from vref_op,"
            f" more than {1e3 * OPERATING_POINT_WINDOW_V:.0f} mV, so the signal-phase .noise is not valid")
    if min(cs_f, cf_f, cl_f) <= 0 or cp_f < 0:
        raise MeasurementError("cs_f, cf_f and cl_f must be positive and cp_f not negative")
    check_gain(channel_gain, cs_f, cf_f)
    if min(readings) < 0:
        raise MeasurementError("a noise reading is negative")


def noise_estimate(noise_reset_v, noise_reset_node_v, noise_signal_v, noise_signal_node_v,
                   cs_f, cf_f, cp_f, cl_f, channel_gain, vout_op, vref_op, temp_c, next_stage_v=0.0):
    """Return the input-referred noise estimate and its terms, in uV.

    noise_reset_v is the noise of the charge that SN keeps, already referred
    to the input; noise_signal_v is what the next stage's capacitor holds,
    and next_stage_v the share of it from the next stage's own switch.
    channel_gain is the closed-loop gain that the bench measures.
    """
    check_readings(vout_op, vref_op, cs_f, cf_f, cp_f, cl_f, channel_gain,
                   (noise_reset_v, noise_reset_node_v, noise_signal_v, noise_signal_node_v, next_stage_v))
    kt = BOLTZMANN * (temp_c + 273.15)
    sense_node = cs_f + cf_f + cp_f
    terms = estimate_terms(noise_reset_v, noise_signal_v, cs_f, cf_f, cp_f, cl_f, channel_gain, temp_c,
                           next_stage_v)
    reset, signal, sample, switch_floor = (terms[name] for name in ("reset", "signal", "sample", "switch_floor"))
    total = math.sqrt(reset ** 2 + signal ** 2 + sample ** 2)

    # read the node voltages as before, as a bound
    node_reset = max(noise_reset_node_v, math.sqrt(kt / sense_node)) * sense_node / cs_f
    node_signal = noise_signal_node_v / channel_gain
    node_sample = math.sqrt(kt / cl_f) / channel_gain
    bound = math.sqrt(node_reset ** 2 + node_signal ** 2 + node_sample ** 2)

    return {"vn_in_uv": 1e6 * total, "vn_reset_uv": 1e6 * reset, "vn_signal_uv": 1e6 * signal,
            "vn_sample_uv": 1e6 * sample, "vn_switch_floor_uv": 1e6 * switch_floor,
            "vn_node_bound_uv": 1e6 * bound}


def measure_noise(run_dir, temp_c):
    run_dir = Path(run_dir)
    values = read_scalars(run_dir / "run.log", SCALARS)
    reset_total, reset_parts = read_parts(run_dir / PARTS_FILES["reset"])
    signal_total, signal_parts = read_parts(run_dir / PARTS_FILES["signal"])

    # check that the parts belong to the printed totals
    for phase, printed, total in (("reset", values["noise_reset_v"], reset_total),
                                  ("signal", values["noise_signal_v"], signal_total)):
        if not math.isclose(printed, total, rel_tol=1e-4):
            raise MeasurementError(
                f"noise_{phase}_v is {printed:.6g} V but its parts file has {total:.6g} V")

    next_stage = math.sqrt(sum(value ** 2 for instance, value in signal_parts.items()
                               if group_of(instance) == "next_stage"))
    figures = noise_estimate(temp_c=temp_c, next_stage_v=next_stage, **values)
    for group, value in contributors(reset_parts, 1.0).items():
        figures[f"reset_{group}_uv"] = value
    for group, value in contributors(signal_parts, 1.0 / values["channel_gain"]).items():
        figures[f"signal_{group}_uv"] = value
    return figures


def mode_estimate(gain, noise_reset_v, noise_signal_v, cs_f, cf_f, cp_f, cl_f, channel_gain, vout_op, vref_op,
                  temp_c, next_stage_v=0.0):
    """Return the estimate and its terms at another gain, in uV, without the node-voltage bound.

    gain is the mode's nominal gain, which the measured channel_gain must
    be within GAIN_AGREEMENT of, so that a figure never carries another
    mode's name.
    """
    check_readings(vout_op, vref_op, cs_f, cf_f, cp_f, cl_f, channel_gain,
                   (noise_reset_v, noise_signal_v, next_stage_v))
    if abs(channel_gain / gain - 1) > GAIN_AGREEMENT:
        raise MeasurementError(f"channel_gain {channel_gain:.5g} is more than {100 * GAIN_AGREEMENT:.0f} %"
                               f" from gain {gain}, so the run is not in that mode")
    terms = estimate_terms(noise_reset_v, noise_signal_v, cs_f, cf_f, cp_f, cl_f, channel_gain, temp_c,
                           next_stage_v)
    total = math.sqrt(sum(terms[name] ** 2 for name in ("reset", "signal", "sample")))
    return {"vn_in_uv": 1e6 * total, "vn_reset_uv": 1e6 * terms["reset"],
            "vn_signal_uv": 1e6 * terms["signal"], "vn_sample_uv": 1e6 * terms["sample"]}


def measure_mode(run_dir, temp_c, gain):
    """Return the estimate of one other gain from its lines in run.log and its signal-phase parts."""
    run_dir = Path(run_dir)
    suffix = f"_g{gain}"
    names = {f"{name}{suffix}": name for name in MODE_SCALARS}
    names.update({f"{name}{suffix}_v": f"{name}_v" for name in MODE_NOISE})
    names.update({name: name for name in ("cs_f", "cl_f", "vref_op")})
    printed = read_scalars(run_dir / "run.log", list(names))
    values = {names[name]: value for name, value in printed.items()}

    # check that the parts belong to the printed total
    parts_path = run_dir / f"noise_signal{suffix}_parts.txt"
    total, parts = read_parts(parts_path)
    if not math.isclose(values["noise_signal_v"], total, rel_tol=1e-4):
        raise MeasurementError(f"noise_signal{suffix}_v is {values['noise_signal_v']:.6g} V"
                               f" but {parts_path.name} has {total:.6g} V")

    next_stage = math.sqrt(sum(value ** 2 for instance, value in parts.items()
                               if group_of(instance) == "next_stage"))
    figures = mode_estimate(gain, temp_c=temp_c, next_stage_v=next_stage, **values)
    return {name.replace("_uv", f"{suffix}_uv"): value for name, value in figures.items()}


def measure_noise_modes(run_dir, temp_c):
    """Return the gain-4 figures of measure_noise and the estimates at the other gains."""
    figures = measure_noise(run_dir, temp_c)
    modes = {gain: measure_mode(run_dir, temp_c, gain) for gain in OTHER_GAINS}
    for gain in OTHER_GAINS:
        figures[f"vn_in_g{gain}_uv"] = modes[gain].pop(f"vn_in_g{gain}_uv")
    for gain in OTHER_GAINS:
        figures.update(modes[gain])
    return figures
