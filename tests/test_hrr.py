import math

import numpy as np
import pytest

from kemix import crosscheck, hrr, model, waves

RATE = model.SAMPLE_RATE
IF = 10e6


def tone(amplitude, frequency, count=8000):
    time = np.arange(count) / RATE
    return amplitude * np.exp(2j * math.pi * frequency * time)


@pytest.mark.parametrize("wanted, interferer, expected", [
    (tone(1.0, IF), tone(1e-3, -IF), 60.0),
    (tone(1.0, IF), tone(1e-3, IF), 60.0),
    (tone(2.0, IF), tone(1e-3, IF), 66.02),
    (tone(1.0, IF), tone(1e-3, IF) + tone(1e-3, -IF), 56.99),
])
def test_rejection_counts_the_interferer_on_both_sides(wanted, interferer, expected):
    assert hrr.rejection_db(wanted, interferer, IF) == pytest.approx(expected, abs=0.01)


def test_rejection_needs_the_wanted_tone_on_its_own_side():
    with pytest.raises(waves.MeasurementError):
        hrr.rejection_db(tone(1.0, -IF), tone(1e-3, IF), IF)


def test_mmse_weights_null_the_interferer():
    rng = np.random.default_rng(5)
    count = 20000
    time = np.arange(count) / RATE
    cs = np.array([1.0, 1j, 0.8 * np.exp(-0.6j), 0.8j * np.exp(-0.6j)])
    cd = np.array([0.33, -0.33j, 0.2 * np.exp(1.9j), -0.2j * np.exp(1.9j)])

    def outputs(signature, amplitude):
        phasor = amplitude * np.exp(2j * math.pi * IF * time)
        return np.real(signature[None, :] * phasor[:, None]) + 1e-5 * rng.standard_normal((count, 4))

    interferer = outputs(cd, 1.0)
    weights = hrr.mmse_weights(hrr.covariance(interferer), cs)
    after = hrr.rejection_db(hrr.equalized(outputs(cs, 1.0), weights), hrr.equalized(interferer, weights), IF)
    primary = np.array([cs[0], cs[1], 0, 0])
    before = hrr.rejection_db(hrr.equalized(outputs(cs, 1.0), primary), hrr.equalized(interferer, primary), IF)
    assert before == pytest.approx(20 * math.log10(2 / 0.66), abs=0.1)
    assert after > 80.0


def test_mmse_weights_need_a_symmetric_covariance():
    with pytest.raises(waves.MeasurementError):
        hrr.mmse_weights(np.arange(16.0).reshape(4, 4), np.ones(4))


@pytest.mark.parametrize("model_gains, transistor_gains, worst", [
    ([29.0, 29.1, 30.0, 30.2], [29.2, 29.0, 30.5, 30.1], -0.5),
    ([29.2, 29.0, 30.5, 30.1], [29.0, 29.1, 30.0, 30.2], 0.5),
])
def test_gain_errors_in_both_orders(model_gains, transistor_gains, worst):
    errors = crosscheck.gain_errors(dict(zip(model.PAIRS, model_gains)), dict(zip(model.PAIRS, transistor_gains)))
    assert max(errors.values(), key=abs) == pytest.approx(worst)


def test_gain_errors_need_every_pair():
    with pytest.raises(KeyError):
        crosscheck.gain_errors({"primary I": 29.0}, dict(zip(model.PAIRS, [29.0] * 4)))


def test_snr_of_a_known_tone_in_noise():
    rng = np.random.default_rng(3)
    noise = 0.01 * (rng.standard_normal(8000) + 1j * rng.standard_normal(8000)) / math.sqrt(2)
    assert hrr.snr_db(tone(1.0, IF), noise, IF) == pytest.approx(40.0, abs=0.1)
    assert hrr.snr_db(tone(2.0, IF), noise, IF) == pytest.approx(46.02, abs=0.1)


def test_snr_needs_noise():
    with pytest.raises(waves.MeasurementError):
        hrr.snr_db(tone(1.0, IF), np.zeros(8000), IF)


def equalizer_snr_change(secondary_turn, degenerate=False):
    rng = np.random.default_rng(9)
    count = 20000
    time = np.arange(count) / RATE
    cs = np.array([1.0, 1j, 0.8 * secondary_turn, 0.8j * secondary_turn])
    cd3 = np.array([0.33, -0.33j, 0.2 * np.conj(secondary_turn) ** 3, -0.2j * np.conj(secondary_turn) ** 3])
    if degenerate:
        cd3 = np.array([0.33, -0.33j, 0.8 * 0.33, -0.8j * 0.33])

    def outputs(signature, amplitude):
        phasor = amplitude * np.exp(2j * math.pi * IF * time)
        return np.real(signature[None, :] * phasor[:, None]) + 1e-3 * rng.standard_normal((count, 4))

    weights = hrr.mmse_weights(hrr.covariance(outputs(cd3, 1.0)), cs)
    primary = np.array([cs[0], cs[1], 0, 0])
    quiet = outputs(cs, 0.0)
    wanted = outputs(cs, 1.0)
    return (hrr.snr_db(hrr.equalized(wanted, weights), hrr.equalized(quiet, weights), IF)
            - hrr.snr_db(hrr.equalized(wanted, primary), hrr.equalized(quiet, primary), IF))


def test_equalizer_snr_shows_a_degenerate_receiver():
    # with the secondary phases offset the null keeps most of the wanted tone; with no
    # offset the secondary copies the primary and the null takes much of the wanted tone too
    healthy = equalizer_snr_change(np.exp(-0.6j))
    degenerate = equalizer_snr_change(1.0, degenerate=True)
    assert healthy > -5.0
    assert degenerate < healthy - 4.0
