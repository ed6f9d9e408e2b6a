fft: interleaved output of frontend4 for a coherent sine, 63 cycles in 128 samples
* written by benches/frontend_deck.py

* driven only at the ports of frontend4; channel 1's window follows every fourth clkp
* edge from 4 ns, one lag after it
.param slot=1n edge=50p lag=264p release=250p
.param cycles=63 samples=128 fin={cycles/samples/slot} vid=0.4 vcm=1.2
.csparam supply={vdd}
.csparam input_vpp={vid} input_cycles={cycles} record_samples={samples} input_mhz={fin*1e-6}

vdd vdd 0 {vdd}
iref vdd iref 20u

* ideal complementary clock with 50 ps edges, and rstb released once
vclkp clkp 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vclkn clkn 0 pulse(0 {vdd} {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vrstb rstb 0 pwl(0 0 {release-edge/2} 0 {release+edge/2} {vdd})

vinp vinp 0 sin({vcm} {vid/4} {fin})
vinn vinn 0 sin({vcm} {-vid/4} {fin})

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
print input_vpp input_cycles record_samples input_mhz
tran 5p 138n 0 10p
meas tran supply_a avg i(vdd) from=8n to=136n
let power_mw = -supply_a * supply * 1e3
print power_mw
let input = v(vinp) - v(vinn)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames
wrdata fft.dat v(clkp) input d1 d2 d3 d4
.endc
.end
