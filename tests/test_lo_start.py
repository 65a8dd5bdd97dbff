import numpy as np
import pytest

from kemix import lo_start, waves

VDD = 1.8
EDGE = 40e-12
TIME = np.arange(0, 20e-9, 5e-12)


def pulses(spans, high=VDD):
    """A waveform with a trapezoidal pulse over each (rise, fall) span, edges at the
    half-level crossings given."""
    value = np.zeros_like(TIME)
    for rise, fall in spans:
        up = np.clip((TIME - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((TIME - fall) / EDGE + 0.5, 0, 1)
        value += high * (up - down)
    return value


def running(first, count, quarter=0.6e-9, offset=0.0, pre=None):
    """Spans of a running set: phase k of cycle n rises at first + (4 n + k) quarters."""
    spans = {phase: [] for phase in range(4)}
    if pre is not None:
        spans[3].append((pre + offset, first + offset))
    for step in range(count):
        rise = first + step * quarter + offset
        spans[step % 4].append((rise, rise + quarter))
    return spans


def table(hold_spans, primary, secondary, high=VDD):
    """hold_spans are the spans in which hold is high."""
    data = {"time": TIME, "v(hold)": pulses(hold_spans)}
    for phase in range(4):
        data[lo_start.PRIMARY[phase]] = pulses(primary.get(phase, []), high)
        data[lo_start.SECONDARY[phase]] = pulses(secondary.get(phase, []), high)
    return data


def test_good_start_after_the_phase_3_pulse():
    results = lo_start.measure(table([(-1e-9, 2e-9), (9e-9, 25e-9)], running(3e-9, 6, pre=2.2e-9),
                                     running(3e-9, 6, offset=0.3e-9, pre=2.2e-9)), VDD / 2)
    assert len(results) == 1
    assert results[0]["started"]
    assert results[0]["release"] == pytest.approx(2e-9, abs=1e-12)
    assert results[0]["delay"] == pytest.approx(1e-9, abs=1e-12)


def test_stopped_divider_after_the_phase_3_pulse():
    results = lo_start.measure(table([(-1e-9, 2e-9), (9e-9, 25e-9)], {3: [(2.2e-9, 3e-9)]},
                                     {3: [(2.5e-9, 3.3e-9)]}), VDD / 2)
    assert not results[0]["started"]


def test_divider_that_starts_half_a_cycle_late():
    # sb set first: phase 2 leads, as a divider started from the other state would
    primary = running(3e-9, 6)
    late = {phase: primary[(phase + 2) % 4] for phase in range(4)}
    results = lo_start.measure(table([(-1e-9, 2e-9), (9e-9, 25e-9)], late, late), VDD / 2)
    assert not results[0]["started"]


def test_phases_swapped():
    primary = running(3e-9, 6)
    swapped = {0: primary[1], 1: primary[0], 2: primary[2], 3: primary[3]}
    results = lo_start.measure(table([(-1e-9, 2e-9), (9e-9, 25e-9)], swapped, running(3e-9, 6, 0.6e-9, 0.3e-9)),
                               VDD / 2)
    assert not results[0]["started"]


def test_secondary_set_that_does_not_run():
    results = lo_start.measure(table([(-1e-9, 2e-9), (9e-9, 25e-9)], running(3e-9, 6), {}), VDD / 2)
    assert not results[0]["started"]


def test_pulses_only_while_hold_is_high_are_no_start():
    # hold inverted: the LO runs in the windows where hold is high
    results = lo_start.measure(table([(2e-9, 8e-9)], running(3e-9, 6), running(3e-9, 6, offset=0.3e-9)),
                               VDD / 2)
    assert [result["started"] for result in results] == [False]


@pytest.mark.parametrize("delays", [(1.0e-9, 0.4e-9), (0.4e-9, 1.0e-9)])
def test_latest_start_in_either_order(delays, capsys):
    primary, secondary = {phase: [] for phase in range(4)}, {phase: [] for phase in range(4)}
    for release, delay in zip((1e-9, 10e-9), delays):
        for phase, spans in running(release + delay, 5).items():
            primary[phase] += spans
        for phase, spans in running(release + delay, 5, offset=0.3e-9).items():
            secondary[phase] += spans
    results = lo_start.measure(table([(-1e-9, 1e-9), (6e-9, 10e-9)], primary, secondary), VDD / 2)
    assert [result["started"] for result in results] == [True, True]
    lo_start.report(results)
    out = capsys.readouterr().out
    assert "releases = 2" in out
    assert "starts = 2" in out
    assert "start_delay_ns = 1\n" in out


def test_missed_start_is_counted_and_named(capsys):
    primary = running(3e-9, 5)
    results = lo_start.measure(table([(-1e-9, 2e-9), (7e-9, 9e-9)], primary, running(3e-9, 5, offset=0.3e-9)),
                               VDD / 2)
    lo_start.report(results)
    out = capsys.readouterr().out
    assert "releases = 2" in out
    assert "starts = 1" in out
    assert "note: no start after hold fell at 9.000 ns" in out


def write(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_main_crosses_at_half_the_supply(tmp_path, monkeypatch, capsys):
    # pulses that reach 60% of the supply cross vdd/2 but not vdd
    data = table([(-1e-9, 2e-9), (9e-9, 25e-9)], running(3e-9, 6), running(3e-9, 6, offset=0.3e-9),
                 high=0.6 * VDD)
    write(tmp_path / "lo_start.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert lo_start.main() == 0
    assert "starts = 1" in capsys.readouterr().out


def test_hold_that_never_falls_fails():
    with pytest.raises(waves.MeasurementError, match="hold never falls"):
        lo_start.measure(table([(-1e-9, 25e-9)], running(3e-9, 6), running(3e-9, 6)), VDD / 2)


def test_missing_output_fails(tmp_path, monkeypatch):
    data = table([(-1e-9, 2e-9)], running(3e-9, 6), running(3e-9, 6))
    del data[lo_start.SECONDARY[2]]
    write(tmp_path / "lo_start.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(waves.MeasurementError, match="lacks"):
        lo_start.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "lo_start.dat").write_text(" ".join(lo_start.COLUMNS) + "\n0 1.8 0 0 x 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(waves.MeasurementError):
        lo_start.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(waves.MeasurementError, match="cannot read"):
        lo_start.main()
