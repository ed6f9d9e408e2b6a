timing: gate lines, pair drains and outputs of frontend4, and eight releases of rstb over one clkp period

* clkp is high and rstb low for the first nanosecond, the static state of the noise bench; rstb is
* released at 1.5 ns, so that channel 1's first window follows the clkp edge at 6 ns and the span
* from 8 ns to 24 ns runs after a whole frame, asserted again at 28 ns, and then released eight
* times, from 125 ps after a clkp rise and 250 ps later in the clkp period each time
.param vid=0.4 vcm=1.2 edge=50p period=2n lag=300p

vdd vdd 0 {vdd}
iref vdd iref 20u

vclkp clkp 0 pulse({vdd} 0 {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
vclkn clkn 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})

vrstb rstb 0 pwl(0 0 {1.5n-edge/2} 0 {1.5n+edge/2} {vdd} 28n {vdd} {28n+edge} 0 {30.125n-edge/2} 0
+ {30.125n+edge/2} {vdd} 40n {vdd} {40n+edge} 0 {42.375n-edge/2} 0 {42.375n+edge/2} {vdd} 52n {vdd}
+ {52n+edge} 0 {54.625n-edge/2} 0 {54.625n+edge/2} {vdd} 64n {vdd} {64n+edge} 0 {66.875n-edge/2} 0
+ {66.875n+edge/2} {vdd} 76n {vdd} {76n+edge} 0 {79.125n-edge/2} 0 {79.125n+edge/2} {vdd} 88n {vdd}
+ {88n+edge} 0 {91.375n-edge/2} 0 {91.375n+edge/2} {vdd} 100n {vdd} {100n+edge} 0
+ {103.625n-edge/2} 0 {103.625n+edge/2} {vdd} 112n {vdd} {112n+edge} 0 {115.875n-edge/2} 0
+ {115.875n+edge/2} {vdd})

* full scale of alternate sign from frame to frame, as in the settle bench, each frame opening with
* channel 1's window; the sign changes a window lag after the clkp rise at 10 ns, 14 ns, ...
vinp vinp 0 pulse({vcm+vid/4} {vcm-vid/4} {10n+lag-edge/2} {edge} {edge} {2*period-edge} {4*period})
vinn vinn 0 pulse({vcm-vid/4} {vcm+vid/4} {10n+lag-edge/2} {edge} {edge} {2*period-edge} {4*period})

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
tran 2p 124n 0 5p

* four figures read again by ngspice's own measure on single edges of the main span, which make
* timing compares with the post script's at tt 27 C
let half = 0.5 * v(vdd)[0]
meas tran window_meas trig v(xfe.s2b) val=$&half td=12n fall=1 targ v(xfe.s2) val=$&half td=12n fall=1
meas tran overlap_meas trig v(xfe.s2) val=$&half td=11.5n rise=1 targ v(xfe.s2b) val=$&half td=11.5n fall=1
meas tran lag_meas trig v(clkp) val=$&half td=12.5n fall=1 targ v(xfe.s2) val=1.4 td=12.5n fall=1
meas tran reset_meas trig v(xfe.rst1b) val=$&half td=12n fall=1 targ v(xfe.rst1b) val=$&half td=12n rise=1
let window_meas_ps = window_meas * 1e12
let overlap_meas_ps = overlap_meas * 1e12
let lag_meas_ps = lag_meas * 1e12
let reset_meas_ps = reset_meas * 1e12
print window_meas_ps overlap_meas_ps lag_meas_ps reset_meas_ps

let clkp = v(clkp)
let clkn = v(clkn)
let rstb = v(rstb)
let supply = v(vdd)
let input = v(vinp) - v(vinn)
let s2 = v(xfe.s2)
let s2b = v(xfe.s2b)
let s4i = v(xfe.s4i)
let s4ib = v(xfe.s4ib)
let s4q = v(xfe.s4q)
let s4qb = v(xfe.s4qb)
let rst1b = v(xfe.rst1b)
let rst2b = v(xfe.rst2b)
let rst3b = v(xfe.rst3b)
let rst4b = v(xfe.rst4b)
let dp = v(xfe.xcore.dp)
let dn = v(xfe.xcore.dn)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames
wrdata timing.dat clkp clkn rstb supply s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b dp dn input d1 d2 d3 d4
.endc
.end
