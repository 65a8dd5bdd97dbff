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

* clocked inverter: y is not a while nclk is high and pclk low, and floats otherwise;
* a next to the rails, the clocks next to the output
.subckt lo_clocked a nclk pclk y vdd vss wn=0.5 wp=0.7
XMN1 y nclk n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMN2 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size from instance
XMP1 y pclk p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
XMP2 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ size from instance
.ends lo_clocked

* one phase and its switch driver
* The input rise sets the rising edge and fall the falling edge. A switch conducts only once
* its gate passes vcm plus its threshold, so the rising edge is made fast and pulses may
* overlap at vdd/2 at ff. The NAND2 and first driver sizes balance the two edges so that
* the pulses keep their width at ss and ff while the divider latches change.
.subckt lo_phase rise fall holdb forceb lo vdd vss
XAND rise fall holdb x vdd vss lo_nand3 wn=5 wp=5 $ wider stack brings the rise in at ss, 15 um stack area for matching
XOR x forceb y vdd vss lo_nand2 wn=5 wp=6 $ pfet sets the rising edge, width-neutral with XDRA
XDRA y z vdd vss lo_inv wn=5 wp=20 $ drives the 138 um last stage, rises faster than it falls
XDRB z lo vdd vss lo_inv wn=18 wp=120 $ wide pfet gives a 43 ps rise (20 to 80%) into the 290 fF gate and wire at ss
.ends lo_phase

* two stages of the secondary delay, four to a chain
* Eight stages of 5/10 um give about the delay that six of 2.5/5 um gave with the drawn
* wiring (now about 5.5 fF a stage node and 27 fF at the chain output), with half the
* threshold spread a stage and a sharper edge into the secondary phase slices.
.subckt lo_delay a y vdd vss
X1 a n1 vdd vss lo_inv wn=5 wp=10 $ 5/10 um for matching, delay set by the stage count
X2 n1 y vdd vss lo_inv wn=5 wp=10 $ 5/10 um for matching, delay set by the stage count
.ends lo_delay

.subckt lo_gen clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ lop0 lop1 lop2 lop3 los0 los1 los2 los3 vdd vss

* control inputs
XIH hold holdb vdd vss lo_inv wn=4 wp=8 $ drives the phase slices' 80 um of gate and the hold resets, high before the first clock pulse
XIF0 force0 forceb0 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF1 force1 forceb1 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF2 force2 forceb2 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF3 force3 forceb3 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF4 force4 forceb4 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF5 force5 forceb5 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF6 force6 forceb6 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path
XIF7 force7 forceb7 vdd vss lo_inv wn=1 wp=2 $ static level, off the timing path

* clock buffer
XCB1 clk clkx vdd vss lo_inv wn=4 wp=9 $ light load on clk, balanced edges
XCB2 clkx clkt vdd vss lo_inv wn=8 wp=18 $ drives the 28 um clock gate

* hold synchronizer
* hold comes from another clock domain and may fall at any point of the clock period. Its
* fall reaches the clock gate through four latches, two flip-flops, so en rises just after
* the clock falls, and the gate never passes part of a clock pulse. A runt would half
* switch the slave and can leave both rails of the divider high, a state that the divider
* keeps. Hold's rise resets every latch at once, which stops the clock within a fraction
* of a period and leaves nothing in the latches that could pass after hold falls. The
* latches take their clock from a buffer of their own, which leaves clkt's load and edges
* as they were.
XCS1 clk sx vdd vss lo_inv wn=2 wp=4 $ fanout of 3
XCS2 sx st vdd vss lo_inv wn=2 wp=4 $ fanout of 2
XY1 hold st sx h1 vdd vss lo_clocked wn=1 wp=2 $ latch 1, follows hold while st is high
XYI1 h1 g1 vdd vss lo_inv wn=1 wp=2 $ keeper's inverter
XYK1 g1 sx st h1 vdd vss lo_clocked wn=1 wp=2 $ holds latch 1 while st is low
XY2 h1 sx st h2 vdd vss lo_clocked wn=1 wp=2 $ latch 2, follows latch 1 while st is low
XYI2 h2 g2 vdd vss lo_inv wn=1 wp=2 $ keeper's inverter
XYK2 g2 st sx h2 vdd vss lo_clocked wn=1 wp=2 $ holds latch 2 while st is high
XY3 h2 st sx h3 vdd vss lo_clocked wn=1 wp=2 $ latch 3
XYI3 h3 g3 vdd vss lo_inv wn=1 wp=2 $ keeper's inverter
XYK3 g3 sx st h3 vdd vss lo_clocked wn=1 wp=2 $ holds latch 3
XY4 h3 sx st h4 vdd vss lo_clocked wn=1 wp=2 $ latch 4
XEN h4 en vdd vss lo_inv wn=2 wp=4 $ keeper's inverter, drives the clock gate's 28 um
XYK4 en st sx h4 vdd vss lo_clocked wn=1 wp=2 $ holds latch 4
XYR1 h1 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the latch's 2 um pfet stacks
XYR2 h2 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the latch's 1 um nfet stacks
XYR3 h3 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the latch's 2 um pfet stacks
XYR4 h4 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the latch's 1 um nfet stacks

* clock gate and split
* ckb takes one stage more than ck. The cross-coupled pair pulls the two crossings together,
* and the stage sizes leave p90 within 0.9 degree of quadrature at 400 MHz and 1.3 degrees
* at 500 MHz at every corner.
XGT clkt en ckg vdd vss lo_nand2 wn=12 wp=16 $ wider pfet evens the duty cycle
XKP ckg ck vdd vss lo_inv wn=6 wp=14 $ drives both latches, sized for skew
XKA ckg ckn vdd vss lo_inv wn=6 wp=14 $ extra stage for ckb, sized for skew
XKB ckn ckb vdd vss lo_inv wn=10 wp=22 $ drives both latches, sized for skew
XKX1 ck ckb vdd vss lo_inv wn=3 wp=7 $ a third of the drivers
XKX2 ckb ck vdd vss lo_inv wn=3 wp=7 $ a third of the drivers

* master latch, transparent while ckb is high
* Each keeper is clocked off while its latch is transparent, so it never fights an edge.
* A plain cross-coupled keeper slowed every rise at ss and added its own large threshold
* spread to the phase positions.
XM1 m ckb m1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XM2 m1 s vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XM3 m ck m2 vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XM4 m2 s vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XM5 mb ckb m3 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XM6 m3 sb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XM7 mb ck m4 vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XM8 m4 sb vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XMK1 m ck ckb mb vdd vss lo_clocked wn=0.5 wp=0.7 $ holds the state only
XMK2 mb ck ckb m vdd vss lo_clocked wn=0.5 wp=0.7 $ holds the state only

* slave latch, transparent while ck is high
XS1 s ck s1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XS2 s1 mb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XS3 s ckb s2 vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XS4 s2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XS5 sb ck s3 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XS6 s3 m vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast fall into 130 fF at ss, sets the pulse width with the pfets
XS7 sb ckb s4 vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XS8 s4 m vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ slow rise at ss set the phase spread, so wide
XSK1 s ckb ck sb vdd vss lo_clocked wn=0.5 wp=0.7 $ holds the state only
XSK2 sb ckb ck s vdd vss lo_clocked wn=0.5 wp=0.7 $ holds the state only

* divider start
* Hold clears s and sets sb while the slave is opaque, and the master follows them, so that
* the first clock pulse after hold falls sets s and ends lop3, and lop0 follows. The
* keepers alone took several nanoseconds to set sb at ss.
XST s hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the keeper's 0.7 um pfet stack
XSTP sb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the keeper's 0.5 um nfet stack
XSTD sb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always off, gives sb the load of XST
XSTPD s vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always off, gives s the load of XSTP

* primary phases
XP0 s m holdb forceb0 lop0 vdd vss lo_phase
XP1 mb s holdb forceb1 lop1 vdd vss lo_phase
XP2 sb mb holdb forceb2 lop2 vdd vss lo_phase
XP3 m sb holdb forceb3 lop3 vdd vss lo_phase

* secondary delay, about 238 ps at tt on the drawn core
XDS1 s sd1 vdd vss lo_delay
XDS2 sd1 sd2 vdd vss lo_delay
XDS3 sd2 sd3 vdd vss lo_delay
XDS4 sd3 sd vdd vss lo_delay
XDSB1 sb sbd1 vdd vss lo_delay
XDSB2 sbd1 sbd2 vdd vss lo_delay
XDSB3 sbd2 sbd3 vdd vss lo_delay
XDSB4 sbd3 sbd vdd vss lo_delay
XDM1 m md1 vdd vss lo_delay
XDM2 md1 md2 vdd vss lo_delay
XDM3 md2 md3 vdd vss lo_delay
XDM4 md3 md vdd vss lo_delay
XDMB1 mb mbd1 vdd vss lo_delay
XDMB2 mbd1 mbd2 vdd vss lo_delay
XDMB3 mbd2 mbd3 vdd vss lo_delay
XDMB4 mbd3 mbd vdd vss lo_delay

* dummies at both ends of each delay chain, shorted to their rails
XDUN1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUN8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same size as a delay stage
XDUP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage
XDUP8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as a delay stage

* secondary phases
XQ0 sd md holdb forceb4 los0 vdd vss lo_phase
XQ1 mbd sd holdb forceb5 los1 vdd vss lo_phase
XQ2 sbd mbd holdb forceb6 los2 vdd vss lo_phase
XQ3 md sbd holdb forceb7 los3 vdd vss lo_phase
.ends lo_gen
