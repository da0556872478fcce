"""Output settling time"""

from pathlib import Path

import numpy as np

from homogain.table import MeasurementError, read_table
from homogain.waveform import first_crossing, logic_edges, segment, value_at

SETTLE_SHARE = 1e-3


def settling(time, vout, pix, ph_rst, sample):
    """Return t_settle_ns and step_v of the one row in the waveforms."""
    sample_edges = logic_edges(time, sample, "rising", "sample")
    if sample_edges.size != 1:
        raise MeasurementError(f"sample has {sample_edges.size} rising edges, expected 1")
    sample_edge = sample_edges[0]
    reset_ends = logic_edges(time, ph_rst, "falling", "ph_rst")
    reset_ends = reset_ends[reset_ends < sample_edge]
    if reset_ends.size == 0:
        raise MeasurementError("no falling edge of ph_rst before the sample")
    reset_end = reset_ends[-1]

    # find the pixel's 50% point
    pix_start = value_at(time, pix, reset_end)
    pix_end = value_at(time, pix, sample_edge)
    if pix_start == pix_end:
        raise MeasurementError("pix does not step between reset and sample")
    t50 = first_crossing(time, pix, 0.5 * (pix_start + pix_end), reset_end)
    if t50 is None or t50 > sample_edge:
        raise MeasurementError("pix does not reach its 50% point before the sample")

    # take the step from the end of reset to the sample edge
    # The output starts to move well before the pixel's 50% point, because the
    # source follower slews, so the step is counted from the end of reset.
    final = value_at(time, vout, sample_edge)
    step = final - value_at(time, vout, reset_end)
    if step == 0:
        raise MeasurementError("vout does not step")
    tolerance = SETTLE_SHARE * abs(step)

    # find the last exceedance of the error band
    times, values = segment(time, vout, t50, sample_edge)
    error = values - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    last = outside[-1]
    edge = np.sign(error[last]) * tolerance
    share = (edge - error[last]) / (error[last + 1] - error[last])
    t_last = times[last] + share * (times[last + 1] - times[last])

    return {"t_settle_ns": (t_last - t50) * 1e9, "step_v": step}


def row_settling(time, vout, pix, ph_rst, sample):
    """Return the settling figures of each row, in the order of the sample edges.

    Each row runs from the previous row's sample edge, or the start, to 25 ns
    after its own, half of the 50 ns sample clock.
    """
    time = np.asarray(time, dtype=float)
    edges = logic_edges(time, sample, "rising", "sample")
    if edges.size == 0:
        raise MeasurementError("sample has no rising edge")
    rows = []
    start = time[0]
    for edge in edges:
        stop = min(edge + 25e-9, time[-1])
        inside = (time >= start) & (time <= stop)
        rows.append(settling(time[inside], vout[inside], pix[inside], ph_rst[inside], sample[inside]))
        start = edge + 1e-9
    return rows


def measure_settle(run_dir):
    """Return the gain-4 row's figures, and the gain-8 row's with a suffix."""
    table = read_table(Path(run_dir) / "settle.dat")
    rows = row_settling(table.time(), table.column("vout"), table.column("pix"),
                        table.column("ph_rst"), table.column("sample"))
    if len(rows) != 2:
        raise MeasurementError(f"settle holds {len(rows)} rows, expected 2 (gain 4, then gain 8)")
    figures = dict(rows[0])
    figures.update({"t_settle_g8_ns": rows[1]["t_settle_ns"], "step_g8_v": rows[1]["step_v"]})
    return figures
