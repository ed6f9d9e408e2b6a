mismatch: gain and offset of each channel of frontend4 from a DC input of +100 mV, then -100 mV
* written by benches/frontend_deck.py

* driven only at the ports of frontend4; channel 1's window follows every fourth clkp
* edge from 4 ns, one lag after it
.param slot=1n edge=50p lag=264p release=250p
.param high=0.1 low=-0.1 vcm=1.2
.csparam step_high_mv={high*1000} step_low_mv={low*1000}

vdd vdd 0 {vdd}
iref vdd iref 20u

* ideal complementary clock with 50 ps edges, and rstb released once
vclkp clkp 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vclkn clkn 0 pulse(0 {vdd} {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vrstb rstb 0 pwl(0 0 {release-edge/2} 0 {release+edge/2} {vdd})

* the step is centred half a slot after the clkp rise at 12 ns, inside channel 1's window from
* that edge, which is not read, nor is channel 2's window that opens within a slot after the step
vinp vinp 0 pwl(0 {vcm+high/2} {12.5*slot-edge/2} {vcm+high/2} {12.5*slot+edge/2} {vcm+low/2})
vinn vinn 0 pwl(0 {vcm-high/2} {12.5*slot-edge/2} {vcm-high/2} {12.5*slot+edge/2} {vcm-low/2})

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
print step_high_mv step_low_mv
tran 5p 19.5n 0 5p
let input = v(vinp) - v(vinn)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(clkp) input d1 d2 d3 d4
.endc
.end
