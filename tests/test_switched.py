import math

import numpy as np
import pytest

from kemix import switched

FUNDAMENTAL = math.sin(math.pi / 4) / math.pi


def closed_form_difference(zbb, cin, rs=50.0, rsw=10.0):
    """Held-node model: (I0 - I2) = 2 c / (Rs + Rsw + Zd/4) per volt of EMF."""
    zd = 1 / (1 / zbb + 2j * math.pi * 10e6 * cin)
    return abs(2 * FUNDAMENTAL / (rs + rsw + zd / 4))


@pytest.fixture(scope="module")
def large_capacitor():
    network = switched.Network(c_rf=1e-15, c_primary=60e-12, r_primary=235.0,
                               c_secondary=60e-12, r_secondary=115.0, c_gmo=1e-15,
                               delay_cycles=0.1)
    return switched.simulate(network, steps_per_period=200, settle_periods=60)


def test_held_node_limit(large_capacitor):
    primary, _, _ = large_capacitor
    expected = closed_form_difference(235.0, 60e-12)
    assert abs(primary[0] - primary[2]) == pytest.approx(expected, rel=0.01)


def test_quadrature_order(large_capacitor):
    primary, secondary, _ = large_capacitor
    # window 1 conducts a quarter period after window 0; for a tone above the LO its IF
    # current leads by 90 degrees, which puts the wanted tone at -fIF in I+jQ
    assert math.degrees(np.angle(primary[1] / primary[0])) == pytest.approx(90, abs=1)
    assert math.degrees(np.angle(secondary[1] / secondary[0])) == pytest.approx(90, abs=1)


def test_secondary_delay_shifts_its_phase(large_capacitor):
    primary, secondary, _ = large_capacitor
    network = switched.Network(c_rf=1e-15, c_primary=60e-12, r_primary=235.0,
                               c_secondary=60e-12, r_secondary=115.0, c_gmo=1e-15,
                               delay_cycles=0.0)
    _, undelayed, _ = switched.simulate(network, steps_per_period=200, settle_periods=60)
    shift = math.degrees(np.angle(secondary[0] / undelayed[0]))
    # a tenth of a period later leads by 36 degrees, like the quarter-period step above
    assert shift == pytest.approx(36, abs=2)


def test_matched_input_halves_the_rf_node(large_capacitor):
    _, _, rf = large_capacitor
    assert abs(rf) == pytest.approx(0.47, abs=0.03)


def test_whole_if_period_required():
    with pytest.raises(ValueError):
        switched.simulate(switched.Network(), flo=400e6, frf=413e6)


def resistive(primary, secondary=None):
    network = switched.Network(c_rf=0.0, c_primary=0.0, r_primary=200.0, c_gmo=0.0,
                               c_secondary=0.0, r_secondary=100.0, conduction_primary=primary,
                               conduction_secondary=primary if secondary is None else secondary)
    return switched.simulate(network, steps_per_period=400, settle_periods=2)


def test_narrow_window_scales_the_fundamental():
    # with no capacitance each switch passes EMF / (Rs + Rsw + R) while it conducts, so
    # the IF current follows the window's fundamental, sin(w pi / 4) against sin(pi / 4)
    full, full_secondary, _ = resistive(1.0)
    narrow, narrow_secondary, _ = resistive(0.8)
    expected = math.sin(0.8 * math.pi / 4) / math.sin(math.pi / 4)
    assert abs(narrow[0]) / abs(full[0]) == pytest.approx(expected, rel=0.002)
    assert abs(full[0]) == pytest.approx(FUNDAMENTAL / 260.0, rel=0.002)
    assert abs(narrow_secondary[2]) / abs(full_secondary[2]) == pytest.approx(expected, rel=0.002)


def test_each_quad_has_its_own_window():
    full, full_secondary, _ = resistive(1.0)
    primary, secondary, _ = resistive(1.0, 0.7)
    assert abs(primary[0]) == pytest.approx(abs(full[0]), rel=1e-9)
    expected = math.sin(0.7 * math.pi / 4) / math.sin(math.pi / 4)
    assert abs(secondary[1]) / abs(full_secondary[1]) == pytest.approx(expected, rel=0.002)


def test_narrow_window_stays_centred():
    full, _, _ = resistive(1.0)
    narrow, _, _ = resistive(0.6)
    assert math.degrees(np.angle(narrow[1] / full[1])) == pytest.approx(0, abs=0.5)


def test_conducting_between_windows():
    assert switched.conducting(0.125, 0.8) == 0
    assert switched.conducting(0.01, 0.8) is None
    assert switched.conducting(0.24, 0.8) is None
    assert switched.conducting(0.26, 1.0) == 1
    assert switched.conducting(0.76, 0.9) is None
    assert switched.conducting(0.80, 0.9) == 3
