import math
import os

import numpy as np
import pytest

from kemix import iip3, receiver, waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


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


def swing_table():
    time = np.linspace(0, 250e-9, 25001)
    first, second = (np.sin(2 * math.pi * offset * time) for offset in iip3.BLOCKER_OFFSETS_HZ)
    ripple = 0.05 * np.sin(2 * math.pi * 400e6 * time)
    table = {"time": time}
    # each pair gets its own unequal halves and tone levels, so a swapped input or pair
    # shows; the LO ripple is common to both inputs and must not count
    for index, (positive, negative) in enumerate(iip3.INPUTS.values()):
        table[positive] = 0.46 + ripple + (10 + index) * 1e-3 * first + 4e-3 * second
        table[negative] = 0.46 + ripple - (20 + index) * 1e-3 * first - 2e-3 * second
    return table


def test_input_swing_of_known_halves():
    swing = iip3.input_swing(swing_table())
    for index, pair in enumerate(iip3.INPUTS):
        assert swing[pair]["positive"] == pytest.approx(2 * (14 + index) * 1e-3, rel=1e-3)
        assert swing[pair]["negative"] == pytest.approx(2 * (22 + index) * 1e-3, rel=1e-3)
        assert swing[pair]["differential"] == pytest.approx(2 * (36 + 2 * index) * 1e-3, rel=1e-3)
        assert swing[pair]["raw"] <= swing[pair]["differential"] * (1 + 1e-3)


def test_input_swing_outside_the_record_fails():
    table = swing_table()
    with pytest.raises(waves.MeasurementError):
        iip3.input_swing(table, window=(100e-9, 300e-9))


def test_record_without_the_tia_inputs_fails():
    with pytest.raises(waves.MeasurementError):
        waves.read_wrdata(os.path.join(CASES, "iip3_no_inputs.dat"), iip3.COLUMNS)
