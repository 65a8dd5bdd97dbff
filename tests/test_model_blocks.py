import numpy as np
import pytest

from kemix import model_blocks, waves

FLO = 400e6
VDD = 1.8


def gate_table(edges_ns, stop_ns=16.0, step_ps=1.0):
    """The clock at 2 fLO and eight trapezoidal gates with edges given in ns: each phase
    (rise start, rise end, fall start, fall end) repeated every LO period."""
    time = np.arange(0, stop_ns * 1e-9, step_ps * 1e-12)
    period = 1 / FLO
    clock_phase = (time * 2 * FLO) % 1.0
    table = {"time": time, "v(clk)": np.where(clock_phase < 0.5, VDD, 0.0)}
    for phase, (a, b, c, d) in edges_ns.items():
        local = (time - a * 1e-9) % period
        rise = (b - a) * 1e-9
        top = (c - a) * 1e-9
        fall = (d - c) * 1e-9
        wave = np.where(local < rise, local / rise,
                        np.where(local < top, 1.0, np.where(local < top + fall, 1 - (local - top) / fall, 0.0)))
        table[model_blocks.GATES[phase]] = VDD * wave
    return table


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rises, falls = model_blocks.crossings(time, wave, 0.25)
    assert rises == pytest.approx([0.25])
    assert falls == pytest.approx([2.75])


def test_windows_give_the_conduction_trapezoid():
    # a gate ramping 0 to VDD over 100 ps crosses the 1.0 V turn-on level at 55.6 ps
    edges = {phase: (0.30 + 0.625 * index, 0.40 + 0.625 * index, 0.80 + 0.625 * index, 0.90 + 0.625 * index)
             for index, phase in enumerate(model_blocks.PHASES[:4])}
    edges.update({phase: (0.45 + 0.625 * index, 0.55 + 0.625 * index, 0.95 + 0.625 * index, 1.05 + 0.625 * index)
                  for index, phase in enumerate(model_blocks.PHASES[4:])})
    table = gate_table(edges)
    result = model_blocks.windows(table, FLO, VDD)
    # conduction runs from 55.6 ps into the rise to 44.4 ps into the fall, 0.489 ns, and
    # reaches full conductance with the gate at VDD, 44.4 ps after it starts
    for start, full, ending, stop in result.values():
        assert stop - start == pytest.approx(0.4889e-9 * FLO, abs=2e-3)
        assert full - start == pytest.approx(0.0444e-9 * FLO, abs=2e-3)
        assert stop - ending == pytest.approx(0.0444e-9 * FLO, abs=2e-3)
    # the secondary set lags by 0.15 ns, 0.06 cycles
    assert result["s0"][0] - result["p0"][0] == pytest.approx(0.06, abs=1e-3)
    assert result["p90"][0] - result["p0"][0] == pytest.approx(0.25, abs=1e-3)


def test_a_gate_that_never_turns_on_fails():
    edges = {phase: (0.3, 0.4, 0.8, 0.9) for phase in model_blocks.PHASES}
    table = gate_table(edges)
    table[model_blocks.GATES["s90"]] = 0.5 * table[model_blocks.GATES["s90"]]
    with pytest.raises(waves.MeasurementError):
        model_blocks.windows(table, FLO, VDD)


def test_nominal_header_switches_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n")
    path = model_blocks.nominal_header(str(header), str(tmp_path))
    text = open(path).read()
    assert "MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text


def test_header_without_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.option seed=3\n")
    with pytest.raises(waves.MeasurementError):
        model_blocks.nominal_header(str(header), str(tmp_path))


def write_ac(path, names, values):
    header = " ".join(f"{name} {name}" for name in names)
    row = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values)
    path.write_text(f"frequency frequency {header}\n4e8 0 {row}\n")


def test_tia_input_capacitance_from_impedance(tmp_path):
    omega = 2 * np.pi * FLO
    write_ac(tmp_path / "switch.dat", ["v(tdp)", "v(sdp)"],
             [1 / (1j * omega * 15e-12), 1 / (1e-3 + 1j * omega * 21e-12)])
    primary, secondary = model_blocks.tia_input_capacitance(str(tmp_path), FLO)
    assert primary == pytest.approx(15e-12, rel=1e-6)
    assert secondary == pytest.approx(21e-12, rel=1e-6)


def test_inductive_tia_input_fails(tmp_path):
    omega = 2 * np.pi * FLO
    write_ac(tmp_path / "switch.dat", ["v(tdp)", "v(sdp)"], [1j * omega * 1e-9, 1 / (1j * omega * 21e-12)])
    with pytest.raises(waves.MeasurementError):
        model_blocks.tia_input_capacitance(str(tmp_path), FLO)


def test_rf_node_admittance(tmp_path):
    omega = 2 * np.pi * model_blocks.RF_HZ
    admittance = 1.3e-3 + 1j * omega * 1.9e-12
    write_ac(tmp_path / "rf_node.dat", ["v(port)", "i(vport)"], [0.5 + 0.1j, (0.5 + 0.1j) * admittance])
    conductance, capacitance = model_blocks.rf_node_admittance(str(tmp_path))
    assert conductance == pytest.approx(1.3e-3, rel=1e-6)
    assert capacitance == pytest.approx(1.9e-12, rel=1e-6)
