"""Reading what the decks write."""

import math
import os
import sys


class MeasureError(Exception):
    """A waveform or plan that can't give the figure asked for."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite: {field!r}")
            column.append(value)
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(names, columns))


def read_plan(path):
    """The key = value lines that a deck writes beside its waveforms."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    plan = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            key, sep, value = line.partition("=")
            try:
                if not sep:
                    raise ValueError
                plan[key.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not key = number: {line.strip()!r}") from None
    return plan


def column(table, name, path=""):
    """One named column, or an error naming what the file holds."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"{path}: no column {name!r} among {sorted(table)}")


def head_commit(folder="."):
    """The short hash of the commit checked out in folder."""
    import subprocess

    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise MeasureError(f"no commit in {folder}: {problem}") from None
    return result.stdout.strip()


def run_dir():
    """The run folder that signoff names, or the working folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def fail(error):
    """Print why a figure is missing and exit non-zero, so the run fails."""
    print(f"measurement failed: {error}", file=sys.stderr)
    sys.exit(1)


def print_figures(compute, argv=None, description=None):
    """Command line of a bench's post script: compute(folder) gives the figures, which are
    printed as name = value; a figure that can't be had fails the run."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=None)
    args = parser.parse_args(argv)
    try:
        values = compute(args.folder or run_dir())
    except (MeasureError, KeyError) as error:
        fail(error)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
