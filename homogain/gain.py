"""Gain modes of the channel"""

from pathlib import Path

from homogain.table import MeasurementError, read_scalars

# Cf of 8, 4, 2 or 1 units against Cs of 8
GAINS = (1, 2, 4, 8)
SPECIFICATION_GAIN = 4

# Output range above VREF
OUTPUT_RANGE_V = 1.2

# Test levels (VTA, VTB) of each mode
# Each gives a 1 V output step, but gain 1, whose 0.5 V step is as far as
# the test switches' 1.1 to 1.7 V range reaches.
TEST_LEVELS_V = {1: (1.6, 1.1), 2: (1.6, 1.1), 4: (1.5, 1.25), 8: (1.4, 1.275)}


def read_nominal_gain(run_dir):
    """Return the gain that a bench sets on the gain pins, as it prints it into run.log."""
    value = read_scalars(Path(run_dir) / "run.log", ["nominal_gain"])["nominal_gain"]
    if value not in GAINS:
        raise MeasurementError(f"run.log: nominal_gain is {value:g}, not one of {', '.join(map(str, GAINS))}")
    return int(value)


def gain_mode_figures(gains):
    """Return each mode's gain and the worst error against its nominal, in percent.

    gains maps every nominal gain of GAINS to the closed-loop gain measured in that mode.
    """
    missing = [nominal for nominal in GAINS if nominal not in gains]
    if missing:
        raise MeasurementError(f"no gain measured at gain {', '.join(map(str, missing))}")
    figures = {f"gain_{nominal}": gains[nominal] for nominal in GAINS}
    errors = [100 * abs(gains[nominal] / nominal - 1) for nominal in GAINS]
    figures["gain_error_pct"] = max(errors)
    return figures


def measure_gain_modes(run_dir):
    log = Path(run_dir) / "run.log"
    names = [f"gain_{nominal}" for nominal in GAINS]
    values = read_scalars(log, names)
    return gain_mode_figures({nominal: values[f"gain_{nominal}"] for nominal in GAINS})
