import numpy as np
import pytest

from kemix import model_blocks, noise_bench, waves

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
    rises, falls = waves.crossings(time, wave, 0.25)
    assert rises == pytest.approx([0.25])
    assert falls == pytest.approx([2.75])


def test_windows_give_the_conduction_trapezoid():
    # a gate ramping 0 to VDD over 100 ps crosses the turn-on level at von / VDD of the ramp
    edges = {phase: (0.30 + 0.625 * index, 0.40 + 0.625 * index, 0.80 + 0.625 * index, 0.90 + 0.625 * index)
             for index, phase in enumerate(model_blocks.PHASES[:4])}
    edges.update({phase: (0.45 + 0.625 * index, 0.55 + 0.625 * index, 0.95 + 0.625 * index, 1.05 + 0.625 * index)
                  for index, phase in enumerate(model_blocks.PHASES[4:])})
    table = gate_table(edges)
    result = model_blocks.windows(table, FLO, VDD)
    # with von at 0.9 V of 1.8 V, conduction runs from 50 ps into the rise to 50 ps into
    # the fall, 0.5 ns, and reaches full conductance with the gate at VDD, 50 ps after it
    # starts (the straight ramp through von and von + 80% of the overdrive)
    assert model_blocks.SWITCH_ON_VOLTS == pytest.approx(0.9)
    for start, full, ending, stop in result.values():
        assert stop - start == pytest.approx(0.5e-9 * FLO, abs=2e-3)
        assert full - start == pytest.approx(0.05e-9 * FLO, abs=2e-3)
        assert stop - ending == pytest.approx(0.05e-9 * FLO, abs=2e-3)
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


def write_ac(path, names, rows):
    """An .ac file as wrdata writes it: one frequency column, then each vector's real
    and imaginary parts. rows maps each frequency to its values."""
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for frequency, values in rows.items():
        lines.append(f"{frequency:.10e} " + " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_tia_input_capacitance_from_impedance(tmp_path):
    omega = 2 * np.pi * FLO
    # the same .ac run holds the TIAs at the IF first
    write_ac(tmp_path / "switch.dat", ["v(tdp)", "v(sdp)"],
             {10e6: [1 / (1j * omega * 30e-12), 1 / (1j * omega * 42e-12)], 205e6: [1j, 1j],
              FLO: [1 / (1j * omega * 15e-12), 1 / (1e-3 + 1j * omega * 21e-12)]})
    primary, secondary = model_blocks.tia_input_capacitance(str(tmp_path), FLO)
    assert primary[0] == pytest.approx(15e-12, rel=1e-6)
    assert primary[1] == pytest.approx(0.0, abs=1e-12)
    assert secondary[0] == pytest.approx(21e-12, rel=1e-6)
    assert secondary[1] == pytest.approx(1e-3, rel=1e-6)


def test_negative_tia_input_conductance_fails(tmp_path):
    omega = 2 * np.pi * FLO
    write_ac(tmp_path / "switch.dat", ["v(tdp)", "v(sdp)"],
             {FLO: [1 / (1j * omega * 15e-12), 1 / (-1e-3 + 1j * omega * 21e-12)]})
    with pytest.raises(waves.MeasurementError):
        model_blocks.tia_input_capacitance(str(tmp_path), FLO)


def test_inductive_tia_input_fails(tmp_path):
    omega = 2 * np.pi * FLO
    write_ac(tmp_path / "switch.dat", ["v(tdp)", "v(sdp)"],
             {FLO: [1j * omega * 1e-9, 1 / (1j * omega * 21e-12)]})
    with pytest.raises(waves.MeasurementError):
        model_blocks.tia_input_capacitance(str(tmp_path), FLO)


def test_rf_node_admittance(tmp_path):
    omega = 2 * np.pi * model_blocks.RF_HZ
    admittance = 1.3e-3 + 1j * omega * 1.9e-12
    write_ac(tmp_path / "rf_node.dat", ["v(port)", "i(vport)"],
             {model_blocks.TEST_HZ: [0.9 + 0j, 1e-4 + 0j], 205.5e6: [0.7 + 0j, 1e-3 + 0j],
              model_blocks.RF_HZ: [0.5 + 0.1j, (0.5 + 0.1j) * admittance]})
    conductance, capacitance = model_blocks.rf_node_admittance(str(tmp_path))
    assert conductance == pytest.approx(1.3e-3, rel=1e-6)
    assert capacitance == pytest.approx(1.9e-12, rel=1e-6)


def test_gmo_capacitance_against_the_rf_node(tmp_path):
    omega = 2 * np.pi * model_blocks.RF_HZ
    gm, rout, capacitance = -0.05, 324.0, 0.7e-12
    rf = 0.4 - 0.2j
    write_ac(tmp_path / "gmo_node.dat", ["v(rf)", "v(xdut.gmo)"],
             {model_blocks.TEST_HZ: [1 + 0j, -16 + 0j],
              model_blocks.RF_HZ: [rf, gm * rf / (1 / rout + 1j * omega * capacitance)]})
    assert model_blocks.gmo_capacitance(str(tmp_path), gm, rout) == pytest.approx(capacitance, rel=1e-6)


def test_rf_node_without_its_frequency_fails(tmp_path):
    write_ac(tmp_path / "rf_node.dat", ["v(port)", "i(vport)"], {model_blocks.TEST_HZ: [0.5 + 0j, 1e-3 + 0j]})
    with pytest.raises(waves.MeasurementError):
        model_blocks.rf_node_admittance(str(tmp_path))


def test_forced_readings_at_the_test_tone(tmp_path):
    outputs = [f"v({node})" for pair in model_blocks.PAIR_NODES.values() for node in pair]
    rf = model_blocks.RF_HZ
    write_ac(tmp_path / "tm_open.dat", ["v(port)"],
             {model_blocks.TEST_HZ: [0.999 - 0.001j], 205.5e6: [0.5 + 0j], rf: [0.2 + 0j]})
    for index, phase in enumerate(model_blocks.PHASES):
        values = [0.9 + 0.01 * index + 0j] + [0j] * 8
        positive, negative = model_blocks.PAIR_NODES[model_blocks.testmode.PAIR_OF_PHASE[phase]]
        values[1 + outputs.index(f"v({positive})")] = 0.05 + 0.01j * index
        values[1 + outputs.index(f"v({negative})")] = -0.04
        rows = {model_blocks.TEST_HZ: values}
        if phase == "s0":
            rows = {model_blocks.TEST_HZ: values, 205.5e6: [1j] * 9, rf: [2j] * 9}
        write_ac(tmp_path / f"tm_{phase}.dat", ["v(port)", *outputs], rows)
    readings, open_port = model_blocks.test_readings(str(tmp_path))
    assert open_port == pytest.approx(0.999 - 0.001j)
    for index, phase in enumerate(model_blocks.PHASES):
        port, output = readings[phase]
        assert port == pytest.approx(0.9 + 0.01 * index)
        # the addressed pair's output, positive node less negative
        assert output == pytest.approx(0.09 + 0.01j * index)


def test_a_missing_forced_reading_fails(tmp_path):
    write_ac(tmp_path / "tm_open.dat", ["v(port)"], {model_blocks.TEST_HZ: [1 + 0j]})
    with pytest.raises(waves.MeasurementError):
        model_blocks.test_readings(str(tmp_path))


def test_nodeset_takes_every_circuit_node(tmp_path):
    path = tmp_path / "hold_op.txt"
    path.write_text("bbpi_n = 4.8915561714e-01\n"
                    "vdd#branch = -3.4768700000e-02\n"
                    "m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8#body = 1.0000000000e-01\n"
                    "\n"
                    "xdut.xcore.xlo_s4 = 1.7995000000e+00\n")
    assert model_blocks.nodeset(str(path)) == \
        ".nodeset v(bbpi_n)=4.8915561714e-01 v(xdut.xcore.xlo_s4)=1.7995000000e+00"


def test_nodeset_continues_long_cards(tmp_path):
    path = tmp_path / "hold_op.txt"
    path.write_text("".join(f"n{index} = {index / 10:.3f}\n" for index in range(8)))
    lines = model_blocks.nodeset(str(path)).splitlines()
    assert lines[0].startswith(".nodeset v(n0)=0.000") and len(lines[0].split()) == 7
    assert lines[1] == "+ v(n6)=0.600 v(n7)=0.700"


@pytest.mark.parametrize("text", ["bbpi_n 4.8e-01\n", "bbpi_n = high\n", "bbpi_n = nan\n",
                                  "vdd#branch = -3.4e-02\n", ""])
def test_a_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "hold_op.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasurementError):
        model_blocks.nodeset(str(path))


def test_a_missing_operating_point_fails(tmp_path):
    with pytest.raises(waves.MeasurementError):
        model_blocks.nodeset(str(tmp_path / "hold_op.txt"))


def sweeps(lines):
    return [line for line in lines if line.startswith("ac ")]


def written(lines):
    return [line.split()[1] for line in lines if line.startswith("wrdata")]


def test_states_for_every_analysis():
    lines = model_blocks.state_lines(VDD, model_blocks.ANALYSES)
    assert len(sweeps(lines)) == 9
    assert written(lines) == ["tm_open.dat", "gmo_node.dat"] + [
        f"tm_{phase}.dat" for phase in model_blocks.PHASES[:5]] + ["rf_node.dat"] + [
        f"tm_{phase}.dat" for phase in model_blocks.PHASES[5:]]
    # every forced line is set, then cleared before the next state
    forced = [line for line in lines if line.startswith("alter")]
    assert forced[8:10] == ["alter vforce4 dc = 1.8", "alter vforce4 dc = 0"]
    assert len(forced) == 16


def test_rf_node_states_alone():
    lines = model_blocks.state_lines(VDD, ("blocks", "lo"))
    assert sweeps(lines) == [f"ac lin 3 {model_blocks.TEST_HZ:g} {model_blocks.RF_HZ:g}"] * 2
    assert written(lines) == ["gmo_node.dat", "rf_node.dat"]
    assert "alter vforce4 dc = 1.8" in lines
    assert model_blocks.state_lines(VDD, ("lo",)) == []


def test_a_three_point_sweep_ends_on_the_rf_frequency():
    # ngspice steps a linear sweep by (stop - start) / (points - 1) from the start
    start, stop = model_blocks.TEST_HZ, model_blocks.RF_HZ
    step = (stop - start) / 2
    assert start + step + step == stop


ENV = {"header": "/h.spice", "netlist": "/n.spice", "folder": "", "vdd": VDD, "temp": 27.0}


def capture_runs(monkeypatch, tmp_path):
    runs = []
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.option seed=7 \n.temp 27\n")
    ENV["header"] = str(header)

    def run(deck, name, folder):
        runs.append((name, deck, folder))
        if name == "hold":
            (tmp_path / model_blocks.HOLD_OP).write_text("rf = 4.6e-01\nxdut.vcm = 4.6e-01\n")
        if name == "receiver":
            (tmp_path / model_blocks.RECEIVER_OP).write_text("rf = 4.6e-01\nxdut.vcm = 4.60001e-01\n")
        return ""

    monkeypatch.setattr(model_blocks.spice, "run", run)
    return runs


def circuit(deck):
    """The circuit part of a deck without its options and .nodeset cards."""
    lines = deck.split(".control")[0].splitlines()
    return [line for line in lines if line.strip() and not line.startswith((".options", ".nodeset", "+ v("))]


def test_receiver_decks_of_a_sample(monkeypatch, tmp_path):
    runs = capture_runs(monkeypatch, tmp_path)
    model_blocks.run(dict(ENV, folder=str(tmp_path)), FLO)
    assert [name for name, _, _ in runs] == ["blocks", "hold", "receiver"]
    hold, receiver = runs[1][1], runs[2][1]
    assert "{{" not in hold and "{{" not in receiver
    # the same circuit, so the same mismatch draw, in both receiver decks
    assert circuit(hold) == circuit(receiver)
    assert ".options klu noopiter" in hold and ".nodeset" not in hold
    assert ".options klu\n" in receiver and ".nodeset v(rf)=4.6e-01 v(xdut.vcm)=4.6e-01" in receiver
    assert "op\nprint all > hold_op.txt" in hold
    assert "tran 5p 1.305e-08 0 20p" in receiver and "wrdata tm_s270.dat" in receiver
    assert f"tia_copies source={4 * (50 + noise_bench.DESIGN_RSW)}" in runs[0][1] and "xdut" not in runs[0][1]
    # the block copies draw from a seed of their own, read before the header's
    blocks = runs[0][1].splitlines()
    assert blocks[1] == f".option seed={7 + model_blocks.BLOCK_SEED_OFFSET}"
    assert blocks[2].startswith(".include") and "seed" not in hold + receiver


def test_block_seed_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=12 reltol=1e-4\n")
    assert model_blocks.block_seed(str(header)) == 12 + model_blocks.BLOCK_SEED_OFFSET
    header.write_text(".option seed=3\n")
    assert model_blocks.block_seed(str(header)) == 3 + model_blocks.BLOCK_SEED_OFFSET


def test_block_seed_needs_exactly_one(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(waves.MeasurementError):
        model_blocks.block_seed(str(header))
    header.write_text(".option seed=1\n.option seed=2\n")
    with pytest.raises(waves.MeasurementError):
        model_blocks.block_seed(str(header))
    with pytest.raises(waves.MeasurementError):
        model_blocks.block_seed(str(tmp_path / "missing.spice"))


def test_own_seed_goes_ahead_of_the_header():
    deck = "title\n.include /h.spice\n.include /n.spice\nr1 a 0 1\n"
    assert model_blocks.own_seed(deck, 9).splitlines()[:3] == ["title", ".option seed=9", ".include /h.spice"]
    with pytest.raises(waves.MeasurementError):
        model_blocks.own_seed("title\nr1 a 0 1\n.include /h.spice\n", 9)


def test_receiver_deck_finds_the_hold_point_again(monkeypatch, tmp_path):
    runs = capture_runs(monkeypatch, tmp_path)
    model_blocks.run(ENV, FLO, str(tmp_path), analyses=("test",))
    control = runs[-1][1].split(".control")[1]
    assert control.index("op\nprint all > receiver_op.txt") < control.index("ac lin")


def write_point(path, values):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return str(path)


def test_same_operating_point_within_tolerance(tmp_path):
    hold = write_point(tmp_path / "a.txt", {"rf": 0.46, "xdut.gmo": 0.455, "v1#branch": -0.03})
    again = write_point(tmp_path / "b.txt", {"rf": 0.46002, "xdut.gmo": 0.455, "v1#branch": -0.02})
    assert model_blocks.same_operating_point(hold, again) == pytest.approx(20e-6)
    assert model_blocks.same_operating_point(again, hold) == pytest.approx(20e-6)


def test_same_operating_point_scales_with_the_node(tmp_path):
    # 1.4 mV near the supply is inside four times Newton's tolerance there (7.2 mV),
    # 2.5 mV at 0.46 V is not (1.85 mV)
    hold = write_point(tmp_path / "a.txt", {"xdut.xcore.xlo_s4": 1.7995, "rf": 0.46})
    near_rail = write_point(tmp_path / "b.txt", {"xdut.xcore.xlo_s4": 1.7981, "rf": 0.46})
    assert model_blocks.same_operating_point(hold, near_rail) == pytest.approx(1.4e-3)
    moved = write_point(tmp_path / "c.txt", {"xdut.xcore.xlo_s4": 1.7995, "rf": 0.4625})
    with pytest.raises(waves.MeasurementError, match="at rf"):
        model_blocks.same_operating_point(hold, moved)


def test_same_operating_point_fails_on_another_draw(tmp_path):
    hold = write_point(tmp_path / "a.txt", {"rf": 0.46, "xdut.gmo": 0.455, "xdut.bbp0": 0.46})
    moved = write_point(tmp_path / "b.txt", {"rf": 0.46, "xdut.gmo": 0.4573, "xdut.bbp0": 0.4601})
    for first, second in ((hold, moved), (moved, hold)):
        with pytest.raises(waves.MeasurementError, match="2.300 mV at xdut.gmo"):
            model_blocks.same_operating_point(first, second)


def test_same_operating_point_needs_the_same_nodes(tmp_path):
    hold = write_point(tmp_path / "a.txt", {"rf": 0.46, "xdut.gmo": 0.455})
    fewer = write_point(tmp_path / "b.txt", {"rf": 0.46})
    with pytest.raises(waves.MeasurementError):
        model_blocks.same_operating_point(hold, fewer)
    with pytest.raises(waves.MeasurementError):
        model_blocks.same_operating_point(hold, str(tmp_path / "missing.txt"))
    (tmp_path / "c.txt").write_text("rf = nan\n")
    with pytest.raises(waves.MeasurementError):
        model_blocks.same_operating_point(hold, str(tmp_path / "c.txt"))


def test_forced_states_alone_run_no_block_copies(monkeypatch, tmp_path):
    runs = capture_runs(monkeypatch, tmp_path)
    model_blocks.run(ENV, FLO, str(tmp_path), analyses=("test",))
    assert [name for name, _, _ in runs] == ["hold", "receiver"]
    assert {folder for _, _, folder in runs} == {str(tmp_path)}
    receiver = runs[1][1]
    assert "\ntran " not in receiver and "gmo_node.dat" not in receiver and "tm_p90.dat" in receiver


def test_unknown_analyses_fail(monkeypatch, tmp_path):
    capture_runs(monkeypatch, tmp_path)
    with pytest.raises(waves.MeasurementError):
        model_blocks.run(ENV, FLO, str(tmp_path), analyses=("test", "noise"))
    with pytest.raises(waves.MeasurementError):
        model_blocks.run(ENV, FLO, str(tmp_path), analyses=())
