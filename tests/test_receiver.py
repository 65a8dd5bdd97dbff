import numpy as np
import pytest

from kemix import receiver, waves


def test_peak_to_peak_of_a_known_ripple():
    time = np.linspace(0, 200e-9, 4001)
    vcm = 0.46 + 4e-3 * np.sin(2 * np.pi * 1.6e9 * time) + 1e-3 * np.cos(2 * np.pi * 10e6 * time)
    ripple = receiver.peak_to_peak(time, vcm, 100e-9, 200e-9)
    assert ripple == pytest.approx(10e-3, rel=0.02)


def test_peak_to_peak_looks_only_inside_the_window():
    time = np.linspace(0, 200e-9, 4001)
    vcm = np.where(time < 100e-9, 1.0, 0.46) + 2e-3 * np.sin(2 * np.pi * 400e6 * time)
    assert receiver.peak_to_peak(time, vcm, 100e-9, 200e-9) == pytest.approx(4e-3, rel=0.02)


def test_peak_to_peak_fails_outside_the_record():
    time = np.linspace(0, 150e-9, 3001)
    with pytest.raises(waves.MeasurementError):
        receiver.peak_to_peak(time, np.full_like(time, 0.46), 100e-9, 200e-9)
