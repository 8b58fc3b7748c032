import math

import pytest

from vcomeas import startup
from vcomeas.wave import MeasureError
from conftest import sampled

PLAN = {"edge": 0.0, "kick_start": 0.0, "kick_stop": 60e-12, "check_start": 145e-9,
        "check_stop": 155e-9, "final_start": 130e-9, "final_stop": 150e-9}
FREQ = 2.3e9


def edge_run(kick, final, tau, delay=2e-9, freq=FREQ, itail=2e-3):
    """Kick of the given size at 30 ps, growth after a delay, settling to final."""
    def signal(t):
        if t < 30e-12:
            return 0.0
        growth = kick * math.exp(max(0.0, t - delay) / tau)
        size = min(final, growth) if growth < final else final
        return size * math.cos(2 * math.pi * freq * (t - 30e-12))
    time, vdiff = sampled(signal, 160e-9, step=10e-12)
    return {"time": time, "vdiff": vdiff, "itail": [itail] * len(time)}


def running_run(final, freq=FREQ, itail=2.05e-3):
    time, vdiff = sampled(lambda t: final * math.sin(2 * math.pi * freq * t), 150e-9)
    return {"time": time, "vdiff": vdiff, "itail": [itail] * len(time)}


def test_known_start_up():
    tau = 1.5e-9
    values = startup.figures(edge_run(1e-3, 0.4, tau), running_run(0.4), PLAN)
    expected = 2e-9 + tau * math.log(0.9 * 0.4 / 1e-3)
    assert values["t90_ns"] == pytest.approx(expected * 1e9, abs=0.3)
    assert values["kick_mv"] == pytest.approx(1.0, rel=1e-2)
    assert values["final_swing_mv"] == pytest.approx(400, rel=1e-3)
    assert values["f_error_mhz"] == pytest.approx(0.0, abs=0.5)
    assert values["itail_150ns_ma"] == pytest.approx(2.0)
    assert values["itail_final_ma"] == pytest.approx(2.05)
    assert values["itail_kick_pct"] == pytest.approx(100 * 0.05 / 2.05)


def test_overshoot_gives_a_negative_kick():
    values = startup.figures(edge_run(1e-3, 0.4, 1.5e-9, itail=2.1e-3), running_run(0.4), PLAN)
    assert values["itail_kick_pct"] == pytest.approx(-100 * 0.05 / 2.05)


def test_running_run_without_tail_current_fails():
    with pytest.raises(MeasureError):
        startup.figures(edge_run(1e-3, 0.4, 1.5e-9), running_run(0.4, itail=0.0), PLAN)


def test_slower_growth_gives_a_later_time():
    fast = startup.figures(edge_run(1e-3, 0.4, 1e-9), running_run(0.4), PLAN)["t90_ns"]
    slow = startup.figures(edge_run(1e-3, 0.4, 2e-9), running_run(0.4), PLAN)["t90_ns"]
    assert slow > 1.5 * fast


def test_time_counts_from_the_edge():
    shifted = dict(PLAN, edge=1e-9)
    base = startup.figures(edge_run(1e-3, 0.4, 1.5e-9), running_run(0.4), PLAN)["t90_ns"]
    later = startup.figures(edge_run(1e-3, 0.4, 1.5e-9), running_run(0.4), shifted)["t90_ns"]
    assert later == pytest.approx(base - 1.0, abs=0.05)


def test_frequency_error_has_its_sign():
    values = startup.figures(edge_run(1e-3, 0.4, 1.5e-9, freq=FREQ + 20e6),
                             running_run(0.4), PLAN)
    assert values["f_error_mhz"] == pytest.approx(20.0, abs=0.5)


def test_nine_millivolt_imbalance_is_rejected():
    with pytest.raises(MeasureError):
        startup.figures(edge_run(9e-3, 0.4, 1.5e-9), running_run(0.4), PLAN)


def test_missing_imbalance_is_rejected():
    with pytest.raises(MeasureError):
        startup.figures(edge_run(0.1e-3, 0.4, 1.5e-9), running_run(0.4), PLAN)


def test_swing_that_never_arrives_fails():
    with pytest.raises(MeasureError):
        startup.figures(edge_run(1e-3, 0.2, 1.5e-9), running_run(0.4), PLAN)
