"""Mode-step figures: tail current and frequency after ISS_1_EN changes while running."""

import os

from . import osc
from .startup import load_run, mean_in
from .wave import MeasureError, print_figures, read_plan


def state(run, start, stop):
    """Mean tail current and frequency over a window."""
    current = mean_in(run["time"], run["itail"], start, stop)
    if current <= 0:
        raise MeasureError(f"no tail current between {start:.4g} and {stop:.4g} s")
    return current, osc.frequency(run["time"], run["vdiff"], start, stop)


def figures(rise, fall, plan):
    """Each run is judged against the other's state before its edge, which is the mode it
    steps into, held from the operating point on."""
    edge = plan["edge"]
    check = edge + plan["check"]
    half = plan["window"] / 2
    for run in (rise, fall):
        if check + half > run["time"][-1] * (1 + 1e-9):
            raise MeasureError(f"the run ends at {run['time'][-1]:.4g} s, "
                               f"before {check + half:.4g} s")
    low, f_low = state(rise, plan["before_start"], edge)
    high, f_high = state(fall, plan["before_start"], edge)
    rise_current, rise_freq = state(rise, check - half, check + half)
    fall_current, fall_freq = state(fall, check - half, check + half)
    return {
        "itail_low_ma": 1e3 * low,
        "itail_high_ma": 1e3 * high,
        "itail_kick_rise_pct": 100 * (high - rise_current) / high,
        "itail_kick_fall_pct": 100 * (low - fall_current) / low,
        "f_step_rise_mhz": (f_high - f_low) / 1e6,
        "f_error_rise_mhz": (rise_freq - f_high) / 1e6,
        "f_error_fall_mhz": (fall_freq - f_low) / 1e6,
    }


def load(folder):
    plan = read_plan(os.path.join(folder, "modestep_plan.txt"))
    return figures(load_run(os.path.join(folder, "modestep_rise.dat")),
                   load_run(os.path.join(folder, "modestep_fall.dat")), plan)


if __name__ == "__main__":
    print_figures(load, description=__doc__)
