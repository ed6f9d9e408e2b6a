fft: interleaved output of core4 for a coherent sine, 63 cycles in 128 samples
* written by benches/core4_deck.py

* ideal phases timed from clk, whose rising edges fall on the even slot boundaries; the slot
* that starts at 8 ns is channel 1's window
.param slot=1n edge=50p overlap=100p s4delay=400p rststart=100p rstend=800p
.param fin={63/128/slot} vid=0.4 vcm=1.2
.csparam supply={vdd}

vdd vdd 0 {vdd}
iref vdd iref 20u

* level 1 make-before-break: each gate is fully high before the other starts to fall, so a
* window opens on one falling edge and closes on the next
vclk clk 0 pulse(0 {vdd} {2*slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vs2 s2 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-overlap-2*edge} {2*slot})
vs2b s2b 0 pulse(0 {vdd} {slot-overlap-3*edge/2} {edge} {edge} {slot+overlap} {2*slot})

* level 2 changes while its branch is off, s4delay into the slot
vs4i s4i 0 pulse({vdd} 0 {slot+s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4ib s4ib 0 pulse(0 {vdd} {slot+s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4q s4q 0 pulse(0 {vdd} {s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4qb s4qb 0 pulse({vdd} 0 {s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})

* each channel is reset in the slot before its window, which holds the S4 edge that selects it
vr1 rst1b 0 pulse({vdd} 0 {3*slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr2 rst2b 0 pulse({vdd} 0 {rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr3 rst3b 0 pulse({vdd} 0 {slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr4 rst4b 0 pulse({vdd} 0 {2*slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})

vinp vinp 0 sin({vcm} {vid/4} {fin})
vinn vinn 0 sin({vcm} {-vid/4} {fin})

* channel 1 is on at t = 0 with its reset off, so its outputs start where a window would
* leave them, to avoid a first operating point with the pair in triode and the bias far
* from its running state
.ic v(out1p)=1.65 v(out1n)=1.65

xcore vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n
+ s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd 0 core4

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
tran 5p 138n 0 10p
meas tran supply_a avg i(vdd) from=8n to=136n
let power_mw = -supply_a * supply * 1e3
print power_mw
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames
wrdata fft.dat v(clk) d1 d2 d3 d4
.endc
.end
