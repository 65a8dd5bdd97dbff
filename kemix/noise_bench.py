"""Noise bench: block simulations at the corner, assembled into the DSB noise figure.

The switch, TIAs and Gm cell are simulated at the frequencies each one sees (.op, .ac
and .noise), a short LO transient gives the secondary offset, and kemix.noise maps them
through the LO windows into the output noise matrix. The figure is an estimate.
"""

import math
import os
import sys

import numpy as np

from kemix import noise, spice, waves
from kemix.report import figure, note

FLO = 400e6
FIF = 10e6
RS = 50.0

DECK = """kemix noise bench blocks
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
vcm vcm 0 0.5

* one switch on, at vcm
xswitch swin vdd 0 0 0 swout swoff swoff swoff vdd 0 switch_quad
vswout swout 0 0.5
vswoff swoff 0 0.5
iswitch 0 swin dc 0 ac 1m

{primary_copies}
{secondary_copies}
* Gm cell: output AC-shorted through a noiseless 1 ohm sense, DC held through the TIA load
xgm gin gout gout vcm gbias vdd 0 gm_cell
igbias vdd gbias 20u
vgin gsrc 0 dc 0 ac 1
rgin gsrc gin 25 noisy=0
rgsense gout gshort 1 noisy=0
rgload gshort vcm 800 noisy=0
cgshort gshort 0 1u

* Gm cell output resistance
xgr grin grout grout vcm grbias vdd 0 gm_cell
igrbias vdd grbias 20u
rgrin grin 0 25 noisy=0
rgrload grout vcm 800 noisy=0
igrout 0 grout dc 0 ac 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 1 {flo} {flo}
wrdata switch.dat v(swin)
ac lin 1 {fif} {fif}
wrdata tia.dat v(tdp) v(tdn) v(tdop) v(tdon) v(tcp) v(sdp) v(sdn) v(sdop) v(sdon) v(scp)
noise v(tnop,tnon) itdp lin 1 {fif} {fif}
wrdata tia_noise_primary.dat onoise_spectrum
noise v(snop,snon) isdp lin 1 {fif} {fif}
wrdata tia_noise_secondary.dat onoise_spectrum
ac dec 20 100meg 20g
wrdata gm.dat v(gin) v(gout,gshort) v(grout)
noise v(gout,gshort) vgin dec 20 100meg 20g
setplot previous
wrdata gm_noise.dat onoise_spectrum
.endc
.end
"""

TIA_COPIES = """* {name} TIA: differential and common-mode drive, and a noise copy
xtia{p}d {p}dp {p}dn {p}dop {p}don 0 vcm {p}dbias vdd 0 tia {parameters}
i{p}dp 0 {p}dp dc 0 ac 1
i{p}dn 0 {p}dn dc 0 ac 1 180
i{p}dbias vdd {p}dbias 20u
xtia{p}c {p}cp {p}cn {p}cop {p}con 0 vcm {p}cbias vdd 0 tia {parameters}
i{p}cp 0 {p}cp dc 0 ac 1
i{p}cn 0 {p}cn dc 0 ac 1
i{p}cbias vdd {p}cbias 20u
xtia{p}n {p}np {p}nn {p}nop {p}non 0 vcm {p}nbias vdd 0 tia {parameters}
r{p}np {p}np vcm {source} noisy=0
r{p}nn {p}nn vcm {source} noisy=0
i{p}nbias vdd {p}nbias 20u
c{p}nop {p}nop 0 1p
c{p}non {p}non 0 1p
c{p}dop {p}dop 0 1p
c{p}don {p}don 0 1p
c{p}cop {p}cop 0 1p
c{p}con {p}con 0 1p
"""

LO_DECK = """kemix noise bench LO offset
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 50p 50p {half_period} {period})
rclk clksrc clk 50
vquiet quiet 0 0
xcore clk quiet quiet quiet quiet quiet quiet quiet quiet quiet rf gmo
+ bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vdd 0 core
rrf rf vcm 50
rgmo gmo vcm 250
rbp0 bbp0 vcm 250
rbp1 bbp1 vcm 250
rbp2 bbp2 vcm 250
rbp3 bbp3 vcm 250
rbs0 bbs0 vcm 250
rbs1 bbs1 vcm 250
rbs2 bbs2 vcm 250
rbs3 bbs3 vcm 250
vcm vcm 0 0.5
.control
set num_threads=1
save v(xcore.lop0) v(xcore.los0)
tran 2p 20n 0 5p
meas tran primary when v(xcore.lop0)={threshold} rise=3
meas tran secondary when v(xcore.los0)={threshold} rise=3
print secondary - primary
echo "lo_offset_s = $&secondary $&primary"
.endc
.end
"""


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
    switch = read(folder, "switch.dat", ["v(swin)"])
    rsw = float(np.real(switch["v(swin)"][0])) / 1e-3

    tia = read(folder, "tia.dat", ["v(tdp)", "v(tdop)", "v(tdon)", "v(tcp)",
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
        zd_primary=complex(tia["v(tdp)"][0]), zc_primary=complex(tia["v(tcp)"][0]),
        zt_primary=complex(tia["v(tdop)"][0] - tia["v(tdon)"][0]) / 2,
        zd_secondary=complex(tia["v(sdp)"][0]), zc_secondary=complex(tia["v(scp)"][0]),
        zt_secondary=complex(tia["v(sdop)"][0] - tia["v(sdon)"][0]) / 2,
        delay_s=delay, gm=gm_of, gm_noise=lambda f: noise_of(f).real, gm_rout=rout,
        tia_noise_primary=float(np.real(primary_noise["onoise_spectrum"][0]) ** 2),
        tia_noise_secondary=float(np.real(secondary_noise["onoise_spectrum"][0]) ** 2))


def lo_offset(env):
    """Secondary delay from a short LO transient at 400 MHz."""
    period = 1 / (2 * FLO)
    deck = LO_DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                          period=period, half_period=period / 2 - 50e-12,
                          threshold=env["vdd"] / 2)
    log = spice.run(deck, "lo_offset", env["folder"])
    for line in log.splitlines():
        if line.startswith("lo_offset_s ="):
            secondary, primary = (float(value) for value in line.split("=")[1].split())
            return secondary - primary
    raise waves.MeasurementError("the LO transient printed no offset")


def main():
    env = spice.environment()
    folder = env["folder"]
    design_rsw = 10.0
    design_rout = 330.0
    primary = TIA_COPIES.format(name="primary", p="t", source=4 * (RS + design_rsw),
                                parameters=spice.instance_parameters("xtiapi"))
    secondary = TIA_COPIES.format(name="secondary", p="s", source=4 * (design_rout + design_rsw),
                                  parameters=spice.instance_parameters("xtiasi"))
    deck = DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                       flo=FLO, fif=FIF, primary_copies=primary, secondary_copies=secondary)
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
