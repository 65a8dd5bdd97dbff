import math
import os

import numpy as np
import pytest

from kemix import noise_bench, receiver, spice, waves


def test_interpolator_follows_magnitude_and_phase():
    frequency = np.array([1e8, 1e9, 1e10])
    values = 0.05 * np.exp(-2j * math.pi * frequency * 20e-12)
    evaluate = noise_bench.interpolator(frequency, values)
    assert abs(evaluate(1e9)) == pytest.approx(0.05)
    assert np.angle(evaluate(1e9)) == pytest.approx(np.angle(values[1]))
    # held below the sweep
    assert evaluate(1e6) == pytest.approx(evaluate(1e8))


def write_block_files(folder, rout_loaded=240.0):
    def write(name, header, rows):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in rows:
                handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")

    write("switch.dat", ["frequency", "v(swin)", "v(swin)"], [[4e8, 10e-3, 0.0]])
    names = ["v(tdp)", "v(tdn)", "v(tdop)", "v(tdon)", "v(tcp)", "v(sdp)", "v(sdn)", "v(sdop)",
             "v(sdon)", "v(scp)"]
    values = [220, -220, -4400, 4400, 600, 110, -110, -1500, 1500, 300]
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    write("tia.dat", header, [[1e7] + [part for value in values for part in (value, 0.0)]])
    write("tia_noise_primary.dat", ["frequency", "onoise_spectrum"], [[1e7, 20e-9]])
    write("tia_noise_secondary.dat", ["frequency", "onoise_spectrum"], [[1e7, 10e-9]])
    frequency = [1e8, 1e9, 1e10]
    write("gm.dat", ["frequency", "v(gin)", "v(gin)", "v(gout,gshort)", "v(gout,gshort)",
                     "v(grout)", "v(grout)"],
          [[f, 1.0, 0.0, -0.05, 0.0, rout_loaded * 1e-3, 0.0] for f in frequency])
    write("gm_noise.dat", ["frequency", "onoise_spectrum"], [[f, 1e-11] for f in frequency])


def test_blocks_from_runs(tmp_path):
    write_block_files(tmp_path)
    blocks = noise_bench.blocks_from_runs(str(tmp_path), 27.0, 220e-12)
    assert blocks.rsw == pytest.approx(10.0)
    assert blocks.zd_primary == pytest.approx(220)
    assert abs(blocks.zt_primary) == pytest.approx(4400)
    assert blocks.gm_rout == pytest.approx(1 / (1 / 240 - 1 / 800))
    assert blocks.tia_noise_primary == pytest.approx(4e-16)
    assert abs(blocks.gm(4.1e8)) == pytest.approx(0.05)


def test_blocks_from_runs_rejects_a_bad_output_resistance(tmp_path):
    write_block_files(tmp_path, rout_loaded=900.0)
    with pytest.raises(waves.MeasurementError):
        noise_bench.blocks_from_runs(str(tmp_path), 27.0, 220e-12)


def test_blocks_from_runs_needs_every_file(tmp_path):
    write_block_files(tmp_path)
    os.remove(tmp_path / "gm_noise.dat")
    with pytest.raises(waves.MeasurementError):
        noise_bench.blocks_from_runs(str(tmp_path), 27.0, 220e-12)


def test_instance_parameters_of_the_top_level():
    defaults = spice.subckt_defaults("tia")
    assert set(defaults) == {"rf_length", "cf_side", "cin_side"}
    primary = dict(field.split("=") for field in spice.instance_parameters("xtiapi").split())
    secondary = dict(field.split("=") for field in spice.instance_parameters("xtiasi").split())
    # the primary instance passes nothing, so it carries the cell's defaults
    assert primary == defaults
    # the secondary's own assignments win over the defaults
    assert set(secondary) == set(defaults)
    assert float(secondary["rf_length"]) < float(defaults["rf_length"])
    with pytest.raises(waves.MeasurementError):
        spice.instance_parameters("xnone")
    assert spice.subckt_defaults("core") == {}


def test_deck_from_bench_replaces_the_circuit(monkeypatch):
    env = {"header": "/h.spice", "netlist": "/n.spice", "folder": ".", "vdd": 1.8, "temp": 27}
    deck = spice.deck_from_bench("bench/receiver.sp", env)
    assert ".include /h.spice" in deck and ".include /n.spice" in deck
    assert ".subckt kemix" in deck
    assert "circuit/" not in deck

