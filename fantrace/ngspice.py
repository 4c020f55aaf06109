import os
import re
import subprocess

import numpy as np

RESULT = re.compile(r"^result\s+(\w+)\s+(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small"
                     r"|.*singular matrix|.*no such vector)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def parse(log, names):
    """Values of the `result NAME VALUE` lines of a log; every name must be there once."""
    for line in log.splitlines():
        if FAILURE.match(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise SimulationError(f"result {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"result {name} is not a number: {text}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"result {name} is not finite: {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("no result for " + ", ".join(missing))
    return values


def run(deck, folder, stem, names, timeout=600):
    """Run one batch deck in folder and return its named results."""
    path = os.path.join(folder, stem + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", stem + ".sp"], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{stem}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise SimulationError(f"{stem}: ngspice exited with {done.returncode}")
    try:
        return parse(log, names)
    except SimulationError as error:
        raise SimulationError(f"{stem}: {error}") from None


def read_table(path, scale, columns, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column must be the named scale and rise. Every named column must be
    there, every value finite, and at least `rows` rows present.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty table")
    names, body = [name.lower() for name in lines[0]], lines[1:]
    if names[0] != scale:
        raise SimulationError(f"{path}: the first column is {names[0]}, not {scale}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path}: no column " + ", ".join(missing))
    if len(body) < rows:
        raise SimulationError(f"{path}: {len(body)} rows, needs {rows}")
    try:
        values = np.array([[float(word) for word in line] for line in body])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise SimulationError(f"{path}: the {scale} does not rise")
    return {name: values[:, names.index(name)] for name in [scale, *columns]}
