"""Block simulations of one sample that set the model's parameters.

The noise bench's block copies run in a deck of their own. The whole receiver runs in
two more of the same circuit, so both draw the same mismatch: the first finds the
operating point in hold from nothing, and the second starts every operating point from
it (.nodeset) for the RF node's readings and the forced test-mode states with the clock
stopped (.ac), and for the LO transient (the eight switch gates).
"""

import math
import os
import re

import numpy as np

from kemix import decks, noise_bench, spice, testmode, waves

DECK = "bench/model_receiver.sp"
NOMINAL_DECK = "bench/model_lo.sp"
ANALYSES = ("blocks", "test", "lo")
HOLD_OP = "hold_op.txt"
RECEIVER_OP = "receiver_op.txt"
PHASES = testmode.PHASES
GATES = {phase: f"v(xdut.xcore.lo{phase[0]}{index % 4})" for index, phase in enumerate(PHASES)}
LO_COLUMNS = ["time", "v(clk)"] + [GATES[phase] for phase in PHASES]
PAIR_NODES = {"primary I": ("bbpi_p", "bbpi_n"), "primary Q": ("bbpq_p", "bbpq_n"),
              "secondary I": ("bbsi_p", "bbsi_n"), "secondary Q": ("bbsq_p", "bbsq_n")}
SETTLE_PERIODS = 2
HOLD_RELEASE_S = 3.05e-9
TEST_HZ = testmode.TONE_HZ
RF_HZ = 410e6
SWITCH_ON_VOLTS = 0.9          # vcm (0.46 V) plus the switch threshold at tt, body at vcm
RAMP_SHARE = 0.8
# above the seed of any sample signoff draws, so no copy shares a receiver's sequence
BLOCK_SEED_OFFSET = 100003
# Newton's own tolerance on a node voltage (ngspice's default reltol and vntol)
RELTOL = 1e-3
VNTOL = 1e-6
# how many of those tolerances two finds of the same hold point may differ by
SAME_POINT_TOLERANCES = 4


def transient_lines(flo):
    """The LO transient: hold clears the divider for 3 ns, then settling periods and
    two more, saving only the clock and the eight gates."""
    stop = HOLD_RELEASE_S + (SETTLE_PERIODS + 2) / flo
    nodes = " ".join(LO_COLUMNS[1:])
    return [f"save {nodes}", f"tran 5p {stop:.6g} 0 20p", f"wrdata lo.dat {nodes}"]


def state_lines(vdd, analyses):
    """The .ac runs with the clock stopped, each at its own operating point: every switch
    open, then each forced in turn. The open state and s0 also run at RF_HZ: gmo against
    the RF node with every switch open, where only the Gm cell and gmo's own capacitance
    load it, and the RF node's admittance with s0 forced, so that gmo is loaded as in
    normal operation while every primary switch is open."""
    test = "test" in analyses
    rf = "blocks" in analyses
    if not (test or rf):
        return []
    outputs = " ".join(f"v({node})" for pair in PAIR_NODES.values() for node in pair)
    tone = f"ac lin 1 {TEST_HZ:g} {TEST_HZ:g}"
    # ngspice runs a linear sweep of two points at its start only, so this one has
    # three and the middle one is unused
    both = f"ac lin 3 {TEST_HZ:g} {RF_HZ:g}"
    lines = [both]
    if test:
        lines.append("wrdata tm_open.dat v(port)")
    if rf:
        lines.append("wrdata gmo_node.dat v(rf) v(xdut.gmo)")
    for index, phase in enumerate(PHASES):
        if phase != "s0" and not test:
            continue
        lines += [f"alter vforce{index} dc = {vdd}", both if phase == "s0" else tone]
        if test:
            lines.append(f"wrdata tm_{phase}.dat v(port) {outputs}")
        if rf and phase == "s0":
            lines.append("wrdata rf_node.dat v(port) i(vport)")
        lines.append(f"alter vforce{index} dc = 0")
    return lines


def printed_nodes(path):
    """(node, printed value) of every circuit node at the operating point that `print all`
    wrote to path. Device-internal nodes and branch currents, whose names hold #, are
    left out."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise waves.MeasurementError(f"cannot read {path}: {error}") from error
    nodes = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise waves.MeasurementError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise waves.MeasurementError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise waves.MeasurementError(f"{path}:{number}: {fields[2]} is not finite")
        if "#" not in fields[0]:
            nodes.append((fields[0], fields[2]))
    if not nodes:
        raise waves.MeasurementError(f"{path} holds no node voltage")
    return nodes


def node_voltages(path):
    return {name: float(text) for name, text in printed_nodes(path)}


def nodeset(path):
    """A .nodeset card of every circuit node at the operating point in path."""
    values = [f"v({name})={text}" for name, text in printed_nodes(path)]
    rows = [" ".join(values[start:start + 6]) for start in range(0, len(values), 6)]
    return ".nodeset " + "\n+ ".join(rows)


def same_operating_point(first, second, tolerances=SAME_POINT_TOLERANCES):
    """Fail unless two operating points hold the same nodes, each within `tolerances`
    times Newton's tolerance at that node. The hold point that the receiver deck finds
    again from its .nodeset must be the one the hold deck found from nothing, or else the
    two decks did not draw the same receiver. Returns the largest difference in volts."""
    one, other = node_voltages(first), node_voltages(second)
    if one.keys() != other.keys():
        extra = sorted(one.keys() ^ other.keys())
        raise waves.MeasurementError(f"{first} and {second} differ in their nodes ({', '.join(extra[:3])})")

    def share(name):
        allowed = tolerances * (RELTOL * max(abs(one[name]), abs(other[name])) + VNTOL)
        return abs(one[name] - other[name]) / allowed

    worst = max(one, key=share)
    difference = abs(one[worst] - other[worst])
    if share(worst) > 1:
        raise waves.MeasurementError(
            f"the receiver's hold point moved by {difference * 1e3:.3f} mV at {worst} between "
            f"{os.path.basename(first)} and {os.path.basename(second)}")
    return max(abs(one[name] - other[name]) for name in one)


def receiver_deck(env, flo, lines, start=""):
    """The whole receiver with these control lines, starting its operating points from
    the .nodeset card `start`, or from nothing without one."""
    period = 1 / (2 * flo)
    # No .noise runs here, so KLU is safe. Plain Newton from nothing fails on every
    # operating point, so the deck without a start goes straight to gmin stepping.
    options = ".options klu" if start else ".options klu noopiter"
    return decks.load(DECK, {
        "header": env["header"], "netlist": env["netlist"], "top": spice.top_level(),
        "options": options, "vdd": env["vdd"], "period": period,
        "half_period": period / 2 - 50e-12, "nodeset": start,
        "analyses": "\n".join(lines)})


def block_seed(header_path):
    """The block copies' seed: the run's own, which the corner's header sets, moved by
    BLOCK_SEED_OFFSET."""
    try:
        with open(header_path) as handle:
            found = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", handle.read(), re.IGNORECASE | re.MULTILINE)
    except OSError as error:
        raise waves.MeasurementError(f"cannot read {header_path}: {error}") from error
    if len(found) != 1:
        raise waves.MeasurementError(f"{header_path} sets {len(found)} seeds, not one")
    return int(found[0]) + BLOCK_SEED_OFFSET


def own_seed(deck, seed):
    """The deck with a seed option ahead of the corner's header. ngspice keeps the first
    seed it reads, so the block copies draw their mismatch from a sequence of their own
    rather than from the numbers that the receiver's devices draw in the other decks."""
    title, newline, body = deck.partition("\n")
    if not newline or not body.lower().startswith(".include"):
        raise waves.MeasurementError("the block deck does not include the header after its title")
    return f"{title}\n.option seed={int(seed)}\n{body}"


def run(env, flo, folder=None, analyses=ANALYSES):
    """Run one sample's decks in folder (the run folder by default) for the analyses
    named: "blocks" for the block copies and the RF node, "test" for the forced states
    at the test tone, "lo" for the LO transient."""
    folder = folder or env["folder"]
    unknown = sorted(set(analyses) - set(ANALYSES))
    if unknown or not analyses:
        raise waves.MeasurementError(f"no such analyses: {', '.join(unknown) or 'none named'}")
    if "blocks" in analyses:
        deck = noise_bench.block_deck(env, noise_bench.DESIGN_RSW, noise_bench.DESIGN_ROUT)
        spice.run(own_seed(deck, block_seed(env["header"])), "blocks", folder)
    spice.run(receiver_deck(env, flo, ["op", f"print all > {HOLD_OP}"]), "hold", folder)
    hold = os.path.join(folder, HOLD_OP)

    lines = ["op", f"print all > {RECEIVER_OP}", *state_lines(env["vdd"], analyses)]
    if "lo" in analyses:
        lines += transient_lines(flo)
    spice.run(receiver_deck(env, flo, lines, nodeset(hold)), "receiver", folder)
    same_operating_point(hold, os.path.join(folder, RECEIVER_OP))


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


def windows(table, flo, vdd, settle=SETTLE_PERIODS):
    """Each switch's conductance as a trapezoid, in LO cycles after the clock's rising
    crossing that starts the measured period: the gate's rise through SWITCH_ON_VOLTS
    (conduction starts), the time it would reach vdd (full), and the same on its fall.
    The triode conductance follows the gate overdrive, so each ramp is extended
    linearly from its crossings at the turn-on level and at RAMP_SHARE of the overdrive."""
    time = table["time"]
    clock_rises, _ = waves.crossings(time, table["v(clk)"], vdd / 2)
    later = clock_rises[clock_rises > HOLD_RELEASE_S + settle / flo]
    if len(later) == 0:
        raise waves.MeasurementError("no clock edge after the settling periods")
    reference = later[0]
    high = SWITCH_ON_VOLTS + RAMP_SHARE * (vdd - SWITCH_ON_VOLTS)
    result = {}
    for phase in PHASES:
        wave = table[GATES[phase]]
        low_rises, low_falls = waves.crossings(time, wave, SWITCH_ON_VOLTS)
        low_rises = low_rises[low_rises >= reference]
        if len(low_rises) == 0:
            raise waves.MeasurementError(f"{phase} does not rise after the reference edge")
        start = low_rises[0]
        low_falls = low_falls[low_falls > start]
        if len(low_falls) == 0:
            raise waves.MeasurementError(f"{phase} does not fall after its rise")
        stop = low_falls[0]
        high_rises, high_falls = waves.crossings(time, wave, high)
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
    open_port = waves.row_at(os.path.join(folder, "tm_open.dat"), TEST_HZ, ["v(port)"])["v(port)"]
    readings = {}
    for phase in PHASES:
        pair = testmode.PAIR_OF_PHASE[phase]
        positive, negative = PAIR_NODES[pair]
        row = waves.row_at(os.path.join(folder, f"tm_{phase}.dat"), TEST_HZ,
                           ["v(port)", f"v({positive})", f"v({negative})"])
        readings[phase] = (row["v(port)"], row[f"v({positive})"] - row[f"v({negative})"])
    return readings, open_port


def rf_node_admittance(folder):
    """The RF node's conductance and capacitance with s0 forced, from its admittance at
    410 MHz (every primary switch open)."""
    row = waves.row_at(os.path.join(folder, "rf_node.dat"), RF_HZ, ["v(port)", "i(vport)"])
    admittance = row["i(vport)"] / row["v(port)"]
    capacitance = admittance.imag / (2 * math.pi * RF_HZ)
    if not 0 < capacitance < 20e-12 or admittance.real < 0:
        raise waves.MeasurementError(f"RF node admittance reads {admittance:.3g} S")
    return admittance.real, capacitance


def gmo_capacitance(folder, gm, rout):
    """gmo's capacitance from its voltage against the RF node with every switch open,
    v(gmo) = gm v(rf) / (1/Rout + jwC), given the Gm cell's gm and Rout at 410 MHz."""
    row = waves.row_at(os.path.join(folder, "gmo_node.dat"), RF_HZ, ["v(rf)", "v(xdut.gmo)"])
    admittance = gm * row["v(rf)"] / row["v(xdut.gmo)"]
    capacitance = (admittance - 1 / rout).imag / (2 * math.pi * RF_HZ)
    if not 0 < capacitance < 20e-12:
        raise waves.MeasurementError(f"gmo capacitance reads {capacitance:.3g} F")
    return capacitance


def tia_input_capacitance(folder, flo=noise_bench.FLO):
    """Each TIA input's capacitance and conductance at the LO (primary, then secondary),
    from one input's impedance with the pair driven differentially. The conductance is
    the shunt capacitor's series switch, which the model scales as the square of
    frequency."""
    row = waves.row_at(os.path.join(folder, "switch.dat"), flo, ["v(tdp)", "v(sdp)"])
    values = []
    for node in ("v(tdp)", "v(sdp)"):
        admittance = 1 / row[node]
        capacitance = admittance.imag / (2 * math.pi * flo)
        if not 0 < capacitance < 200e-12:
            raise waves.MeasurementError(f"TIA input capacitance at {node} reads {capacitance:.3g} F")
        # a lossless input reads a rounding error either side of zero
        if not -1e-9 < admittance.real < 1.0:
            raise waves.MeasurementError(f"TIA input conductance at {node} reads {admittance.real:.3g} S")
        values.append((capacitance, max(admittance.real, 0.0)))
    return tuple(values)
