"""Flat-field profile of a column bank"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from homogain.gain import SPECIFICATION_GAIN
from homogain.gain import SPECIFICATION_GAIN
from homogain.model import CODES, mode_gain, output_offset, row_events, run_model
from homogain.records import read_parameters, rst_table
from homogain.table import MeasurementError, read_scalars
from homogain.tester import OFFSET_IN_LIMIT_MV, RecordError, gain_limits, read_bank_record

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make bank-records"

# Bank and flat field
# The model's columns run in the specification's mode, gain 4, where a column
# fall of 0.15 V puts the nominal output at mid-scale, 1.8 V.
COLUMNS = 1000
BANK_SEED = 20270512
VREF_V = 1.2
VTA_V = 1.5
VTB_V = 1.25
COLUMN_RESET_V = 1.6
FLAT_FIELD_FALL_V = 0.15
CLOCK_S = 50e-9
RESET_CLOCKS = 24
SIGNAL_CLOCKS = 24

# Mismatch runs of one column
MIN_SAMPLES = 30
GAIN_FIGURE = ("column_match", "gain")
OFFSET_FIGURE = ("column_offset", "offset_after_uv")
BEFORE_FIGURE = ("column_offset", "offset_before_uv")
LOGS = ("run.log", "post.log", "command.log")
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPREAD_STATISTICS = {"gain": "sigma/mean", "offset_after_uv": "sigma"}

# Agreement of a spread read from the samples' logs with signoff's own
# Both come from the same printed figures, so they differ by rounding only.
SPREAD_TOLERANCE = 1e-4

# Acceptance of the profile
# The standard deviation of n draws has a relative spread of 1/sqrt(2n), 2.2 %
# at 1,000 columns, so the profile must land within 3 of those, and its mean
# within 3 standard errors of the mean it was drawn about.
SIGMAS = 3.0

# Each column must also give its own draw. The model settles far inside these
# bounds in 24 clocks, so a larger difference means that a column's parameters
# did not take.
DRAW_TOLERANCE_V = 1e-6
DRAW_GAIN_TOLERANCE = 1e-6


# Samples of the mismatch runs

def sample_figure(folder, name):
    """Return one figure of a sample, from whichever of its logs prints it."""
    folder = Path(folder)
    printed = re.compile(rf"^\s*{re.escape(name)}\s*=", re.MULTILINE | re.IGNORECASE)
    values = []
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        if printed.search(path.read_text(errors="replace")):
            try:
                values.append(read_scalars(path, [name])[name])
            except MeasurementError as error:
                raise MeasurementError(f"{folder}: {error}") from None
    if not values:
        raise MeasurementError(f"{folder}: {name} is not printed in any of {', '.join(LOGS)}")
    if any(not math.isclose(value, values[0], rel_tol=1e-6) for value in values):
        raise MeasurementError(f"{folder}: {name} is printed with different values {values}")
    return values[0]


def read_samples(run, bench, name):
    """Return {sample: figure} of a bench's mismatch samples at tt in a run folder."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder, so the run holds no {bench} bench")
    samples = {}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(entry.name)
        if match and entry.is_dir():
            samples[int(match.group(1))] = sample_figure(entry, name)
    if len(samples) < MIN_SAMPLES:
        raise MeasurementError(f"{folder}: {len(samples)} mismatch samples of {name} at tt,"
                               f" {MIN_SAMPLES} are needed")
    return dict(sorted(samples.items()))


def spread_figures(gains, offsets_uv):
    """Return the column-to-column spreads of the gain and the input-referred offset."""
    gains = np.asarray(list(gains), dtype=float)
    offsets = np.asarray(list(offsets_uv), dtype=float)
    for name, values in (("gain", gains), ("offset", offsets)):
        if values.size < MIN_SAMPLES:
            raise MeasurementError(f"{values.size} samples of the {name}, {MIN_SAMPLES} are needed")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"a sample of the {name} is not finite")
    gain_mean = float(np.mean(gains))
    if gain_mean <= 0:
        raise MeasurementError(f"the mean gain of the samples is {gain_mean:g}")
    gain_sigma = float(np.std(gains, ddof=1))
    return {"gain_samples": int(gains.size), "gain_mean": gain_mean, "gain_sigma": gain_sigma,
            "gain_sigma_over_mean": gain_sigma / gain_mean,
            "offset_samples": int(offsets.size), "offset_mean_uv": float(np.mean(offsets)),
            "offset_sigma_uv": float(np.std(offsets, ddof=1))}


def offset_correlation(before, after):
    """Return the correlation coefficient of the offsets before and after CDS, both {sample: uV}."""
    if set(before) != set(after):
        raise MeasurementError("the offsets before and after CDS are not of the same samples")
    numbers = sorted(before)
    if len(numbers) < MIN_SAMPLES:
        raise MeasurementError(f"{len(numbers)} samples of the offsets before and after CDS,"
                               f" {MIN_SAMPLES} are needed")
    pairs = np.array([[before[number], after[number]] for number in numbers], dtype=float)
    if not np.all(np.isfinite(pairs)):
        raise MeasurementError("a sample of the offsets before and after CDS is not finite")
    if np.any(np.ptp(pairs, axis=0) == 0):
        raise MeasurementError("the offsets before or after CDS are the same in every sample,"
                               " so they have no correlation coefficient")
    return float(np.corrcoef(pairs[:, 0], pairs[:, 1])[0, 1])


def spread_rows(config, root=ROOT):
    """Return {row: (figure name, statistic)} of a configuration's rows of the two spreads."""
    config = Path(config)
    try:
        own = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {config} ({error})") from None
    included = own.get("include", [])
    parts = [own]
    for name in [included] if isinstance(included, str) else included:
        path = Path(root) / name
        try:
            parts.append(tomllib.loads(path.read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read {path} ({error})") from None
    wanted = {".".join(GAIN_FIGURE): GAIN_FIGURE[1], ".".join(OFFSET_FIGURE): OFFSET_FIGURE[1]}
    rows = {}
    for data in parts:
        for entry in data.get("spec", []):
            name = wanted.get(entry.get("figure"))
            if name and entry.get("statistic") == SPREAD_STATISTICS[name]:
                rows[entry["name"]] = (name, entry["statistic"])
    return rows


def compare_spreads(values_csv, rows, spreads):
    """Return (row, signoff's value, value from the samples) of each spread that values.csv holds.

    A spread that differs from signoff's own means that the files are not of one run.
    """
    try:
        lines = list(csv.reader(Path(values_csv).read_text().splitlines()))
    except OSError as error:
        raise MeasurementError(f"cannot read {values_csv} ({error.strerror})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{values_csv}: the first line is not {','.join(VALUES_HEADER)}")
    ours = {"gain": spreads["gain_sigma_over_mean"], "offset_after_uv": spreads["offset_sigma_uv"]}
    compared = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{values_csv}: line {line_number} has {len(fields)} fields")
        if fields[0] not in rows:
            continue
        try:
            theirs = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{values_csv}: line {line_number}: {fields[2]!r} is not a number") from None
        name, statistic = rows[fields[0]]
        if not math.isclose(theirs, ours[name], rel_tol=SPREAD_TOLERANCE):
            raise MeasurementError(f"{values_csv}: row {fields[0]} gives a {statistic} of {theirs:.6g}, but the"
                                   f" samples' logs give {ours[name]:.6g}, so the files are not of one run")
        compared.append((fields[0], theirs, ours[name]))
    return compared


# Columns of the bank

def model_figures(parameters):
    """Return the model's gain and its input-referred offset in volts, at gain 4."""
    gain = mode_gain(parameters, SPECIFICATION_GAIN)
    return gain, output_offset(parameters, SPECIFICATION_GAIN) / gain


def draw_columns(parameters, spreads, count=COLUMNS, seed=BANK_SEED):
    """Return each column's gain and input-referred offset in volts, the gains drawn first."""
    gain, offset_v = model_figures(parameters)
    generator = np.random.default_rng(seed)
    gain_draws = generator.standard_normal(count)
    offset_draws = generator.standard_normal(count)
    gains = gain * (1 + spreads["gain_sigma_over_mean"] * gain_draws)
    offsets = offset_v + 1e-6 * spreads["offset_sigma_uv"] * offset_draws
    return gains, offsets


def column_parameters(parameters, gain, offset_v):
    """Return the model's parameters of one column with its own gain and input-referred offset at gain 4.

    The gain is set through Cs, solved from G = Cs A / (A Cf + Cs + Cf + Cp), and
    the offset through the residual charge that gives its output offset on Cf.
    """
    a_ota = parameters["A_OTA"]
    cf, cp = parameters[f"CF_G{SPECIFICATION_GAIN}_F"], parameters[f"CP_G{SPECIFICATION_GAIN}_F"]
    if not 0 < gain < a_ota:
        raise MeasurementError(f"a column gain of {gain:g} cannot be set with an OTA gain of {a_ota:g}")
    cs = gain * (a_ota * cf + cf + cp) / (a_ota - gain)
    return dict(parameters, CS_F=cs, QOS_C=gain * offset_v * cf, NOISE_V=0.0)


def injection_row_events(start, step, after_normal):
    """Return a test row's events from its start, timed as the sequencer times it, and its end.

    A test row after a normal row first opens S_COL for one clock. In a
    test-step row S_TA opens one clock before S_TB closes.
    """
    events = []
    if after_normal:
        events.append((start, CODES["ph_col"], 0.0))
        start += CLOCK_S
    events += [(start, CODES["ph_ta"], 1.0), (start, CODES["ph_rst"], 1.0)]
    release = start + RESET_CLOCKS * CLOCK_S
    events.append((release, CODES["ph_rst"], 0.0))
    if step:
        events += [(release + CLOCK_S, CODES["ph_ta"], 0.0), (release + 2 * CLOCK_S, CODES["ph_tb"], 1.0)]
    sample = release + (2 + SIGNAL_CLOCKS) * CLOCK_S
    events.append((sample, CODES["probe"], 0.0))
    return events, sample + CLOCK_S


def column_events():
    """Return the stimulus of one column: a flat-field row, a test-zero row and a test-step row."""
    events = row_events([FLAT_FIELD_FALL_V], vref=VREF_V, col_reset=COLUMN_RESET_V, vta=VTA_V, vtb=VTB_V,
                        reset_clocks=RESET_CLOCKS, signal_clocks=SIGNAL_CLOCKS, clock_s=CLOCK_S)
    start = max(instant for instant, code, _ in events if code == CODES["probe"]) + CLOCK_S
    zero, start = injection_row_events(start, step=False, after_normal=True)
    step, _ = injection_row_events(start, step=True, after_normal=False)
    return sorted(events + zero + step, key=lambda event: (event[0], event[1]))


def run_columns(parameters, gains, offsets, run_dir):
    """Return the flat-field, test-zero and test-step outputs of every column, and the CPU seconds."""
    events = column_events()
    outputs, cpu = [], 0.0
    for index, (gain, offset) in enumerate(zip(gains, offsets)):
        values, seconds = run_model(column_parameters(parameters, gain, offset), events, run_dir, ROOT,
                                    name="column")
        if values.size != 3:
            raise MeasurementError(f"column {index}: the model gave {values.size} outputs, not 3")
        outputs.append(values)
        cpu += seconds
        if (index + 1) % 100 == 0 or index + 1 == len(gains):
            print(f"bank: {index + 1} of {len(gains)} columns run", flush=True)
    return np.array(outputs), cpu


def bank_record(outputs):
    """Return a tester's record of the bank from each column's test-zero and test-step outputs."""
    lines = ["# bank record of the model's columns, written by homogain.bank_records",
             f"vref_v = {VREF_V:.9g}", f"vta_v = {VTA_V:.9g}", f"vtb_v = {VTB_V:.9g}",
             f"nominal_gain = {SPECIFICATION_GAIN}"]
    for number, (_, zero, step) in enumerate(outputs):
        lines += [f"column {number}", f"zero_v = {zero:.9f}", f"step_v = {step:.9f}"]
    return "\n".join(lines) + "\n"


# Profile and its acceptance

def expected_profile(gain, offset_v, spreads, fall=FLAT_FIELD_FALL_V):
    """Return the mean and standard deviation of VOUT that the drawn columns should give.

    VOUT - VREF = G (1 + s x) (fall + o + d y) for unit normal x and y, whose
    variance is G^2 (s^2 (fall + o)^2 + d^2 + s^2 d^2).
    """
    share, sigma_v = spreads["gain_sigma_over_mean"], 1e-6 * spreads["offset_sigma_uv"]
    level = fall + offset_v
    sigma = gain * math.sqrt(share ** 2 * level ** 2 + sigma_v ** 2 + share ** 2 * sigma_v ** 2)
    return VREF_V + gain * level, sigma


def profile_verdict(flat, gain, offset_v, spreads, fall=FLAT_FIELD_FALL_V):
    """Return the profile's figures at the output and at the input, and whether it matches its draws."""
    flat = np.asarray(flat, dtype=float)
    count = flat.size
    mean_expected, sigma_expected = expected_profile(gain, offset_v, spreads, fall)
    mean, sigma = float(np.mean(flat)), float(np.std(flat, ddof=1))
    referred = (flat - VREF_V) / gain - fall
    sigma_band = SIGMAS / math.sqrt(2 * count)
    mean_band = SIGMAS * sigma_expected / math.sqrt(count)
    return {"columns": count, "mean_v": mean, "sigma_v": sigma, "peak_to_peak_v": float(np.ptp(flat)),
            "input_mean_v": float(np.mean(referred)), "input_sigma_v": float(np.std(referred, ddof=1)),
            "input_peak_to_peak_v": float(np.ptp(referred)),
            "mean_expected_v": mean_expected, "sigma_expected_v": sigma_expected,
            "sigma_band": sigma_band, "mean_band_v": mean_band,
            "sigma_ok": abs(sigma / sigma_expected - 1) <= sigma_band,
            "mean_ok": abs(mean - mean_expected) <= mean_band}


def draw_agreement(outputs, gains, offsets, fall=FLAT_FIELD_FALL_V):
    """Return how far each column's outputs lie from its own draw, at most, and whether that is close enough.

    outputs holds each column's flat-field, test-zero and test-step outputs.
    """
    outputs = np.asarray(outputs, dtype=float)
    gains, offsets = np.asarray(gains, dtype=float), np.asarray(offsets, dtype=float)
    flat_error = float(np.max(np.abs(outputs[:, 0] - (VREF_V + gains * (fall + offsets)))))
    test_gains = (outputs[:, 2] - outputs[:, 1]) / (VTA_V - VTB_V)
    gain_error = float(np.max(np.abs(test_gains / gains - 1)))
    return {"flat_error_v": flat_error, "gain_error": gain_error,
            "draws_ok": flat_error <= DRAW_TOLERANCE_V and gain_error <= DRAW_GAIN_TOLERANCE}


def plot(flat, profile, path, sources):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 3.2), dpi=100, layout="constrained")
    columns = np.arange(len(flat))
    mean_mv, sigma_mv = 1e3 * profile["mean_v"], 1e3 * profile["sigma_v"]
    axes.axhspan(mean_mv - sigma_mv, mean_mv + sigma_mv, color="0.85", label="mean and 1-sigma band")
    axes.axhline(mean_mv, color="0.3", linewidth=0.8)
    axes.plot(columns, 1e3 * np.asarray(flat), linestyle="none", marker=".", markersize=2, color="tab:blue",
              label="column output")
    axes.set_xlabel("column")
    axes.set_ylabel("VOUT at the flat field (mV)")
    axes.set_title(f"Model, {len(flat)} columns at a {1e3 * FLAT_FIELD_FALL_V:.0f} mV flat field", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    note = f"generated by {COMMAND} (python3 -m homogain.bank_records) from {', '.join(sources)}"
    figure.suptitle(note, x=0.005, ha="left", fontsize=6, color="0.45")
    figure.savefig(path, metadata={"Title": "flat-field column profile", "Description": note})
    pyplot.close(figure)


def failing_table(bank):
    """Return the lines of a table of the failing columns with their figures, none when every column passes."""
    if not bank["failed"]:
        return []
    rows = []
    for number in bank["failed"]:
        figures = bank["columns"][number]
        rows.append([number, f"{figures['gain_test']:.6f}", f"{figures['offset_in_mv']:.4f}",
                     "; ".join(figures["failures"])])
    return ["The failing columns:", "",
            *rst_table(["column", "gain_test", "offset_in_mv", "failure"], rows), ""]


def report(spreads, compared, parameters, profile, draws, bank, cpu, sources, seed=BANK_SEED):
    """Return the text of the report and whether the record is accepted."""
    verdict = {True: "met", False: "missed"}
    gain, offset_v = model_figures(parameters)
    failed = bank["failed"]
    accepted = profile["sigma_ok"] and profile["mean_ok"] and draws["draws_ok"] and not failed
    tester = bank["spread"]
    if compared:
        cross = ("The spreads agree with signoff's own rows in values.csv ("
                 + ", ".join(f"{row} {theirs:.6g}" for row, theirs, _ in compared) + ").")
    else:
        cross = ("values.csv holds no row of these spreads, so they were not compared with signoff's own "
                 "figures.")
    nominal = bank["nominal_gain"]
    low, high = gain_limits(nominal)
    failing = "none" if not failed else ", ".join(str(number) for number in failed)
    lines = [
        f".. Generated by {COMMAND} (python3 -m homogain.bank_records); do not edit it by hand.",
        "",
        "Bank records",
        "============",
        "",
        f"This record runs a row of {profile['columns']:,} columns on the real-number model at a flat field, so "
        f"that every column sees the same column fall of {1e3 * FLAT_FIELD_FALL_V:.0f} mV, which puts the "
        f"nominal output at mid-scale ({VREF_V + SPECIFICATION_GAIN * FLAT_FIELD_FALL_V:.1f} V). The model's "
        f"parameters are those of the model_gain bench at tt (``{sources['parameters']}``), with its noise "
        "sample switched off, so the profile is the fixed pattern only.",
        "",
        "Spreads",
        "-------",
        "",
        f"The spreads come from the mismatch samples at tt of the column_match and column_offset benches "
        f"(``{sources['run']}``), read from each sample's log. Standard deviations are those of a sample.",
        "",
        *rst_table(["figure", "samples", "mean", "spread"],
                   [["gain, sigma/mean", spreads["gain_samples"], f"{spreads['gain_mean']:.6f}",
                     f"{spreads['gain_sigma_over_mean']:.4e}"],
                    ["input-referred offset after CDS, sigma", spreads["offset_samples"],
                     f"{spreads['offset_mean_uv']:.1f} uV", f"{spreads['offset_sigma_uv']:.1f} uV"]]),
        "",
        cross,
        "",
        f"Over the same {spreads['correlation_samples']} samples the input-referred offsets before and after CDS "
        f"have a correlation coefficient of {spreads['offset_correlation']:.3f}. A coefficient near 1 means that "
        "the OTA's own offset still sets the offset after CDS, and one near 0 that the reset sample cancels it.",
        "",
        "Columns",
        "-------",
        "",
        f"Each column's gain is the model's gain ({gain:.6f}) times 1 + sigma/mean times a normal draw, set "
        "through its Cs, and its input-referred offset is the model's own (the output offset "
        f"{1e3 * output_offset(parameters, SPECIFICATION_GAIN):.3f} mV over the gain, {1e6 * offset_v:.1f} uV) plus sigma times a normal "
        f"draw. The draws come from numpy's default_rng with seed {seed}, all gains first. Each column runs "
        "a flat-field row, a test-zero row and a test-step row with the sequencer's timing of "
        f"{RESET_CLOCKS} reset and {SIGNAL_CLOCKS} signal clocks.",
        "",
        "Every column must give its own draw: its flat-field output must lie within "
        f"{1e6 * DRAW_TOLERANCE_V:g} uV of VREF + G (fall + offset), and the gain that its test rows give "
        f"within {DRAW_GAIN_TOLERANCE:g} of its G, relative.",
        "",
        *rst_table(["figure", "largest over the columns", "result"],
                   [["flat-field output less its draw", f"{1e9 * draws['flat_error_v']:.1f} nV",
                     verdict[draws["flat_error_v"] <= DRAW_TOLERANCE_V]],
                    ["test-mode gain against its draw, relative", f"{draws['gain_error']:.2e}",
                     verdict[draws["gain_error"] <= DRAW_GAIN_TOLERANCE]]]),
        "",
        "Profile",
        "-------",
        "",
        "Referred to the input, a column's figure is (VOUT - VREF) over the model's gain, less the column "
        "fall.",
        "",
        *rst_table(["figure", "at the output", "referred to the input"],
                   [["mean", f"{profile['mean_v']:.6f} V", f"{1e6 * profile['input_mean_v']:.1f} uV"],
                    ["standard deviation", f"{1e6 * profile['sigma_v']:.1f} uV",
                     f"{1e6 * profile['input_sigma_v']:.1f} uV"],
                    ["peak-to-peak", f"{1e3 * profile['peak_to_peak_v']:.3f} mV",
                     f"{1e3 * profile['input_peak_to_peak_v']:.3f} mV"]]),
        "",
        ".. image:: bank_profile.png",
        "   :alt: output of each column across the row, with the 1-sigma band",
        "",
        f"The profile's standard deviation must agree with the spreads it was drawn from within {SIGMAS:g} "
        f"standard errors of a standard deviation over {profile['columns']:,} columns "
        f"({100 * profile['sigma_band']:.1f} %), and its mean with the mean it was drawn about within "
        f"{SIGMAS:g} standard errors of the mean.",
        "",
        *rst_table(["figure", "profile", "from the spreads", "result"],
                   [["standard deviation at the output", f"{1e6 * profile['sigma_v']:.1f} uV",
                     f"{1e6 * profile['sigma_expected_v']:.1f} uV", verdict[profile["sigma_ok"]]],
                    ["mean at the output", f"{profile['mean_v']:.6f} V", f"{profile['mean_expected_v']:.6f} V",
                     verdict[profile["mean_ok"]]]]),
        "",
        "Tester limits",
        "-------------",
        "",
        "The test-zero and test-step outputs of every column go through the tester procedure as one bank "
        f"record. A column passes with a gain of {low:g} to {high:g} and an input-referred offset of at most "
        f"{OFFSET_IN_LIMIT_MV:g} mV in magnitude.",
        "",
        *rst_table(["figure", "value"],
                   [["columns", tester["columns"]],
                    ["gain, sigma/mean", f"{tester['gain_sigma_over_mean']:.4e}"],
                    ["input-referred offset, sigma", f"{1e3 * tester['offset_in_sigma_mv']:.1f} uV"],
                    [f"gain farthest from {nominal:g}",
                     f"{tester['gain_worst']:.6f} (column {tester['gain_worst_column']})"],
                    ["largest offset", f"{tester['offset_in_worst_mv']:.4f} mV (column "
                                       f"{tester['offset_in_worst_column']})"],
                    ["failing columns", f"{len(failed)} ({failing})"]]),
        "",
        *failing_table(bank),
        "Verdict",
        "-------",
        "",
        f"The record is {'accepted' if accepted else 'not accepted'}: the profile's standard deviation "
        f"{verdict[profile['sigma_ok']]} its bound, its mean {verdict[profile['mean_ok']]} its bound, the "
        f"columns' agreement with their draws {verdict[draws['draws_ok']]} its bounds, and "
        f"{len(failed)} of {profile['columns']:,} columns fail the tester limits. The model ran for "
        f"{cpu:.1f} s of CPU time in Icarus.",
        "",
    ]
    return "\n".join(lines), accepted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m homogain.bank_records",
                                     description="Run a flat-field row of columns on the channel model.")
    parser.add_argument("parameters", help="model_parameters.json of a model_gain run at tt")
    parser.add_argument("run", help="folder of signoff sim with the column_match and column_offset benches")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "homogain.toml"),
                        help="configuration whose rows of the spreads values.csv is checked against")
    parser.add_argument("--columns", type=int, default=COLUMNS, help=f"columns in the row (default {COLUMNS})")
    parser.add_argument("--out", default="doc", help="folder of the report and the plot")
    parser.add_argument("--run-dir", default="build/bank_records", help="folder of the Icarus runs")
    arguments = parser.parse_args(argv)

    try:
        # read the model's parameters and the spreads of one column
        parameters = read_parameters(arguments.parameters)
        print(f"bank: reading {arguments.run}", flush=True)
        gains = read_samples(arguments.run, *GAIN_FIGURE)
        offsets = read_samples(arguments.run, *OFFSET_FIGURE)
        spreads = spread_figures(gains.values(), offsets.values())
        before = read_samples(arguments.run, *BEFORE_FIGURE)
        spreads["offset_correlation"] = offset_correlation(before, offsets)
        spreads["correlation_samples"] = len(before)
        compared = compare_spreads(Path(arguments.run) / "spec" / "values.csv", spread_rows(arguments.config),
                                   spreads)
        print(f"bank: gain sigma/mean {spreads['gain_sigma_over_mean']:.4e} over {spreads['gain_samples']} samples,"
              f" offset sigma {spreads['offset_sigma_uv']:.1f} uV over {spreads['offset_samples']} samples")
        print(f"bank: offsets before and after CDS correlate with r = {spreads['offset_correlation']:.3f}"
              f" over {spreads['correlation_samples']} samples")

        # run every column and read its test rows as the tester does
        run_dir = Path(arguments.run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        column_gains, column_offsets = draw_columns(parameters, spreads, arguments.columns)
        outputs, cpu = run_columns(parameters, column_gains, column_offsets, run_dir)
        record = run_dir / "bank_record.txt"
        record.write_text(bank_record(outputs))
        try:
            bank = read_bank_record(record)
        except RecordError as error:
            raise MeasurementError(f"tester: {record}: {error}") from None
        gain, offset_v = model_figures(parameters)
        profile = profile_verdict(outputs[:, 0], gain, offset_v, spreads)
        draws = draw_agreement(outputs, column_gains, column_offsets)
    except MeasurementError as error:
        print(f"homogain.bank_records: {error}", file=sys.stderr)
        return 1

    # write the report and the plot, a missed record too
    out = Path(arguments.out)
    sources = {"parameters": arguments.parameters, "run": arguments.run}
    text, accepted = report(spreads, compared, parameters, profile, draws, bank, cpu, sources)
    (out / "bank_records.rst").write_text(text)
    plot(outputs[:, 0], profile, out / "bank_profile.png", [arguments.parameters, arguments.run])
    print(f"bank: profile sigma {1e6 * profile['sigma_v']:.1f} uV against {1e6 * profile['sigma_expected_v']:.1f} uV,"
          f" mean {profile['mean_v']:.6f} V against {profile['mean_expected_v']:.6f} V,"
          f" {len(bank['failed'])} failing columns")
    print(f"bank records {'accepted' if accepted else 'not accepted'}; written to {out / 'bank_records.rst'}")
    return 0 if accepted else 1


if __name__ == "__main__":
    sys.exit(main())
