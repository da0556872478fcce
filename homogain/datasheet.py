"""Datasheet fragments and plots"""

import argparse
import contextlib
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from homogain.gain import OUTPUT_RANGE_V
from homogain.noise import measure_noise
from homogain.offset import measure_offset
from homogain.ramp import FULL_SCALE_V, ramp_figures, row_samples
from homogain.settling import SETTLE_SHARE, settling
from homogain.stability import phase_loop_gain, phase_margin
from homogain.table import MeasurementError, read_scalars, read_table
from homogain.waveform import first_crossing, logic_edges, value_at

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m homogain.datasheet"
CONFIG_FILES = {"homogain": "signoff/homogain.toml", "ota": "signoff/ota.toml",
                "datasheet": "benches/datasheet.toml"}
DEFAULT_CONFIGS = ("signoff/homogain.toml", "signoff/ota.toml")
DEFAULT_RUNS = ("build/signoff/homogain", "build/signoff/ota")
DEFAULT_SWEEP = "build/signoff/datasheet.sim.ota_sweep"
FRAGMENT_FOLDER = "datasheet"
DRAWN_CONFIG = "ota"
DPI = 100

# Rows of the column bank, by the name of their bench
BANK_BENCH_PREFIXES = ("bank_", "column_")

# Levels of benches/datasheet_ota_gain.sp
SWEEP_LEVELS_MV = tuple(range(1200, 2401, 100))
SERVO_WINDOW_V = 0.010

# Agreement of a figure read again from a run's files with its table
# The benches print 7 significant digits.
REREAD_TOLERANCE = 1e-5

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|not measured|measured)( on the schematic)?( \(stretch\))?")
STATISTIC = re.compile(r"(.*?),\s*((?:sigma/mean|sigma|3sigma|mean) of \d+ samples)")
CELL_TITLE = re.compile(r"\* (\w+), extracted by (.+)")

# Readable names of the cells, and of the drawn OTA as a whole
CELL_NAMES = {"bias": "bias", "cds_stage": "CDS stage", "phase_driver": "phase drivers"}
CELL_GROUPS = {"OTA": ("ota_branch", "booster_n", "booster_p")}

# Benches that run a command of the project's own in place of a deck
COMMAND_SOURCES = {
    "model": "model and transistors",
    "model_gain": "model, from block runs",
    "logic": "model and sequencer RTL",
    "flow": "sequencer layout, routed",
    "rules_ota_branch": "drawn layout",
    "rules_booster_n": "drawn layout",
    "rules_booster_p": "drawn layout",
}

# Figures of the model bench
# Rows of each gain mode, as (figure, row); gain 4's are the specification's
MODE_ROWS = {
    1: (("phase_amplify", "phase_margin_amplify_g1"), ("phase_reset", "phase_margin_reset_g1"),
        ("noise", "noise_gain1"), ("match", "column_gain_match_g1"), ("test", "test_gain_match_modes")),
    2: (),
    4: (("settling", "settling"), ("phase_amplify", "phase_margin_amplify"), ("phase_reset", "phase_margin_reset"),
        ("noise", "noise"), ("match", "column_gain_match"), ("test", "test_gain_match")),
    8: (("settling", "settling_gain8"), ("noise", "noise_gain8"), ("match", "column_gain_match_g8"),
        ("test", "test_gain_match_modes")),
}
MODE_COLUMNS = (("settling", "Settling (ns)"), ("phase_amplify", "Phase margin, amplify (deg)"),
                ("phase_reset", "Phase margin, reset (deg)"), ("noise", "Noise at 85 C (uV rms)"),
                ("match", "Gain match (sigma/mean)"), ("test", "Test-gain match (%)"))

MODEL_PARAMETERS = (("cs_ff", "Cs", "fF"),
                    *((f"cf_g{gain}_ff", f"Cf, gain {gain}", "fF") for gain in (1, 2, 4, 8)),
                    *((f"cp_g{gain}_ff", f"Cp, gain {gain}", "fF") for gain in (1, 2, 4, 8)),
                    ("ota_gain_db", "OTA gain", "dB"), ("tau_ns", "time constant, gain 4", "ns"),
                    ("doublet_uv", "doublet residue after 8 time constants", "uV"),
                    ("slew_v_per_us", "slew limit", "V/us"),
                    ("vos_mv", "offset at the output, gain 4", "mV"))

NOISE_GROUPS = (("ota", "OTA"), ("bias", "bias"), ("switches", "switches"), ("drivers", "phase drivers"),
                ("next_stage", "next stage"), ("bench", "bench pixel and sources"))

class DatasheetError(Exception):
    """An input that the datasheet cannot be made from."""


# Small formats

def number(value, digits=4):
    """Return value with digits significant digits, trailing zeros kept."""
    text = f"{value:#.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa.rstrip('.')}e{int(exponent)}"
    return text.rstrip(".")


def value_text(value, unit):
    """Return a figure as the datasheet prints it, a count without a unit as a whole number."""
    if not unit and float(value).is_integer():
        return str(int(value))
    return number(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def split_statistic(where):
    """Return a point name without the spread that signoff adds to it, and the spread."""
    match = STATISTIC.fullmatch(where.strip())
    if match:
        return match.group(1), match.group(2)
    return where, ""


def parse_where(where):
    """Return (corner, {condition: text}, sample) of a point such as 'tt temp=85 sample 3'.

    A spread over mismatch samples, as in 'tt, sigma/mean of 30 samples', is
    read as its corner and conditions.
    """
    words = split_statistic(where)[0].split()
    if not words:
        raise DatasheetError("an empty point name")
    corner, conditions, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif re.fullmatch(r"\w+=\S+", word):
            name, value = word.split("=", 1)
            conditions[name] = value
        else:
            raise DatasheetError(f"point {where!r}: cannot read {word!r}")
    return corner, conditions, sample


def point_folder(where):
    """Return the folder name that signoff gives a point."""
    return re.sub(r"[^\w.+-]", "_", where)


def describe_where(where):
    corner, conditions, sample = parse_where(where)
    statistic = split_statistic(where)[1]
    words = [corner]
    for name, value in conditions.items():
        if name == "temp":
            words.append(f"{value} C")
        elif name == "vdd":
            words.append(f"{value} V")
        elif name == "tramp":
            words.append(f"{value}s supply ramp")
        else:
            words.append(f"{name} {value}")
    if sample is not None:
        words.append(f"sample {sample}")
    if statistic:
        words.append(statistic)
    return ", ".join(words)


def describe_points(wheres):
    """Return the points of a run as text, with the mismatch samples of each point counted."""
    groups = {}
    for where in wheres:
        corner, conditions, sample = parse_where(where)
        plain = " ".join([corner, *(f"{name}={value}" for name, value in conditions.items())])
        groups.setdefault(describe_where(plain), []).append(sample)
    parts = []
    for text, samples in groups.items():
        if None in samples:
            parts.append(text)
        count = len(samples) - samples.count(None)
        if count:
            parts.append(f"{text}, {count} mismatch sample{'s' * (count > 1)}")
    return "; ".join(parts)


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


def agree(reread, printed, what):
    """Refuse a figure that, read again from a run's files, differs from the run's table."""
    if not math.isclose(reread, printed, rel_tol=REREAD_TOLERANCE, abs_tol=1e-9):
        raise DatasheetError(f"{what}: read again it is {reread:.7g}, but spec/values.csv holds"
                             f" {printed:.7g}, so the files are not of one run")


# Configuration and open items

@dataclass
class Row:
    name: str
    config: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    specification: bool = False
    statistic: str = ""
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def bank(self):
        return self.bench.startswith(BANK_BENCH_PREFIXES)

    @property
    def label(self):
        return self.about or self.name


@dataclass
class Config:
    name: str
    path: Path
    rows: list
    corners: list
    benches: dict
    cells: list


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_config(path, root=ROOT):
    """Return the rows, corners, benches and cells of a configuration and the files that it includes."""
    path = Path(path)
    own = _toml(path)
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(_toml(root / name), True) for name in included] + [(own, False)]

    rows, corners, benches, cells = [], [], {}, []
    for data, locked in parts:
        corners += data.get("corner", [])
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] row without a name or a figure")
            rows.append(Row(entry["name"], path.stem, entry["figure"], entry.get("about", ""),
                            entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            entry.get("stretch", False), locked, entry.get("statistic", ""),
                            entry.get("samples", 0)))
        for entry in data.get("bench", []):
            benches[entry["name"]] = entry
        cells += data.get("library", {}).get("cells", [])
        cells += [entry["name"] for entry in data.get("cell", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entry")
    return Config(path.stem, path, rows, corners, benches, cells)


def read_pending(path):
    """Return {key: reason} of the open items."""
    items = {}
    for line_number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise DatasheetError(f"{path}: line {line_number} has no reason: {line.strip()!r}")
        items[words[0]] = words[1].strip()
    return items


def config_file(name):
    return CONFIG_FILES.get(name, f"signoff/{name}.toml")


# Run folders

@dataclass
class TableLine:
    about: str
    limit: str
    worst: float
    unit: str
    where: str
    status: str
    stretch: bool


def read_values(path):
    """Return {row: [(where, value)]} from a run's spec/values.csv."""
    lines = list(csv.reader(_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields,"
                                 f" not {len(VALUES_HEADER)}")
        row, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {line_number}: the value {text!r} is not finite")
        parse_where(where)
        values.setdefault(row, []).append((where, value))
    return values


def _table_cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_status_table(path):
    """Return {row text: TableLine} from a run's spec/table.md."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    if len(lines) < 2 or _table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {' | '.join(TABLE_HEADER)}")
    found = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = _table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {line_number} is not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, _, _, status = cells
        match = STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}: line {line_number}: unknown status {status!r}")
        measured = match.group(1) != "not measured"
        if measured != bool(worst):
            raise DatasheetError(f"{path}: line {line_number}: status {status!r} with worst value {worst!r}")
        value = None
        if worst:
            try:
                value = float(worst)
            except ValueError:
                raise DatasheetError(f"{path}: line {line_number}: the worst value {worst!r}"
                                     " is not a number") from None
            parse_where(where)
        if about in found:
            raise DatasheetError(f"{path}: two rows read {about!r}")
        found[about] = TableLine(about, limit, value, unit, where, match.group(1), bool(match.group(3)))
    return found


def read_report(path):
    """Return report.json of a whole run, with its spec check."""
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("name", "verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{path}: no spec check with its items")
    return report


def netlist_sources(path, cells):
    """Return (extracted, schematic) lists of the configuration's cells in a run's cells.spice."""
    lines = _text(path).splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path}: not a netlist of a bench's cells")
    extracted, defined = [], []
    for line_number, line in enumerate(lines, start=1):
        match = CELL_TITLE.fullmatch(line.strip())
        if match:
            following = [other for other in lines[line_number:]
                         if other.strip() and not other.startswith("*")]
            if not following or following[0].split()[:2] != [".subckt", match.group(1)]:
                raise DatasheetError(f"{path}: line {line_number}: the extraction of {match.group(1)}"
                                     " has no subcircuit")
            extracted.append(match.group(1))
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            defined.append(words[1])
    schematic = [cell for cell in dict.fromkeys(defined) if cell not in extracted]
    return extracted, schematic


def deck_blocks(path):
    """Return the channel's blocks that a deck, as it was run, defines itself, which are schematics."""
    known = [*CELL_NAMES, *(cell for members in CELL_GROUPS.values() for cell in members)]
    defined = [line.split() for line in _text(path).splitlines() if line.lower().startswith(".subckt ")]
    return [words[1] for words in defined if len(words) > 1 and words[1] in known]


def _block_names(cells):
    names, rest = [], list(cells)
    for group, members in CELL_GROUPS.items():
        if all(member in rest for member in members):
            names.append(group)
            rest = [cell for cell in rest if cell not in members]
    return names + [CELL_NAMES.get(cell, cell) for cell in rest]


def source_label(extracted, schematic):
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(_block_names(extracted)))
    if schematic:
        parts.append("schematic " + ", ".join(_block_names(schematic)))
    if not parts:
        raise DatasheetError("the netlist holds none of the configuration's cells")
    return "; ".join(parts)


@dataclass
class Run:
    folder: Path
    config: str
    report: dict
    values: dict
    table: dict

    @property
    def label(self):
        return self.folder.name

    @property
    def whole(self):
        return self.report is not None

    @property
    def command(self):
        config = config_file(self.config)
        if self.whole:
            return f"signoff run {config}"
        return f"signoff sim {config} {self.folder.name.split('.sim.', 1)[1].replace('+', ' ')}"

    @property
    def date(self):
        if self.whole and "date" in self.report:
            return str(self.report["date"])
        return None

    def point(self, bench, where):
        return self.folder / "spec" / bench / point_folder(where)

    def describe(self):
        date = self.date
        if self.whole:
            dated = f"dated {date}" if date else "report.json gives no date"
            return f"{self.folder} ({self.command}, {dated})"
        return f"{self.folder} ({self.command}, not a sign-off)"


def read_run(folder):
    """Return a run folder of signoff run or of signoff sim."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder (signoff run or signoff sim makes it)")
    report_path = folder / "report.json"
    if report_path.exists():
        report = read_report(report_path)
        config = report["name"]
    elif ".sim." in folder.name:
        report, config = None, folder.name.split(".sim.", 1)[0]
    else:
        raise DatasheetError(f"{folder}: no report.json, so the run is unfinished or not a signoff run")
    run = Run(folder, config, report, read_values(folder / "spec" / "values.csv"),
              read_status_table(folder / "spec" / "table.md"))

    # check that the report and the tables are of one run
    if run.whole:
        figures = run.report["figures"]
        for row in run.values:
            if f"spec.{row}" not in figures and f"spec.{row}.schematic" not in figures:
                raise DatasheetError(f"{report_path}: no figure spec.{row}, which spec/values.csv holds")
    return run


# Rows with their results

@dataclass
class Result:
    row: Row
    run: Run = None
    line: TableLine = None
    values: list = field(default_factory=list)
    pending: str = ""
    report_text: str = ""

    @property
    def measured(self):
        return bool(self.values)

    def at_corner(self, corner):
        return [(where, value) for where, value in self.values if parse_where(where)[0] == corner]


def assemble(configs, runs, pending, partial):
    """Return a Result for every row of the configurations, from the run that holds it."""
    results = []
    for config in configs:
        for row in config.rows:
            holders = [run for run in runs if run.config == config.name and row.label in run.table]
            if len(holders) > 1:
                raise DatasheetError(f"row {row.name} is in {holders[0].folder} and {holders[1].folder};"
                                     " give one")
            result = Result(row, pending=pending.get(f"{config.name}:spec:{row.name}", ""))
            if not holders:
                if not partial:
                    given = ", ".join(str(run.folder) for run in runs) or "(none given)"
                    source = config_file(config.name)
                    raise DatasheetError(f"row {row.name} of {source} is in none of the runs {given}")
                results.append(result)
                continue
            result.run = holders[0]
            result.line = result.run.table[row.label]
            result.values = result.run.values.get(row.name, [])
            if result.line.status == "not measured" and result.values:
                raise DatasheetError(f"{result.run.folder}: row {row.name} is not measured but has values")
            if result.line.status != "not measured" and not result.values:
                raise DatasheetError(f"{result.run.folder}: row {row.name} is {result.line.status}"
                                     " but has no value")
            if result.run.whole:
                items = [item for item in result.run.report["checks"]["spec"]["items"]
                         if item.get("name") == row.name]
                result.report_text = items[0].get("text", "") if items else ""
            results.append(result)
    return results


def status_text(result):
    if result.run is None:
        return "not in these runs"
    words = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "not measured"}
    text = words[result.line.status]
    if result.row.stretch:
        text += " (stretch, gates nothing)"
    if result.line.status == "not measured" and result.report_text:
        text += f": {result.report_text}"
    if result.pending and result.line.status != "met":
        text += f"; open item: {result.pending}"
    return text


def typical_text(result):
    values = [value for _, value in result.at_corner("tt")]
    if not values:
        return ""
    if len(set(values)) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


# Bench data

@dataclass
class BenchData:
    bench: str
    run: Run
    wheres: list


class Absent:
    """A bench that these runs do not hold, with the reason."""

    def __init__(self, bench, reason):
        self.bench = bench
        self.reason = reason


class Sources:
    """The runs and configurations that the datasheet reads, and what it may leave out.

    The first configuration is the channel's, whose rows and benches the
    sections read unless they name another.
    """

    def __init__(self, configs, runs, results, partial):
        self.configs = {config.name: config for config in configs}
        self.channel = configs[0].name
        self.runs = runs
        self.results = results
        self.partial = partial
        self.missing = []
        self.labels = {}

    def find(self, name, config=None):
        config = config or self.channel
        for result in self.results:
            if result.row.name == name and result.row.config == config:
                return result
        return None

    def result(self, name, config=None):
        config = config or self.channel
        found = self.find(name, config)
        if found is None:
            raise DatasheetError(f"{config_file(config)} has no row {name}")
        return found

    def absent(self, what, reason, optional=False):
        """Return Absent where the runs may lack what a section reads, or refuse."""
        if not optional:
            if not self.partial:
                raise DatasheetError(reason)
            self.missing.append(what)
        return Absent(what, reason)

    def rows(self, names, what):
        """Return the results of rows that a section reads, or Absent where the configuration lacks one."""
        lacking = [name for name in names if self.find(name) is None]
        if lacking:
            return self.absent(what, f"{config_file(self.channel)} has no row {', '.join(lacking)}")
        return [self.result(name) for name in names]

    def bench(self, bench, rows=(), optional=False):
        """Return the run and points of a bench, or Absent where the datasheet may say so.

        An optional bench may be missing from the configuration or give no value, and the
        datasheet then says why. Any other bench, and the rows that its section reads, must
        be in the runs unless they are partial.
        """
        configuration = self.configs[self.channel]
        source = config_file(self.channel)
        results = [result for result in self.results
                   if result.row.config == self.channel and result.row.bench == bench]
        if bench not in configuration.benches:
            items = sorted({result.pending for result in results if result.pending})
            return self.absent(bench, f"the {bench} bench is not in {source} yet"
                               + (f" (open item: {'; '.join(items)})" if items else ""), optional)
        found = self.rows(rows, bench)
        if isinstance(found, Absent):
            return found
        held = [result for result in results if result.run is not None]
        if not held:
            return self.absent(bench, f"the {bench} bench is in none of the runs given")
        if len({result.run.folder for result in held}) > 1:
            raise DatasheetError(f"the rows of the {bench} bench come from more than one run; give one")
        wheres = list(dict.fromkeys(where for result in held for where, _ in result.values))
        if not wheres:
            reason = f"the {bench} bench gave no value in {held[0].run.folder} ({status_text(held[0])})"
            if not optional:
                raise DatasheetError(f"{reason}, so there is nothing to show")
            return Absent(bench, reason)
        return BenchData(bench, held[0].run, wheres)

    def source(self, result):
        """Return the netlist label of a measured row."""
        row, run = result.row, result.run
        entry = self.configs[row.config].benches.get(row.bench, {})
        if "command" in entry:
            if row.bench not in COMMAND_SOURCES:
                raise DatasheetError(f"no netlist label is known for the command bench {row.bench}")
            return COMMAND_SOURCES[row.bench]
        key = (run.folder, row.bench)
        if key not in self.labels:
            folder = run.point(row.bench, result.values[0][0])
            extracted, schematic = netlist_sources(folder / "cells.spice", self.configs[row.config].cells)
            schematic += [name for name in deck_blocks(folder / "run.sp")
                          if name not in extracted + schematic]
            self.labels[key] = source_label(extracted, schematic)
        return self.labels[key]


def value_of(result, where):
    found = [value for other, value in result.values if other == where]
    if len(found) != 1:
        raise DatasheetError(f"row {result.row.name} has {len(found)} values at {where}")
    return found[0]


def temperature(config, where):
    corner, conditions, _ = parse_where(where)
    if "temp" in conditions:
        return float(conditions["temp"])
    for entry in config.corners:
        if entry["name"] == corner:
            return float(entry["temp"])
    raise DatasheetError(f"{config.path.name} has no corner {corner}")


@contextlib.contextmanager
def reading(folder):
    """Turn a measurement's refusal into the datasheet's, with the folder that it read."""
    try:
        yield
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def read_sweep_point(folder):
    """Return the output levels and gains of one point of the OTA sweep."""
    log = Path(folder) / "run.log"
    names = [f"vout_{level}" for level in SWEEP_LEVELS_MV] + [f"gain_db_{level}" for level in SWEEP_LEVELS_MV]
    with reading(folder):
        values = read_scalars(log, names + ["cpu_s"])
    levels, gains = [], []
    for level in SWEEP_LEVELS_MV:
        vout = values[f"vout_{level}"]
        if abs(vout - level / 1000) > SERVO_WINDOW_V:
            raise DatasheetError(f"{log}: the servo left the output at {vout:.4f} V,"
                                 f" not {level / 1000:.1f} V")
        levels.append(vout)
        gains.append(values[f"gain_db_{level}"])
    return np.array(levels), np.array(gains)


def spread(values):
    """Return the mean, the sample standard deviation and the largest magnitude of signed values."""
    if len(values) < 2:
        raise DatasheetError(f"a spread needs 2 values or more, not {len(values)}")
    values = np.asarray(values, dtype=float)
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.max(np.abs(values)))


def read_model_point(folder, names):
    with reading(folder):
        return read_scalars(Path(folder) / "command.log", names)


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    # Lines are drawn without antialiasing, which keeps each PNG at a few tens of kB.
    pyplot.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.grid": True, "grid.alpha": 0.3,
                            "grid.linewidth": 0.5, "lines.antialiased": False, "lines.linewidth": 1.2})
    return pyplot


CORNER_COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def style(where):
    corner, conditions, _ = parse_where(where)
    dashes = "--" if conditions.get("temp", "").startswith("-") else "-"
    return {"color": CORNER_COLOURS.get(corner, "0.3"), "linestyle": dashes}


def save(figure, path, title, runs):
    note = f"generated by {COMMAND} from {', '.join(str(run.folder) for run in runs)}"
    figure.suptitle(note, x=0.005, ha="left", fontsize=6, color="0.45")
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Description": note, "Software": COMMAND},
                   pil_kwargs={"optimize": True})
    _pyplot().close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_transfer(data, gain_rows, inl_row, path):
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), layout="constrained")
    for where in data.wheres:
        folder = data.run.point("ramp", where)
        with reading(folder):
            table = read_table(folder / "ramp.dat")
            x, y = row_samples(table.time(), table.column("vout"), table.column("col"),
                               table.column("ph_rst"), table.column("sample"))
            figures = ramp_figures(x, y, skip=1, levels=9)
        for result in gain_rows:
            if any(other == where for other, _ in result.values):
                agree(figures["gain"], value_of(result, where), f"{folder}: gain")
        agree(figures["inl_pct"], value_of(inl_row, where), f"{folder}: inl_pct")

        # take each level's deviation from the end-point line
        levels = np.array([figures[f"x_{n}"] for n in range(1, 10)])
        outputs = np.array([figures[f"vout_{n}"] for n in range(1, 10)])
        deviation = outputs - (outputs[0] + figures["gain"] * (levels - levels[0]))
        label = f"{describe_where(where)}: gain {figures['gain']:.4f}"
        left.plot(1e3 * levels, outputs, marker="o", markersize=3, label=label, **style(where))
        right.plot(outputs, 100 * deviation / FULL_SCALE_V, marker="o", markersize=3,
                   label=f"{describe_where(where)}: {number(figures['inl_pct'], 2)} % FS", **style(where))
    left.set_xlabel("column step (mV)")
    left.set_ylabel("VOUT (V)")
    left.set_title("nine-level transfer")
    left.legend()
    right.set_xlabel("VOUT (V)")
    right.set_ylabel("deviation from the end-point line (% FS)")
    right.set_title(f"INL (limit {inl_row.row.maximum:g} % FS)")
    right.legend()
    save(figure, path, "nine-level transfer and INL", [data.run])


def plot_settling(data, row, path):
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), layout="constrained")
    for where in data.wheres:
        folder = data.run.point("settle", where)
        with reading(folder):
            table = read_table(folder / "settle.dat")
            time, vout, pix = table.time(), table.column("vout"), table.column("pix")
            ph_rst, sample = table.column("ph_rst"), table.column("sample")

            # keep the gain-4 row, which the gain-8 row follows
            first_sample = logic_edges(time, sample, "rising", "sample")[0]
            keep = time <= first_sample + 25e-9
            time, vout, pix, ph_rst, sample = (values[keep] for values in (time, vout, pix, ph_rst, sample))
            figures = settling(time, vout, pix, ph_rst, sample)

            # find the pixel's 50 % point and the settled output as the measurement does
            sample_edge = logic_edges(time, sample, "rising", "sample")[0]
            reset_end = logic_edges(time, ph_rst, "falling", "ph_rst")
            reset_end = reset_end[reset_end < sample_edge][-1]
            middle = 0.5 * (value_at(time, pix, reset_end) + value_at(time, pix, sample_edge))
            t50 = first_crossing(time, pix, middle, reset_end)
            final = value_at(time, vout, sample_edge)
        agree(figures["t_settle_ns"], value_of(row, where), f"{folder}: t_settle_ns")
        band_mv = 1e3 * SETTLE_SHARE * abs(figures["step_v"])

        after = 1e9 * (time - t50)
        shown = (after > -300) & (after < 1500)
        label = f"{describe_where(where)}: {figures['t_settle_ns']:.0f} ns"
        left.plot(after[shown], vout[shown], label=label, **style(where))
        right.plot(after[shown], 1e3 * (vout[shown] - final), label=label, **style(where))
        right.axvline(figures["t_settle_ns"], linewidth=0.8, **style(where))
    right.axhspan(-band_mv, band_mv, color="0.85", zorder=0, label="0.1 % band")
    right.set_ylim(-5 * band_mv, 5 * band_mv)
    left.set_xlabel("time from the pixel's 50 % point (ns)")
    left.set_ylabel("VOUT (V)")
    left.set_title("1 V output step")
    left.legend()
    right.set_xlabel("time from the pixel's 50 % point (ns)")
    right.set_ylabel("VOUT - settled value (mV)")
    right.set_title(f"error and 0.1 % band (limit {row.row.maximum:g} ns)")
    right.legend()
    save(figure, path, "settling of a 1 V step", [data.run])


def plot_loop(data, rows, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.6), sharex=True, layout="constrained")
    for column, phase in enumerate(("amplify", "reset")):
        magnitude, angle = axes[0][column], axes[1][column]
        for where in data.wheres:
            folder = data.run.point("loop", where)
            with reading(folder):
                frequency, loop_gain = phase_loop_gain(folder, phase)
                margin, unity, _ = phase_margin(frequency, loop_gain)
            agree(margin, value_of(rows[phase], where), f"{folder}: pm_{phase}_deg")
            phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
            label = f"{describe_where(where)}: {margin:.1f} deg at {unity / 1e6:.1f} MHz"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), label=label, **style(where))
            angle.semilogx(frequency, phase_deg, label=label, **style(where))
            angle.plot([unity], [margin - 180], marker="o", markersize=5, markeredgecolor="black",
                       color=style(where)["color"])
        magnitude.axhline(0, color="0.3", linewidth=0.8)
        angle.axhline(-180, color="0.3", linewidth=0.8)
        magnitude.set_title(f"{phase} phase (limit {rows[phase].row.minimum:g} deg)")
        magnitude.set_ylabel("loop gain (dB)")
        angle.set_ylabel("loop gain phase (deg)")
        angle.set_xlabel("frequency (Hz)")
        magnitude.legend(loc="lower left")
    save(figure, path, "CDS loop gain", [data.run])


def read_ota_gain(data, sweep, rows):
    """Return each point's three gains with its sweep, and the largest difference between the two.

    rows holds the rows of gain_low_db, gain_mid_db and gain_high_db at every corner.
    """
    points = [where for where in data.wheres if parse_where(where)[2] is None]
    readings, differences = [], []
    for where in points:
        folder = data.run.point("ota_gain", where)
        with reading(folder):
            gains = read_scalars(folder / "run.log", list(rows))
        for name, row in rows.items():
            agree(gains[name], value_of(row, where), f"{folder}: {name}")
        signed_off = [gains[name] for name in rows]
        levels = sweep_gains = None
        if sweep is not None:
            levels, sweep_gains = read_sweep_point(sweep.point("ota_sweep", where))
            shared = [sweep_gains[SWEEP_LEVELS_MV.index(level)] for level in (1200, 1800, 2400)]
            differences += [abs(one - other) for one, other in zip(shared, signed_off)]
        readings.append((where, signed_off, levels, sweep_gains))
    return readings, (max(differences) if differences else None)


def plot_ota_gain(readings, rows, path, runs):
    """Plot the gain testbench's three levels, and the sweep where there is one."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 3.6), layout="constrained")
    swept = False
    for where, signed_off, levels, sweep_gains in readings:
        axis.plot([1.2, 1.8, 2.4], signed_off, marker="o", linestyle="none", color=style(where)["color"])
        if levels is not None:
            swept = True
            axis.plot(levels, sweep_gains, label=describe_where(where), **style(where))
        else:
            axis.plot([1.2, 1.8, 2.4], signed_off, label=describe_where(where), **style(where))
    mid, end = rows["gain_mid_db"].row.minimum, rows["gain_low_db"].row.minimum
    axis.axhline(mid, color="0.3", linewidth=0.8, linestyle=":", label="limit at 1.8 V")
    axis.axhline(end, color="0.3", linewidth=0.8, linestyle="-.", label="limit at 1.2 and 2.4 V")
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.set_title("OTA gain with both boosters, testbench (dots) and sweep (lines)" if swept else
                   "OTA gain with both boosters")
    axis.legend(ncol=2)
    save(figure, path, "OTA gain across the output range", runs)


def plot_noise(figures, where, run, path):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 3.2), layout="constrained")
    positions = np.arange(len(NOISE_GROUPS))
    reset = [figures[f"reset_{group}_uv"] for group, _ in NOISE_GROUPS]
    signal = [figures[f"signal_{group}_uv"] for group, _ in NOISE_GROUPS]
    axis.barh(positions - 0.2, reset, height=0.4, label="reset sample")
    axis.barh(positions + 0.2, signal, height=0.4, label="signal phase, over the gain")
    axis.set_yticks(positions, [name for _, name in NOISE_GROUPS])
    axis.invert_yaxis()
    axis.set_xlabel("input-referred rms noise (uV)")
    axis.set_title(f"noise contributors, estimate from .noise, {describe_where(where)}")
    axis.legend()
    save(figure, path, "noise contributors", [run])


def plot_offset(before, after, points, path, run):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3), layout="constrained")
    panels = ((axes[0], before, "OTA offset without CDS"), (axes[1], after, "offset after CDS"))
    for axis, values, title in panels:
        axis.hist(1e-3 * np.array(values), bins=8, color="tab:blue", edgecolor="white")
        axis.set_xlabel("input-referred offset (mV)")
        axis.set_ylabel("samples")
        axis.set_title(f"{title}, {points}")
    save(figure, path, "offset before and after CDS", [run])


# Fragments

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(lines) + "\n"


@dataclass
class Fragment:
    name: str
    sources: list
    parts: list = field(default_factory=list)


class Writer:
    """The datasheet's generated fragments and its plots.

    The prose is doc/datasheet.rst, written by hand, which includes each
    fragment from doc/datasheet/ and shows the plots. Nothing here writes it.
    """

    def __init__(self, sources, sweep, out_dir, plots=True):
        self.sources = sources
        self.sweep = sweep
        self.out_dir = out_dir
        self.plots = plots
        self.fragments = []

    # Text of the current fragment

    def begin(self, name, sources=None):
        if sources is None:
            sources = self.sources.runs + ([self.sweep] if self.sweep else [])
        self.fragments.append(Fragment(name, []))
        self.reads(*sources)

    def reads(self, *sources):
        """Name the runs, or the configuration, that the current fragment is made from."""
        texts = [source.describe() if isinstance(source, Run) else str(source) for source in sources]
        self.fragments[-1].sources = list(dict.fromkeys(texts))

    def add(self, text):
        self.fragments[-1].parts.append(text.rstrip("\n") + "\n")

    def prose(self, text, first="", rest=""):
        self.add(textwrap.fill(" ".join(text.split()), width=100, initial_indent=first,
                               subsequent_indent=rest, break_long_words=False, break_on_hyphens=False))

    def bullet(self, text):
        self.prose(text, "- ", "  ")

    def plot_path(self, name):
        return self.out_dir / f"datasheet_{name}.png"

    def not_redrawn(self, absent, what):
        self.prose(f"{what} is not redrawn from these runs: {absent.reason}.")

    def caption(self, data, what, wheres=None):
        points = describe_points(wheres or data.wheres)
        self.prose(f"{what} from {data.run.folder}, {data.bench} testbench at {points}.")

    def header(self, fragment):
        lines = [f".. Generated by {COMMAND} (make datasheet) from",
                 *[f"   {text}" for text in fragment.sources],
                 "   Do not edit this file by hand. Change homogain/datasheet.py or the runs, then run make datasheet."]
        if self.sources.partial:
            lines.append("   Made with --partial: what these runs do not hold is marked as missing.")
        if not self.plots:
            lines.append("   Made with --no-plots: the plots were not redrawn.")
        return "\n".join(lines) + "\n"

    # Fragments

    def corners(self):
        config = self.sources.configs[self.sources.channel]
        self.begin("corners", [config_file(config.name)])
        rows = []
        for entry in config.corners:
            passives = list(dict.fromkeys(entry.get(part, "typical") for part in ("res", "cap", "hbt")))
            if len(passives) > 1:
                passives = [f"{part} {entry.get(part, 'typical')}" for part in ("res", "cap", "hbt")]
            rows.append([entry["name"], entry["process"], f"{entry['vdd']:.1f} V",
                         f"{entry['params']['vdig']} V", f"{entry['temp']:g} C", ", ".join(passives)])
        header = ["Corner", "Process", "AVDD", "DVDD", "Temperature", "Resistors, capacitors, bipolars"]
        self.add(list_table(header, rows))

    def result_cells(self, result):
        row, line = result.row, result.line
        if not result.measured:
            return ["", ""]
        return [value_text(line.worst, row.unit), describe_where(line.where)]

    def performance(self):
        self.begin("performance", self.sources.runs)
        if self.sources.partial:
            self.prose("This copy is made from partial runs. Rows marked 'not in these runs' were not "
                       "simulated for it, and the worst values cover only the points that the given runs "
                       "hold.")
        header = ["Figure", "Limit", "Typical (tt)", "Worst", "Where", "Netlist", "Run", "Status"]
        widths = [24, 10, 10, 8, 10, 14, 9, 15]
        for title, locked in (("Rows of the specification", True), ("The project's own rows", False)):
            rows = []
            for result in self.sources.results:
                if result.row.specification != locked or result.row.bank:
                    continue
                row, measured = result.row, result.measured
                worst, where = self.result_cells(result)
                rows.append([f"{row.label} (``{row.name}``)", limit_text(row),
                             typical_text(result) if measured else "", worst, where,
                             self.sources.source(result) if measured else "",
                             result.run.label if result.run else "", status_text(result)])
            if rows:
                self.prose(f"{title}:")
                self.add(list_table(header, rows, widths))
        self.modes()

    def transfer(self):
        self.begin("transfer")
        data = self.sources.bench("ramp", ("function_typ", "function", "inl"))
        if isinstance(data, Absent):
            return self.not_redrawn(data, "The transfer plot")
        self.reads(data.run)
        if self.plots:
            plot_transfer(data, [self.sources.result("function_typ"), self.sources.result("function")],
                          self.sources.result("inl"), self.plot_path("transfer"))
        self.caption(data, "Transfer and INL")

    def settling(self):
        self.begin("settling")
        data = self.sources.bench("settle", ("settling",))
        if isinstance(data, Absent):
            return self.not_redrawn(data, "The settling plot")
        self.reads(data.run)
        if self.plots:
            plot_settling(data, self.sources.result("settling"), self.plot_path("settling"))
        self.caption(data, "Settling")

    def stability(self):
        self.begin("loop")
        data = self.sources.bench("loop", ("phase_margin_amplify", "phase_margin_reset"))
        if isinstance(data, Absent):
            return self.not_redrawn(data, "The loop-gain plot")
        self.reads(data.run)
        if self.plots:
            rows = {phase: self.sources.result(f"phase_margin_{phase}") for phase in ("amplify", "reset")}
            plot_loop(data, rows, self.plot_path("loop"))
        self.caption(data, "Loop gain")

    def ota_gain(self):
        self.begin("ota_gain")
        names = {"gain_low_db": "ota_gain_low_corners", "gain_mid_db": "ota_gain_mid",
                 "gain_high_db": "ota_gain_high_corners"}
        data = self.sources.bench("ota_gain", tuple(names.values()))
        if isinstance(data, Absent):
            return self.not_redrawn(data, "The OTA gain plot")
        self.reads(data.run, *([self.sweep] if self.sweep else []))
        points = [where for where in data.wheres if parse_where(where)[2] is None]
        if self.sweep is not None:
            held = [where for where, _ in self.sweep.values.get("ota_sweep_mid", [])]
            if absent := [where for where in points if where not in held]:
                raise DatasheetError(f"{self.sweep.folder}: the sweep has no point {absent[0]}")
        rows = {figure: self.sources.result(name) for figure, name in names.items()}
        readings, difference = read_ota_gain(data, self.sweep, rows)
        if self.plots:
            plot_ota_gain(readings, rows, self.plot_path("ota_gain"),
                          [data.run] + ([self.sweep] if self.sweep else []))
        self.caption(data, "OTA gain", points)
        if self.sweep is None:
            self.prose("The lines join the three levels, because the datasheet's sweep is not in these "
                       "runs.")
        else:
            self.prose("The lines are the datasheet's own sweep of the same extracted OTA at "
                       f"{len(SWEEP_LEVELS_MV)} levels ({self.sweep.folder}), which gates nothing. At the "
                       "three levels that both read, the sweep and the gain testbench differ by "
                       f"{number(difference, 2)} dB at most.")

    def noise(self):
        self.begin("noise")
        data = self.sources.bench("noise", ("noise",))
        if isinstance(data, Absent):
            return self.prose(f"The noise estimate's terms and contributors are not shown: {data.reason}.")
        self.reads(data.run)
        row = self.sources.result("noise")
        where = row.line.where
        folder = data.run.point("noise", where)
        with reading(folder):
            figures = measure_noise(folder, temperature(self.sources.configs[self.sources.channel], where))
        agree(figures["vn_in_uv"], value_of(row, where), f"{folder}: vn_in_uv")
        if self.plots:
            plot_noise(figures, where, data.run, self.plot_path("noise"))
        self.prose(f"Noise contributors from {folder}, summed from each device's noise parts. The "
                   "signal-phase contributors are divided by the gain of 4.")
        terms = [("reset sample (charge kept on the summing node)", "vn_reset_uv"),
                 ("signal phase, held by the next stage, over 4", "vn_signal_uv"),
                 ("next stage's own kT/C shortfall, over 4", "vn_sample_uv"),
                 ("estimate, sum in power", "vn_in_uv"),
                 ("node-voltage reading, a bound", "vn_node_bound_uv")]
        self.prose(f"The estimate is highest at {describe_where(where)}, where its terms are:")
        rows = [[text, number(figures[name], 3)] for text, name in terms]
        self.add(list_table(["Term", "Input-referred rms (uV)"], rows))

    def offset(self):
        self.begin("offset")
        data = self.sources.bench("offset", ("offset_before_cds", "offset_after_cds"))
        if isinstance(data, Absent):
            return self.prose(f"The offset spread is not shown: {data.reason}.")
        self.reads(data.run)
        before_row = self.sources.result("offset_before_cds")
        after_row = self.sources.result("offset_after_cds")
        before, after = [], []
        for where in data.wheres:
            folder = data.run.point("offset", where)
            with reading(folder):
                figures = measure_offset(folder)
            for name, row in (("offset_before_abs_uv", before_row), ("offset_after_abs_uv", after_row)):
                agree(figures[name], value_of(row, where), f"{folder}: {name}")
            before.append(figures["offset_before_uv"])
            after.append(figures["offset_after_uv"])
        if self.plots:
            plot_offset(before, after, describe_points(data.wheres), self.plot_path("offset"), data.run)
        self.caption(data, "Offset")
        rows = []
        for text, values in (("before CDS", before), ("after CDS", after)):
            rows.append([text, *(number(1e-3 * figure, 2) for figure in spread(values))])
        self.prose(f"Over {len(before)} samples (input-referred, mV):")
        self.add(list_table(["Offset", "Mean", "Standard deviation", "Worst magnitude"], rows))

    def modes(self):
        """Add the table of each gain mode's figures, each from the row and run that it names."""
        self.prose("Figures of each gain mode:")
        names = sorted({name for rows in MODE_ROWS.values() for _, name in rows} | {"gain_modes"})
        lacking = [name for name in names if self.sources.find(name) is None]
        if lacking:
            return self.prose(f"{config_file(self.sources.channel)} has no row {', '.join(lacking)}, so the"
                              " table of the gain modes is not made.")
        results = {name: self.sources.result(name) for name in names}

        # gain of each mode at tt, as the gain_modes bench printed it
        gain_result = results["gain_modes"]
        gains = {}
        wheres = [where for where, _ in gain_result.at_corner("tt")]
        if gain_result.run is not None and wheres:
            folder = gain_result.run.point("gain_modes", wheres[0])
            with reading(folder):
                printed = read_scalars(folder / "run.log", [f"gain_{gain}" for gain in MODE_ROWS])
            gains = {gain: printed[f"gain_{gain}"] for gain in MODE_ROWS}

        # worst value of each figure over the mode's points
        used = {}
        table = []
        for gain, rows in MODE_ROWS.items():
            cells = {}
            for column, name in rows:
                result = results[name]
                values = [value for where, value in result.values
                          if float(parse_where(where)[1].get("gain", gain)) == gain]
                if not values:
                    continue
                worst = min(values) if result.row.minimum is not None and result.row.maximum is None else max(values)
                cells[column] = number(worst)
                used[name] = result
            output_range = OUTPUT_RANGE_V / gain
            table.append([str(gain), f"{output_range:g} V", number(gains[gain], 6) if gain in gains else "",
                          *[cells.get(column, "") for column, _ in MODE_COLUMNS]])
        header = ["Gain", "Input range", "Gain at tt", *[title for _, title in MODE_COLUMNS]]
        self.add(list_table(header, table))

        # name the run and points of every figure
        self.prose("Each figure is the worst over the points of its row:")
        runs = [("gain at tt", gain_result)] + [(name, result) for name, result in used.items()]
        for what, result in runs:
            if result.run is None:
                continue
            points = describe_points([where for where, _ in result.values])
            row = "the gain_modes row" if what == "gain at tt" else f"row ``{what}``"
            self.bullet(f"{row}, {status_text(result)}: {result.run.folder}, {result.row.bench} testbench at {points}.")

    def production_test(self):
        self.begin("production_test")
        data = self.sources.bench("testmode", ("test_gain_match",))
        if isinstance(data, Absent):
            return self.prose(f"No example record is given: {data.reason}.")
        self.reads(data.run)

        # rebuild an example record from the testmode testbench
        where = "tt" if "tt" in data.wheres else data.wheres[0]
        folder = data.run.point("testmode", where)
        with reading(folder):
            levels = read_scalars(folder / "run.log", ["vref_v", "vta_v", "vtb_v"])
            figures = read_scalars(folder / "post.log",
                                   ["gain_normal", "gain_test", "gain_match_pct", "offset_out_mv"])
        agree(figures["gain_match_pct"], value_of(self.sources.result("test_gain_match"), where),
              f"{folder}: gain_match_pct")
        zero = levels["vref_v"] + 1e-3 * figures["offset_out_mv"]
        step = zero + figures["gain_test"] * (levels["vta_v"] - levels["vtb_v"])
        self.prose(f"At {describe_where(where)} the testmode testbench ({folder}) ran one row of each sort. "
                   "Its levels as measured at the pins and its outputs, rebuilt from its printed gain and "
                   "offset, give the record ::")
        record = [*(f"{name} = {levels[name]:.6f}" for name in ("vref_v", "vta_v", "vtb_v")),
                  f"zero_v = {zero:.6f}", f"step_v = {step:.6f}"]
        self.add("".join(f"   {line}\n" for line in record))
        self.prose(f"for which the tester gives a gain of {figures['gain_test']:.4f} and an output offset of "
                   f"{figures['offset_out_mv']:.2f} mV. The normal rows of the same run give "
                   f"{figures['gain_normal']:.4f}.")

    def model(self):
        self.begin("model")
        data = self.sources.bench("model", ("model_agreement",), optional=True)
        if isinstance(data, Absent):
            return self.prose(f"This datasheet has no model figures: {data.reason}.")
        self.reads(data.run)
        agreement = self.sources.result("model_agreement")
        names = [name for name, _, _ in MODEL_PARAMETERS] + ["max_error_mv"]
        columns = {where: read_model_point(data.run.point("model", where), names) for where in data.wheres}
        for where, values in columns.items():
            agree(values["max_error_mv"], value_of(agreement, where),
                  f"{data.run.point('model', where)}: max_error_mv")
        rows = [[f"{text} ({unit})", *[number(columns[where][name]) for where in columns]]
                for name, text, unit in MODEL_PARAMETERS]
        rows.append(["largest difference from the transistors (mV)",
                     *[number(columns[where]["max_error_mv"]) for where in columns]])
        own_gain = self.sources.find("model_gain")
        if own_gain is not None and own_gain.measured:
            rows.append(["model's own gain, two rows (V/V)",
                         *[number(value_of(own_gain, where)) for where in columns]])
        self.add(list_table(["Parameter", *[describe_where(where) for where in columns]], rows))
        self.caption(data, "Parameters")

    def sequencer(self):
        self.begin("sequencer")
        results = self.sources.rows(("logic_bench", "logic_reset", "flow_route", "flow_slack_slow",
                                     "flow_slack_fast"), "the sequencer's rows")
        if isinstance(results, Absent):
            return self.prose(f"The sequencer's figures are not shown: {results.reason}.")
        self.reads(*[result.run for result in results if result.run is not None])
        rows = []
        for result in results:
            rows.append([result.row.label, limit_text(result.row),
                         value_text(result.line.worst, result.row.unit) if result.measured else "",
                         status_text(result)])
        self.add(list_table(["Figure", "Limit", "Value", "Status"], rows))

    def layout(self):
        self.begin("layout")
        runs = [run for run in self.sources.runs if run.config == DRAWN_CONFIG and run.whole]
        if not runs:
            reason = f"no whole run of {config_file(DRAWN_CONFIG)} is given"
            if not self.sources.partial:
                raise DatasheetError(reason)
            self.sources.missing.append("the checks of the OTA run")
            return self.prose(f"The checks of the drawn cells are not shown: {reason}.")
        self.reads(runs[0])
        checks = runs[0].report["checks"]
        rows = []
        for name, check in checks.items():
            items = check.get("items", [])
            passed = sum(item.get("status") == "pass" for item in items)
            rows.append([name, check.get("status", ""), f"{passed} of {len(items)}"])
        self.prose(f"Checks of {runs[0].folder}:")
        self.add(list_table(["Check", "Status", "Items passed"], rows))

    def bank(self):
        channel = self.sources.channel
        results = [result for result in self.sources.results
                   if result.row.config == channel and result.row.bank]
        self.begin("bank", [run for run in self.sources.runs if run.config == channel])
        if not results:
            prefixes = " or ".join(f"``{prefix}``" for prefix in BANK_BENCH_PREFIXES)
            return self.prose(f"{config_file(channel)} holds no row of the column bank yet (a row whose "
                              f"bench's name begins with {prefixes}).")
        rows = []
        for result in results:
            row = result.row
            limit = limit_text(row)
            if row.statistic:
                limit += f", {row.statistic} of {row.samples} samples"
            worst, where = self.result_cells(result)
            status = status_text(result) if result.run else "not measured: not in these runs"
            rows.append([f"{row.label} (``{row.name}``)", limit, worst, where, status])
        self.add(list_table(["Row", "Limit", "Worst", "Where", "Status"], rows, [30, 16, 10, 16, 28]))

    def runs(self):
        self.begin("runs")
        for run in self.sources.runs + ([self.sweep] if self.sweep else []):
            if run.whole:
                checks = ", ".join(f"{name} {check.get('status', '')}"
                                   for name, check in run.report["checks"].items())
                self.bullet(f"{run.describe()}: verdict {run.report['verdict']}; checks {checks}.")
            else:
                self.bullet(run.describe())
        if self.sources.missing:
            missing = ", ".join(self.sources.missing)
            self.prose(f"This copy leaves out what these runs do not hold: {missing}.")

    def write(self):
        sections = (self.corners, self.performance, self.transfer, self.settling, self.stability, self.ota_gain,
                    self.noise, self.offset, self.production_test, self.model, self.sequencer, self.layout,
                    self.bank, self.runs)
        for section in sections:
            print(f"datasheet: {section.__name__}")
            section()

        # write every fragment once all have been read
        folder = self.out_dir / FRAGMENT_FOLDER
        folder.mkdir(parents=True, exist_ok=True)
        paths = []
        for fragment in self.fragments:
            path = folder / f"{fragment.name}.rst"
            path.write_text("\n".join([self.header(fragment), *fragment.parts]))
            print(f"datasheet: wrote {path}")
            paths.append(path)
        return paths


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Write the datasheet's generated fragments and plots from sign-off runs.")
    parser.add_argument("runs", nargs="*", default=list(DEFAULT_RUNS), metavar="RUN_FOLDER",
                        help=f"folders of signoff run or signoff sim (default: {' '.join(DEFAULT_RUNS)})")
    parser.add_argument("--config", action="append", metavar="TOML",
                        help="configuration under --root, the channel's first"
                             f" (default: {' '.join(DEFAULT_CONFIGS)})")
    parser.add_argument("--pending", default="signoff/pending", help="open items under --root")
    parser.add_argument("--root", default=str(ROOT), help="folder that the configurations' paths start from")
    parser.add_argument("--sweep", default=DEFAULT_SWEEP,
                        help=f"folder of the OTA gain sweep (default: {DEFAULT_SWEEP})")
    parser.add_argument("--partial", action="store_true",
                        help="mark what the runs do not hold as missing, in place of failing")
    parser.add_argument("--no-plots", dest="plots", action="store_false",
                        help="write the fragments only, and leave the plots as they are")
    parser.add_argument("--out", default="doc",
                        help=f"folder of the plots; the fragments go in its {FRAGMENT_FOLDER}/ (default: doc)")
    arguments = parser.parse_args(argv)

    try:
        # read the configurations, open items and runs
        root = Path(arguments.root)
        configs = [read_config(root / name, root=root) for name in arguments.config or DEFAULT_CONFIGS]
        pending = read_pending(root / arguments.pending)
        names = [config.name for config in configs]
        runs = []
        for folder in arguments.runs:
            print(f"datasheet: reading {folder}")
            run = read_run(folder)
            if run.config not in names:
                raise DatasheetError(f"{folder} is a run of {run.config}, not of "
                                     + " or ".join(config_file(name) for name in names))
            runs.append(run)
        sweep = None
        if Path(arguments.sweep).is_dir() or not arguments.partial:
            print(f"datasheet: reading {arguments.sweep}")
            sweep = read_run(arguments.sweep)
        results = assemble(configs, runs, pending, arguments.partial)
        sources = Sources(configs, runs, results, arguments.partial)
        if sweep is None:
            sources.missing.append("the OTA gain sweep")

        # write the fragments and the plots
        out_dir = Path(arguments.out)
        out_dir.mkdir(parents=True, exist_ok=True)
        Writer(sources, sweep, out_dir, arguments.plots).write()
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if sources.missing:
        print(f"datasheet: partial, missing {', '.join(sources.missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
