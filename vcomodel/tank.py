"""The LC tank: an inductor with series loss across the blocks' effective capacitance."""

import math

BOLTZMANN = 1.380649e-23


class TankError(Exception):
    """A tank that can't oscillate."""


def oscillation_frequency(inductance, resistance, capacitance):
    """Frequency at which L with series R in parallel with C presents a real admittance.

    1/(R + jwL) + jwC is real where w^2 = 1/(L C) - (R/L)^2.
    """
    if inductance <= 0 or capacitance <= 0 or resistance < 0:
        raise TankError("the inductance and capacitance must be positive")
    square = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise TankError("the series loss is too high for the tank to resonate")
    return math.sqrt(square) / (2 * math.pi)


def inductor_conductance(inductance, resistance, frequency):
    """Parallel loss of the inductor branch: Re 1/(R + jwL)."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def frequency_slope(inductance, resistance, capacitance, step=1e-16):
    """df/dC of the tank, by a central difference."""
    high = oscillation_frequency(inductance, resistance, capacitance + step)
    low = oscillation_frequency(inductance, resistance, capacitance - step)
    return (high - low) / (2 * step)
