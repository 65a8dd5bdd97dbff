import math

import numpy as np
import pytest

from kemix import iip3, receiver, waves


def test_iip3_from_known_levels():
    # product 60 dB under the -50 dBm reference: -110 dBm at the input
    assert iip3.iip3_dbm(1e-3, 1.0) == pytest.approx(-20 + (-20 + 110) / 2)
    assert iip3.iip3_dbm(2e-3, 1.0) == pytest.approx(-20 + (-20 + 110 - 6.0206) / 2, abs=1e-3)


def test_iip3_without_product_fails():
    with pytest.raises(waves.MeasurementError):
        iip3.iip3_dbm(0.0, 1.0)


def test_sidebands_in_both_orders():
    time = np.linspace(0, 400e-9, 40001)
    w = 2 * math.pi * receiver.IF_HZ
    complex_output = 0.5 * np.exp(-1j * w * time) + 0.02 * np.exp(1j * w * time)
    table = {"time": time}
    for path in ("bbp", "bbs"):
        table[f"v({path}i_p)"] = complex_output.real
        table[f"v({path}i_n)"] = np.zeros_like(time)
        table[f"v({path}q_p)"] = complex_output.imag
        table[f"v({path}q_n)"] = np.zeros_like(time)
    results = iip3.measure(table)
    expected = iip3.iip3_dbm(0.5, 0.02)
    assert results["primary"] == pytest.approx(expected, abs=0.01)
    # product and reference swapped
    swapped = {key: (value if "q_" not in key else -value) for key, value in table.items()}
    swapped["time"] = time
    assert iip3.measure(swapped)["secondary"] == pytest.approx(iip3.iip3_dbm(0.02, 0.5), abs=0.01)
