import math

import numpy as np
import pytest

from kemix import noise


def blocks(noiseless=(), **changes):
    values = dict(
        temperature_c=27, flo=400e6, fif=10e6, rs=50.0, rsw=10.0,
        zd_primary=235.0, zc_primary=-800j, zt_primary=4470.0,
        zd_secondary=80.0, zc_secondary=-800j, zt_secondary=1520.0, delay_s=210e-12,
        gm=lambda f: 0.05 * np.exp(-2j * math.pi * f * 30e-12),
        gm_noise=lambda f: 4 * 1.380649e-23 * 300 * 0.05,
        gm_rout=1500.0, tia_noise_primary=(20e-9) ** 2, tia_noise_secondary=(20e-9) ** 2,
        noiseless=noiseless)
    values.update(changes)
    return noise.Blocks(**values)


def test_window_coefficients():
    coefficients = noise.window_coefficients([0, 1, 2, 3, 4])
    assert np.allclose(coefficients[0], 0.25)
    assert abs(coefficients[1, 0]) == pytest.approx(math.sin(math.pi / 4) / math.pi)
    assert abs(coefficients[3, 0]) == pytest.approx(math.sin(3 * math.pi / 4) / (3 * math.pi))
    assert np.allclose(coefficients[4], 0.0)
    # window 1 is a quarter period later, so its fundamental lags by 90 degrees
    assert np.angle(coefficients[1, 1] / coefficients[1, 0]) == pytest.approx(-math.pi / 2)


def test_folding_floor_primary_alone():
    total, source_noise, _ = noise.noise_matrices(blocks(("switch", "gm", "tia")), order=2001)
    floor = noise.noise_figure_db([1, 0, 0, 0], total, source_noise)
    assert floor == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.005)
    assert floor == pytest.approx(0.91, abs=0.01)


def test_switch_noise_raises_the_figure():
    quiet, quiet_source, _ = noise.noise_matrices(blocks(("switch", "gm", "tia")), order=201)
    loud, loud_source, _ = noise.noise_matrices(blocks(("gm", "tia")), order=201)
    assert noise.noise_figure_db([1, 0, 0, 0], loud, loud_source) > \
        noise.noise_figure_db([1, 0, 0, 0], quiet, quiet_source) + 0.3


def test_input_match_of_the_model():
    model = noise.DualPath(blocks(), order=401)
    vector = np.zeros(len(model.grid), dtype=complex)
    vector[model.index(1)] = 1.0
    drive = np.conj(model.primary).T @ vector
    _, _, node_voltage = model.primary_nodes(drive)
    rf_current = (vector - model.primary @ node_voltage) / model.r
    # Rsw + Rsh || (2/pi^2) Zbb is 50 ohm for Zbb = 235 ohm
    input_resistance = 1 / rf_current[model.index(1)] - 50.0
    assert input_resistance.real == pytest.approx(50.2, abs=0.5)


def test_mmse_weights_do_no_worse_than_either_path():
    total, source_noise, signal = noise.noise_matrices(blocks(), order=201)
    combined = noise.noise_figure_db(noise.mmse_weights(total, signal), total, source_noise)
    primary = noise.noise_figure_db([1, 0, 0, 0], total, source_noise)
    assert combined <= primary + 1e-9


def test_weights_passing_no_source_noise_fail():
    total, source_noise, _ = noise.noise_matrices(blocks(), order=51)
    with pytest.raises(ValueError):
        noise.noise_figure_db([0, 0, 0, 0], total, source_noise)
