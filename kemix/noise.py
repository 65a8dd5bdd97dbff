"""Noise figure of the dual-path receiver, assembled from block simulations.

The commutated receiver is mapped onto a grid of frequencies m fLO + fIF (m from
-M to M) with the Fourier coefficients of the four 25% switch windows of each
path. The primary path follows the switched-resistor model of the mixer-first
input: with the baseband nodes held by their shunt capacitors over an LO period,
the IF current into node k is (a_k - V_k / 4) / (Rs + Rsw), where a_k is the
window-weighted source voltage and V_k the node's own voltage. The secondary
path converts the RF node voltage with the Gm cell and steers its current with
windows delayed by the secondary offset. Each independent noise source adds
PSD * t t^H to the 4 x 4 output matrix N of [primary I, primary Q, secondary I,
secondary Q], and NF = h^H N h / h^H Ns h, where Ns holds the source noise at
fLO +/- fIF alone. The result is an estimate: the switches are ideal windows,
the RF node capacitance is left out, and TIA noise is taken at the outputs.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23


def window_coefficients(harmonics, delay_cycles=0.0):
    """C[m, k]: Fourier coefficient m of window k, which is on for a quarter period
    centred at (k/4 + delay_cycles) periods."""
    m = np.asarray(harmonics, dtype=float)
    base = np.where(m == 0, 0.25, np.sin(m * math.pi / 4) / (math.pi * np.where(m == 0, 1, m)))
    centres = np.arange(4) / 4.0 + delay_cycles
    return base[:, None] * np.exp(-2j * math.pi * m[:, None] * centres[None, :])


@dataclass
class Blocks:
    """Block figures at one corner. Impedances in ohm, PSDs one-sided."""

    temperature_c: float
    flo: float
    fif: float
    rs: float
    rsw: float
    zd_primary: complex
    zc_primary: complex
    zt_primary: complex
    zd_secondary: complex
    zc_secondary: complex
    zt_secondary: complex
    delay_s: float
    gm: object                         # callable: frequency (Hz, > 0) -> complex S
    gm_noise: object                   # callable: frequency -> A^2/Hz at the output
    gm_rout: float
    tia_noise_primary: float           # V^2/Hz, differential output
    tia_noise_secondary: float
    noiseless: tuple = field(default_factory=tuple)   # any of "switch", "gm", "tia"

    @property
    def kt4(self):
        return 4 * BOLTZMANN * (self.temperature_c + 273.15)


class DualPath:
    """Output transfers of every noise source on the harmonic grid."""

    def __init__(self, blocks, order=501):
        self.blocks = blocks
        self.grid = np.arange(-order, order + 1)
        self.primary = window_coefficients(self.grid)
        self.secondary = window_coefficients(self.grid, blocks.delay_s * blocks.flo)
        frequency = self.grid * blocks.flo + blocks.fif
        gm = np.array([blocks.gm(abs(f)) for f in frequency])
        self.gm = np.where(frequency < 0, np.conj(gm), gm)
        self.frequency = frequency
        self.r = blocks.rs + blocks.rsw
        self.zd = blocks.zd_primary
        self.zc = blocks.zc_primary
        self.share = blocks.gm_rout / (blocks.gm_rout + blocks.rsw + blocks.zd_secondary / 4)

    def primary_nodes(self, drive):
        """Baseband node currents and voltages of the primary path for window drives a_k."""
        difference_i = (drive[0] - drive[2]) / (self.r + self.zd / 4)
        common_i = (drive[0] + drive[2]) / (self.r + self.zc / 4)
        difference_q = (drive[1] - drive[3]) / (self.r + self.zd / 4)
        common_q = (drive[1] + drive[3]) / (self.r + self.zc / 4)
        voltage = np.array([
            (self.zd * difference_i + self.zc * common_i) / 2,
            (self.zd * difference_q + self.zc * common_q) / 2,
            (-self.zd * difference_i + self.zc * common_i) / 2,
            (-self.zd * difference_q + self.zc * common_q) / 2,
        ])
        return difference_i, difference_q, voltage

    def outputs(self, series_voltage, source_at_rf_node=True, gm_current=None):
        """Outputs for series voltages on the RF side, one column per source on the grid.

        An antenna EMF lies outside the RF node, so the node sees EMF - Rs i. A switch's
        own noise lies between the node and the baseband, so the node sees only -Rs i.
        gm_current adds Gm output currents on the grid."""
        blocks = self.blocks
        drive = np.conj(self.primary).T @ series_voltage
        difference_i, difference_q, node_voltage = self.primary_nodes(drive)
        rf_current = (series_voltage - self.primary @ node_voltage) / self.r
        rf_voltage = -blocks.rs * rf_current
        if source_at_rf_node:
            rf_voltage = rf_voltage + series_voltage
        current = self.gm[:, None] * rf_voltage
        if gm_current is not None:
            current = current + gm_current
        steered = self.share * (np.conj(self.secondary).T @ current)
        return np.array([
            -blocks.zt_primary * difference_i,
            -blocks.zt_primary * difference_q,
            -blocks.zt_secondary * (steered[0] - steered[2]),
            -blocks.zt_secondary * (steered[1] - steered[3]),
        ])

    def source_transfers(self):
        """Outputs for a unit antenna EMF at each grid index (columns)."""
        return self.outputs(np.eye(len(self.grid), dtype=complex))

    def switch_transfers(self, k):
        """Outputs for switch k's noise voltage at each grid index (columns).

        The switch is in series only while it conducts, so its component at index p
        reaches index m of the RF loop weighted by C[m - p, k]."""
        order = (len(self.grid) - 1) // 2
        products = window_coefficients(np.arange(-2 * order, 2 * order + 1))[:, k]
        offset = self.grid[:, None] - self.grid[None, :] + 2 * order
        return self.outputs(products[offset], source_at_rf_node=False)

    def gm_transfers(self):
        """Outputs for a unit Gm output current at each grid index (columns)."""
        count = len(self.grid)
        return self.outputs(np.zeros((count, count), dtype=complex),
                            gm_current=np.eye(count, dtype=complex))

    def index(self, m):
        return int(m + (len(self.grid) - 1) // 2)


def noise_matrices(blocks, order=501):
    """Total output noise matrix N and its source part Ns (fLO +/- fIF only)."""
    model = DualPath(blocks, order)
    kt4 = blocks.kt4
    source = model.source_transfers()
    fundamental = [model.index(1), model.index(-1)]
    total = kt4 * blocks.rs * source @ source.conj().T
    signal_part = source[:, fundamental]
    source_noise = kt4 * blocks.rs * signal_part @ signal_part.conj().T

    if "switch" not in blocks.noiseless:
        for k in range(4):
            transfer = model.switch_transfers(k)
            total = total + kt4 * blocks.rsw * transfer @ transfer.conj().T

    if "gm" not in blocks.noiseless:
        transfer = model.gm_transfers()
        psd = np.array([blocks.gm_noise(abs(f)) for f in model.frequency])
        total = total + (transfer * psd[None, :]) @ transfer.conj().T

    if "tia" not in blocks.noiseless:
        total = total + np.diag([blocks.tia_noise_primary, blocks.tia_noise_primary,
                                 blocks.tia_noise_secondary, blocks.tia_noise_secondary])
    signal = source[:, model.index(1)]
    return total, source_noise, signal


def mmse_weights(total, signal):
    """Noise-only MMSE weights h = N^-1 cs."""
    return np.linalg.solve(total, signal)


def noise_figure_db(weights, total, source_noise):
    weights = np.asarray(weights, dtype=complex)
    numerator = np.real(weights.conj() @ total @ weights)
    denominator = np.real(weights.conj() @ source_noise @ weights)
    if denominator <= 0:
        raise ValueError("the weights pass no source noise")
    return 10 * math.log10(numerator / denominator)
