* frontend4 analog core: transconductor, bias, demultiplexer and four channels

* each reference drain is held at the tail drain voltage by a scaled copy of the input pair, so
* the tails copy their reference at their own vds; the replica's current returns through the
* tails, which therefore sink I0 plus half of it
.subckt bias4 vinp vinn iref vbn vbp vrs mid vdd vss
* input reference
XQP iref vinp tref vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.25 m=1
XQN iref vinn tref vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.25 m=1
XN0 tref iref vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=1

* common-mode source and replica reference
XN1 vbp iref vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=2
XP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=16
XPR vrs vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=16

* tail reference at four times iref
* the tail gates load vbn with about 0.5 pF, and from iref's 20 uA they took 2.5 ns to recover
* from the kick that the first windows after rstb give them, so the tails copy this 80 uA branch;
* its replica is split like the tails, to keep the input's second harmonic off vbn
XPT vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=30
XTP vbn vinp tailp vss sky130_fd_pr__nfet_01v8 W=2.12 L=0.25 m=1
XTN vbn vinn tailn vss sky130_fd_pr__nfet_01v8 W=2.12 L=0.25 m=1
XNP tailp vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=2
XNN tailn vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=2

* R_S gate replica, the length of R_S, source on the R_S midpoint
XRR vrs vrs mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1
.ends bias4

.subckt gm4 vinp vinn dp dn vbn vbp vrs mid vdd vss
* input pair; vinp pulls on dn, so outp rises with vinp
XM1 dn vinp sp vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 m=8
XM2 dp vinn sn vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 m=8

* split tails
XT1 sp vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=16
XT2 sn vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=16

* R_S in triode, in two halves
XR1 sp vrs mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 m=1
XR2 sn vrs mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 m=1

* common-mode sources
XC1 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=15
XC2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=15
.ends gm4

.subckt demux4 dp dn s2 s2b s4i s4ib s4q s4qb o1p o1n o2p o2n o3p o3n o4p o4n vss
* level 1, odd branch (channels 1 and 3) on s2, even branch (2 and 4) on s2b
XL1 bop s2 dp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XL2 bon s2 dn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XL3 bep s2b dp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XL4 ben s2b dn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1

* level 2
XS1 o1p s4i bop vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS2 o1n s4i bon vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS3 o3p s4ib bop vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS4 o3n s4ib bon vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS5 o2p s4q bep vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS6 o2n s4q ben vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS7 o4p s4qb bep vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
XS8 o4n s4qb ben vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=1
.ends demux4

* C_I as the six 9 x 9 um MIM units that the layout holds on each output
.subckt channel4 outp outn rstb vdd vss
XCP outp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=6
XCN outn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=6
XRP outp rstb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 m=1
XRN outn rstb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.15 m=1
.ends channel4

.subckt core4 vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n s2 s2b s4i s4ib
+ s4q s4qb rst1b rst2b rst3b rst4b vdd vss
Xbias vinp vinn iref vbn vbp vrs mid vdd vss bias4
Xgm vinp vinn dp dn vbn vbp vrs mid vdd vss gm4
Xdemux dp dn s2 s2b s4i s4ib s4q s4qb out1p out1n out2p out2n out3p out3n out4p out4n vss
+ demux4
Xch1 out1p out1n rst1b vdd vss channel4
Xch2 out2p out2n rst2b vdd vss channel4
Xch3 out3p out3n rst3b vdd vss channel4
Xch4 out4p out4n rst4b vdd vss channel4
.ends core4
