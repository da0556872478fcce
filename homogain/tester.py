"""Production test of gain and offset

A record may give the mode it was taken in as nominal_gain = 1, 2, 4 or 8,
and the gain limits are then taken about that gain. A record without the
line was taken in the specification's mode and is judged at a gain of 4. The
gain itself is always measured from the two injected levels.
"""

import math
import re
import statistics
import sys
from pathlib import Path

from homogain.gain import GAINS, OUTPUT_RANGE_V, SPECIFICATION_GAIN, TEST_LEVELS_V

# Fields of a record
LEVELS = ("vref_v", "vta_v", "vtb_v")
SAMPLES = ("zero_v", "step_v")
GAIN_FIELD = "nominal_gain"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COLUMN_LINE = re.compile(r"column(?:\s+(.*))?", re.IGNORECASE)

# Test limits of a column
# The offset bound is that of the row offset_after_cds, 2500 uV at the input.
GAIN_TOLERANCE = 0.01
OFFSET_IN_LIMIT_MV = 2.5

# Exit status of a bank record with a failing column, after its figures
EXIT_FAILED_COLUMNS = 3


class RecordError(ValueError):
    """A record that gives no figure."""


def _number(text, name, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line_number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line_number}: {name} is not finite: {text!r}")
    return value


def _field(line, raw, line_number):
    """Return the lower-case name and the value text of a 'name = value' line."""
    match = LINE.match(line)
    if not match:
        raise RecordError(f"line {line_number}: not 'name = value': {raw.strip()!r}")
    return match.group(1).lower(), match.group(2)


def _set_level(levels, name, value, line_number):
    if name in levels:
        raise RecordError(f"line {line_number}: {name} is given twice")
    levels[name] = _number(value, name, line_number)
    if name == GAIN_FIELD:
        if levels[name] not in GAINS:
            raise RecordError(f"line {line_number}: {name} is {value}, not one of {', '.join(map(str, GAINS))}")
        levels[name] = int(levels[name])


def parse_record(text):
    """Return the levels and the sampled outputs of a record.

    Each line is 'name = value' in volts, or a comment after '#'. The levels
    vref_v, vta_v and vtb_v are given once, and so is nominal_gain where the
    record gives it. zero_v and step_v are the settled outputs of test-zero
    and test-step rows, one line for each row sampled, and are averaged. The
    levels returned hold nominal_gain, 4 when the record does not give it.
    """
    levels, samples = {}, {name: [] for name in SAMPLES}
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, value = _field(line, raw, line_number)
        if name in LEVELS or name == GAIN_FIELD:
            _set_level(levels, name, value, line_number)
        elif name in SAMPLES:
            samples[name].append(_number(value, name, line_number))
        else:
            raise RecordError(f"line {line_number}: unknown field {name}")

    missing = [name for name in LEVELS if name not in levels]
    missing += [name for name in SAMPLES if not samples[name]]
    if missing:
        raise RecordError(f"missing field {', '.join(missing)}")
    levels.setdefault(GAIN_FIELD, SPECIFICATION_GAIN)
    check_range(levels)
    return levels, {name: sum(values) / len(values) for name, values in samples.items()}


def check_range(levels):
    """Refuse levels whose step drives the output beyond its range at the record's gain.

    The gain-4 levels give 2 V at gain 8, so a record at another gain must
    carry that gain's own levels.
    """
    gain = levels[GAIN_FIELD]
    swing = gain * (levels["vta_v"] - levels["vtb_v"])
    if swing > OUTPUT_RANGE_V:
        vta, vtb = TEST_LEVELS_V[gain]
        raise RecordError(f"the levels step the output by {swing:g} V at gain {gain}, beyond its"
                          f" {OUTPUT_RANGE_V:g} V range; gain {gain} takes vta_v = {vta:g} and vtb_v = {vtb:g}")


def tester_figures(y_zero, y_step, vta_v, vtb_v, vref_v):
    """Return gain and offset from the settled outputs of the zero and step rows.

    The zero row holds S_TA in both phases. The step row connects VTA in the
    reset phase and VTB in the signal phase, so its output rises by the gain
    times VTA - VTB. VTB above VTA would drive the output below VREF, out of
    its range, so that order is refused.
    """
    if vta_v == vtb_v:
        raise RecordError("the injected levels are equal, so there is no step")
    if vta_v < vtb_v:
        raise RecordError(f"vta_v ({vta_v} V) lies below vtb_v ({vtb_v} V): the levels are in the wrong order")
    if y_step == y_zero:
        raise RecordError("the step row's output equals the zero row's, so the step is zero")
    gain = (y_step - y_zero) / (vta_v - vtb_v)
    offset = y_zero - vref_v
    return {"gain_test": gain, "offset_out_mv": 1e3 * offset, "offset_in_mv": 1e3 * offset / gain}


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise RecordError(f"cannot read {path} as text (byte {error.start} is"
                          f" 0x{error.object[error.start]:02x}, not UTF-8)") from None


def read_record(path):
    """Return the tester's figures of a record file."""
    levels, samples = parse_record(_read_text(path))
    return tester_figures(samples["zero_v"], samples["step_v"], levels["vta_v"], levels["vtb_v"], levels["vref_v"])


# Records of a bank

def _column_line(line):
    return "=" not in line and COLUMN_LINE.fullmatch(line) is not None


def is_bank_record(text):
    """Return whether a record holds column blocks."""
    return any(_column_line(raw.split("#", 1)[0].strip()) for raw in text.splitlines())


def parse_bank_record(text):
    """Return the levels and each column's averaged outputs of a bank's record.

    The levels and nominal_gain come once, before the first 'column N' line,
    because every column of a bank runs in one mode. Each column line opens
    the block of column N, and the zero_v and step_v lines up to the next
    column line are that column's samples.
    """
    levels, columns, current = {}, {}, None
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue

        # open a column block
        if _column_line(line):
            label = COLUMN_LINE.fullmatch(line).group(1) or ""
            if not re.fullmatch(r"[0-9]+", label):
                raise RecordError(f"line {line_number}: not 'column N' with a whole number: {raw.strip()!r}")
            number = int(label)
            if number in columns:
                raise RecordError(f"line {line_number}: column {number} is given twice"
                                  f" (first at line {columns[number]['line']})")
            current = columns[number] = {"line": line_number, **{name: [] for name in SAMPLES}}
            continue

        name, value = _field(line, raw, line_number)
        if name in LEVELS or name == GAIN_FIELD:
            if current is not None:
                raise RecordError(f"line {line_number}: {name} lies in a column block;"
                                  " give the levels once, before the first column line")
            _set_level(levels, name, value, line_number)
        elif name in SAMPLES:
            if current is None:
                raise RecordError(f"line {line_number}: {name} lies outside any column block")
            current[name].append(_number(value, name, line_number))
        else:
            raise RecordError(f"line {line_number}: unknown field {name}")

    # check that every column is whole
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise RecordError(f"missing field {', '.join(missing)}")
    levels.setdefault(GAIN_FIELD, SPECIFICATION_GAIN)
    check_range(levels)
    for number, column in columns.items():
        if not any(column[name] for name in SAMPLES):
            raise RecordError(f"column {number} (line {column['line']}) has no samples")
        missing = [name for name in SAMPLES if not column[name]]
        if missing:
            raise RecordError(f"column {number} (line {column['line']}): missing field {', '.join(missing)}")
    if len(columns) < 2:
        raise RecordError("a bank record needs two columns or more for its spread;"
                          " write a single channel's record without a column line")
    averaged = {number: {name: statistics.fmean(columns[number][name]) for name in SAMPLES}
                for number in sorted(columns)}
    return levels, averaged


def gain_limits(nominal_gain):
    """Return the lowest and highest gain that pass at a nominal gain."""
    return nominal_gain * (1 - GAIN_TOLERANCE), nominal_gain * (1 + GAIN_TOLERANCE)


def column_verdict(figures, nominal_gain):
    """Return the reasons that a column fails the test limits at its nominal gain, none when it passes."""
    failures = []
    low, high = gain_limits(nominal_gain)
    if not low <= figures["gain_test"] <= high:
        failures.append(f"gain_test outside {low:g} to {high:g}")
    if abs(figures["offset_in_mv"]) > OFFSET_IN_LIMIT_MV:
        failures.append(f"offset_in_mv beyond {OFFSET_IN_LIMIT_MV:g} mV")
    return failures


def bank_figures(levels, columns):
    """Return each column's figures and verdict, and the spread over the columns."""
    nominal = levels[GAIN_FIELD]
    figures = {}
    for number, samples in columns.items():
        try:
            column = tester_figures(samples["zero_v"], samples["step_v"], levels["vta_v"], levels["vtb_v"],
                                    levels["vref_v"])
        except RecordError as error:
            raise RecordError(f"column {number}: {error}") from None
        column["failures"] = column_verdict(column, nominal)
        column["passed"] = not column["failures"]
        figures[number] = column

    # spread over the columns, sample standard deviations
    numbers = list(figures)
    gains = [figures[number]["gain_test"] for number in numbers]
    offsets = [figures[number]["offset_in_mv"] for number in numbers]
    gain_worst = max(numbers, key=lambda number: abs(figures[number]["gain_test"] - nominal))
    offset_worst = max(numbers, key=lambda number: abs(figures[number]["offset_in_mv"]))
    failed = [number for number in numbers if not figures[number]["passed"]]
    spread = {"columns": len(numbers),
              "gain_mean": statistics.fmean(gains),
              "gain_sigma_over_mean": statistics.stdev(gains) / statistics.fmean(gains),
              "offset_in_mean_mv": statistics.fmean(offsets),
              "offset_in_sigma_mv": statistics.stdev(offsets),
              "gain_worst": figures[gain_worst]["gain_test"], "gain_worst_column": gain_worst,
              "offset_in_worst_mv": figures[offset_worst]["offset_in_mv"], "offset_in_worst_column": offset_worst,
              "columns_failed": len(failed)}
    return {"columns": figures, "spread": spread, "failed": failed, "nominal_gain": nominal}


def read_bank_record(path):
    """Return each column's figures and verdict, and the spread, of a bank's record file."""
    return bank_figures(*parse_bank_record(_read_text(path)))


def bank_lines(bank):
    """Return the printed lines of a bank's figures."""
    lines = []
    for number, figures in bank["columns"].items():
        values = ", ".join(f"{name} = {figures[name]:.7g}" for name in ("gain_test", "offset_out_mv", "offset_in_mv"))
        verdict = "pass" if figures["passed"] else f"fail ({'; '.join(figures['failures'])})"
        lines.append(f"column {number}: {values}, {verdict}")
    for name, value in bank["spread"].items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")
    lines.append(f"{GAIN_FIELD} = {bank['nominal_gain']}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m homogain.tester RECORD", file=sys.stderr)
        return 2
    try:
        text = _read_text(argv[0])
        if is_bank_record(text):
            bank = bank_figures(*parse_bank_record(text))
        else:
            bank = None
            levels, samples = parse_record(text)
            figures = tester_figures(samples["zero_v"], samples["step_v"], levels["vta_v"], levels["vtb_v"],
                                     levels["vref_v"])
    except RecordError as error:
        print(f"homogain.tester: {argv[0]}: {error}", file=sys.stderr)
        return 1
    if bank is not None:
        print("\n".join(bank_lines(bank)))
        return EXIT_FAILED_COLUMNS if bank["failed"] else 0
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
