import math
import re

import numpy as np
import pytest

from kemix import receiver, typical, waves

LO = receiver.LO_HZ
IF = receiver.IF_HZ
VCM = 0.6


def record(tmp_path, name="receiver.dat", drop=None, scramble=False):
    """A receiver.dat with a 2 mV EMF at the RF and known baseband tones: the primary
    path 30 mV with Q 2% high, the secondary 20 mV with Q 10% high."""
    rng = np.random.default_rng(3)
    time = np.linspace(0.0, 200e-9, 40001)
    time[1:-1] += rng.uniform(-1e-12, 1e-12, 39999)
    if scramble:
        time[100], time[101] = time[101], time[100]
    rf = 2 * math.pi * (LO + IF) * time
    baseband = 2 * math.pi * IF * time
    columns = {
        "time": time,
        "v(emf)": 2e-3 * np.cos(rf),
        "v(port)": 1e-3 * np.cos(rf),
        "i(vport)": 1e-3 / 60 * np.cos(rf),
        "i(vsupply)": np.full_like(time, -0.015),
        "v(xdut.gmo)": np.full_like(time, VCM),
        "v(xdut.vcm)": np.full_like(time, VCM),
    }
    tones = {
        "primary I": 30e-3 * np.cos(baseband),
        "primary Q": -30e-3 * 1.02 * np.sin(baseband),
        "secondary I": 20e-3 * np.cos(baseband),
        "secondary Q": -20e-3 * 1.1 * np.sin(baseband),
    }
    for pair, (positive, negative) in receiver.PAIRS.items():
        columns[positive] = VCM + tones[pair] / 2
        columns[negative] = VCM - tones[pair] / 2
    if drop:
        del columns[drop]
    path = tmp_path / name
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def numbers(line):
    return [float(value) for value in re.findall(r"-?\d+\.\d+", line)]


def test_gain_and_image_rejection(tmp_path):
    table = waves.read_wrdata(record(tmp_path), receiver.COLUMNS)
    lines = typical.summary(table)
    assert lines["primary"].startswith("primary: gain I ")
    gain = 20 * math.log10(30)
    assert numbers(lines["primary"]) == pytest.approx(
        [gain, gain + 20 * math.log10(1.02), 20 * math.log10(2.02 / 0.02)], abs=0.11)
    gain = 20 * math.log10(20)
    assert numbers(lines["secondary"]) == pytest.approx(
        [gain, gain + 20 * math.log10(1.1), 20 * math.log10(2.1 / 0.1)], abs=0.11)


def test_csv_on_a_uniform_step(tmp_path):
    out = tmp_path / "typical"
    assert typical.main([record(tmp_path), str(out)]) == 0
    lines = (out / "outputs.csv").read_text().splitlines()
    assert lines[0].startswith("# uniform time step 10 ps")
    header = lines[1].split(",")
    assert header == (["time_s"] + [name[2:-1] for name in typical.OUTPUTS]
                      + ["primary_I", "primary_Q", "secondary_I", "secondary_Q"])
    rows = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    assert len(rows) == 20001
    assert np.allclose(np.diff(rows[:, 0]), 10e-12, rtol=1e-3)
    column = {name: rows[:, index] for index, name in enumerate(header)}
    expected = -30e-3 * 1.02 * np.sin(2 * math.pi * IF * column["time_s"])
    assert np.allclose(column["primary_Q"], expected, atol=2e-5)
    assert np.allclose(column["bbsi_p"] - column["bbsi_n"], column["secondary_I"], atol=2e-6)
    assert (out / "outputs.png").stat().st_size > 1000


def test_window_is_the_receivers(tmp_path):
    # a tone that is there only outside the measurement window leaves the gain unchanged
    table = waves.read_wrdata(record(tmp_path), receiver.COLUMNS)
    start, stop = receiver.WINDOW
    outside = (table["time"] < start) | (table["time"] > stop)
    table["v(bbpi_p)"] = table["v(bbpi_p)"] + 0.5 * outside
    assert numbers(typical.summary(table)["primary"])[0] == pytest.approx(20 * math.log10(30), abs=0.02)


def test_missing_column_fails(tmp_path):
    with pytest.raises(waves.MeasurementError):
        typical.main([record(tmp_path, drop="v(bbsq_n)"), str(tmp_path / "out")])


def test_time_out_of_order_fails(tmp_path):
    table = waves.read_wrdata(record(tmp_path, scramble=True), receiver.COLUMNS)
    with pytest.raises(waves.MeasurementError):
        typical.write(table, str(tmp_path / "out"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasurementError):
        typical.main([str(tmp_path / "receiver.dat"), str(tmp_path / "out")])
