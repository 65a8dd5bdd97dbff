"""Figures of the whole-receiver transient: gain, S11, power, image rejection."""

import os
import sys

import numpy as np

from kemix import rf, waves
from kemix.report import figure, note

LO_HZ = 400e6
RF_HZ = 410e6
IF_HZ = abs(RF_HZ - LO_HZ)
WINDOW = (100e-9, 200e-9)

PAIRS = {
    "primary I": ("v(bbpi_p)", "v(bbpi_n)"),
    "primary Q": ("v(bbpq_p)", "v(bbpq_n)"),
    "secondary I": ("v(bbsi_p)", "v(bbsi_n)"),
    "secondary Q": ("v(bbsq_p)", "v(bbsq_n)"),
}
PATHS = {"primary": ("primary I", "primary Q"), "secondary": ("secondary I", "secondary Q")}
COLUMNS = ["time", "v(emf)", "v(port)", "i(vport)", "i(vsupply)", "v(xdut.gmo)", "v(xdut.vcm)"] + [
    node for pair in PAIRS.values() for node in pair]


def measure(table, supply_volts, window=WINDOW, rf_hz=RF_HZ, if_hz=IF_HZ):
    """All receiver figures from one transient record, with the tone at rf_hz and the
    wanted output at if_hz."""
    time = table["time"]
    start, stop = window

    emf = abs(waves.phasor(time, table["v(emf)"], rf_hz, start, stop))
    outputs = {}
    for name, (positive, negative) in PAIRS.items():
        outputs[name] = waves.phasor(time, table[positive] - table[negative], if_hz, start, stop)

    results = {"gain_db": {name: rf.gain_db(abs(value), emf) for name, value in outputs.items()}}

    # vport sits between the DC block and the pin, so its current flows into the chip
    port_voltage = waves.phasor(time, table["v(port)"], rf_hz, start, stop)
    port_current = waves.phasor(time, table["i(vport)"], rf_hz, start, stop)
    results["s11_db"] = rf.s11_db(port_voltage, port_current)
    results["zin_ohm"] = port_voltage / port_current

    supply_current = waves.mean(time, table["i(vsupply)"], start, stop)
    results["power_mw"] = -supply_volts * supply_current * 1e3

    results["irr_db"] = {
        path: waves.image_rejection_db(outputs[i_name], outputs[q_name])
        for path, (i_name, q_name) in PATHS.items()}
    results["gmo_v"] = waves.mean(time, table["v(xdut.gmo)"], start, stop)
    results["vcm_v"] = waves.mean(time, table["v(xdut.vcm)"], start, stop)
    results["vcm_ripple_mv"] = 1e3 * peak_to_peak(time, table["v(xdut.vcm)"], start, stop)
    return results


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest sample over [start, stop]."""
    samples = value[waves.window(time, start, stop)]
    return float(np.max(samples) - np.min(samples))


def report(results):
    """Print the figures of measure() for signoff."""
    for name, value in results["gain_db"].items():
        note(f"gain of {name}: {value:.2f} dB")
        figure("gain_db", value)
    figure("s11_db", results["s11_db"])
    note(f"input impedance {results['zin_ohm'].real:.1f} {results['zin_ohm'].imag:+.1f}j ohm")
    figure("power_mw", results["power_mw"])
    for path, value in results["irr_db"].items():
        note(f"image rejection of the {path} path: {value:.1f} dB")
        figure("irr_db", value)
    figure("gmo_v", results["gmo_v"])
    figure("vcm_v", results["vcm_v"])
    figure("gmo_offset_mv", 1e3 * (results["gmo_v"] - results["vcm_v"]))
    figure("vcm_ripple_mv", results["vcm_ripple_mv"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    table = waves.read_wrdata(os.path.join(folder, "receiver.dat"), COLUMNS)
    report(measure(table, supply))
    return 0


if __name__ == "__main__":
    sys.exit(main())
