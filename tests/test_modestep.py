import math
import os

import pytest

from vcomeas import modestep
from vcomeas.wave import MeasureError
from conftest import sampled, write_table

PLAN = {"edge": 50e-9, "before_start": 30e-9, "check": 150e-9, "window": 10e-9}
STOP = 210e-9


def run(before, after, f_before, f_after, settle=20e-9):
    """Tail current and frequency that step at the edge and hold their new values after
    settle."""
    def current(t):
        if t < PLAN["edge"]:
            return before
        share = min(1.0, (t - PLAN["edge"]) / settle)
        return before + share * (after - before)

    phase = {"t": 0.0, "value": 0.0}

    def vdiff(t):
        while phase["t"] < t:
            step = min(1e-12, t - phase["t"])
            frequency = f_before if phase["t"] < PLAN["edge"] else f_after
            phase["value"] += 2 * math.pi * frequency * step
            phase["t"] += step
        return 0.6 * math.sin(phase["value"])

    time, wave = sampled(vdiff, STOP)
    return {"time": time, "vdiff": wave, "itail": [current(t) for t in time]}


def test_kicks_and_steps_have_their_signs():
    rise = run(2.0e-3, 2.94e-3, 2.70e9, 2.686e9)
    fall = run(3.0e-3, 2.05e-3, 2.685e9, 2.701e9)
    values = modestep.figures(rise, fall, PLAN)
    assert values["itail_low_ma"] == pytest.approx(2.0)
    assert values["itail_high_ma"] == pytest.approx(3.0)
    assert values["itail_kick_rise_pct"] == pytest.approx(2.0)
    assert values["itail_kick_fall_pct"] == pytest.approx(-2.5)
    assert values["f_step_rise_mhz"] == pytest.approx(-15.0, abs=0.1)
    assert values["f_error_rise_mhz"] == pytest.approx(1.0, abs=0.1)
    assert values["f_error_fall_mhz"] == pytest.approx(1.0, abs=0.1)


def test_runs_swapped_give_other_figures():
    rise = run(2.0e-3, 2.94e-3, 2.70e9, 2.686e9)
    fall = run(3.0e-3, 2.05e-3, 2.685e9, 2.701e9)
    values = modestep.figures(fall, rise, PLAN)
    assert values["itail_low_ma"] == pytest.approx(3.0)
    assert values["itail_kick_rise_pct"] == pytest.approx(100 * (2.0 - 2.05) / 2.0)


def test_no_tail_current_fails():
    rise = run(0.0, 0.0, 2.70e9, 2.686e9)
    fall = run(3.0e-3, 2.05e-3, 2.685e9, 2.701e9)
    with pytest.raises(MeasureError):
        modestep.figures(rise, fall, PLAN)


def test_short_run_fails():
    rise = run(2.0e-3, 2.94e-3, 2.70e9, 2.686e9)
    fall = run(3.0e-3, 2.05e-3, 2.685e9, 2.701e9)
    cut = {name: values[:len(values) // 2] for name, values in fall.items()}
    with pytest.raises(MeasureError):
        modestep.figures(rise, cut, PLAN)


def test_missing_file_fails(tmp_path):
    with open(os.path.join(tmp_path, "modestep_plan.txt"), "w") as handle:
        for key, value in PLAN.items():
            handle.write(f"{key} = {value}\n")
    rise = run(2.0e-3, 2.94e-3, 2.70e9, 2.686e9)
    write_table(os.path.join(tmp_path, "modestep_rise.dat"), ["time", "vdiff", "itail"],
                [rise["time"], rise["vdiff"], rise["itail"]])
    with pytest.raises(MeasureError):
        modestep.load(str(tmp_path))
