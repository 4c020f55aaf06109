import os
import re
import selectors
import subprocess
import time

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


class Session:
    """One ngspice process in pipe mode, given its commands a group at a time.

    A trim search keeps its circuit loaded between codes this way, where a batch run per
    code would read the kit's models and expand the netlist again for every step.
    """

    def __init__(self, deck, folder, stem, timeout=600):
        self.stem, self.timeout, self.count = stem, timeout, 0
        with open(os.path.join(folder, stem + ".sp"), "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(folder, stem + ".log"), "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", stem + ".sp"], cwd=folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not on PATH") from None
        self.pending = b""

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def measure(self, commands, names):
        """Run a group of commands and return the named results that it echoed."""
        self.count += 1
        marker = f"end of group {self.count}"
        try:
            self.process.stdin.write(("\n".join([*commands, f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.stem}: ngspice has exited") from None
        text = self._read_until(marker)
        try:
            return parse(text, names)
        except SimulationError as error:
            raise SimulationError(f"{self.stem}: {error}") from None

    def _read_until(self, marker):
        # ngspice echoes each command behind its prompt, so the marker counts only on a line of its own
        deadline = time.monotonic() + self.timeout
        lines = []
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                while b"\n" in self.pending:
                    line, self.pending = self.pending.split(b"\n", 1)
                    line = line.decode(errors="replace")
                    self.log.write(line + "\n")
                    if line.strip() == marker:
                        return "\n".join(lines)
                    lines.append(line)
                remaining = deadline - time.monotonic()
                if remaining <= 0 or not selector.select(remaining):
                    raise SimulationError(f"{self.stem}: ngspice ran past {self.timeout} s")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    lines.append(self.pending.decode(errors="replace"))
                    self.log.write(lines[-1])
                    last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
                    raise SimulationError(f"{self.stem}: ngspice exited before the group ended ({last})")
                self.pending += chunk

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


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
