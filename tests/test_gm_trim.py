import pytest

from kemix import gm_trim, waves


def deck_output(offsets, trims=(23.0, 19.0, 15.3, 11.9, 9.0)):
    lines = ["Doing analysis at TEMP = -40.000000"]
    for shift, offset, trim in zip(gm_trim.SHIFTS, offsets, trims):
        lines.append(f"gm_trim shift {shift:g} V: gmo {offset:g} mV from vcm, trim {trim:g} uA")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offsets, within, reach", [
    ((-40.0, -6.0, -1.0, 2.0, 30.0), 6.0, 40.0),
    ((30.0, 2.0, -1.0, -6.0, -40.0), 6.0, 40.0),
    ((1.0, 2.0, 0.5, -9.0, 4.0), 9.0, 9.0),
])
def test_worst_offset_in_both_orders(offsets, within, reach):
    points = gm_trim.parse(deck_output(offsets))
    assert gm_trim.worst_offset(points, gm_trim.THREE_SIGMA) == pytest.approx(within)
    assert gm_trim.worst_offset(points, 2 * gm_trim.THREE_SIGMA) == pytest.approx(reach)
    assert points[0.0][1] == pytest.approx(15.3)


def test_missing_shift_fails():
    text = "\n".join(line for line in deck_output((1, 2, 3, 4, 5)).splitlines()
                     if "shift 0.024" not in line)
    with pytest.raises(waves.MeasurementError):
        gm_trim.parse(text)


def test_empty_value_fails():
    # ngspice prints an empty value when the operating point did not converge
    text = deck_output((1, 2, 3, 4, 5)).replace("gmo 3 mV", "gmo  mV")
    with pytest.raises(waves.MeasurementError):
        gm_trim.parse(text)
