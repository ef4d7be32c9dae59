import math
import re
import subprocess
from pathlib import Path

import numpy as np

# lines that void a run even when ngspice exits with 0
FAILURES = re.compile(r"^\s*(error\b|.*\btimestep too small\b|.*\bsingular matrix\b|.*\bno convergence\b"
                      r"|.*\bnot found\b|.*\bunknown (subckt|model|parameter)\b)", re.IGNORECASE)
FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, timeout=900):
    folder = Path(folder)
    path = folder / deck.name
    log = path.with_suffix(".log")
    path.write_text(deck.text)
    with open(log, "w") as out:
        try:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path.name}: no end after {timeout} s") from None
    text = log.read_text(errors="replace")
    check_log(path.name, status, text)
    return text


def check_log(name, status, text):
    if status != 0:
        raise SimulationError(f"{name}: ngspice exited with {status}")
    failed = [line for line in text.splitlines() if FAILURES.match(line)]
    if failed:
        raise SimulationError(f"{name}: {failed[0].strip()}")


def figures(text, names):
    # every name exactly once, as a finite number
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the log: {', '.join(missing)}")
    return found


def table(path, columns):
    # wrdata writes an x column before every vector
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"{2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


class Deck:
    def __init__(self, name, text):
        self.name = name
        self.text = text
