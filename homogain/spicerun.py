"""Block runs of a command bench"""

import os
import re
import subprocess
from pathlib import Path

from homogain.table import MeasurementError, read_scalars

# Lines of an ngspice log that void its results
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open input file|"
                        r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
RUN_MINUTES = 30


def signoff_environment():
    """Return the netlist, the header and the run folder that signoff gives a command."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set: run this bench under signoff")
    return [Path(os.environ[name]) for name in names]


def defined_subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(path, root, seen=()):
    """Return a deck's lines with the project's own includes expanded in place.

    Includes under the PDK stay as they are. A relative path is looked up
    beside the including file, then from the project root.
    """
    path = Path(path)
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error.strerror})") from None

    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "PDK_ROOT" not in words[1]:
            name = words[1].strip("'\"")
            for candidate in (path.parent / name, Path(root) / name):
                if candidate.is_file():
                    out += expand(candidate, root, seen + (path,))
                    break
            else:
                raise MeasurementError(f"{path}: include {name} not found")
        else:
            out.append(line)
    return out


def drop_subcircuits(lines, names):
    """Remove the definitions of the named subcircuits, which the signoff netlist gives."""
    out = []
    skipping = False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and re.match(r"^\s*\.ends\b", line, re.I):
            skipping = False
    if skipping:
        raise MeasurementError("a subcircuit has no .ends")
    return out


def assemble(deck, root, netlist, header):
    """Return the text of a deck with signoff's header and cell netlist in place of the project's copies."""
    cells = Path(netlist).read_text()
    lines = expand(deck, root)
    title, body = lines[0], drop_subcircuits(lines[1:], defined_subcircuits(cells))
    body = [line.replace("$ROOT", str(root)) for line in body]
    return "\n".join([title, Path(header).read_text(), cells] + body) + "\n"


def run_deck(deck, name, run_dir, root=None, netlist=None, header=None):
    """Run one deck with ngspice in the run folder and return its log's path and its CPU seconds.

    Any error line, a non-zero exit or a missing CPU time fails the run.
    """
    root = Path(root or Path.cwd()).resolve()
    if netlist is None or header is None:
        netlist, header, _ = signoff_environment()
    run_dir = Path(run_dir)
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(assemble(root / deck, root, netlist, header))

    print(f"running {name} ({deck})", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True,
                              text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran over {RUN_MINUTES} minutes") from None
    except OSError as error:
        raise MeasurementError(f"{name}: cannot run ngspice ({error.strerror})") from None
    log_path.write_text(done.stdout + done.stderr)

    errors = [match.group(0) for match in ERROR_LINE.finditer(done.stdout + done.stderr)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(errors[:3])}; "
                               f"see {log_path}")
    return log_path, read_scalars(log_path, ["cpu_s"])["cpu_s"]
