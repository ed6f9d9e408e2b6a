* frontend4: the 4-way charge-sampling front end, clockgen4 driving core4

.include core4.spice
.include clockgen4.spice

.subckt frontend4 vinp vinn clkp clkn rstb iref out1p out1n out2p out2n out3p out3n out4p out4n
+ vdd vss
Xclock clkp clkn rstb s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd vss clockgen4
Xcore vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n s2 s2b s4i s4ib s4q s4qb
+ rst1b rst2b rst3b rst4b vdd vss core4
.ends frontend4
