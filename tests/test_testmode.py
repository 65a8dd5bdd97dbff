import math

import numpy as np
import pytest

from kemix import testmode, waves

DESIGN = testmode.Design()


def synthetic_readings(zt=(4400.0, 4500.0, 4450.0, 4350.0), zbb=235.0, rsw=DESIGN.rsw,
                       transfer=(40.0, 42.0, 41.0, 39.0), open_voltage=0.63e-3):
    readings = {}
    for phase, value in zip(testmode.PHASES[:4], zt):
        branch = rsw + zbb / 2
        current = open_voltage / (DESIGN.rs + branch)
        readings[phase] = (current * branch, value * current)
    for phase, value in zip(testmode.PHASES[4:], transfer):
        port = open_voltage * 0.99
        readings[phase] = (port, value * port)
    return readings, open_voltage


def test_baseband_impedance_from_forced_readings():
    readings, open_voltage = synthetic_readings(zbb=240.0)
    derived = testmode.derive(readings, open_voltage, currents=known_currents())
    assert derived["zbb_ohm"] == pytest.approx(240.0)
    assert derived["primary"]["p90"]["zt_ohm"].real == pytest.approx(4500.0)


def known_currents():
    base = 0.004
    primary = [base * 1j ** -k for k in range(4)]
    secondary = [0.04 * 1j ** -k * np.exp(-0.5j) for k in range(4)]
    return primary, secondary


def test_pair_gains_from_known_currents():
    readings, open_voltage = synthetic_readings(zt=(4400.0, -4400.0, -4400.0, 4400.0))
    derived = testmode.derive(readings, open_voltage, currents=known_currents())
    rolloff = DESIGN.zt_ratio_primary
    # I pair: Zt0 I0 + Zt2 I2 with opposite signs in both factors, so the halves add
    assert derived["pair_gain"]["primary I"] == pytest.approx(2 * 2 * 4400 * 0.004 * rolloff, rel=1e-9)
    assert derived["cs"]["p0"] == pytest.approx(2 * 4400 * 0.004 * rolloff, rel=1e-9)


def test_ratio_moves_with_secondary_readings():
    readings, open_voltage = synthetic_readings()
    base = testmode.derive(readings, open_voltage, currents=known_currents())["ratio_db"]
    readings, open_voltage = synthetic_readings(transfer=(80.0, 84.0, 82.0, 78.0))
    doubled = testmode.derive(readings, open_voltage, currents=known_currents())["ratio_db"]
    assert doubled["I"] - base["I"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert doubled["Q"] - base["Q"] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_missing_reading_fails():
    readings, open_voltage = synthetic_readings()
    del readings["s90"]
    with pytest.raises(waves.MeasurementError):
        testmode.derive(readings, open_voltage, currents=known_currents())


def record(dwells, stop=30e-6, vdd=1.8):
    time = np.linspace(0, stop, 60001)
    table = {"time": time, "v(hold)": np.where(time > 0.4e-6, vdd, 0.0)}
    tone = np.cos(2 * math.pi * testmode.TONE_HZ * time)
    table["v(port)"] = 0.5 + 0.6e-3 * tone
    for index in range(8):
        start, stop_time = dwells[index]
        table[f"v(force{index})"] = np.where((time > start) & (time < stop_time), vdd, 0.0)
    for pair in testmode.receiver.PAIRS.values():
        table[pair[0]] = 0.5 + 0.01 * tone
        table[pair[1]] = np.full_like(time, 0.5)
    return table


def test_readings_from_record():
    dwells = [(1.4e-6 + 3.25e-6 * k, 4.4e-6 + 3.25e-6 * k) for k in range(8)]
    readings, open_voltage = testmode.readings_from_record(record(dwells), 1.8)
    assert abs(open_voltage) == pytest.approx(0.6e-3, rel=1e-3)
    port, output = readings["s270"]
    assert abs(output) == pytest.approx(0.01, rel=1e-3)


def test_two_dwells_on_one_line_fail():
    dwells = [(1.4e-6 + 3.25e-6 * k, 4.4e-6 + 3.25e-6 * k) for k in range(8)]
    table = record(dwells)
    table["v(force3)"] = np.maximum(table["v(force3)"], table["v(force5)"])
    with pytest.raises(waves.MeasurementError):
        testmode.readings_from_record(table, 1.8)


def test_short_dwell_fails():
    dwells = [(1.4e-6 + 3.25e-6 * k, 4.4e-6 + 3.25e-6 * k) for k in range(8)]
    dwells[2] = (dwells[2][0], dwells[2][0] + 0.5e-6)
    with pytest.raises(waves.MeasurementError):
        testmode.readings_from_record(record(dwells), 1.8)


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 1.0, 0.0),
    (2.0, 1.0, 6.0206),
    (1.0, 2.0, 6.0206),
])
def test_reading_difference_picks_the_largest_in_both_orders(first, second, expected):
    base = {phase: 10.0 for phase in testmode.PHASES}
    one = {"cs": dict(base, s90=10.0 * first, p0=10.5)}
    other = {"cs": dict(base, s90=10.0 * second, p0=10.4)}
    assert testmode.reading_difference_db(one, other) == pytest.approx(max(expected, 0.0834), abs=1e-3)
