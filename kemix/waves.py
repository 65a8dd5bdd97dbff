"""Reading ngspice wrdata files and taking tones out of transient waveforms."""

import math

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or report that cannot be measured."""


def read_wrdata(path, required=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name. A complex vector (from .ac)
    is written as two columns of the same name, real then imaginary, and is returned
    complex. Every name in required must be present, and every row must hold one
    number per column.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    table = {}
    column = 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return table


def row_at(path, frequency, required):
    """The values of an .ac file at one of its frequencies, as complex numbers."""
    table = read_wrdata(path, ["frequency", *required])
    rows = np.flatnonzero(np.isclose(np.real(table["frequency"]), frequency, rtol=1e-9, atol=0))
    if len(rows) != 1:
        raise MeasurementError(f"{path} holds no row at {frequency:g} Hz")
    return {name: complex(table[name][rows[0]]) for name in required}


def crossings(time, wave, level):
    """Times at which wave rises through level and falls through it, interpolated."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    rises, falls = [], []
    for index in edges:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(instant)
    return np.array(rises), np.array(falls)


def window(time, start, stop):
    """Index mask of samples from start to stop, which must both lie in the record."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record "
                               f"{time[0]:g} to {time[-1]:g} s")
    mask = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(mask) < 16:
        raise MeasurementError("too few samples in the window")
    return mask


def phasor(time, value, frequency, start, stop):
    """Complex amplitude A of value ~ Re{A exp(j 2 pi f t)} over [start, stop].

    The window should hold whole periods of every tone present. Samples may be
    unevenly spaced (ngspice's own time steps), so the integral is trapezoidal.
    """
    mask = window(time, start, stop)
    t = time[mask]
    v = value[mask]
    kernel = np.exp(-2j * math.pi * frequency * t)
    span = t[-1] - t[0]
    return 2.0 * np.trapezoid(v * kernel, t) / span


def mean(time, value, start, stop):
    """Time average over [start, stop] of an unevenly sampled waveform."""
    mask = window(time, start, stop)
    t = time[mask]
    return float(np.trapezoid(value[mask], t) / (t[-1] - t[0]))


def sidebands(i_phasor, q_phasor):
    """Amplitudes of I+jQ at -w and +w.

    For I = Re{a e^{jwt}} and Q = Re{b e^{jwt}}, the complex output I + jQ holds
    (conj(a) + j conj(b))/2 at -w and (a + jb)/2 at +w.
    """
    negative = abs(np.conj(i_phasor) + 1j * np.conj(q_phasor)) / 2
    positive = abs(i_phasor + 1j * q_phasor) / 2
    return negative, positive


def image_rejection_db(i_phasor, q_phasor):
    """Image rejection of I+jQ, with the wanted tone at the negative frequency."""
    wanted, image = sidebands(i_phasor, q_phasor)
    if wanted == 0.0:
        raise MeasurementError("no wanted tone in I+jQ")
    if image == 0.0:
        return math.inf
    return 20.0 * math.log10(wanted / image)


def worst(values, kind):
    """The worst of several figures: the smallest for kind 'min', the largest for 'max'."""
    values = list(values)
    if not values:
        raise MeasurementError("no figure to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a figure is not finite")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise ValueError(f"unknown kind {kind!r}")


def tone_fit(time, value, frequency, start, stop, drift_order=2):
    """Complex amplitude of a tone by least squares over [start, stop], fitted together
    with a polynomial drift of the given order. Use it where a slow settling (a DC block
    recharging, say) runs under the tone and would leak into a plain Fourier sum."""
    mask = window(time, start, stop)
    t = time[mask]
    centre = (t - t[0]) / (t[-1] - t[0]) - 0.5
    columns = [np.cos(2 * math.pi * frequency * t), np.sin(2 * math.pi * frequency * t)]
    columns += [centre ** power for power in range(drift_order + 1)]
    basis = np.vstack(columns).T
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value[mask], rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the tone fit is singular over this window")
    return coefficients[0] - 1j * coefficients[1]
