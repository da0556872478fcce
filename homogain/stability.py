"""Loop gain and phase margin by two injections

The loop is broken at one point that every feedback path of the loop passes
through (for example the OTA output pin), and the deck places exactly these
two lines there, with loop_p on one side of the cut and loop_n on the other:

    vloop loop_p loop_n dc 0 ac 1
    iloop 0 loop_p dc 0 ac 0

Both sources are zero at DC, so the operating point is that of the closed
loop. Either orientation of vloop gives the same result, but iloop must feed
loop_p, the node on the + side of vloop. For each phase the deck runs two AC
analyses, the first with the voltage injection and the second with the
current injection, and writes one file after each:

    ac dec 50 1 10g
    wrdata loop_amplify_v.dat v(loop_p) i(vloop)
    alter vloop acmag=0
    alter iloop acmag=1
    ac dec 50 1 10g
    wrdata loop_amplify_i.dat v(loop_p) i(vloop)

and the same pair for the reset phase as loop_reset_v.dat and
loop_reset_i.dat, after setting acmag back to 1 on vloop and 0 on iloop.
The channel's loop testbench runs both phases at gain 4, the
specification's mode, and again at gain 1, whose pairs are named
loop_amplify_g1_* and loop_reset_g1_*.
Every file holds frequency, the complex voltage of loop_p and the complex
current of vloop. In ngspice i(vloop) flows from loop_p into the + terminal,
through the source and out into loop_n. Set wr_singlescale, wr_vecnames and
numdgt=12 before the first wrdata. T is found from 1 - N, which the default
9 digits resolve poorly at a high loop gain.

With V1 and I1 from the voltage run and V2 and I2 from the current run, the
loop gain is

    N = V1 + I2 + 2 (I1 V2 - V1 I2)
    T = N / (1 - N)

T has the sign of the return ratio: a stable negative-feedback loop has T
real, positive and large at low frequency, and 1 + T = 0 at the natural
frequencies of the closed loop. The phase margin is 180 degrees plus the
unwrapped phase of T where |T| first falls through 1, interpolated in log
frequency. The DC loop gain is |T| at the lowest frequency of the sweep, so
the sweep must start where T is flat. A phase of more than 135 degrees either
way at that frequency is refused, because it means positive feedback or a
probe wired the wrong way.
"""

from pathlib import Path

import numpy as np

from homogain.table import MeasurementError, read_table

VOLTAGE = "v(loop_p)"
CURRENT = "i(vloop)"


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return the loop gain T from the probe's voltage and current in both runs."""
    v1, i1 = np.asarray(v_voltage_run), np.asarray(i_voltage_run)
    v2, i2 = np.asarray(v_current_run), np.asarray(i_current_run)
    share = v1 + i2 + 2 * (i1 * v2 - v1 * i2)
    return share / (1 - share)


def phase_margin(frequency, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz, DC gain in dB)."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 135:
        raise MeasurementError(
            f"loop gain has a phase of {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz,"
            " so the loop is not negative feedback there or the probe is wired wrong")

    # find the first fall through 1
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasurementError(
            f"|T| does not fall through 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    index = falling[0]

    # interpolate in log frequency
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])

    return 180 + crossing_phase, unity, 20 * np.log10(magnitude[0])


def phase_loop_gain(run_dir, phase, voltage=VOLTAGE, current=CURRENT):
    """Return frequency and T of one loop from its two probe files.

    voltage and current name the probe's columns, which are v(loop_p) and
    i(vloop) unless the deck breaks more than one loop.
    """
    voltage_run = read_table(Path(run_dir) / f"loop_{phase}_v.dat")
    current_run = read_table(Path(run_dir) / f"loop_{phase}_i.dat")
    frequency = voltage_run.frequency()
    if not np.array_equal(frequency, current_run.frequency()):
        raise MeasurementError(f"loop_{phase}: the two runs have different frequencies")
    for table in (voltage_run, current_run):
        for name in (voltage, current):
            if not np.iscomplexobj(table.column(name)):
                raise MeasurementError(f"{table.path.name}: {name} is not complex")
    loop_gain = tian_loop_gain(voltage_run.column(voltage), voltage_run.column(current),
                               current_run.column(voltage), current_run.column(current))
    return frequency, loop_gain


# loops of the channel's testbench, gain 4 first
LOOP_RUNS = (("amplify", "reset"), ("amplify_g1", "reset_g1"))


def measure_loop(run_dir):
    """Return the margin, unity-gain frequency and DC gain of every loop, by mode."""
    figures = {}
    for runs in LOOP_RUNS:
        measured = {}
        for run in runs:
            margin, unity, dc_gain = phase_margin(*phase_loop_gain(run_dir, run))
            measured[f"pm_{run}_deg"] = margin
            measured[f"ugf_{run}_mhz"] = unity / 1e6
            measured[f"dc_loop_gain_{run}_db"] = dc_gain

        # keep each mode's figures in the order of the gain-4 ones
        for prefix, unit in (("pm", "deg"), ("ugf", "mhz"), ("dc_loop_gain", "db")):
            for run in runs:
                figures[f"{prefix}_{run}_{unit}"] = measured[f"{prefix}_{run}_{unit}"]
    return figures


# probe columns of the two booster loops, broken at each booster's output
BOOSTER_PROBES = {"n": ("v(gn2_gate)", "i(vbreak_n)"), "p": ("v(gp2_gate)", "i(vbreak_p)")}


def booster_margins(run_dir, phase=""):
    """Return the margins of both booster loops from loop_boost_n[_phase]_* and loop_boost_p[_phase]_*."""
    suffix = f"_{phase}" if phase else ""
    figures = {}
    for booster, (voltage, current) in BOOSTER_PROBES.items():
        margin, unity, dc_gain = phase_margin(
            *phase_loop_gain(run_dir, f"boost_{booster}{suffix}", voltage, current))
        figures[f"pm_{booster}{suffix}_deg"] = margin
        figures[f"ugf_{booster}{suffix}_mhz"] = unity / 1e6
        figures[f"loop_{booster}{suffix}_db"] = dc_gain
    return figures


def measure_boost_loops(run_dir):
    """Return the margins of both booster loops with the OTA alone."""
    return booster_margins(run_dir)


def measure_boost_loops_cds(run_dir):
    """Return the margins of both booster loops inside the closed CDS loop, in both phases."""
    return {**booster_margins(run_dir, "amplify"), **booster_margins(run_dir, "reset")}
