"""Leeson's thermal line and frequency modulation by low-frequency sources."""

import math

from .tank import BOLTZMANN


def kelvin(celsius):
    return celsius + 273.15


def thermal(temperature, conductance, capacitance, amplitude, noise_factor, offset):
    """Single-sideband phase noise, as a power ratio, of a parallel tank.

    White current noise 4kTGF sees |Z| = 1/(4 pi C fm) at offset fm from resonance; half of it
    turns into phase noise, against a carrier of peak differential amplitude V0:
    L(fm) = 4kTGF |Z|^2 / V0^2.
    """
    impedance = 1.0 / (4 * math.pi * capacitance * offset)
    return 4 * BOLTZMANN * temperature * conductance * noise_factor * impedance ** 2 / amplitude ** 2


def pair_noise_factor(gamma, tail_current, amplitude, conductance):
    """Excess noise of a switching cross-coupled pair: F = 2 gamma I / (pi V0 G).

    The pair's noise 4kT gamma G(t) flows only while both devices conduct, at the zero
    crossings where the impulse sensitivity is largest, and G(t) averages I / (pi V0).
    """
    return 2 * gamma * tail_current / (math.pi * amplitude * conductance)


def tail_noise_factor(temperature, density_2f0, conductance):
    """Excess noise of tail current noise near twice the carrier: F = 16/(9 pi^2) S / (4kTG).

    The switching pair mixes it onto both sidebands of the carrier through the first and
    third harmonic of its square wave, which leaves 4/(3 pi) of its amplitude as phase.
    """
    return 16 / (9 * math.pi ** 2) * density_2f0 / (4 * BOLTZMANN * temperature * conductance)


def modulation(sensitivity, density, offset):
    """Phase noise, as a power ratio, of frequency noise s^2 S_x: L(fm) = s^2 S_x / (2 fm^2)."""
    return sensitivity ** 2 * density / (2 * offset ** 2)


def dbc(ratio):
    """A power ratio in dB; a source that reaches nothing at a point (VBOFF with every bank
    switch on) gives exactly zero, which is minus infinity."""
    if ratio < 0 or math.isnan(ratio):
        raise ValueError("phase noise must not be negative")
    if ratio == 0:
        return -math.inf
    return 10 * math.log10(ratio)
