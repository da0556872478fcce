"""Untrimmed offset before and after CDS"""

from pathlib import Path

from homogain.gain import read_nominal_gain
from homogain.ramp import row_samples
from homogain.table import MeasurementError, read_table
from homogain.waveform import logic_edges, value_at


def offset_figures(amplifier_offset_v, output_v, column_v, vref_v, gain):
    """Return the input-referred offsets before and after CDS at a nominal gain, in uV.

    amplifier_offset_v is VOUT - VREF at the end of the reset phase, which is
    the OTA's own offset in unity feedback. A stage of gain G without the
    reset sample would carry it at the output times 1 + Cs/Cf, so before CDS
    it reaches the input as (1 + G)/G times that. After CDS the output of a
    row with no signal, less VREF and G times the column's own difference,
    is referred to the input by G.
    """
    before = amplifier_offset_v * (1 + gain) / gain
    after = (output_v - vref_v - gain * column_v) / gain
    return {"offset_before_uv": 1e6 * before, "offset_after_uv": 1e6 * after,
            "offset_before_abs_uv": 1e6 * abs(before), "offset_after_abs_uv": 1e6 * abs(after)}


def measure_offset(run_dir):
    table = read_table(Path(run_dir) / "offset.dat")
    time = table.time()
    vout, vref, ph_rst = table.column("vout"), table.column("vref"), table.column("ph_rst")
    x, y = row_samples(time, vout, table.column("col"), ph_rst, table.column("sample"))
    if len(x) != 1:
        raise MeasurementError(f"{len(x)} rows, expected 1")

    # the amplifier's offset just before S_RST opens
    reset_end = logic_edges(time, ph_rst, "falling", "ph_rst")[-1]
    instant = reset_end - 5e-9
    amplifier_offset = value_at(time, vout, instant) - value_at(time, vref, instant)
    sample_edge = logic_edges(time, table.column("sample"), "rising", "sample")[-1]
    return offset_figures(amplifier_offset, y[0], x[0], value_at(time, vref, sample_edge),
                          read_nominal_gain(run_dir))
