"""Start-up figures: ISS_EN edge to 90% of the final tank swing."""

import argparse
import os

from . import osc
from .wave import MeasureError, column, fail, read_plan, read_table, run_dir

KICK_LOW_V = 0.7e-3
KICK_HIGH_V = 1.4e-3


def mean_in(time, value, start, stop):
    _, span = osc.window(time, value, start, stop)
    return sum(span) / len(span)


def figures(edge, running, plan):
    """Figures from the run with the ISS_EN edge and the run that starts running."""
    edge_time, edge_vdiff = edge["time"], edge["vdiff"]
    run_time, run_vdiff = running["time"], running["vdiff"]
    final_start, final_stop = plan["final_start"], plan["final_stop"]
    check_start, check_stop = plan["check_start"], plan["check_stop"]

    kick = osc.kick(edge_time, edge_vdiff, plan["kick_start"], plan["kick_stop"],
                    KICK_LOW_V, KICK_HIGH_V)
    final = osc.amplitude(run_time, run_vdiff, final_start, final_stop)
    t90 = osc.settle_time(edge_time, edge_vdiff, final, 0.9, plan["edge"]) - plan["edge"]
    f_final = osc.frequency(run_time, run_vdiff, final_start, final_stop)
    f_check = osc.frequency(edge_time, edge_vdiff, check_start, check_stop)
    itail_check = mean_in(edge_time, edge["itail"], check_start, check_stop)
    itail_final = mean_in(run_time, running["itail"], final_start, final_stop)
    if itail_final <= 0:
        raise MeasureError(f"no tail current in the running run ({itail_final:.3g} A)")
    return {
        "t90_ns": t90 * 1e9,
        "kick_mv": kick * 1e3,
        "final_swing_mv": final * 1e3,
        "f_final_ghz": f_final / 1e9,
        "f_error_mhz": (f_check - f_final) / 1e6,
        "itail_150ns_ma": 1e3 * itail_check,
        "itail_final_ma": 1e3 * itail_final,
        "itail_kick_pct": 100 * (itail_final - itail_check) / itail_final,
    }


def load_run(path):
    table = read_table(path)
    return {name: column(table, name, path) for name in ("time", "vdiff", "itail")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=None)
    args = parser.parse_args(argv)
    folder = args.folder or run_dir()
    try:
        plan = read_plan(os.path.join(folder, "startup_plan.txt"))
        values = figures(load_run(os.path.join(folder, "startup_edge.dat")),
                         load_run(os.path.join(folder, "startup_run.dat")), plan)
    except (MeasureError, KeyError) as error:
        fail(error)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
