import math

import numpy as np
import pytest

from kemix import noise, noise_bench, waves


def blocks(noiseless=(), **changes):
    values = dict(
        temperature_c=27, flo=400e6, fif=10e6, rs=50.0, rsw=10.0,
        zd_primary=235.0, zc_primary=-800j, zt_primary=4470.0,
        zd_secondary=80.0, zc_secondary=-800j, zt_secondary=1520.0, delay_s=210e-12,
        gm=lambda f: 0.05 * np.exp(-2j * math.pi * f * 30e-12),
        gm_noise=lambda f: 4 * 1.380649e-23 * 300 * 0.05,
        gm_rout=1500.0, tia_noise_primary=(20e-9) ** 2, tia_noise_secondary=(20e-9) ** 2,
        noiseless=noiseless)
    values.update(changes)
    return noise.Blocks(**values)


def test_window_coefficients():
    coefficients = noise.window_coefficients([0, 1, 2, 3, 4])
    assert np.allclose(coefficients[0], 0.25)
    assert abs(coefficients[1, 0]) == pytest.approx(math.sin(math.pi / 4) / math.pi)
    assert abs(coefficients[3, 0]) == pytest.approx(math.sin(3 * math.pi / 4) / (3 * math.pi))
    assert np.allclose(coefficients[4], 0.0)
    # window 1 is a quarter period later, so its fundamental lags by 90 degrees
    assert np.angle(coefficients[1, 1] / coefficients[1, 0]) == pytest.approx(-math.pi / 2)


def test_folding_floor_primary_alone():
    total, source_noise, _ = noise.noise_matrices(blocks(("switch", "gm", "tia")), order=2001)
    floor = noise.noise_figure_db([1, 0, 0, 0], total, source_noise)
    assert floor == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.005)
    assert floor == pytest.approx(0.91, abs=0.01)


def test_switch_noise_raises_the_figure():
    quiet, quiet_source, _ = noise.noise_matrices(blocks(("switch", "gm", "tia")), order=201)
    loud, loud_source, _ = noise.noise_matrices(blocks(("gm", "tia")), order=201)
    assert noise.noise_figure_db([1, 0, 0, 0], loud, loud_source) > \
        noise.noise_figure_db([1, 0, 0, 0], quiet, quiet_source) + 0.3


def test_input_match_of_the_model():
    model = noise.DualPath(blocks(), order=401)
    vector = np.zeros(len(model.grid), dtype=complex)
    vector[model.index(1)] = 1.0
    drive = np.conj(model.primary).T @ vector
    _, _, node_voltage = model.primary_nodes(drive)
    rf_current = (vector - model.primary @ node_voltage) / model.r
    # Rsw + Rsh || (2/pi^2) Zbb is 50 ohm for Zbb = 235 ohm
    input_resistance = 1 / rf_current[model.index(1)] - 50.0
    assert input_resistance.real == pytest.approx(50.2, abs=0.5)


def test_mmse_weights_do_no_worse_than_either_path():
    total, source_noise, signal = noise.noise_matrices(blocks(), order=201)
    combined = noise.noise_figure_db(noise.mmse_weights(total, signal), total, source_noise)
    primary = noise.noise_figure_db([1, 0, 0, 0], total, source_noise)
    assert combined <= primary + 1e-9


def test_weights_passing_no_source_noise_fail():
    total, source_noise, _ = noise.noise_matrices(blocks(), order=51)
    with pytest.raises(ValueError):
        noise.noise_figure_db([0, 0, 0, 0], total, source_noise)


def write_table(path, names, rows):
    """A wrdata file with one frequency column; complex values take two columns."""
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    lines = [" ".join(header)]
    for frequency, values in rows:
        lines.append(" ".join([f"{frequency:.10e}"] + [f"{part:.10e}" for value in values
                                                         for part in (complex(value).real, complex(value).imag)]))
    path.write_text("\n".join(lines) + "\n")


def write_blocks(folder):
    # the switch and the TIAs come from one .ac run at the IF, a middle point and the LO
    tia_names = ["v(tdp)", "v(tdn)", "v(tdop)", "v(tdon)", "v(tcp)", "v(sdp)", "v(sdn)", "v(sdop)",
                 "v(sdon)", "v(scp)"]
    at_if = [220 + 10j, -220, -4400, 4400, 600, 110, -110, -1500, 1500, 300]
    at_lo = [20, -20, -100, 100, 60, 11, -11, -150, 150, 30]
    write_table(folder / "switch.dat", ["v(swin)", "v(tdp)", "v(sdp)"],
                [(10e6, [25e-3, 220, 110]), (205e6, [1, 1, 1]), (400e6, [10e-3 + 1e-3j, 20, 11])])
    write_table(folder / "tia.dat", tia_names, [(10e6, at_if), (205e6, [1] * 10), (400e6, at_lo)])
    (folder / "tia_noise_primary.dat").write_text("frequency onoise_spectrum\n1e7 2e-8\n")
    (folder / "tia_noise_secondary.dat").write_text("frequency onoise_spectrum\n1e7 1e-8\n")
    gm_rows = [(f, [1.0, -0.05, 0.24]) for f in (1e8, 1e9, 1e10)]
    write_table(folder / "gm.dat", ["v(gin)", "v(gout,gshort)", "v(grout)"], gm_rows)
    (folder / "gm_noise.dat").write_text("frequency onoise_spectrum\n" + "".join(
        f"{f:g} 1e-11\n" for f in (1e8, 1e9, 1e10)))


def test_blocks_take_the_switch_at_the_lo_and_the_tias_at_the_if(tmp_path):
    write_blocks(tmp_path)
    blocks = noise_bench.blocks_from_runs(str(tmp_path), 27.0, 220e-12)
    assert blocks.rsw == pytest.approx(10.0)
    assert blocks.zd_primary == pytest.approx(220 + 10j)
    assert blocks.zt_primary == pytest.approx(-4400)
    assert blocks.zt_secondary == pytest.approx(-1500)
    assert blocks.zc_secondary == pytest.approx(300)


def test_an_ac_file_without_the_frequency_fails(tmp_path):
    write_table(tmp_path / "switch.dat", ["v(swin)"], [(10e6, [1.0]), (205e6, [2.0])])
    with pytest.raises(waves.MeasurementError):
        waves.row_at(str(tmp_path / "switch.dat"), 400e6, ["v(swin)"])


def test_an_ac_file_with_a_garbled_row_fails(tmp_path):
    write_table(tmp_path / "switch.dat", ["v(swin)"], [(400e6, [1.0])])
    with open(tmp_path / "switch.dat", "a") as handle:
        handle.write("4.1e8 0.5\n")
    with pytest.raises(waves.MeasurementError):
        waves.row_at(str(tmp_path / "switch.dat"), 400e6, ["v(swin)"])
