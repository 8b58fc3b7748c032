"""ngspice runs of the model's decks, one thread each, and the tables that they write."""

import os
import re
import subprocess

from vcomeas.wave import MeasureError, read_table

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                    r"timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """A run that failed, or left out a table that it should have written."""


def run(folder, name, text, tables=()):
    """Write NAME.sp in folder, run it, and return the tables it must write, by name."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    for table in tables:
        path = os.path.join(folder, table)
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        text_log = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    error = ERRORS.search(text_log)
    if error:
        raise SimulationError(f"{deck}: {error.group(0).strip()!r} in {log}")
    found = {}
    for table in tables:
        try:
            found[table] = read_table(os.path.join(folder, table))
        except MeasureError as problem:
            raise SimulationError(f"{deck}: {problem}") from None
    return found


def echoed(folder, name):
    """The name = number lines that a run's log holds."""
    values = {}
    with open(os.path.join(folder, name + ".log")) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values
