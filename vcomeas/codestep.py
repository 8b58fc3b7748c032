"""Code-step figures: frequency error, bias steps and buffer swing after band code changes."""

import os

from . import osc
from .wave import MeasureError, column, print_figures, read_plan, read_table

# codes after each step of the run, which starts at code 2
CODES = (1, 0, 3)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def departure(run, held, name, start):
    """Largest departure of a node from its value at start, less the held run's own drift
    over the same time, with its sign."""
    time = run["time"]
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"the run does not hold {start:.4g} s")
    stop = min(time[-1], held["time"][-1])
    span_time, span = osc.window(time, run[name], start, stop)
    drift = [osc.value_at(held["time"], held[name], moment) for moment in span_time]
    return worst([(sample - span[0]) - (moved - drift[0]) for sample, moved in zip(span, drift)])


def figures(run, references, plan):
    """Figures from the stepped run and the runs that hold each code from the start."""
    steps = int(plan["steps"])
    if steps != len(CODES) or steps != plan["steps"]:
        raise MeasureError(f"steps = {plan['steps']}, expected {len(CODES)}")
    time = run["time"]
    half = plan["window"] / 2
    values = {}
    errors = []
    for index, code in enumerate(CODES):
        edge = plan["first"] + index * plan["pitch"]
        check = edge + plan["wait"]
        if check + half > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {check + half:.4g} s")
        reference = references.get(code)
        if reference is None:
            raise MeasureError(f"no reference run for code {code}")
        stepped = osc.frequency(time, run["vdiff"], check - half, check + half)
        held = osc.frequency(reference["time"], reference["vdiff"], check - half, check + half)
        error = (stepped - held) / 1e6
        values[f"f_error_code{code}_mhz"] = error
        values[f"f_code{code}_ghz"] = held / 1e9
        errors.append(error)
    values["f_error_worst_mhz"] = worst(errors)

    # the last code is held longest, to the end of the run
    held = references[CODES[-1]]
    values["vbv_step_mv"] = 1e3 * departure(run, held, "vbv", plan["first"])
    values["vbb_step_mv"] = 1e3 * departure(run, held, "vbb", plan["first"])
    peaks = [peak for peak_time, peak in osc.envelope(time, run["outdiff"])
             if peak_time >= plan["swing_start"]]
    if len(peaks) < 2:
        raise MeasureError("no buffer output after the start")
    # the last half cycle may be cut off by the end of the run
    values["buffer_swing_min_mv"] = 1e3 * min(peaks[:-1])
    return values


def load(folder):
    plan = read_plan(os.path.join(folder, "codestep_plan.txt"))
    path = os.path.join(folder, "codestep_run.dat")
    table = read_table(path)
    run = {name: column(table, name, path)
           for name in ("time", "vdiff", "outdiff", "vbv", "vbb")}
    references = {}
    for code in CODES:
        path = os.path.join(folder, f"codestep_code{code}.dat")
        table = read_table(path)
        references[code] = {name: column(table, name, path)
                            for name in ("time", "vdiff", "vbv", "vbb")}
    return run, references, plan


if __name__ == "__main__":
    print_figures(lambda folder: figures(*load(folder)), description=__doc__)
