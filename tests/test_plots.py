import importlib.util
import math
import os
import shutil

import numpy as np
import pytest

from kemix import datasheet, receiver, receiver_sweep, rf, waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SWEEP = os.path.join(CASES, "sweep_values.csv")
SWEEP_CONFIG = "bench/sweep.toml"


def case(name):
    return os.path.join(CASES, name)


def signoff_folder(root, cells_by_corner):
    """A signoff output folder in root, as a noise run leaves it, from the noise cases."""
    folder = root / "noise"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(case("noise_run_values.csv"), folder / "spec" / "values.csv")
    for corner, cells in cells_by_corner.items():
        run = folder / "spec" / "noise" / corner
        run.mkdir(parents=True)
        shutil.copy(case(cells), run / "cells.spice")
    return folder


def load_plots():
    path = os.path.join(datasheet.ROOT, "doc", "plots.py")
    spec = importlib.util.spec_from_file_location("plots", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# values tables

def test_known_values_and_where():
    values = datasheet.read_values(SWEEP)
    assert len(values) == 19
    first = values[0]
    assert (first.row, first.corner, first.value, first.unit) == ("sweep_gain", "tt", 29.1, "dB")
    assert first.conditions == {"flo": 300e6}
    assert datasheet.parse_where("tt, sigma of 20 samples") == ("tt", {}, None, "sigma", 20)
    assert datasheet.parse_where("ss sample 7") == ("ss", {}, 7, None, None)
    assert datasheet.parse_where("tt flo=3e8 sample 2")[1:3] == ({"flo": 3e8}, 2)
    assert datasheet.parse_where("tt flo") is None


def test_figure_found_through_its_row():
    assert datasheet.rows_for(SWEEP_CONFIG, "receiver_sweep.gain_db") == ["sweep_gain"]
    # the included limits file comes first, and both rows on the combined NF are kept
    assert datasheet.rows_for(SWEEP_CONFIG, "noise.nf_dsb_db") == ["nf_dsb", "nf_typical"]
    assert [datasheet.rows_for(SWEEP_CONFIG, name)[0] for name in datasheet.HRR_FIGURES] == [
        "hrr3_primary", "hrr3", "hrr5_primary", "hrr5"]
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.rows_for(SWEEP_CONFIG, "receiver_sweep.nokit_db")


def test_sweep_worst_pair_in_both_orders():
    table = datasheet.lo_sweep(SWEEP, SWEEP_CONFIG, ("tt", "ss"), (300e6, 500e6))
    # the least gain is second of four at 300 MHz and third at 500 MHz
    assert table[("tt", 300e6)] == (27.5, -12.5)
    assert table[("tt", 500e6)] == (26.25, -10.25)
    assert table[("ss", 300e6)] == (24.5, -9.5)
    assert table[("ss", 500e6)] == (26.0, -8.75)


def test_sweep_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="0 S11 values at ss flo=5e"):
        datasheet.lo_sweep(case("sweep_missing_row.csv"), SWEEP_CONFIG, ("tt", "ss"), (300e6, 500e6))


def test_sweep_missing_frequency_fails():
    with pytest.raises(datasheet.DatasheetError, match="0 gain values"):
        datasheet.lo_sweep(SWEEP, SWEEP_CONFIG, ("tt",), (400e6,))


def test_garbled_number_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"'26\.\.25' of row sweep_gain is not a number"):
        datasheet.read_values(case("sweep_garbled.csv"))


def test_missing_file_fails():
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(case("nothing_here.csv"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nnf_dsb,tt,3.5\n")
    with pytest.raises(datasheet.DatasheetError, match="unit, netlist"):
        datasheet.read_values(path)


def test_noise_per_corner():
    figures = ("noise.nf_dsb_db", "noise.nf_primary_db")
    table = datasheet.per_corner(case("noise_run_values.csv"), SWEEP_CONFIG, figures, ("tt", "ss", "ff"))
    assert table["noise.nf_dsb_db"] == {"tt": 3.53, "ss": 3.71, "ff": 3.41}
    assert table["noise.nf_primary_db"]["ss"] == 4.5


def test_hrr_samples():
    table = datasheet.per_sample(case("hrr_values.csv"), case("hrr.toml"), datasheet.HRR_FIGURES,
                                 ("tt", "ss", "ff"), 3)
    assert table["hrr.hrr3_eq_db"]["tt"] == [70.5, 71.0, 71.5]
    assert table["hrr.hrr5_primary_db"]["ss"] == [33.5, 34.0, 34.5]
    with pytest.raises(datasheet.DatasheetError, match="3 samples of hrr.hrr3_primary_db at tt, expected 20"):
        datasheet.per_sample(case("hrr_values.csv"), case("hrr.toml"), datasheet.HRR_FIGURES, ("tt",), 20)


def test_phase_sigma():
    sigma = datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "tt", 20)
    assert sigma["p0"] == 0.21 and sigma["s270"] == 0.37
    with pytest.raises(datasheet.DatasheetError, match="over 20 samples, expected 200"):
        datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "tt", 200)


def test_phase_sigma_at_500_mhz():
    # the 500 MHz rows judge the same figures; each corner and frequency keeps its own
    slow = datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "ss", 20, flo=500e6)
    assert slow["p0"] == 0.35 and slow["s270"] == 0.42
    typical = datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "tt", 20, flo=500e6)
    assert typical["p0"] == 0.15 and typical["s270"] == 0.22
    with pytest.raises(datasheet.DatasheetError, match="0 sigma values of lo_timing.p0_deg at ss flo=4e\\+08"):
        datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "ss", 20, flo=400e6)
    with pytest.raises(datasheet.DatasheetError, match="0 sigma values of lo_timing.p0_deg at ss, expected 1"):
        datasheet.phase_sigma(case("lo_timing_values.csv"), "signoff/kemix.toml", "ss", 20)


def test_netlist_origin_from_cells(tmp_path):
    cells = datasheet.library_cells(SWEEP_CONFIG)
    assert cells == ["core", "gm_cell", "tia", "bias"]
    words = {"tia": "TIAs", "gm_cell": "Gm cell"}
    extracted = signoff_folder(tmp_path, {"tt": "noise_run_cells.spice", "ss": "noise_run_cells.spice"})
    assert datasheet.run_folder(str(extracted / "spec" / "values.csv")) == str(extracted)
    assert datasheet.netlist_origin(extracted, cells, words) == "extracted core, schematic Gm cell, TIAs and bias"
    schematic = signoff_folder(tmp_path / "schematic", {"tt": "noise_run_cells_schematic.spice"})
    assert datasheet.netlist_origin(schematic, cells, words) == "schematic core, Gm cell, TIAs and bias"
    mixed = signoff_folder(tmp_path / "mixed", {"tt": "noise_run_cells.spice", "ss": "noise_run_cells_schematic.spice"})
    with pytest.raises(datasheet.DatasheetError, match="core extracted in some runs"):
        datasheet.netlist_origin(mixed, cells, words)
    with pytest.raises(datasheet.DatasheetError, match="no run's cells.spice"):
        datasheet.netlist_origin(CASES, cells, words)
    with pytest.raises(datasheet.DatasheetError, match="not a signoff output folder"):
        datasheet.run_folder(SWEEP)


# plots

def test_noise_plot_written(tmp_path):
    plots = load_plots()
    folder = signoff_folder(tmp_path, {"tt": "noise_run_cells.spice"})
    status = plots.main(["--only", "noise", "--out", str(tmp_path), "--noise", str(folder / "spec" / "values.csv")])
    assert status == 0
    assert 2000 < (tmp_path / "noise_figure.png").stat().st_size < 60000


def test_hrr_plot_written(tmp_path):
    plots = load_plots()
    status = plots.main(["--only", "hrr", "--out", str(tmp_path), "--samples", "3",
                         "--hrr", case("hrr_values.csv"), "--hrr-config", case("hrr.toml")])
    assert status == 0
    size = (tmp_path / "hrr.png").stat().st_size
    assert 2000 < size < 60000


def test_lo_timing_plot_written(tmp_path):
    plots = load_plots()
    folder = signoff_folder(tmp_path, {"tt": "noise_run_cells.spice"})
    shutil.copy(case("lo_timing_values.csv"), folder / "spec" / "values.csv")
    status = plots.main(["--only", "lo_timing", "--out", str(tmp_path),
                         "--lo-timing", str(folder / "spec" / "values.csv")])
    assert status == 0
    assert 2000 < (tmp_path / "lo_phase_sigma.png").stat().st_size < 60000


def test_plot_of_missing_file_fails(tmp_path, capsys):
    plots = load_plots()
    status = plots.main(["--only", "noise", "--out", str(tmp_path), "--noise", case("nothing_here.csv")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "noise_figure.png").exists()


# LO sweep post script

def record(lo_hz, gain_db, zin):
    rf_hz, if_hz = receiver_sweep.frequencies(lo_hz)
    time = np.linspace(0, 200e-9, 80001)
    emf = 2e-3
    current = emf / (50 + zin)
    carrier = np.exp(2j * math.pi * rf_hz * time)
    table = {
        "time": time,
        "v(emf)": emf * carrier.real,
        "v(port)": np.real(current * zin * carrier),
        "i(vport)": np.real(current * carrier),
        "i(vsupply)": np.full_like(time, -0.03 / 1.8),
        "v(xdut.gmo)": np.full_like(time, 0.5),
        "v(xdut.vcm)": np.full_like(time, 0.5),
    }
    output = emf / 2 * 10 ** (gain_db / 20) * np.exp(-2j * math.pi * if_hz * time)
    for path in ("bbp", "bbs"):
        table[f"v({path}i_p)"] = 0.5 + output.real / 2
        table[f"v({path}i_n)"] = 0.5 - output.real / 2
        table[f"v({path}q_p)"] = 0.5 + output.imag / 2
        table[f"v({path}q_n)"] = 0.5 - output.imag / 2
    return table, rf_hz, if_hz


def test_sweep_measures_at_its_own_frequencies():
    table, rf_hz, if_hz = record(300e6, 30.0, 40 + 5j)
    assert (rf_hz, if_hz) == (310e6, 10e6)
    results = receiver.measure(table, 1.8, rf_hz=rf_hz, if_hz=if_hz)
    for value in results["gain_db"].values():
        assert value == pytest.approx(30.0, abs=0.05)
    assert results["s11_db"] == pytest.approx(rf.s11_db(40 + 5j, 1.0), abs=0.05)
    table, rf_hz, if_hz = record(500e6, 36.02, 50.0)
    results = receiver.measure(table, 1.8, rf_hz=rf_hz, if_hz=if_hz)
    assert min(results["gain_db"].values()) == pytest.approx(36.02, abs=0.05)
    assert results["s11_db"] < -40


def test_sweep_window_needs_whole_periods():
    for lo_hz in (300e6, 350e6, 400e6, 450e6, 500e6):
        assert receiver_sweep.frequencies(lo_hz)[0] == lo_hz + 10e6
    with pytest.raises(waves.MeasurementError, match="not a whole number"):
        receiver_sweep.frequencies(333e6)


def test_sweep_needs_its_lo():
    assert receiver_sweep.lo_from_environment({"SIGNOFF_FLO": "450000000.0"}) == 450e6
    with pytest.raises(waves.MeasurementError, match="not set"):
        receiver_sweep.lo_from_environment({})
    with pytest.raises(waves.MeasurementError, match="not a number"):
        receiver_sweep.lo_from_environment({"SIGNOFF_FLO": "4e8x"})
