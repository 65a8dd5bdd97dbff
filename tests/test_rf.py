import math

import numpy as np
import pytest

from kemix import receiver, rf


def test_s11_of_known_loads():
    assert rf.s11_db(60.0, 1.0) == pytest.approx(20 * math.log10(10 / 110), abs=1e-6)
    assert rf.s11_db(100.0, 1.0) == pytest.approx(-9.542, abs=1e-3)
    assert rf.s11_db(25.0, 1.0) == pytest.approx(-9.542, abs=1e-3)
    assert rf.s11_db(50 + 50j, 1.0) == pytest.approx(-6.990, abs=1e-3)


def test_s11_current_sign():
    # a current taken out of the port reads as a reflection above 0 dB
    assert rf.s11_db(60.0, -1.0) > 0


def test_gain_against_half_emf():
    assert rf.gain_db(1.0, 2e-3) == pytest.approx(60.0)
    assert rf.gain_db(2.0, 2e-3) == pytest.approx(66.02, abs=0.01)


def synthetic_record(gain_db=30.0, zin=(60 - 10j), power_w=0.03, image=0.0):
    time = np.linspace(0, 200e-9, 80001)
    emf = 2e-3
    w_rf = 2 * math.pi * receiver.RF_HZ
    w_if = 2 * math.pi * receiver.IF_HZ
    amplitude = emf / 2 * 10 ** (gain_db / 20)
    current = emf / (50 + zin)
    voltage = current * zin
    table = {
        "time": time,
        "v(emf)": emf * np.cos(w_rf * time),
        "v(port)": np.real(voltage * np.exp(1j * w_rf * time)),
        "i(vport)": np.real(current * np.exp(1j * w_rf * time)),
        "i(vsupply)": np.full_like(time, -power_w / 1.8),
        "v(xdut.gmo)": np.full_like(time, 0.51),
        "v(xdut.vcm)": np.full_like(time, 0.5),
    }
    complex_output = amplitude * (np.exp(-1j * w_if * time) + image * np.exp(1j * w_if * time))
    for path in ("bbp", "bbs"):
        table[f"v({path}i_p)"] = 0.5 + complex_output.real / 2
        table[f"v({path}i_n)"] = 0.5 - complex_output.real / 2
        table[f"v({path}q_p)"] = 0.5 + complex_output.imag / 2
        table[f"v({path}q_n)"] = 0.5 - complex_output.imag / 2
    return table


def test_receiver_figures_from_known_record():
    results = receiver.measure(synthetic_record(), 1.8)
    for value in results["gain_db"].values():
        assert value == pytest.approx(30.0, abs=0.05)
    assert results["s11_db"] == pytest.approx(rf.s11_db(60 - 10j, 1.0), abs=0.05)
    assert results["power_mw"] == pytest.approx(30.0, rel=1e-3)
    assert min(results["irr_db"].values()) > 80
    assert results["gmo_v"] - results["vcm_v"] == pytest.approx(0.01)
    with_image = receiver.measure(synthetic_record(image=0.01), 1.8)
    for value in with_image["irr_db"].values():
        assert value == pytest.approx(40.0, abs=0.1)


def test_receiver_gain_catches_factor_of_two():
    results = receiver.measure(synthetic_record(gain_db=36.02), 1.8)
    assert min(results["gain_db"].values()) == pytest.approx(36.02, abs=0.05)


def test_receiver_needs_every_column(tmp_path):
    path = tmp_path / "receiver.dat"
    path.write_text("time v(emf)\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(Exception):
        receiver.measure(receiver.waves.read_wrdata(path, receiver.COLUMNS), 1.8)
