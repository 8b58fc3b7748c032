"""Fundamental phasors of sampled periodic waveforms."""

import numpy as np


class FourierError(Exception):
    """A record that can't give a phasor over whole cycles."""


def phasor(time, value, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles: x(t) = Re(X exp(j w t))."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 16:
        raise FourierError("too few samples")
    if frequency <= 0 or cycles < 1:
        raise FourierError("frequency and cycles must be positive")
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise FourierError(f"the record holds {(stop - time[0]) * frequency:.2f} cycles, "
                           f"{cycles} asked")
    inside = time > start
    grid = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside]))
    if np.diff(grid).max() * frequency > 1 / 16:
        raise FourierError("fewer than 16 samples a cycle")
    omega = 2 * np.pi * frequency
    kernel = samples * np.exp(-1j * omega * grid)
    integral = np.sum((kernel[1:] + kernel[:-1]) * np.diff(grid)) / 2
    return 2 * integral / (stop - start)


def admittance(time, voltage, current, frequency, cycles):
    """Current phasor over voltage phasor; G + j w C for a linear capacitor and conductor."""
    volts = phasor(time, voltage, frequency, cycles)
    if abs(volts) == 0:
        raise FourierError("no voltage at the drive frequency")
    return phasor(time, current, frequency, cycles) / volts
