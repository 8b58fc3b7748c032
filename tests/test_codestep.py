import math
import os
import shutil

import pytest

from vcomeas import codestep
from vcomeas.wave import MeasureError
from conftest import sampled, write_table

PLAN = {"steps": 3, "first": 25e-9, "pitch": 110e-9, "wait": 100e-9, "window": 10e-9,
        "swing_start": 20e-9}
STOP = 355e-9
# frequency of each code held from the start
HELD = {2: 2.50e9, 1: 2.60e9, 0: 2.70e9, 3: 2.40e9}


def phase_signal(frequency_at):
    """A cosine whose frequency follows frequency_at(t), integrated on a fine grid."""
    grid = 1e-12
    cache = {"t": 0.0, "phase": 0.0}

    def signal(t):
        while cache["t"] < t:
            step = min(grid, t - cache["t"])
            cache["phase"] += 2 * math.pi * frequency_at(cache["t"]) * step
            cache["t"] += step
        return 0.5 * math.cos(cache["phase"])
    return signal


def stepped_run(errors=(0.0, 0.0, 0.0), vbv_jump=0.0, out_dip=1.0):
    """Codes 2, 1, 0, 3; after each step the frequency sits off the held one by its error."""
    codes = (2, 1, 0, 3)

    def frequency_at(t):
        index = 0 if t < PLAN["first"] else min(3, 1 + int((t - PLAN["first"]) // PLAN["pitch"]))
        offset = 0.0 if index == 0 else errors[index - 1] * 1e6
        return HELD[codes[index]] + offset

    time, vdiff = sampled(phase_signal(frequency_at), STOP)
    outdiff = [0.3 * out_dip if t > PLAN["first"] + PLAN["pitch"] else 0.3 for t in time]
    outdiff = [level * math.cos(2 * math.pi * 2.5e9 * t) for level, t in zip(outdiff, time)]
    vbv = [1.33 + 1e-3 * t / 1e-6 + (vbv_jump if t > 100e-9 else 0.0) for t in time]
    vbb = [1.30 + 1e-3 * t / 1e-6 for t in time]
    return {"time": time, "vdiff": vdiff, "outdiff": outdiff, "vbv": vbv, "vbb": vbb}


def held_run(code, stop=STOP):
    time, vdiff = sampled(lambda t: 0.5 * math.cos(2 * math.pi * HELD[code] * t), stop)
    drift = [1e-3 * t / 1e-6 for t in time]
    return {"time": time, "vdiff": vdiff, "vbv": [1.33 + d for d in drift],
            "vbb": [1.30 + d for d in drift]}


def references():
    return {1: held_run(1, 130e-9), 0: held_run(0, 240e-9), 3: held_run(3)}


def test_errors_come_with_their_sign_and_size():
    values = codestep.figures(stepped_run(errors=(0.5, -2.0, 1.0)), references(), PLAN)
    assert values["f_error_code1_mhz"] == pytest.approx(0.5, abs=0.05)
    assert values["f_error_code0_mhz"] == pytest.approx(-2.0, abs=0.05)
    assert values["f_error_code3_mhz"] == pytest.approx(1.0, abs=0.05)
    assert values["f_error_worst_mhz"] == pytest.approx(-2.0, abs=0.05)
    assert values["f_code0_ghz"] == pytest.approx(2.70, rel=1e-5)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert codestep.worst([0.3, -1.2, 0.9]) == -1.2
    assert codestep.worst([-1.2, 0.3, 1.5]) == 1.5
    with pytest.raises(MeasureError):
        codestep.worst([])


def test_held_drift_is_taken_out_of_the_bias_steps():
    values = codestep.figures(stepped_run(vbv_jump=-3e-3), references(), PLAN)
    assert values["vbv_step_mv"] == pytest.approx(-3.0, abs=0.01)
    assert values["vbb_step_mv"] == pytest.approx(0.0, abs=0.01)


def test_smallest_buffer_swing():
    values = codestep.figures(stepped_run(out_dip=0.8), references(), PLAN)
    assert values["buffer_swing_min_mv"] == pytest.approx(240.0, rel=5e-3)
    values = codestep.figures(stepped_run(), references(), PLAN)
    assert values["buffer_swing_min_mv"] == pytest.approx(300.0, rel=5e-3)


def test_missing_reference_fails():
    partial = references()
    del partial[0]
    with pytest.raises(MeasureError):
        codestep.figures(stepped_run(), partial, PLAN)


def test_short_reference_fails():
    short = references()
    short[3] = held_run(3, 300e-9)
    with pytest.raises(MeasureError):
        codestep.figures(stepped_run(), short, PLAN)


def test_wrong_step_count_fails():
    with pytest.raises(MeasureError):
        codestep.figures(stepped_run(), references(), dict(PLAN, steps=2))


def write_folder(folder, run, refs):
    write_table(os.path.join(folder, "codestep_run.dat"),
                ["time", "vdiff", "outdiff", "vbv", "vbb"],
                [run[name] for name in ("time", "vdiff", "outdiff", "vbv", "vbb")])
    for code, ref in refs.items():
        write_table(os.path.join(folder, f"codestep_code{code}.dat"),
                    ["time", "vdiff", "vbv", "vbb"],
                    [ref[name] for name in ("time", "vdiff", "vbv", "vbb")])
    with open(os.path.join(folder, "codestep_plan.txt"), "w") as handle:
        for key, value in PLAN.items():
            handle.write(f"{key} = {value}\n")


def test_folder_round_trip(tmp_path):
    write_folder(tmp_path, stepped_run(errors=(0.0, 0.7, 0.0)), references())
    values = codestep.figures(*codestep.load(str(tmp_path)))
    assert values["f_error_worst_mhz"] == pytest.approx(0.7, abs=0.05)


def test_garbled_reference_file_fails(tmp_path, cases):
    write_folder(tmp_path, stepped_run(), references())
    shutil.copy(os.path.join(cases, "wrdata_garbled.dat"),
                os.path.join(tmp_path, "codestep_code0.dat"))
    with pytest.raises(MeasureError):
        codestep.load(str(tmp_path))


def test_missing_run_file_fails(tmp_path):
    write_folder(tmp_path, stepped_run(), references())
    os.remove(os.path.join(tmp_path, "codestep_run.dat"))
    with pytest.raises(MeasureError):
        codestep.load(str(tmp_path))
