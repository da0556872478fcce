"""Long records on the channel model"""

import argparse
import csv
import json
import math
import sys
from datetime import date
from pathlib import Path

import numpy as np

from homogain.gain import GAINS, SPECIFICATION_GAIN
from homogain.model import CODES, output_offset, row_events, run_model
from homogain.ramp import FULL_SCALE_V
from homogain.table import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# Linearity sweep: column falls over the 1.2 V output range at the nominal gain of 4
LINEARITY_LEVELS = 1001
LINEARITY_FALL_V = FULL_SCALE_V / 4
INL_LIMIT_PCT = 0.1

# Noise and offset record
NOISE_ROWS = 1000
NOISE_SEED = 20261225
VREF_V = 1.2
COLUMN_RESET_V = 1.6

# Acceptance of the noise record
# The rms of n normal draws has a relative standard deviation of 1/sqrt(2n),
# 2.2 % at 1,000 rows, so the record must land within 3 of those. Its mean
# must lie within 3 standard errors of the output offset that QOS_C gives.
SIGMAS = 3.0


def rst_table(header, rows):
    """Return the lines of a simple reStructuredText table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def read_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read model parameters from {path} ({error})") from None
    modes = [f"{kind}_G{gain}_F" for kind in ("CF", "CP") for gain in GAINS]
    needed = ("CS_F", *modes, "A_OTA", "TAU_S", "SLEW_V_PER_S", "QOS_C", "VOUT_MAX_V")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return parameters


def read_noise_estimate(values_csv, row="noise"):
    """Return the input-referred noise estimate (uV rms) and where it was read from a values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    except OSError as error:
        raise MeasurementError(f"cannot read {values_csv} ({error.strerror})") from None
    if len(rows) != 1:
        raise MeasurementError(f"{values_csv}: {len(rows)} values of row {row}, expected 1")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise MeasurementError(f"{values_csv}: row {row} has no number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{values_csv}: row {row} is {value}")
    return value, rows[0]["where"]


def end_point_inl(x, y):
    """Return the gain and the INL in % of full scale of points against their end-point line."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    gain = (y[-1] - y[0]) / (x[-1] - x[0])
    deviation = y - (y[0] + gain * (x - x[0]))
    return gain, 100 * deviation / FULL_SCALE_V


def noise_verdict(outputs, vos_v, noise_v, vref_v=VREF_V):
    """Return the record's offset and rms noise, and whether each matches its parameter."""
    outputs = np.asarray(outputs, dtype=float)
    count = outputs.size
    offset = float(np.mean(outputs)) - vref_v
    rms = float(np.std(outputs, ddof=1))
    rms_band = SIGMAS / math.sqrt(2 * count)
    offset_band = SIGMAS * noise_v / math.sqrt(count)
    return {"rows": count, "offset_v": offset, "rms_v": rms,
            "rms_ok": abs(rms / noise_v - 1) <= rms_band, "rms_band": rms_band,
            "offset_ok": abs(offset - vos_v) <= offset_band, "offset_band_v": offset_band}


def linearity_record(parameters, run_dir):
    falls = np.linspace(0, LINEARITY_FALL_V, LINEARITY_LEVELS)
    model = dict(parameters, NOISE_V=0.0)
    print(f"linearity: {LINEARITY_LEVELS} rows in Icarus", flush=True)
    outputs, cpu = run_model(model, row_events(falls, vref=VREF_V, col_reset=COLUMN_RESET_V), run_dir, ROOT,
                             name="linearity")
    gain, inl = end_point_inl(falls, outputs)
    return {"falls": falls, "outputs": outputs, "gain": gain, "inl_pct": inl,
            "inl_max_pct": float(np.max(np.abs(inl))), "cpu_s": cpu}


def noise_record(parameters, noise_in_uv, run_dir):
    gain = parameters["CS_F"] / parameters[f"CF_G{SPECIFICATION_GAIN}_F"]
    noise_v = noise_in_uv * 1e-6 * gain
    model = dict(parameters, NOISE_V=noise_v, SEED=NOISE_SEED)
    print(f"noise: {NOISE_ROWS} zero rows in Icarus, {noise_v * 1e6:.1f} uV rms at the output", flush=True)
    outputs, cpu = run_model(model, row_events([0.0] * NOISE_ROWS, vref=VREF_V, col_reset=COLUMN_RESET_V),
                             run_dir, ROOT, name="noise")
    verdict = noise_verdict(outputs, output_offset(parameters, SPECIFICATION_GAIN), noise_v)
    return dict(verdict, outputs=outputs, noise_v=noise_v, cpu_s=cpu)


def plot(linearity, noise, parameters, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(linearity["outputs"], linearity["inl_pct"] * 1e4, lw=0.8)
    axes.set_xlabel("VOUT (V)")
    axes.set_ylabel("INL (ppm of 1.2 V)")
    axes.set_title(f"Model, {LINEARITY_LEVELS} levels (generated by homogain.records)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_linearity.png")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    offsets_mv = 1e3 * (noise["outputs"] - VREF_V)
    axes.hist(offsets_mv, bins=40, color="tab:blue", alpha=0.8)
    axes.axvline(1e3 * output_offset(parameters, SPECIFICATION_GAIN), color="k", lw=1, label="QOS_C / Cf, gain 4")
    axes.set_xlabel("VOUT - VREF, zero rows (mV)")
    axes.set_ylabel("rows")
    axes.set_title(f"Model, {NOISE_ROWS} seeded zero rows (generated by homogain.records)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_noise.png")
    pyplot.close(figure)


def report(linearity, noise, parameters, noise_in_uv, noise_where, sources):
    verdict = {True: "met", False: "missed"}
    inl_ok = linearity["inl_max_pct"] <= INL_LIMIT_PCT
    lines = [
        ".. Generated by `make model-records` (python3 -m homogain.records) on "
        f"{date.today().isoformat()}; do not edit.",
        "",
        "Model records",
        "=============",
        "",
        "These records run the real-number model for longer than CI allows. Its parameters are those of "
        f"the model_gain bench at tt (``{sources['parameters']}``), and the noise amplitude is the noise "
        f"bench's estimate at tt and 85 C (``{sources['noise']}``, {noise_where}), {noise_in_uv:.1f} uV rms at "
        "the input, an estimate from .noise plus kT/C.",
        "",
        "Linearity",
        "---------",
        "",
        f"{LINEARITY_LEVELS} normal rows step the column fall from 0 to {1e3 * LINEARITY_FALL_V:.0f} mV, "
        "which covers the 1.2 V output range at gain 4, with the sequencer's timing of 24 reset and 24 signal clocks "
        "and no noise.",
        "",
        *rst_table(["figure", "value", "limit"],
                   [["gain, end-point line", f"{linearity['gain']:.6f} V/V", ""],
                    ["INL, largest", f"{linearity['inl_max_pct']:.2e} % FS",
                     f"{INL_LIMIT_PCT} % FS, {verdict[inl_ok]}"],
                    ["CPU time in Icarus", f"{linearity['cpu_s']:.1f} s", ""]]),
        "",
        ".. image:: model_linearity.png",
        "",
        "Noise and offset",
        "----------------",
        "",
        f"{noise['rows']} zero rows run with the noise sample switched on (seed {NOISE_SEED}). The spread of "
        "the sampled outputs is compared with the noise parameter, and their mean with the output offset that "
        "the residual charge parameter (QOS_C) gives on gain 4's Cf, each within "
        f"{SIGMAS:g} standard errors of a record this long.",
        "",
        *rst_table(["figure", "record", "parameter", "result"],
                   [["output noise, rms", f"{1e6 * noise['rms_v']:.1f} uV", f"{1e6 * noise['noise_v']:.1f} uV",
                     verdict[noise["rms_ok"]]],
                    ["output offset, mean", f"{1e3 * noise['offset_v']:.3f} mV",
                     f"{1e3 * output_offset(parameters, SPECIFICATION_GAIN):.3f} mV", verdict[noise["offset_ok"]]],
                    ["CPU time in Icarus", f"{noise['cpu_s']:.1f} s", "", ""]]),
        "",
        ".. image:: model_noise.png",
        "",
    ]
    return "\n".join(lines), inl_ok and noise["rms_ok"] and noise["offset_ok"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m homogain.records",
                                     description="Run the model's linearity and noise records.")
    parser.add_argument("parameters", help="model_parameters.json of a model_gain run")
    parser.add_argument("noise_values", help="spec/values.csv of a noise run")
    parser.add_argument("--out", default="doc", help="folder of the report and plots")
    parser.add_argument("--run-dir", default="build/records", help="folder of the Icarus runs")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters(arguments.parameters)
        noise_in_uv, noise_where = read_noise_estimate(arguments.noise_values)
        run_dir = Path(arguments.run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        linearity = linearity_record(parameters, run_dir)
        noise = noise_record(parameters, noise_in_uv, run_dir)
    except MeasurementError as error:
        print(f"homogain.records: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    text, passed = report(linearity, noise, parameters, noise_in_uv, noise_where,
                          {"parameters": arguments.parameters, "noise": arguments.noise_values})
    (out / "model_records.rst").write_text(text)
    plot(linearity, noise, parameters, out)
    print(f"linearity: gain {linearity['gain']:.6f}, INL {linearity['inl_max_pct']:.2e} % FS")
    print(f"noise: rms {1e6 * noise['rms_v']:.1f} uV against {1e6 * noise['noise_v']:.1f} uV, "
          f"offset {1e3 * noise['offset_v']:.3f} mV against "
          f"{1e3 * output_offset(parameters, SPECIFICATION_GAIN):.3f} mV")
    print(f"records {'met' if passed else 'missed'}; written to {out / 'model_records.rst'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
