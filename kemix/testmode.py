"""Production test mode: cs magnitudes and the secondary-to-primary ratio from the
eight forced-switch readings, checked against the ratio with an RF tone."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from kemix import decks, receiver, spice, switched, waves
from kemix.report import figure, note

TONE_HZ = 1e6
TONE_EMF = 0.632e-3          # -60 dBm available from 50 ohm
PHASES = ["p0", "p90", "p180", "p270", "s0", "s90", "s180", "s270"]
PAIR_OF_PHASE = {"p0": "primary I", "p180": "primary I", "p90": "primary Q", "p270": "primary Q",
                 "s0": "secondary I", "s180": "secondary I", "s90": "secondary Q", "s270": "secondary Q"}
LO_HZ = receiver.LO_HZ
IF_HZ = receiver.IF_HZ


@dataclass(frozen=True)
class Design:
    """Fixed design constants of the derivation (never values simulated at the corner)."""

    rs: float = 50.0                   # antenna source resistance
    rsw: float = 8.25                  # switch on-resistance, body at vcm
    c_rf: float = 1.36e-12             # RF node: primary quad, Gm gates and clamps, wiring
    c_primary: float = 9.8e-12         # primary TIA input capacitance as seen at the IF
    zbb_secondary: float = 104.0       # secondary TIA input resistance, normal operation
    c_secondary: float = 23e-12        # secondary TIA input: shunt MIM and pair gate
    gm_rout: float = 322.0             # Gm cell output resistance
    c_gmo: float = 0.76e-12            # gmo: secondary quad, Gm drains, wiring
    gm_ratio: float = 1.0              # |Gm(410 MHz)| / |Gm(1 MHz)|
    delay: float = 243e-12             # secondary offset
    zt_ratio_primary: float = 0.900    # |Zt(10 MHz) / Zt(1 MHz)|, primary TIA
    zt_ratio_secondary: float = 1.007  # the same, secondary TIA
    conduction_primary: float = 0.923  # share of a quarter in which a primary switch conducts
    conduction_secondary: float = 0.907  # the same, secondary switches


def primary_phase(open_voltage, port_voltage, output, design):
    """Switch-plus-TIA impedance, baseband resistance and transimpedance of one forced
    primary switch. With the input-sensing CMFB a forced input presents Zbb / 2."""
    current = (open_voltage - port_voltage) / design.rs
    branch = port_voltage / current
    return {
        "current": current,
        "branch_ohm": branch,
        "zbb_ohm": 2 * (branch - design.rsw),
        "zt_ohm": output / current,
    }


def secondary_phase(port_voltage, output):
    """Gain of one forced secondary switch from the RF node to its pair's output."""
    return {"transfer": output / port_voltage}


def normal_currents(zbb, design):
    """IF switch currents of both quads in normal operation, per volt of EMF and per
    siemens of Gm, from the ideal switched network with the test's Zbb."""
    network = switched.Network(
        rs=design.rs, rsw=design.rsw, c_rf=design.c_rf, r_primary=zbb,
        c_primary=design.c_primary, gm=1.0, r_out=design.gm_rout, c_gmo=design.c_gmo,
        r_secondary=design.zbb_secondary, c_secondary=design.c_secondary,
        delay_cycles=design.delay * LO_HZ, conduction_primary=design.conduction_primary,
        conduction_secondary=design.conduction_secondary)
    primary, secondary, _ = switched.simulate(network, flo=LO_HZ, frf=LO_HZ + IF_HZ)
    return primary, secondary


def derive(readings, open_voltage, design=Design(), currents=None):
    """cs magnitudes of the eight phases and the predicted pair gains.

    readings maps each phase to (port voltage, addressed pair output), 1 MHz phasors.
    cs is each phase's contribution to its pair's gain against the available voltage.
    currents, if given, replaces the switched-network run (for tests).
    """
    missing = [phase for phase in PHASES if phase not in readings]
    if missing:
        raise waves.MeasurementError(f"no reading for {', '.join(missing)}")

    primary = {phase: primary_phase(open_voltage, *readings[phase], design) for phase in PHASES[:4]}
    secondary = {phase: secondary_phase(*readings[phase]) for phase in PHASES[4:]}
    zbb = float(np.mean([value["zbb_ohm"].real for value in primary.values()]))
    if zbb <= 0:
        raise waves.MeasurementError(f"the primary readings give a baseband resistance of {zbb:.0f} ohm")
    primary_current, secondary_current = currents or normal_currents(zbb, design)

    # a forced secondary input presents Zbb/2 to the Gm cell's output
    division = design.gm_rout / (design.gm_rout + design.rsw + design.zbb_secondary / 2)
    terms = {}
    for k, phase in enumerate(PHASES[:4]):
        terms[phase] = primary[phase]["zt_ohm"] * primary_current[k] * design.zt_ratio_primary
    for k, phase in enumerate(PHASES[4:]):
        gain = secondary[phase]["transfer"] / division * design.gm_ratio
        terms[phase] = gain * secondary_current[k] * design.zt_ratio_secondary

    # against the available voltage, half the EMF
    cs = {phase: 2 * abs(value) for phase, value in terms.items()}
    gains = {}
    for pair in set(PAIR_OF_PHASE.values()):
        members = [phase for phase in PHASES if PAIR_OF_PHASE[phase] == pair]
        gains[pair] = 2 * abs(sum(terms[phase] for phase in members))
    ratio_db = {
        "I": 20 * math.log10(gains["secondary I"] / gains["primary I"]),
        "Q": 20 * math.log10(gains["secondary Q"] / gains["primary Q"]),
    }
    return {"primary": primary, "secondary": secondary, "cs": cs, "pair_gain": gains,
            "ratio_db": ratio_db, "zbb_ohm": zbb}


def reading_difference_db(first, second):
    """The largest difference between two derivations' cs magnitudes, in dB."""
    return max(abs(20 * math.log10(first["cs"][phase] / second["cs"][phase])) for phase in PHASES)


def dwell(time, force, vdd):
    """Rise and fall times of the one interval in which a force line is above vdd/2."""
    high = force > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise waves.MeasurementError(f"expected one dwell, saw {len(rises)} rises, {len(falls)} falls")
    return time[rises[0] + 1], time[falls[0]]


def readings_from_record(table, vdd, length=1e-6):
    """The eight 1 MHz readings over the last `length` of each dwell, and the open-port
    voltage just before the first dwell."""
    time = table["time"]
    readings = {}
    first_rise = None
    for index, phase in enumerate(PHASES):
        rise, fall = dwell(time, table[f"v(force{index})"], vdd)
        if fall - rise < length:
            raise waves.MeasurementError(f"{phase} dwell is shorter than the reading window")
        first_rise = rise if first_rise is None else min(first_rise, rise)
        positive, negative = receiver.PAIRS[PAIR_OF_PHASE[phase]]
        # the DC block recharges under the tone when a switch closes, so fit the drift too
        port = waves.tone_fit(time, table["v(port)"], TONE_HZ, fall - length, fall)
        output = waves.tone_fit(time, table[positive] - table[negative], TONE_HZ, fall - length, fall)
        readings[phase] = (port, output)

    # the open-port window skips the first 200 ns after hold rises, where the TIAs change
    # their CMFB over and the port steps
    open_start = first_rise - length + 200e-9
    hold = np.flatnonzero(table["v(hold)"] > vdd / 2)
    if len(hold) == 0 or time[hold[0]] > open_start:
        raise waves.MeasurementError("no reading window with hold high and every switch open")
    open_voltage = waves.tone_fit(time, table["v(port)"], TONE_HZ, open_start, first_rise)
    return readings, open_voltage


TEST_DECK = "bench/testmode.sp"

TEST_COLUMNS = ["time", "v(port)", "v(hold)"] + [f"v(force{k})" for k in range(8)] + [
    node for pair in receiver.PAIRS.values() for node in pair]


def compile_sequencer(folder):
    sources = [os.path.join(spice.ROOT, "rtl", "test_sequencer.sv"),
               os.path.join(spice.ROOT, "bench", "sequencer_cosim.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "sequencer.vvp"),
                             *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise waves.MeasurementError(f"iverilog failed: {result.stderr.strip()}")


def run_test_mode(env, imbalance=""):
    """The test-mode transient. imbalance is a control line run before it (a device
    parameter change standing for a mismatch draw), or empty."""
    folder = env["folder"]
    compile_sequencer(folder)
    enable = 300e-9
    deck = decks.load(TEST_DECK, {
        "header": env["header"], "netlist": env["netlist"], "top": spice.top_level(),
        "vdd": env["vdd"], "half": env["vdd"] / 2, "emf": TONE_EMF, "tone": TONE_HZ,
        "enable": enable, "enable_edge": enable + 1e-9, "stop": 28.8e-6,
        "imbalance": imbalance})
    spice.run(deck, "testmode", folder)
    return waves.read_wrdata(os.path.join(folder, "testmode.dat"), TEST_COLUMNS)


def run_rf_tone(env):
    folder = env["folder"]
    deck = spice.deck_from_bench("bench/receiver.sp", env)
    spice.run(deck, "rftone", folder)
    table = waves.read_wrdata(os.path.join(folder, "receiver.dat"), receiver.COLUMNS)
    return receiver.measure(table, env["vdd"])


def main():
    env = spice.environment()
    readings, open_voltage = readings_from_record(run_test_mode(env), env["vdd"])
    derived = derive(readings, open_voltage)
    for phase in PHASES:
        port, output = readings[phase]
        note(f"{phase}: port {abs(port) * 1e3:.4f} mV, output {abs(output) * 1e3:.3f} mV, "
             f"cs magnitude {derived['cs'][phase]:.2f}")
    note(f"open port {abs(open_voltage) * 1e3:.4f} mV, baseband resistance from the primary "
         f"readings {derived['zbb_ohm']:.0f} ohm")

    # the clock is stopped, so each forced state is time-invariant: the same readings
    # from an .ac analysis of every state
    from kemix import model_blocks
    ac_folder = os.path.join(env["folder"], "ac")
    os.makedirs(ac_folder, exist_ok=True)
    model_blocks.run(env, LO_HZ, ac_folder, analyses=("test",))
    ac_readings, ac_open = model_blocks.test_readings(ac_folder)
    difference = reading_difference_db(derived, derive(ac_readings, ac_open))
    note(f"cs magnitudes from .ac of each forced state within {difference:.3f} dB of the transient's")
    figure("ac_reading_difference_db", difference)

    measured = run_rf_tone(env)
    gains = measured["gain_db"]
    for branch in ("I", "Q"):
        actual = gains[f"secondary {branch}"] - gains[f"primary {branch}"]
        predicted = derived["ratio_db"][branch]
        note(f"{branch}: secondary over primary {actual:.2f} dB with the RF tone, "
             f"{predicted:.2f} dB predicted by the test mode")
        figure("ratio_error_db", abs(predicted - actual))
    return 0


if __name__ == "__main__":
    sys.exit(main())
