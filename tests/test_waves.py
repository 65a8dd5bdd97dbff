import math

import numpy as np
import pytest

from kemix import waves


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_phasor_amplitude_and_phase():
    time = uneven_time(1e-6, 20000)
    value = 0.3 * np.cos(2 * math.pi * 10e6 * time + math.radians(40)) + 0.05
    result = waves.phasor(time, value, 10e6, 0.0, 1e-6)
    assert abs(result) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.2)


def test_phasor_ignores_other_whole_period_tones():
    time = uneven_time(200e-9, 40000)
    value = np.cos(2 * math.pi * 10e6 * time) + 2 * np.cos(2 * math.pi * 400e6 * time)
    assert abs(waves.phasor(time, value, 10e6, 0.0, 200e-9)) == pytest.approx(1.0, rel=5e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(waves.MeasurementError):
        waves.phasor(time, np.zeros_like(time), 10e6, 0.5e-6, 1.5e-6)


def test_mean_of_square_wave():
    time = np.array([0.0, 1.0, 1.0, 4.0])
    value = np.array([2.0, 2.0, 0.0, 0.0])
    assert waves.mean(np.linspace(0, 4, 401), np.where(np.linspace(0, 4, 401) < 1, 2.0, 0.0),
                      0, 4) == pytest.approx(0.5, abs=0.01)
    assert len(time) == len(value)


def synthetic_pair(wanted, image, frequency=10e6, stop=200e-9):
    time = np.linspace(0, stop, 8001)
    complex_output = wanted * np.exp(-2j * math.pi * frequency * time) + image * np.exp(
        2j * math.pi * frequency * time)
    return time, complex_output.real, complex_output.imag


def test_image_rejection_sign_and_value():
    time, i_wave, q_wave = synthetic_pair(1.0, 0.01)
    i_phasor = waves.phasor(time, i_wave, 10e6, 0, 200e-9)
    q_phasor = waves.phasor(time, q_wave, 10e6, 0, 200e-9)
    assert waves.image_rejection_db(i_phasor, q_phasor) == pytest.approx(40.0, abs=0.05)
    # I and Q swapped puts the wanted tone on the image side
    assert waves.image_rejection_db(q_phasor, i_phasor) == pytest.approx(-40.0, abs=0.05)


def test_image_rejection_of_tone_above_lo():
    # Q leads I by a quarter period for a tone above the LO: wanted side, no image
    time = np.linspace(0, 100e-9, 4001)
    i_phasor = waves.phasor(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    q_phasor = waves.phasor(time, np.cos(2 * math.pi * 10e6 * time + math.pi / 2), 10e6, 0, 100e-9)
    assert waves.image_rejection_db(i_phasor, q_phasor) > 60


def test_worst_in_both_orders():
    assert waves.worst([3.0, 1.0], "min") == 1.0
    assert waves.worst([1.0, 3.0], "min") == 1.0
    assert waves.worst([3.0, 1.0], "max") == 3.0
    assert waves.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(waves.MeasurementError):
        waves.worst([], "min")
    with pytest.raises(waves.MeasurementError):
        waves.worst([1.0, math.nan], "max")


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a) i(vb)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = waves.read_wrdata(path, ["time", "v(a)"])
    assert list(table["v(a)"]) == [1, 3, 5]
    assert list(table["i(vb)"]) == [2, 4, 6]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(tmp_path / "none.dat")


def test_read_wrdata_garbled_line(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(path)
    path = write(tmp_path / "b.dat", "time v(a)\n0 1\n1\n2 3\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(path)


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n0 1\n1 2\n2 3\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(path, ["v(b)"])


def test_read_wrdata_not_finite(tmp_path):
    path = write(tmp_path / "a.dat", "time v(a)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(path)


def test_read_wrdata_complex_columns(tmp_path):
    path = write(tmp_path / "ac.dat", "frequency v(b) v(b) v(c)\n1e6 0.5 -0.25 3\n")
    table = waves.read_wrdata(path, ["v(b)"])
    assert table["v(b)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["v(c)"][0] == 3


def test_tone_fit_removes_a_drift():
    time = uneven_time(1e-6, 4000)
    tone = 0.5e-3 * np.cos(2 * math.pi * 1e6 * time + math.radians(30))
    drift = 10e-3 * np.exp(-time / 18e-6)
    fitted = waves.tone_fit(time, tone + drift, 1e6, 0.0, 1e-6)
    assert abs(fitted) == pytest.approx(0.5e-3, rel=1e-3)
    assert math.degrees(np.angle(fitted)) == pytest.approx(30, abs=0.2)
    # the plain Fourier sum is thrown off by the same drift
    assert abs(abs(waves.phasor(time, tone + drift, 1e6, 0.0, 1e-6)) - 0.5e-3) > 5e-6


def test_tone_fit_amplitude_scale():
    time = uneven_time(1e-6, 4000)
    fitted = waves.tone_fit(time, 2.0 * np.cos(2 * math.pi * 1e6 * time), 1e6, 0.0, 1e-6)
    assert abs(fitted) == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("step", [0.026, 0.08, 0.37])
@pytest.mark.parametrize("phase", [0.0, math.pi / 2])
def test_tone_fit_under_a_dc_block_recharge(step, phase):
    # A forced switch closing onto an input at another DC level leaves a step that decays
    # with the DC block's 17.7 us time constant, a near ramp over the 1 us window.
    time = np.linspace(20e-6, 21e-6, 2001)
    amplitude = 10e-3
    tone = amplitude * np.cos(2 * math.pi * 1e6 * time + phase)
    recharge = step * np.exp(-(time - 17e-6) / 17.7e-6)
    fitted = waves.tone_fit(time, tone + recharge, 1e6, 20e-6, 21e-6)
    assert abs(20 * math.log10(abs(fitted) / amplitude)) < 0.02
    assert abs(np.angle(fitted * np.exp(-1j * phase))) < 1e-3
