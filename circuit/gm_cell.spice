* gm_cell: inverter transconductor with a slow servo on its PMOS gate bias
.subckt gm_cell in out sense vcm ibias vdd vss

* transconductor
XMN out gn vss vss sky130_fd_pr__nfet_01v8 w=245 l=0.18 ad=71.1 as=71.1 pd=490.6 ps=490.6 $ 35x nref, 3.3 mA at gm/Id near 12
XMP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18 ad=58 as=58 pd=400.6 ps=400.6 $ 3.3 mA near 1.05 V Vsg, 0.6 pF input budget
XCN in gn sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, about 5% loss into the gate
XCP in gp sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, about 5% loss into the gate
XRN nref gn vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, input high-pass near 40 kHz
XRP pbias gp vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, input high-pass near 40 kHz

* gate clamps
* A charged-device discharge at the RF pin reaches each gate through its 4 pF, and only
* the gate oxide would stop it, so each gate has an off transistor to either rail that
* conducts once the gate passes a rail by a threshold. L is 0.5 um because the leakage of
* a short device into the 1 Mohm bias moved gp by tens of mV at ff, and the kit's diodes
* stopped the operating point converging at ff.
XKNN gn vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 fF on the gate
XKNP gn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 fF on the gate
XKPN gp vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 fF on the gate
XKPP gp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 fF on the gate

* NMOS gate reference
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sinks ibias near 0.75 V
XMM pn ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 5x ibias
XMPN pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100 uA, 1:1 mirror
XMPC nref pn vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100 uA, 1:1 mirror
XMDN nref nref vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same model bin as XMN

* PMOS replica: a fixed current and a servo trim that can add from zero to about 24 uA,
* so a 24 mV threshold shift on XMN either way stays in range at tt, ss and ff
XMR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.18 ad=0.31 as=0.31 pd=2.74 ps=2.74 $ XMP/185
XMF pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of ibias fixed, below what the replica needs at any corner
XMS tm trim strim vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt: the trim node stops near 1.07 V at ss and 85 C, so a low Vgs keeps the range
XRS strim vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: 0 to 24 uA of trim, loop gain 1.5x the old 30 kohm
XMQD tm tm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ turns the trim current round; lvt keeps XMS out of triode at the top of the range
XMQO tn tm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
XMND tn tn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 into pbias
XMNO pbias tn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ needs under 0.15 V, pbias sits at 0.33 V at ss

* servo amplifier bias
XMB pref ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.5 uA
XMPD pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 10:1 into the tail
XMT tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA tail, low gm

* servo amplifier
XM1 mir vcm tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 mV offset sigma, tail fits at ss
XM2 trim filt tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 mV offset sigma, tail fits at ss
XN1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ high output resistance
XN2 trim mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ high output resistance
XCA trim vss sky130_fd_pr__cap_mim_m3_1 w=125 l=125 $ 32 pF, crossover under 5 kHz

* sense filter
XRF sense filt vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm
XCF filt vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 50 kHz corner

.ends gm_cell
