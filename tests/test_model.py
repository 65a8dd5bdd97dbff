import math
import os

import numpy as np
import pytest

from kemix import model, noise, waves

FLO = 400e6


def ideal_windows(delay=0.0, rise=0.0):
    """25% windows starting at quarter periods, the secondary delayed by `delay` cycles."""
    edges = {}
    for index, phase in enumerate(["p0", "p90", "p180", "p270", "s0", "s90", "s180", "s270"]):
        start = (index % 4) / 4 + (delay if index >= 4 else 0.0)
        edges[phase] = (start, start + rise, start + 0.25 - rise, start + 0.25)
    return edges


def values(**changes):
    base = {
        "flo_hz": FLO, "rs_ohm": 50.0, "rsw_ohm": 10.0, "g_rf_s": 0.0, "c_rf_f": 0.0,
        "gm_rout_ohm": 320.0, "c_gmo_f": 0.0, "c_in_primary_f": 1e-9, "c_in_secondary_f": 1e-9,
        "g_in_primary_s": 0.0, "g_in_secondary_s": 0.0, "gm_test_s": -0.05,
        "zd_primary": complex(220.0, 0.0), "zc_primary": complex(220.0, 0.0),
        "zt_primary": complex(-4000.0, 0.0), "zd_secondary": complex(100.0, 0.0),
        "zc_secondary": complex(100.0, 0.0), "zt_secondary": complex(-1500.0, 0.0),
        "gm_1": complex(-0.05, 0.0), "gm_3": complex(-0.05, 0.0), "gm_5": complex(-0.05, 0.0),
        "windows": ideal_windows(0.1), "noise": np.diag([1e-20, 1e-20, 1e-20, 1e-20]),
    }
    base.update(changes)
    return base


def run(tmp_path, parameters, tones, samples=800, **options):
    path = os.path.join(tmp_path, "model.params")
    model.write(parameters, tones, path)
    return model.run(path, samples, os.path.join(tmp_path, "model.out"), **options)


def reference_gains(parameters):
    """The same receiver through the noise bench's held-node model with ideal windows."""
    blocks = noise.Blocks(
        temperature_c=27.0, flo=FLO, fif=10e6, rs=parameters["rs_ohm"], rsw=parameters["rsw_ohm"],
        zd_primary=parameters["zd_primary"], zc_primary=parameters["zc_primary"],
        zt_primary=parameters["zt_primary"], zd_secondary=parameters["zd_secondary"],
        zc_secondary=parameters["zc_secondary"], zt_secondary=parameters["zt_secondary"],
        delay_s=0.1 / FLO, gm=lambda f: parameters["gm_1"], gm_noise=lambda f: 0.0,
        gm_rout=parameters["gm_rout_ohm"], tia_noise_primary=0.0, tia_noise_secondary=0.0)
    dual = noise.DualPath(blocks, order=401)
    out = dual.source_transfers()[:, dual.index(1)]
    return [20 * math.log10(abs(value) / 0.5) for value in out]


def gains_db(outputs, emf):
    return [20 * math.log10(abs(value) / (emf / 2)) for value in model.tone_amplitude(outputs, 10e6)]


def test_conversion_gain_matches_the_held_node_reference(tmp_path):
    parameters = values()
    outputs, log = run(tmp_path, parameters, [(FLO + 10e6, 1e-3, 0.0)])
    assert gains_db(outputs, 1e-3) == pytest.approx(reference_gains(parameters), abs=0.4)
    # a factor of 2 in the transimpedance moves the gain by 6 dB
    doubled = values(zt_primary=complex(-8000.0, 0.0))
    outputs, _ = run(tmp_path, doubled, [(FLO + 10e6, 1e-3, 0.0)])
    assert gains_db(outputs, 1e-3)[0] == pytest.approx(reference_gains(parameters)[0] + 6.02, abs=0.4)


def test_q_leads_i_for_a_tone_above_the_lo(tmp_path):
    outputs, _ = run(tmp_path, values(), [(FLO + 10e6, 1e-3, 0.0)])
    i_value, q_value = model.tone_amplitude(outputs, 10e6)[:2]
    assert math.degrees(np.angle(q_value / i_value)) == pytest.approx(90.0, abs=3.0)


def test_secondary_offset_is_reported(tmp_path):
    _, log = run(tmp_path, values(windows=ideal_windows(0.1, rise=0.02)), [(FLO + 10e6, 1e-3, 0.0)])
    assert model.logged(log, "secondary_offset_deg") == pytest.approx(36.0, abs=1e-3)


def test_forced_switches_in_test_mode(tmp_path):
    parameters = values()
    emf = 1e-3
    for force, column, sign in ((0b00000001, 0, -1), (0b00000100, 0, 1), (0b00010000, 2, 1),
                                (0b01000000, 2, -1), (0b00000010, 1, -1)):
        outputs, _ = run(tmp_path, parameters, [(1e6, emf, 0.0)], samples=1600, hold=True, force=force)
        amplitude = model.tone_amplitude(outputs, 1e6)
        if column < 2:
            expected = 4000.0 * emf / (50.0 + 10.0 + 110.0)
        else:
            expected = 1500.0 * 0.05 * emf * 320.0 / (320.0 + 10.0 + 50.0)
        assert amplitude[column].real == pytest.approx(sign * expected, rel=1e-3)
        others = [abs(value) for index, value in enumerate(amplitude) if index != column]
        assert max(others) < 1e-6


def test_hold_without_force_gives_noise_only(tmp_path):
    outputs, _ = run(tmp_path, values(), [(FLO + 10e6, 1e-3, 0.0)], hold=True, force=0)
    assert np.max(np.abs(outputs)) < 1e-5


def test_noise_has_the_given_variance(tmp_path):
    psd = np.array([[2e-16, 1e-16, 0, 0], [1e-16, 2e-16, 0, 0], [0, 0, 4e-16, 0], [0, 0, 0, 1e-16]])
    outputs, _ = run(tmp_path, values(noise=psd), [(FLO + 10e6, 0.0, 0.0)], samples=20000)
    expected = psd * model.SAMPLE_RATE / 2
    measured = np.cov(outputs.T)
    assert np.diag(measured) == pytest.approx(np.diag(expected), rel=0.05)
    assert measured[0, 1] == pytest.approx(expected[0, 1], rel=0.1)


def test_missing_parameter_fails(tmp_path):
    parameters = values()
    del parameters["gm_3"]
    with pytest.raises(waves.MeasurementError):
        run(tmp_path, parameters, [(FLO + 10e6, 1e-3, 0.0)])


def test_tone_away_from_the_harmonics_fails(tmp_path):
    with pytest.raises(waves.MeasurementError):
        run(tmp_path, values(), [(2 * FLO + 10e6, 1e-3, 0.0)])


def test_logged_value_must_appear_once():
    with pytest.raises(waves.MeasurementError):
        model.logged("model: a = 1\nmodel: a = 2\n", "a")
    with pytest.raises(waves.MeasurementError):
        model.logged("nothing here\n", "a")
    assert model.logged("model: secondary_offset_deg = 12.5\n", "secondary_offset_deg") == 12.5
