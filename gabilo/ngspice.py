"""ngspice batch runs"""

import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


_ERROR_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b(?!\s*=)",
    r"fatal",
    r"singular matrix",
    r"timestep too small",
    r"no such vector",
    r"\bmeas(ure)?\b.*\bfailed",
    r"\baborted\b",
    r"simulation interrupted",
    r"no simulations run",
    r"iteration limit reached",
    r"could not find",
    r"unable to find definition",
)]

_MEASURE_FAILURE = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error:\s*measure\s+(\S+)",
    r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed",
)]

_VALUE = re.compile(
    r"^\s*([A-Za-z_][\w.#:\[\]()+-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|\s+\w+\s*=)")

_DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


_STEPPING_START = re.compile(r"^\s*Note:\s*Starting\s+.*stepping", re.IGNORECASE)
_STEPPING_DONE = re.compile(r"^\s*Note:\s*.*stepping completed", re.IGNORECASE)


def errors(log, allow_failed_measures=False):
    found = []
    stepping = []
    inside = False
    for line in log.splitlines():
        # skip the title echo, which repeats the deck's first line as written
        if line.startswith("Circuit:"):
            continue
        if allow_failed_measures and any(pattern.search(line) for pattern in _MEASURE_FAILURE):
            continue

        # hold a singular matrix met while gmin or source stepping searches for the operating point, and drop it
        # once a stepping completes, because the point that ngspice then solved is exact
        if _STEPPING_START.search(line):
            inside = True
            continue
        if inside and _STEPPING_DONE.search(line):
            stepping.clear()
            inside = False
            continue
        if any(pattern.search(line) for pattern in _ERROR_PATTERNS):
            (stepping if inside and "singular matrix" in line.lower() else found).append(line.strip())
    return found + stepping


def run(deck_text, folder, name, allow_failed_measures=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(deck_text)

    # run in batch mode with both streams in the log
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                     stdout=log_file, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError(f"ngspice is not on PATH, so {deck} was not run") from None
    log = log_path.read_text(errors="replace")

    # check the exit code, the error lines and the data
    problems = errors(log, allow_failed_measures)
    quoted = "\n  ".join(problems[:5])
    if process.returncode != 0:
        detail = quoted or "\n  ".join(log.strip().splitlines()[-5:])
        raise SimulationError(f"ngspice exited with code {process.returncode} on {deck}, log {log_path}:\n  {detail}")
    if problems:
        raise SimulationError(f"ngspice reported {len(problems)} error lines on {deck}, log {log_path}:\n  {quoted}")
    rows = [int(count) for count in _DATA_ROWS.findall(log)]
    if not rows or max(rows) == 0:
        raise SimulationError(f"ngspice simulated nothing on {deck}, log {log_path} has no data rows")
    return log


def measures(log):
    values = {}
    failed = set()
    for line in log.splitlines():
        for pattern in _MEASURE_FAILURE:
            match = pattern.search(line)
            if match:
                failed.add(match.group(1).lower())
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    # drop every failed measure, because ngspice keeps its old value for a later print
    return {name: value for name, value in values.items() if name not in failed}


def require(found, names):
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"measures missing or failed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
