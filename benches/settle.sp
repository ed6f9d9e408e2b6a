settle: frontend4 sampling full scale of alternate sign from frame to frame
* written by benches/frontend_deck.py

* driven only at the ports of frontend4; channel 1's window follows every fourth clkp
* edge from 4 ns, one lag after it
.param slot=1n edge=50p lag=264p release=1125p
.param vid=0.4 vcm=1.2
.csparam full_scale_mv={vid/2*1000}

vdd vdd 0 {vdd}
iref vdd iref 20u

* ideal complementary clock with 50 ps edges, and rstb released once
vclkp clkp 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vclkn clkn 0 pulse(0 {vdd} {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vrstb rstb 0 pwl(0 0 {release-edge/2} 0 {release+edge/2} {vdd})

* +200 mV differential in the frames from 8 ns, 16 ns, ... and -200 mV in those between, each
* change centred one lag after the clkp rise that launches the frame's first window
vinp vinp 0 pulse({vcm+vid/4} {vcm-vid/4} {12*slot+lag-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vinn vinn 0 pulse({vcm-vid/4} {vcm+vid/4} {12*slot+lag-edge/2} {edge} {edge} {4*slot-edge} {8*slot})

xfe vinp vinn clkp clkn rstb iref out1p out1n out2p out2n out3p out3n out4p out4n vdd 0 frontend4

* sub-ADC input of each output
c1p out1p 0 50f
c1n out1n 0 50f
c2p out2p 0 50f
c2n out2n 0 50f
c3p out3p 0 50f
c3n out3n 0 50f
c4p out4p 0 50f
c4n out4n 0 50f

.control
print full_scale_mv
tran 5p 44n 0 5p
let input = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clkp) input v(vdd) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.endc
.end
