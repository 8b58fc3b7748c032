import math

import pytest

from vcomeas import wakeup
from vcomeas.wave import MeasureError
from conftest import sampled


def wave(frequency_at, stop, bias=None):
    """A run whose frequency follows frequency_at(t), with flat tail and bias columns."""
    phase = {"t": 0.0, "value": 0.0}

    def vdiff(t):
        while phase["t"] < t:
            step = min(1e-12, t - phase["t"])
            phase["value"] += 2 * math.pi * frequency_at(phase["t"]) * step
            phase["t"] += step
        return 0.6 * math.sin(phase["value"])

    time, values = sampled(vdiff, stop)
    table = {"time": time, "vdiff": values, "itail": [3e-3] * len(time)}
    for name in wakeup.PROBES:
        table[name] = [(bias or {}).get(name, 1.2)] * len(time)
    return table


def test_steps_hold_each_level_from_its_time():
    text = wakeup.steps([0.2, 0.3, 0.3, 0.5], [0.0, 10e-9, 20e-9, 30e-9])
    numbers = [float(field) for field in text[4:-1].split()]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert pairs[0] == (0.0, 0.2)
    assert pairs[1:3] == [(10e-9, 0.2), (10e-9 + wakeup.EDGE_TIME, 0.3)]
    assert pairs[3:] == [(30e-9, 0.3), (30e-9 + wakeup.EDGE_TIME, 0.5)]


def test_scan_reads_gain_and_tail_sensitivity():
    grid = wakeup.GRID
    period = 2 * wakeup.SEGMENT

    def frequency(vtune):
        return 2.6e9 + 300e6 * vtune ** 2

    def frequency_at(t):
        index = 0 if t < wakeup.START else min(int((t - wakeup.START) // period), len(grid) - 1)
        raised = t >= wakeup.START + index * period + wakeup.SEGMENT
        return frequency(grid[index]) - (20e6 if raised else 0.0)

    stop = wakeup.START + len(grid) * period
    points = wakeup.scan_points(wave(frequency_at, stop), wakeup.HIGH)
    assert [point["vtune"] for point in points] == grid
    middle = points[7]
    assert middle["freq"] == pytest.approx(frequency(grid[7]), abs=0.2e6)
    assert middle["gain"] == pytest.approx(600e6 * grid[7], rel=0.01)
    assert middle["tail_sens"] == pytest.approx(-20e6 / wakeup.TAIL_STEP, rel=0.02)


def test_prediction_finds_the_worst_mix():
    points = [{"vtune": 0.1 * index, "tail_sens": sens, "gain": gain}
              for index, (sens, gain) in enumerate([(-5e9, 400e6), (-20e9, 330e6),
                                                    (-27e9, 230e6), (-24e9, 130e6)])]

    def error(point):
        return -0.02e-3 * point["tail_sens"] / 1e6 + 2e-3 * point["gain"] / 1e6

    measured = [(points[2], error(points[2])), (points[3], error(points[3]))]
    assert wakeup.predict(points, measured) is points[1]


def test_prediction_needs_two_different_points():
    point = {"vtune": 1.0, "tail_sens": -20e9, "gain": 300e6}
    with pytest.raises(MeasureError):
        wakeup.predict([point], [(point, 1.0), (dict(point), 1.1)])


def test_compare_reads_each_run_after_its_own_edge():
    edge = wave(lambda t: 2.7015e9, 200e-9, bias={"vbv": 1.199})
    reference = wave(lambda t: 2.7e9, 400e-9)
    result = wakeup.compare(edge, reference, 5e-9, 205e-9 - wakeup.CHECK, wakeup.CHECK)
    assert result["f_error_mhz"] == pytest.approx(1.5, abs=0.05)
    assert result["vbv_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert result["itail_kick_pct"] == pytest.approx(0.0, abs=1e-9)
