"""Gain modes of the channel"""

from pathlib import Path

from homogain.table import MeasurementError, read_scalars

# Cf of 8, 4, 2 or 1 units against Cs of 8
GAINS = (1, 2, 4, 8)
SPECIFICATION_GAIN = 4


def read_nominal_gain(run_dir):
    """Return the gain that a bench sets on the gain pins, as it prints it into run.log."""
    value = read_scalars(Path(run_dir) / "run.log", ["nominal_gain"])["nominal_gain"]
    if value not in GAINS:
        raise MeasurementError(f"run.log: nominal_gain is {value:g}, not one of {', '.join(map(str, GAINS))}")
    return int(value)
