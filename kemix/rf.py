"""RF port figures."""

import math

import numpy as np
import skrf


def s11_db(voltage, current, z0=50.0):
    """S11 in dB of a port from its voltage and inward current phasors at one frequency."""
    if current == 0:
        raise ZeroDivisionError("no port current")
    impedance = np.array([[[voltage / current]]])
    s = skrf.network.z2s(impedance, z0=z0)
    magnitude = abs(s[0, 0, 0])
    if magnitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(magnitude)


def available_voltage(emf_amplitude):
    """The voltage a matched load would see: half the source EMF."""
    return emf_amplitude / 2.0


def gain_db(output_amplitude, emf_amplitude):
    """Conversion gain against the available RF voltage."""
    return 20.0 * math.log10(output_amplitude / available_voltage(emf_amplitude))
