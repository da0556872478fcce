"""Test-mode gain against normal gain"""

from pathlib import Path

from homogain.gain import read_nominal_gain
from homogain.ramp import row_samples
from homogain.table import MeasurementError, read_scalars, read_table
from homogain.tester import RecordError, read_record


def tester_record(y_zero, y_step, vta_v, vtb_v, vref_v, gain):
    """Return the text of a tester record of one zero row and one step row."""
    return (f"# test-mode record, written by the testmode bench\n"
            f"vref_v = {vref_v:.9g}\nvta_v = {vta_v:.9g}\nvtb_v = {vtb_v:.9g}\nnominal_gain = {gain}\n"
            f"zero_v = {y_zero:.9g}\nstep_v = {y_step:.9g}\n")


def testmode_figures(x, y, vta_v, vtb_v, vref_v, record_path, gain):
    """Return the figures of the rows normal A, normal B, test zero and test step.

    The test rows go through the tester procedure by way of a record file.
    """
    if len(x) != 4:
        raise MeasurementError(f"{len(x)} rows, expected 4 (normal A, normal B, test zero, test step)")
    if x[1] == x[0]:
        raise MeasurementError("the two normal rows have the same column difference")
    gain_normal = (y[1] - y[0]) / (x[1] - x[0])
    Path(record_path).write_text(tester_record(y[2], y[3], vta_v, vtb_v, vref_v, gain))
    try:
        test = read_record(record_path)
    except RecordError as error:
        raise MeasurementError(f"tester: {error}") from None
    return {"gain_normal": gain_normal,
            "gain_test": test["gain_test"],
            "gain_match_pct": 100 * abs(test["gain_test"] / gain_normal - 1),
            "offset_out_mv": test["offset_out_mv"],
            "offset_in_mv": test["offset_in_mv"]}


def measure_testmode(run_dir):
    run_dir = Path(run_dir)
    table = read_table(run_dir / "testmode.dat")
    values = read_scalars(run_dir / "run.log", ["vta_v", "vtb_v", "vref_v"])
    x, y = row_samples(table.time(), table.column("vout"), table.column("col"),
                       table.column("ph_rst"), table.column("sample"))
    return testmode_figures(x, y, values["vta_v"], values["vtb_v"], values["vref_v"],
                            run_dir / "tester_record.txt", read_nominal_gain(run_dir))
