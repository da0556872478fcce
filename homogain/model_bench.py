"""Model benches"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from homogain.gain import GAINS, SPECIFICATION_GAIN
from homogain.model import (capacitances, model_parameters, ota_gain, replay_events, row_events,
                            run_model, step_figures)
from homogain.ramp import ramp_figures, row_samples
from homogain.spicerun import run_deck, signoff_environment
from homogain.table import MeasurementError, read_table
from homogain.waveform import logic_edges

USAGE = "usage: python3 -m homogain.model_bench agreement|gain"

# Model parameters of a run, for the long records
PARAMETER_FILE = "model_parameters.json"

# Column falls of the two rows of the gain bench at gain 4
# Other gains scale them by 4/G, so every mode's output stays in range.
GAIN_ROWS_V = (0.05, 0.25)


def _corner_value(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text}") from None


def block_parameters(run_dir, root, figures):
    """Run the capacitor, OTA and step decks and return the model's parameters."""
    capacitors, figures["capacitors_cpu_s"] = run_deck("benches/model/capacitors.sp", "capacitors",
                                                       run_dir, root)
    gain, figures["ota_gain_cpu_s"] = run_deck("benches/ota_gain.sp", "ota_gain", run_dir, root)
    _, figures["step_cpu_s"] = run_deck("benches/model/step.sp", "step", run_dir, root)

    caps = capacitances(capacitors)
    a_ota = ota_gain(gain)
    table = read_table(Path(run_dir) / "step.dat")
    step_values = step_figures(table.time(), table.column("vout"), table.column("vref"),
                               table.column("ph_ta"), table.column("ph_tb"))
    parameters = model_parameters(caps, a_ota, step_values, _corner_value("SIGNOFF_VDD"))
    (Path(run_dir) / PARAMETER_FILE).write_text(json.dumps(parameters, indent=1) + "\n")

    figures["cs_ff"] = 1e15 * caps["cs_f"]
    figures.update({f"cf_g{gain}_ff": 1e15 * caps["cf_f"][gain] for gain in GAINS})
    figures.update({f"cp_g{gain}_ff": 1e15 * caps["cp_f"][gain] for gain in GAINS})
    figures.update({"ota_gain_db": 20 * np.log10(a_ota), "tau_ns": 1e9 * step_values["tau_s"],
                    "doublet_uv": 1e6 * step_values["doublet_v"],
                    "slew_v_per_us": 1e-6 * step_values["slew_v_per_s"], "vos_mv": 1e3 * step_values["vos_v"],
                    "qos_fc": 1e15 * parameters["QOS_C"]})
    return parameters


def agreement(run_dir, root):
    """Return the figures of the model against the transistors' nine-level ramp."""
    figures = {}
    parameters = block_parameters(run_dir, root, figures)

    # transistors
    _, figures["ramp_cpu_s"] = run_deck("benches/model/ramp.sp", "ramp", run_dir, root)
    table = read_table(Path(run_dir) / "ramp.dat")
    time = table.time()
    x, y = row_samples(time, table.column("vout"), table.column("col"), table.column("ph_rst"),
                       table.column("sample"))
    transistors = ramp_figures(x, y, skip=0, levels=9)
    probes = logic_edges(time, table.column("sample"), "rising", "sample")

    # model on the same pins and levels
    events = replay_events(table, _corner_value("SIGNOFF_VDIG"), probes)
    model_out, cpu = run_model(parameters, events, run_dir, root)
    model = ramp_figures(x, model_out, skip=0, levels=9)
    figures["model_cpu_s"] = cpu

    errors = [abs(model[f"vout_{n}"] - transistors[f"vout_{n}"]) for n in range(1, 10)]
    figures["ramp_gain"] = transistors["gain"]
    figures["model_ramp_gain"] = model["gain"]
    for number, error in enumerate(errors, start=1):
        figures[f"error_{number}_mv"] = 1e3 * error
    figures["max_error_mv"] = 1e3 * max(errors)
    return figures


def gain(run_dir, root):
    """Return the model's gain in every mode from two normal rows each, with parameters from the block runs."""
    figures = {}
    parameters = block_parameters(run_dir, root, figures)

    # run two rows of each mode at once
    falls = {mode: [fall * SPECIFICATION_GAIN / mode for fall in GAIN_ROWS_V] for mode in GAINS}
    rows = [fall for mode in GAINS for fall in falls[mode]]
    modes = [mode for mode in GAINS for _ in GAIN_ROWS_V]
    events = row_events(rows, vref=1.2, col_reset=1.6, gain=modes)
    model_out, cpu = run_model(parameters, events, run_dir, root, name="model_gain")
    figures["model_cpu_s"] = cpu

    # take each mode's gain from its pair of rows
    for index, mode in enumerate(GAINS):
        low, high = model_out[2 * index], model_out[2 * index + 1]
        name = "model_gain" if mode == SPECIFICATION_GAIN else f"model_gain_g{mode}"
        figures[name] = (high - low) / (falls[mode][1] - falls[mode][0])
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("agreement", "gain"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        _, _, run_dir = signoff_environment()
        bench = agreement if argv[0] == "agreement" else gain
        figures = bench(run_dir, Path.cwd())
    except MeasurementError as error:
        print(f"homogain.model_bench {argv[0]}: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = sum(value for name, value in figures.items() if name.endswith("_cpu_s"))
    for name, value in figures.items():
        print(f"{name} = {value:.7g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
