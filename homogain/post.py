"""Bench post script"""

import os
import sys

from homogain.bank import measure_bank_dc, measure_bank_startup, measure_bank_step, measure_bank_test
from homogain.bank_noise import ESTIMATE_NOTE as BANK_NOISE_NOTE, measure_bank_noise
from homogain.column_offset import measure_column_offset
from homogain.gain import measure_gain_modes
from homogain.noise import ESTIMATE_NOTE, MODES_NOTE, measure_noise_modes
from homogain.offset import measure_offset
from homogain.ramp import measure_ramp
from homogain.settling import measure_settle
from homogain.stability import measure_boost_loops, measure_boost_loops_cds, measure_loop
from homogain.startup import NoStart, measure_startup
from homogain.table import MeasurementError
from homogain.testmode import measure_testmode

BENCHES = ("ramp", "settle", "loop", "boost_loops", "boost_loops_cds", "noise", "startup", "testmode", "offset",
           "column_offset", "gain_modes", "bank_step", "bank_dc",
           "bank_startup", "bank_test", "bank_noise")
USAGE = "usage: python3 -m homogain.post " + "|".join(BENCHES)


def _temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text}") from None


def run(bench, run_dir):
    """Return the figures of a bench and the plain lines to print after them."""
    if bench == "noise":
        return measure_noise_modes(run_dir, _temperature()), [ESTIMATE_NOTE, MODES_NOTE]
    if bench == "bank_noise":
        return measure_bank_noise(run_dir, _temperature()), [BANK_NOISE_NOTE]
    measures = {"ramp": measure_ramp, "settle": measure_settle, "loop": measure_loop,
                "boost_loops": measure_boost_loops,
                "boost_loops_cds": measure_boost_loops_cds, "startup": measure_startup,
                "testmode": measure_testmode, "offset": measure_offset,
                "column_offset": measure_column_offset,
                "gain_modes": measure_gain_modes, "bank_step": measure_bank_step,
                "bank_dc": measure_bank_dc, "bank_startup": measure_bank_startup,
                "bank_test": measure_bank_test}
    return measures[bench](run_dir), []


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench = argv[0]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"homogain.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures, notes = run(bench, run_dir)
    except NoStart as error:
        print(f"homogain.post {bench}: {error}")
        return 1
    except MeasurementError as error:
        print(f"homogain.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
