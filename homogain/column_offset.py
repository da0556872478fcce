"""Offset after CDS of one bank column"""

from pathlib import Path

from homogain.gain import read_nominal_gain
from homogain.offset import offset_figures
from homogain.table import MeasurementError, read_table
from homogain.waveform import logic_edges, value_at

DRIFT_WINDOW_S = 100e-9
RESET_READ_S = 5e-9


def measure_column_offset(run_dir):
    """Return the column's offsets before and after CDS and the drift of VOUT, in uV.

    S_RST opens once, on the falling edge of ph_rst, and the output is read at
    the last point of the run and referred to the input by the gain that the
    bench sets. The drifts are VOUT's change over the last 100 ns of the reset
    and signal phases.
    """
    table = read_table(Path(run_dir) / "column_offset.dat")
    time = table.time()
    vout, column, vref, ph_rst = (table.column(name) for name in ("vout", "col", "vref", "ph_rst"))

    # find the one opening of S_RST
    openings = logic_edges(time, ph_rst, "falling", "ph_rst")
    closings = logic_edges(time, ph_rst, "rising", "ph_rst")
    if len(openings) != 1 or len(closings) != 0:
        raise MeasurementError(f"ph_rst falls {len(openings)} and rises {len(closings)} times, expected one fall")
    opening = float(openings[0])
    end = float(time[-1])
    if opening - time[0] < DRIFT_WINDOW_S or end - opening < DRIFT_WINDOW_S:
        raise MeasurementError(f"a phase is shorter than {1e9 * DRIFT_WINDOW_S:.0f} ns")

    # refer the output to the input
    instant = opening - RESET_READ_S
    amplifier_offset = value_at(time, vout, instant) - value_at(time, vref, instant)
    column_difference = value_at(time, column, opening) - column[-1]
    offsets = offset_figures(amplifier_offset, vout[-1], column_difference, vref[-1],
                             read_nominal_gain(run_dir))

    figures = {"offset_after_uv": offsets["offset_after_uv"], "offset_before_uv": offsets["offset_before_uv"]}
    figures["reset_drift_uv"] = 1e6 * (value_at(time, vout, opening) - value_at(time, vout, opening - DRIFT_WINDOW_S))
    figures["signal_drift_uv"] = 1e6 * (vout[-1] - value_at(time, vout, end - DRIFT_WINDOW_S))
    return figures
