"""Periodic steady state of the ideal 4-phase switched network at the RF input.

The antenna (EMF through Rs) drives the RF node, which carries C_rf and four primary
switches of resistance Rsw, each on for a window centred on its quarter of the LO period
(the whole quarter, or the share that the drawn core's gates conduct). Each baseband
node is a TIA input: its real input resistance in parallel with its input capacitance.
The Gm cell is an ideal transconductor from the RF node into gmo (Rout, C_gmo), which
four secondary switches, delayed by the secondary offset, steer into the secondary
baseband nodes. The network is integrated with backward Euler over whole LO periods
until it repeats, and the IF phasor of each switch current is taken over one IF period.
"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Network:
    rs: float = 50.0
    rsw: float = 10.0
    c_rf: float = 1.0e-12
    r_primary: float = 247.0          # TIA input resistance, primary
    c_primary: float = 10.8e-12       # TIA input capacitance, primary
    gm: float = 1.0                   # S; currents scale with it
    r_out: float = 330.0
    c_gmo: float = 0.7e-12
    r_secondary: float = 125.0
    c_secondary: float = 23e-12
    delay_cycles: float = 0.0         # secondary offset as a fraction of the LO period
    conduction_primary: float = 1.0   # share of its quarter in which a switch conducts
    conduction_secondary: float = 1.0


def conducting(phase, conduction=1.0):
    """Index of the switch that conducts at a phase, in periods, or None between the
    windows when each conducts for only a centred share of its quarter."""
    quarter = (phase % 1.0) * 4
    index = int(math.floor(quarter)) % 4
    if abs(quarter - math.floor(quarter) - 0.5) > conduction / 2:
        return None
    return index


def simulate(network, flo=400e6, frf=410e6, steps_per_period=400, settle_periods=40):
    """IF phasors (at frf - flo) of the four primary and four secondary switch currents
    and the RF node's phasor at frf, for a unit-amplitude EMF cosine at frf."""
    fif = frf - flo
    periods_per_if = flo / fif
    if abs(periods_per_if - round(periods_per_if)) > 1e-9:
        raise ValueError("the IF period must hold a whole number of LO periods")
    measure_periods = int(round(periods_per_if))
    step = 1.0 / (flo * steps_per_period)
    total = (settle_periods + measure_periods) * steps_per_period

    # nodes: rf, bbp0..3, gmo, bbs0..3
    count = 10
    capacitance = np.zeros(count)
    capacitance[0] = network.c_rf
    capacitance[1:5] = network.c_primary
    capacitance[5] = network.c_gmo
    capacitance[6:10] = network.c_secondary
    base = np.zeros((count, count))
    base[0, 0] += 1 / network.rs
    for node in range(1, 5):
        base[node, node] += 1 / network.r_primary
    base[5, 5] += 1 / network.r_out
    for node in range(6, 10):
        base[node, node] += 1 / network.r_secondary
    base[5, 0] += network.gm          # current gm v_rf leaves gmo through the cell
    switch = 1 / network.rsw

    cache = {}

    def solver(primary, secondary):
        key = (primary, secondary)
        if key not in cache:
            matrix = base.copy()
            closed = []
            if primary is not None:
                closed.append((0, 1 + primary))
            if secondary is not None:
                closed.append((5, 6 + secondary))
            for a, b in closed:
                matrix[a, a] += switch
                matrix[b, b] += switch
                matrix[a, b] -= switch
                matrix[b, a] -= switch
            matrix += np.diag(capacitance / step)
            cache[key] = np.linalg.inv(matrix)
        return cache[key]

    voltage = np.zeros(count)
    start = settle_periods * steps_per_period
    currents = np.zeros((total - start, 8))
    rf_samples = np.zeros(total - start)
    times = np.zeros(total - start)
    for index in range(1, total + 1):
        time = index * step
        phase = time * flo
        primary = conducting(phase - 0.5 / steps_per_period, network.conduction_primary)
        secondary = conducting(phase - network.delay_cycles - 0.5 / steps_per_period,
                               network.conduction_secondary)
        source = np.zeros(count)
        source[0] = math.cos(2 * math.pi * frf * time) / network.rs
        voltage = solver(primary, secondary) @ (source + capacitance / step * voltage)
        if index > start:
            row = index - start - 1
            times[row] = time
            rf_samples[row] = voltage[0]
            if primary is not None:
                currents[row, primary] = switch * (voltage[0] - voltage[1 + primary])
            if secondary is not None:
                currents[row, 4 + secondary] = switch * (voltage[5] - voltage[6 + secondary])

    span = measure_periods / flo
    kernel = np.exp(-2j * math.pi * fif * times)
    if_phasors = 2 * (currents * kernel[:, None]).sum(axis=0) * step / span
    rf_phasor = 2 * (rf_samples * np.exp(-2j * math.pi * frf * times)).sum() * step / span
    return if_phasors[:4], if_phasors[4:], rf_phasor
