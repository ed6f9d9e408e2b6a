* frontend4 clock generation: level-1 drive, divide-by-2, reset decode and rstb retiming

* one side of the level-1 drive; the nand senses the other side's driven line, so this line
* falls only once the other has risen past the nand's threshold
.subckt level1 clock other line vdd vss
XA1N a1 clock vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=1
XA1P a1 clock vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=1
XA2N a2 a1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XA2P a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=1
XA3N a3 a2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XA3P a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=1
XA4N a4 a3 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XA4P a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=1

* sensing nand, the other line on the device next to the output
XGN1 g other gm vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=1
XGN2 gm a4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=1
XGP1 g other vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1
XGP2 g a4 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1

* line driver
XD1N d g vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XD1P d g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=1
XD2N line d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 m=1
XD2P line d vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 m=1
.ends level1

.subckt inv1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=1
.ends inv1

.subckt inv4 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=1
.ends inv4

* level-2 latch, transparent while its branch's line en is low, held while run is low with
* its true output t high
.subckt latch2 d en enb run t c vdd vss
XIN x enb d vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XIP x en d vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1

XYN1 y x ym vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XYN2 ym run vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XYP1 y x vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XYP2 y run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1

XFN f y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XFP f y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XBN x en f vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XBP x enb f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1

* true output in two stages, complement in three
XT1N ta y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XT1P ta y vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1
XT2N t ta vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=1
XT2P t ta vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=1
XC1N ca y vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XC1P ca y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XC2N cb ca vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XC2P cb ca vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1
XC3N c cb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=1
XC3P c cb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=1
.ends latch2

* rising-edge flip-flop with an active-low clear
.subckt dffr d ck rb q vdd vss
XKN ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XKP ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=1
XRN r rb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XRP r rb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=1

* master, open while ck is low
XMIN m1 ckb d vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XMIP m1 ck d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XMGN1 m2 m1 mm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=1
XMGN2 mm rb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=1
XMGP1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=1
XMGP2 m2 rb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=1
XMFN mf m2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XMFP mf m2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XMBN m1 ck mf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XMBP m1 ckb mf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1

* slave, open while ck is high
XSIN s1 ck m2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSIP s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XSGN1 q s1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSGN2 q r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSGP1 q s1 sq vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=1
XSGP2 sq r vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=1
XSFN sf q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSFP sf q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
XSBN s1 ckb sf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSBP s1 ck sf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1
.ends dffr

* reset gate of one channel, low while its slot's level-1 line is low, its clock input high, its
* selecting level-2 line high and run high; the reset ends on the clock input through the nand's
* pfet and two inverters, a shorter path than the level-1 drive's
.subckt rstdec phase clock select run gate vdd vss
XZN1 z phase z1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=1
XZN2 z1 select z2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=1
XZN3 z2 run z3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=1
XZN4 z3 clock vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=1
XZP1 z phase vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XZP2 z select vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XZP3 z run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XZP4 z clock vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 m=1

* the final nfet has its own pre-driver with a weak pull-down, so it lets go of the gate line only
* after the pull-up has turned on; with one pre-driver the line undershot vss by 30 to 38 mV at
* the release and put 0.6 to 1.1 mV on the outputs just before their release step
XEN e z vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=1
XEP e z vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.15 m=1
XFN f z vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XFP f z vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1
XRN gate f vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=1
XRP gate e vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 m=1
.ends rstdec

.subckt clockgen4 clkp clkn rstb s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd vss
* level-1 drive: s2 is high while clkp is high
Xs2 clkn s2b s2 vdd vss level1
Xs2b clkp s2 s2b vdd vss level1

* each line's own complement, high while the line is low
Xn2 s2 n2 vdd vss inv4
Xn2b s2b n2b vdd vss inv4

* rstb retimed on the fall of s2, which follows clkp's fall, while latch q is closed; s2b carries
* a copy of the flip-flops' clock inverter, so that both lines see the same load
Xk2 s2 k2 vdd vss inv1
Xk2b s2b k2b vdd vss inv1
Xsync1 vdd k2 rstb sync vdd vss dffr
Xsync2 sync k2 rstb run vdd vss dffr

* divide-by-2: s4i = not s4q while s2 is low, s4q = s4i while s2b is low; held with s4i high
* and s4q low, so that channel 1 takes the first slot with s2 high after release
Xlatchi s4q s2 n2 run s4i s4ib vdd vss latch2
Xlatchq s4i s2b n2b run s4qb s4q vdd vss latch2

* reset decode: channel 1 in the slot with s2 low and s4q low, 3 with s4q high, 2 with s2b low
* and s4i high, 4 with s4i low
Xrst1 n2 clkn s4qb run rst1b vdd vss rstdec
Xrst3 n2 clkn s4q run rst3b vdd vss rstdec
Xrst2 n2b clkp s4i run rst2b vdd vss rstdec
Xrst4 n2b clkp s4ib run rst4b vdd vss rstdec
.ends clockgen4
