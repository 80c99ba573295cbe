"""Running ngspice decks for the model and reading what they print.

Every deck is written into the run's folder ($SIGNOFF_DIR) and run there in batch mode on one
thread. A run fails, and the model with it, on a non-zero exit, on any line of the log that
reports an error, on a result that is missing, and on a result line that does not parse.
"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that did not give what the model needs."""


# Lines of an ngspice log that mean the run went wrong, even when ngspice exits 0.
FAILURE = re.compile(
    r"\berror\b|aborted|has no ac value|is not available|timestep too small|no such vector|"
    r"singular matrix|transient op|measure .* failed|not found|unknown (?:subckt|model)|"
    r"could not|cannot|can't",
    re.IGNORECASE,
)
# The kit's r3_cmc resistor warns on its own voltage range; that is no failure.
BENIGN = re.compile(r"OSDI\(debug\).*WARNING: V\(.*\) voltage is greater than specified by vmax")
RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# A singular matrix on the way to an operating point is no failure when gmin stepping then
# completes: with ideal trim currents the choppers' nodes start from a cluster with no DC path.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping completed", re.IGNORECASE)


def check_log(log):
    """Raise on the first line of an ngspice log that reports a failure."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line) or BENIGN.search(line):
            continue
        if SINGULAR.search(line) and any(RECOVERED.search(later) for later in lines[index + 1:index + 4]):
            continue
        raise SimulationError(f"ngspice reports: {line.strip()}")


def parse_results(log, names):
    """The values printed as 'name = number' for each of names; every one must be there once.

    A line that starts with one of the names but is not a finite number fails, as does a name
    that no line prints."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0].lower() not in names:
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"unparsed result line: {line.strip()}")
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"unparsed result line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"result {name} is not finite: {line.strip()}")
        if name in values:
            raise SimulationError(f"result {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"results not found: {', '.join(missing)}")
    return values


def read_table(path, columns, rows=None):
    """A table written by wrdata with wr_singlescale and wr_vecnames: header line, then numbers.

    Returns a dict of numpy arrays by column name. It fails on a missing file, a missing
    column, a short table, a line that is not numbers, or a value that is not finite."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    header = [word.lower() for word in lines[0].split()]
    table = []
    for line in lines[1:]:
        try:
            table.append([float(word) for word in line.split()])
        except ValueError:
            raise SimulationError(f"unparsed line in {path.name}: {line.strip()}") from None
        if len(table[-1]) != len(header):
            raise SimulationError(f"line of {len(table[-1])} values under {len(header)} names "
                                  f"in {path.name}")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path.name} has {len(data)} rows, {rows} expected")
    result = {}
    for name in columns:
        if name.lower() not in header:
            raise SimulationError(f"no column {name} in {path.name}")
        result[name] = data[:, header.index(name.lower())]
    return result


def run_deck(folder, name, text, results=()):
    """Writes NAME.sp in folder, runs it with ngspice and returns the named results.

    The log is kept as NAME.log beside the deck."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}")
    try:
        check_log(log)
        return parse_results(log, [result.lower() for result in results])
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None


LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\d+", re.IGNORECASE)


def mismatch_header(header, seed):
    """signoff's corner header with the kit's _mismatch section of each library and a fixed seed.

    signoff loads mismatch only for rows with samples, so the model does it itself: each
    .lib section is replaced by its _mismatch twin where the library has one (the kit has one
    for the MOS, resistor, capacitor and HBT libraries, none for the diodes)."""
    lines = []
    swapped = []
    seeded = False
    for line in header.splitlines():
        match = LIB.match(line)
        if match and not match[2].lower().endswith("_mismatch"):
            library, section = match[1], match[2]
            twin = section + "_mismatch"
            text = Path(library).read_text(errors="replace")
            if re.search(rf"^\s*\.lib\s+{re.escape(twin)}\s*$", text, re.IGNORECASE | re.MULTILINE):
                line = f".lib {library} {twin}"
                swapped.append(twin)
        if line.lower().startswith(".option") and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not any("mos" in section.lower() for section in swapped):
        raise SimulationError("the header loads no MOS library with a _mismatch section")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def header_parameter(header, name):
    """A .param value of the header (vdd), as a number."""
    match = re.search(rf"^\.param\s+.*\b{name}\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE)
    if not match:
        raise SimulationError(f"the header sets no parameter {name}")
    return float(match[1])


def subcircuit(text, name):
    """The text of one .subckt NAME ... .ends of a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name}")
    return match[0] + "\n"
