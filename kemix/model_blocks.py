"""Block simulations of one sample that set the model's parameters.

One ngspice process runs the whole receiver's LO transient (the eight switch gates),
the forced test-mode states with the clock stopped (.op and .ac), and the noise
bench's block analyses, so every figure shares the sample's mismatch draw.
"""

import math
import os
import re

import numpy as np

from kemix import decks, noise_bench, spice, testmode, waves

DECK = "bench/model_blocks.sp"
NOMINAL_DECK = "bench/model_lo.sp"
PHASES = testmode.PHASES
GATES = {phase: f"v(xdut.xcore.lo{phase[0]}{index % 4})" for index, phase in enumerate(PHASES)}
LO_COLUMNS = ["time", "v(clk)"] + [GATES[phase] for phase in PHASES]
PAIR_NODES = {"primary I": ("bbpi_p", "bbpi_n"), "primary Q": ("bbpq_p", "bbpq_n"),
              "secondary I": ("bbsi_p", "bbsi_n"), "secondary Q": ("bbsq_p", "bbsq_n")}
SETTLE_PERIODS = 2
TEST_HZ = testmode.TONE_HZ
RF_HZ = 410e6
DESIGN_RSW = 10.0
SWITCH_ON_VOLTS = 1.0          # vcm (0.46 V) plus the switch's threshold with body effect
RAMP_SHARE = 0.8
DESIGN_ROUT = 324.0


def transient_lines(flo):
    """The LO transient: hold clears the divider for 3 ns, then settling periods and
    two more, saving only the clock and the eight gates."""
    stop = 3.05e-9 + (SETTLE_PERIODS + 2) / flo
    nodes = " ".join(LO_COLUMNS[1:])
    return [f"save {nodes}", f"tran 5p {stop:.6g} 0 20p", f"wrdata lo.dat {nodes}"]


def test_mode_lines(vdd):
    """Each forced state with the clock stopped, at the test tone (every .ac finds its
    own operating point). The open port comes first."""
    outputs = " ".join(f"v({node})" for pair in PAIR_NODES.values() for node in pair)
    lines = [f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}", "wrdata tm_open.dat v(port)"]
    for index, phase in enumerate(PHASES):
        lines += [f"alter vforce{index} dc = {vdd}", f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}",
                  f"wrdata tm_{phase}.dat v(port) {outputs}"]
        lines.append(f"alter vforce{index} dc = 0")
    return lines


def rf_node_lines(vdd):
    """At 410 MHz with the clock stopped: gmo against the RF node with every switch open,
    where only the Gm cell and gmo's own capacitance load it, then the RF node's
    admittance with s0 forced, so that gmo is loaded as in normal operation while every
    primary switch is open."""
    return [f"ac lin 1 {RF_HZ:g} {RF_HZ:g}", "wrdata gmo_node.dat v(rf) v(xdut.gmo)",
            f"alter vforce4 dc = {vdd}", f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
            "wrdata rf_node.dat v(port) i(vport)", "alter vforce4 dc = 0"]


def deck(env, flo, header=None, analyses=("blocks", "test", "lo")):
    """The deck of one sample: the block analyses, the forced test-mode states and the
    LO transient, or those of them named in analyses."""
    header = header or env["header"]
    values = noise_bench.block_values(dict(env, header=header), DESIGN_RSW, DESIGN_ROUT)
    circuit, control = decks.parts(noise_bench.BLOCK_DECK, values)
    lines = []
    if "blocks" in analyses:
        lines += [control.strip(), *rf_node_lines(env["vdd"])]
    if "test" in analyses:
        lines += test_mode_lines(env["vdd"])
    if "lo" in analyses:
        lines += transient_lines(flo)
    if not lines:
        raise waves.MeasurementError("a deck with no analysis")
    period = 1 / (2 * flo)
    return decks.load(DECK, {
        "header": header, "netlist": env["netlist"], "top": spice.top_level(), "blocks": circuit,
        "vdd": env["vdd"], "period": period, "half_period": period / 2 - 50e-12,
        "analyses": "\n".join(lines)})


def nominal_deck(env, flo, header):
    """The LO transient alone on the core with the LO bench's loads, for the nominal phases."""
    period = 1 / (2 * flo)
    return decks.load(NOMINAL_DECK, {
        "header": header, "netlist": env["netlist"], "vdd": env["vdd"], "period": period,
        "half_period": period / 2 - 50e-12, "analyses": "\n".join(transient_lines(flo))})


def nominal_header(header_path, folder):
    """A copy of the corner's header with the mismatch switched off."""
    with open(header_path) as handle:
        text = handle.read()
    if not re.search(r"MC_MM_SWITCH\s*=\s*[01]", text):
        raise waves.MeasurementError(f"{header_path} sets no MC_MM_SWITCH")
    path = os.path.join(folder, "header_nominal.spice")
    with open(path, "w") as handle:
        handle.write(re.sub(r"MC_MM_SWITCH\s*=\s*1", "MC_MM_SWITCH=0", text))
    return path


def crossings(time, wave, level):
    """Times at which wave rises through level and falls through it, interpolated."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    rises, falls = [], []
    for index in edges:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(instant)
    return np.array(rises), np.array(falls)


def windows(table, flo, vdd, settle=SETTLE_PERIODS):
    """Each switch's conductance as a trapezoid, in LO cycles after the clock's rising
    crossing that starts the measured period: the gate's rise through SWITCH_ON_VOLTS
    (conduction starts), the time it would reach vdd (full), and the same on its fall.
    The triode conductance follows the gate overdrive, so each ramp is extended
    linearly from its crossings at the turn-on level and at RAMP_SHARE of the overdrive."""
    time = table["time"]
    clock_rises, _ = crossings(time, table["v(clk)"], vdd / 2)
    later = clock_rises[clock_rises > 3.05e-9 + settle / flo]
    if len(later) == 0:
        raise waves.MeasurementError("no clock edge after the settling periods")
    reference = later[0]
    high = SWITCH_ON_VOLTS + RAMP_SHARE * (vdd - SWITCH_ON_VOLTS)
    result = {}
    for phase in PHASES:
        wave = table[GATES[phase]]
        low_rises, low_falls = crossings(time, wave, SWITCH_ON_VOLTS)
        low_rises = low_rises[low_rises >= reference]
        if len(low_rises) == 0:
            raise waves.MeasurementError(f"{phase} does not rise after the reference edge")
        start = low_rises[0]
        low_falls = low_falls[low_falls > start]
        if len(low_falls) == 0:
            raise waves.MeasurementError(f"{phase} does not fall after its rise")
        stop = low_falls[0]
        high_rises, high_falls = crossings(time, wave, high)
        high_rises = high_rises[(high_rises > start) & (high_rises < stop)]
        high_falls = high_falls[(high_falls > start) & (high_falls < stop)]
        if len(high_rises) == 0 or len(high_falls) == 0:
            raise waves.MeasurementError(f"{phase} never reaches {high:.2f} V")
        full = start + (high_rises[0] - start) / RAMP_SHARE
        ending = stop - (stop - high_falls[-1]) / RAMP_SHARE
        if ending < full:
            full = ending = (full + ending) / 2
        result[phase] = tuple((value - reference) * flo for value in (start, full, ending, stop))
    return result


def test_readings(folder):
    """The eight forced readings and the open port, from the .ac runs at the test tone."""
    open_port = waves.read_wrdata(os.path.join(folder, "tm_open.dat"), ["v(port)"])["v(port)"][0]
    readings = {}
    for phase in PHASES:
        pair = testmode.PAIR_OF_PHASE[phase]
        positive, negative = PAIR_NODES[pair]
        table = waves.read_wrdata(os.path.join(folder, f"tm_{phase}.dat"),
                                  ["v(port)", f"v({positive})", f"v({negative})"])
        readings[phase] = (complex(table["v(port)"][0]),
                           complex(table[f"v({positive})"][0] - table[f"v({negative})"][0]))
    return readings, complex(open_port)


def rf_node_admittance(folder):
    """The RF node's conductance and capacitance with s0 forced, from its admittance at
    410 MHz (every primary switch open)."""
    table = waves.read_wrdata(os.path.join(folder, "rf_node.dat"), ["v(port)", "i(vport)"])
    admittance = complex(table["i(vport)"][0]) / complex(table["v(port)"][0])
    capacitance = admittance.imag / (2 * math.pi * RF_HZ)
    if not 0 < capacitance < 20e-12 or admittance.real < 0:
        raise waves.MeasurementError(f"RF node admittance reads {admittance:.3g} S")
    return admittance.real, capacitance


def gmo_capacitance(folder, gm, rout):
    """gmo's capacitance from its voltage against the RF node with every switch open,
    v(gmo) = gm v(rf) / (1/Rout + jwC), given the Gm cell's gm and Rout at 410 MHz."""
    table = waves.read_wrdata(os.path.join(folder, "gmo_node.dat"), ["v(rf)", "v(xdut.gmo)"])
    admittance = gm * complex(table["v(rf)"][0]) / complex(table["v(xdut.gmo)"][0])
    capacitance = (admittance - 1 / rout).imag / (2 * math.pi * RF_HZ)
    if not 0 < capacitance < 20e-12:
        raise waves.MeasurementError(f"gmo capacitance reads {capacitance:.3g} F")
    return capacitance


def tia_input_capacitance(folder, flo=noise_bench.FLO):
    """Each TIA's input capacitance at the LO (primary, secondary), from one input's
    impedance with the pair driven differentially."""
    table = waves.read_wrdata(os.path.join(folder, "switch.dat"), ["v(tdp)", "v(sdp)"])
    values = []
    for node in ("v(tdp)", "v(sdp)"):
        admittance = 1 / complex(table[node][0])
        capacitance = admittance.imag / (2 * math.pi * flo)
        if not 0 < capacitance < 200e-12:
            raise waves.MeasurementError(f"TIA input capacitance at {node} reads {capacitance:.3g} F")
        values.append(capacitance)
    return tuple(values)
