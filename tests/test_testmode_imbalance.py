import numpy as np
import pytest

from kemix import testmode_imbalance, waves
from test_testmode import record

DWELLS = [(1.4e-6 + 3.25e-6 * k, 4.4e-6 + 3.25e-6 * k) for k in range(8)]


def gmo_record(table, offsets):
    """gmo stepped to a known offset from vcm in each dwell, vcm at 0.5 V."""
    time = table["time"]
    gmo = np.full_like(time, 0.5)
    for (start, stop), offset in zip(DWELLS, offsets):
        gmo[(time > start) & (time < stop)] += offset
    return {"time": time, "v(xdut.gmo)": gmo, "v(xdut.vcm)": np.full_like(time, 0.5)}


@pytest.mark.parametrize("offsets", [
    [1e-3, -2e-3, 3e-3, -4e-3, 5e-3, -6e-3, 7e-3, -25e-3],
    [-25e-3, 7e-3, -6e-3, 5e-3, -4e-3, 3e-3, -2e-3, 1e-3],
])
def test_gmo_offset_per_dwell_and_sign(offsets):
    table = record(DWELLS)
    measured, _ = testmode_imbalance.measure(table, gmo_record(table, offsets), 1.8)
    for phase, offset in zip(testmode_imbalance.testmode.PHASES, offsets):
        assert measured[phase] == pytest.approx(offset, abs=1e-6)


def test_headroom_from_the_nearer_rail_in_both_directions():
    table = record(DWELLS)
    time = table["time"]
    s90 = (time > DWELLS[5][0]) & (time < DWELLS[5][1])
    s180 = (time > DWELLS[6][0]) & (time < DWELLS[6][1])
    # secondary Q pulled towards vdd in its s90 dwell, secondary I towards vss in s180
    table["v(bbsq_p)"] = np.where(s90, 1.65, table["v(bbsq_p)"])
    table["v(bbsi_n)"] = np.where(s180, 0.08, table["v(bbsi_n)"])
    _, headroom = testmode_imbalance.measure(table, gmo_record(table, [0.0] * 8), 1.8)
    assert headroom["s90"] == pytest.approx(0.15, abs=1e-9)
    assert headroom["s180"] == pytest.approx(0.08, abs=1e-9)
    assert headroom["s0"] == pytest.approx(0.49, abs=1e-9)
    assert set(headroom) == {"s0", "s90", "s180", "s270"}


def test_gmo_record_on_other_time_points_fails():
    table = record(DWELLS)
    gmo = gmo_record(table, [0.0] * 8)
    gmo["time"] = gmo["time"] * 1.01
    with pytest.raises(waves.MeasurementError):
        testmode_imbalance.measure(table, gmo, 1.8)


def test_missing_dwell_fails():
    table = record(DWELLS)
    table["v(force6)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasurementError):
        testmode_imbalance.measure(table, gmo_record(table, [0.0] * 8), 1.8)


def test_imbalance_line_names_the_gm_nmos():
    line = testmode_imbalance.imbalance_line(-0.012)
    assert line == "alter @m.xdut.xgm.xmn.msky130_fd_pr__nfet_01v8[delvto] = -0.012"


def test_gmo_offset_is_a_time_average_on_crowded_points():
    # 5 mV of 1 MHz ripple on a -20 mV offset in every dwell, with points crowded into
    # the ripple's positive half-cycles as ngspice crowds them near clock edges
    even = np.linspace(0, 30e-6, 30001)
    crowded = np.concatenate([np.linspace(k * 1e-6, k * 1e-6 + 0.5e-6, 200, endpoint=False)
                              for k in range(30)])
    time = np.unique(np.concatenate([even, crowded]))
    table = record(DWELLS)
    table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    ripple = 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    gmo = {"time": time, "v(xdut.gmo)": 0.48 + ripple, "v(xdut.vcm)": np.full_like(time, 0.5)}
    measured, _ = testmode_imbalance.measure(table, gmo, 1.8)
    inside = (time > DWELLS[0][1] - 1e-6) & (time < DWELLS[0][1])
    assert np.mean(gmo["v(xdut.gmo)"][inside]) - 0.5 > -0.0198
    for phase in testmode_imbalance.testmode.PHASES:
        assert measured[phase] == pytest.approx(-0.020, abs=2e-5)
