"""Production test of gain and offset"""

import math
import re
import sys
from pathlib import Path

# Fields of a record
LEVELS = ("vref_v", "vta_v", "vtb_v")
SAMPLES = ("zero_v", "step_v")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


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


def parse_record(text):
    """Return the levels and the sampled outputs of a record.

    Each line is 'name = value' in volts, or a comment after '#'. The levels
    vref_v, vta_v and vtb_v are given once. zero_v and step_v are the settled
    outputs of test-zero and test-step rows, one line for each row sampled,
    and are averaged.
    """
    levels, samples = {}, {name: [] for name in SAMPLES}
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise RecordError(f"line {line_number}: not 'name = value': {raw.strip()!r}")
        name, value = match.group(1).lower(), match.group(2)
        if name in LEVELS:
            if name in levels:
                raise RecordError(f"line {line_number}: {name} is given twice")
            levels[name] = _number(value, name, line_number)
        elif name in SAMPLES:
            samples[name].append(_number(value, name, line_number))
        else:
            raise RecordError(f"line {line_number}: unknown field {name}")

    missing = [name for name in LEVELS if name not in levels]
    missing += [name for name in SAMPLES if not samples[name]]
    if missing:
        raise RecordError(f"missing field {', '.join(missing)}")
    return levels, {name: sum(values) / len(values) for name, values in samples.items()}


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


def read_record(path):
    """Return the tester's figures of a record file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    levels, samples = parse_record(text)
    return tester_figures(samples["zero_v"], samples["step_v"], levels["vta_v"], levels["vtb_v"], levels["vref_v"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m homogain.tester RECORD", file=sys.stderr)
        return 2
    try:
        figures = read_record(argv[0])
    except RecordError as error:
        print(f"homogain.tester: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
