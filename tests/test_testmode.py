import math

import numpy as np
import pytest

from kemix import noise, testmode, waves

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
    derived = testmode.derive(readings, open_voltage)
    assert derived["zbb_ohm"].real == pytest.approx(240.0)
    assert derived["primary"]["p90"]["zt_ohm"].real == pytest.approx(4500.0)


def test_primary_gain_matches_the_harmonic_model():
    readings, open_voltage = synthetic_readings(zt=(4470.0,) * 4)
    derived = testmode.derive(readings, open_voltage)
    blocks = noise.Blocks(
        temperature_c=27, flo=400e6, fif=10e6, rs=50.0, rsw=DESIGN.rsw, zd_primary=235.0,
        zc_primary=-800j, zt_primary=4470.0, zd_secondary=80.0, zc_secondary=-800j,
        zt_secondary=1500.0, delay_s=0.0, gm=lambda f: 0.0, gm_noise=lambda f: 0.0,
        gm_rout=1500.0, tia_noise_primary=0.0, tia_noise_secondary=0.0)
    model = noise.DualPath(blocks, order=3)
    output = model.source_transfers()[:, model.index(1)]
    # against the available voltage, half the EMF
    assert derived["pair_gain"]["primary I"] == pytest.approx(abs(output[0]) * 2, rel=1e-6)


def test_ratio_moves_with_secondary_readings():
    readings, open_voltage = synthetic_readings()
    base = testmode.derive(readings, open_voltage)["ratio_db"]
    readings, open_voltage = synthetic_readings(transfer=(80.0, 84.0, 82.0, 78.0))
    doubled = testmode.derive(readings, open_voltage)["ratio_db"]
    assert doubled["I"] - base["I"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert doubled["Q"] - base["Q"] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_missing_reading_fails():
    readings, open_voltage = synthetic_readings()
    del readings["s90"]
    with pytest.raises(waves.MeasurementError):
        testmode.derive(readings, open_voltage)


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
