* lo_gen: 25% quadrature LO for the primary and delayed secondary switch quads

* gate primitives, sized by each instance
.subckt lo_inv a y vdd vss wn=1 wp=2 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
.ends lo_inv

* input a sits next to the output
.subckt lo_nand2 a b y vdd vss wn=2 wp=2
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
.ends lo_nand2

* a next to the output, c next to vss
.subckt lo_nand3 a b c y vdd vss wn=3 wp=2
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
.ends lo_nand3

* always-on transmission gate
.subckt lo_pass a y vdd vss wn=1 wp=2
XMN a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMP a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
.ends lo_pass

* one phase: AND of rise and fall inputs with holdb, OR with force, switch driver
.subckt lo_phase rise fall holdb forceb lo vdd vss
XAND rise fall holdb x vdd vss lo_nand3 wn=4 wp=2 $ 0.5 ps sigma, rise slower than fall for a gap
XOR x forceb y vdd vss lo_nand2 wn=2 wp=3 $ drives 16 fF at about 25 ps
XDRA y z vdd vss lo_inv wn=3 wp=7 $ fanout 4 into the last stage
XDRB z lo vdd vss lo_inv wn=12 wp=28 $ 250 fF switch gate in about 40 ps
.ends lo_phase

* four matched inverter stages
.subckt lo_delay a y vdd vss
X1 a n1 vdd vss lo_inv wn=2 wp=4 $ 27 ps a stage, 0.3 ps sigma
X2 n1 n2 vdd vss lo_inv wn=2 wp=4 $ 27 ps a stage, 0.3 ps sigma
X3 n2 n3 vdd vss lo_inv wn=2 wp=4 $ 27 ps a stage, 0.3 ps sigma
X4 n3 y vdd vss lo_inv wn=2 wp=4 $ 27 ps a stage, 0.3 ps sigma
.ends lo_delay

.subckt lo_gen clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ lop0 lop1 lop2 lop3 los0 los1 los2 los3 vdd vss

* control inputs
XIH hold holdb vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF0 force0 forceb0 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF1 force1 forceb1 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF2 force2 forceb2 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF3 force3 forceb3 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF4 force4 forceb4 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF5 force5 forceb5 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF6 force6 forceb6 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges
XIF7 force7 forceb7 vdd vss lo_inv wn=1 wp=2 $ static level, 100 ps edges

* clock buffer and split
XCB clk clkx vdd vss lo_inv wn=4 wp=9 $ 0.3 ps sigma, balanced edges
XCP clkx clkp vdd vss lo_inv wn=3 wp=7 $ 0.3 ps sigma, balanced edges
XCN clkx clkn vdd vss lo_pass wn=3 wp=7 $ delay matched to XCP

* clock gate
XGP clkp holdb ckbar vdd vss lo_nand2 wn=4 wp=4 $ 0.3 ps sigma
XGN clkn holdb ckbbar vdd vss lo_nand2 wn=4 wp=4 $ 0.3 ps sigma
XKP ckbar ck vdd vss lo_inv wn=4 wp=9 $ drives one latch tail
XKN ckbbar ckb vdd vss lo_inv wn=4 wp=9 $ drives one latch tail

* master latch, transparent while ckb is high
XM1 m s tm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the keeper at ss
XM2 mb sb tm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the keeper at ss
XM3 tm ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail for both sides
XM4 m mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper
XM5 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ keeper, weaker than the stack
XM6 mb m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper
XM7 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ keeper, weaker than the stack

* slave latch, transparent while ck is high
XS1 sb m ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the keeper at ss
XS2 s mb ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the keeper at ss
XS3 ts ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail for both sides
XS4 s sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper
XS5 s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ keeper, weaker than the stack
XS6 sb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper
XS7 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ keeper, weaker than the stack

* primary phases
XP0 s m holdb forceb0 lop0 vdd vss lo_phase
XP1 mb s holdb forceb1 lop1 vdd vss lo_phase
XP2 sb mb holdb forceb2 lop2 vdd vss lo_phase
XP3 m sb holdb forceb3 lop3 vdd vss lo_phase

* secondary delay, two sections a chain
XDS1 s sd1 vdd vss lo_delay
XDS2 sd1 sd vdd vss lo_delay
XDSB1 sb sbd1 vdd vss lo_delay
XDSB2 sbd1 sbd vdd vss lo_delay
XDM1 m md1 vdd vss lo_delay
XDM2 md1 md vdd vss lo_delay
XDMB1 mb mbd1 vdd vss lo_delay
XDMB2 mbd1 mbd vdd vss lo_delay

* secondary phases
XQ0 sd md holdb forceb4 los0 vdd vss lo_phase
XQ1 mbd sd holdb forceb5 los1 vdd vss lo_phase
XQ2 sbd mbd holdb forceb6 los2 vdd vss lo_phase
XQ3 md sbd holdb forceb7 los3 vdd vss lo_phase
.ends lo_gen
