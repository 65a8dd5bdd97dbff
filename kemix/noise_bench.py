"""Noise bench: block simulations at the corner, assembled into the DSB noise figure.

The switch, TIAs and Gm cell are simulated at the frequencies each one sees (.op, .ac
and .noise), a short LO transient gives the secondary offset, and kemix.noise maps them
through the LO windows into the output noise matrix. The figure is an estimate.
"""

import math
import os
import sys

import numpy as np

from kemix import decks, noise, spice, waves
from kemix.report import figure, note

# the TIA copies' source resistances take the switch and the Gm cell as designed at tt
DESIGN_RSW = 8.25
DESIGN_ROUT = 322.0
FLO = 400e6
FIF = 10e6
RS = 50.0

BLOCK_DECK = "bench/noise_blocks.sp"
LO_DECK = "bench/noise_lo.sp"


def interpolator(frequency, values):
    """Log-frequency interpolation of a complex quantity (magnitude and unwrapped phase),
    held at the end values outside the simulated range."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))
    axis = np.log(frequency)

    def evaluate(f):
        x = math.log(max(f, frequency[0]))
        return complex(np.exp(np.interp(x, axis, magnitude) + 1j * np.interp(x, axis, phase)))
    return evaluate


def read(folder, name, required):
    return waves.read_wrdata(os.path.join(folder, name), required)


def blocks_from_runs(folder, temperature, delay):
    """Block figures for the noise model from the files the block deck wrote."""
    switch = waves.row_at(os.path.join(folder, "switch.dat"), FLO, ["v(swin)"])
    rsw = switch["v(swin)"].real / 1e-3

    tia = waves.row_at(os.path.join(folder, "tia.dat"), FIF, ["v(tdp)", "v(tdop)", "v(tdon)", "v(tcp)",
                                                              "v(sdp)", "v(sdop)", "v(sdon)", "v(scp)"])
    primary_noise = read(folder, "tia_noise_primary.dat", ["onoise_spectrum"])
    secondary_noise = read(folder, "tia_noise_secondary.dat", ["onoise_spectrum"])

    gm = read(folder, "gm.dat", ["frequency", "v(gin)", "v(gout,gshort)", "v(grout)"])
    frequency = np.real(gm["frequency"])
    transconductance = gm["v(gout,gshort)"] / gm["v(gin)"]
    loaded = abs(gm["v(grout)"][0]) / 1e-3
    if loaded >= 800.0:
        raise waves.MeasurementError("Gm output resistance reads above its 800 ohm load")
    rout = 1 / (1 / loaded - 1 / 800.0)
    gm_noise = read(folder, "gm_noise.dat", ["frequency", "onoise_spectrum"])
    noise_frequency = np.real(gm_noise["frequency"])
    noise_psd = np.real(gm_noise["onoise_spectrum"]) ** 2      # A^2/Hz through 1 ohm

    gm_of = interpolator(frequency, transconductance)
    noise_of = interpolator(noise_frequency, noise_psd)
    return noise.Blocks(
        temperature_c=temperature, flo=FLO, fif=FIF, rs=RS, rsw=rsw,
        zd_primary=tia["v(tdp)"], zc_primary=tia["v(tcp)"],
        zt_primary=(tia["v(tdop)"] - tia["v(tdon)"]) / 2,
        zd_secondary=tia["v(sdp)"], zc_secondary=tia["v(scp)"],
        zt_secondary=(tia["v(sdop)"] - tia["v(sdon)"]) / 2,
        delay_s=delay, gm=gm_of, gm_noise=lambda f: noise_of(f).real, gm_rout=rout,
        tia_noise_primary=float(np.real(primary_noise["onoise_spectrum"][0]) ** 2),
        tia_noise_secondary=float(np.real(secondary_noise["onoise_spectrum"][0]) ** 2))


def lo_offset(env):
    """Secondary delay from a short LO transient at 400 MHz."""
    period = 1 / (2 * FLO)
    deck = decks.load(LO_DECK, {
        "header": env["header"], "netlist": env["netlist"], "vdd": env["vdd"],
        "period": period, "half_period": period / 2 - 50e-12, "threshold": env["vdd"] / 2})
    log = spice.run(deck, "lo_offset", env["folder"])
    for line in log.splitlines():
        if line.startswith("lo_offset_s ="):
            secondary, primary = (float(value) for value in line.split("=")[1].split())
            return secondary - primary
    raise waves.MeasurementError("the LO transient printed no offset")


def block_deck(env, design_rsw, design_rout):
    return decks.load(BLOCK_DECK, block_values(env, design_rsw, design_rout))


def block_values(env, design_rsw, design_rout):
    """The block deck's values at one corner. Each TIA's noise copy sees the source
    resistance that the mixer presents to it, 4 (R + Rsw) with R the antenna's or the
    Gm cell's."""
    return {
        "header": env["header"], "netlist": env["netlist"], "vdd": env["vdd"],
        "switch_quad": os.path.join(spice.ROOT, "circuit", "switch_quad.spice"),
        "flo": FLO, "fif": FIF,
        "primary_source": 4 * (RS + design_rsw),
        "primary_parameters": spice.instance_parameters("xtiapi"),
        "secondary_source": 4 * (design_rout + design_rsw),
        "secondary_parameters": spice.instance_parameters("xtiasi")}


def main():
    env = spice.environment()
    folder = env["folder"]
    deck = block_deck(env, DESIGN_RSW, DESIGN_ROUT)
    spice.run(deck, "blocks", folder)
    delay = lo_offset(env)
    blocks = blocks_from_runs(folder, env["temp"], delay)

    total, source_noise, signal = noise.noise_matrices(blocks, order=1001)
    weights = noise.mmse_weights(total, signal)
    combined = noise.noise_figure_db(weights, total, source_noise)
    primary_alone = noise.noise_figure_db([1, 0, 0, 0], total, source_noise)

    note("NF is an estimate from .ac and .noise on time-invariant block equivalents, "
         "combined through ideal 25% LO windows; ngspice has no periodic noise analysis")
    note(f"Rsw {blocks.rsw:.1f} ohm, Zbb {blocks.zd_primary.real:.0f} {blocks.zd_primary.imag:+.0f}j ohm, "
         f"|Gm(fLO)| {abs(blocks.gm(FLO + FIF)) * 1e3:.1f} mS, Gm Rout {blocks.gm_rout:.0f} ohm, "
         f"secondary delay {delay * 1e12:.0f} ps")
    note(f"primary path alone {primary_alone:.2f} dB, both paths with noise-only MMSE weights "
         f"{combined:.2f} dB")
    figure("nf_primary_db", primary_alone)
    figure("nf_dsb_db", combined)
    return 0


if __name__ == "__main__":
    sys.exit(main())
