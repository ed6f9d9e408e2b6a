noise: input-referred noise of one held sample of frontend4, channel 1 integrating

* rstb low and clkp high: the clock generation holds s2 high, s4i on channel 1 and every reset off
* (the Clock generation section of the architecture); channel 1's outputs are held at 1.65 V
* through 0 V sources whose currents the h elements turn into volts (1 V per A), because .noise
* takes only a voltage as its output
.param vcm=1.2 drive=1 step=10m
.csparam ac_drive_v={drive} common_mode_v={vcm} dc_step_v={step}

vdd vdd 0 {vdd}
iref vdd iref 20u
vclkp clkp 0 {vdd}
vclkn clkn 0 0
vrstb rstb 0 0
vinp vinp 0 dc {vcm} ac {drive/2}
vinn vinn 0 dc {vcm} ac {-drive/2}

vsensep out1p holdp 0
vsensen out1n holdn 0
vholdp holdp 0 1.65
vholdn holdn 0 1.65
hsensep sensep 0 vsensep 1
hsensen sensen 0 vsensen 1

* the other channels' outputs, which no path reaches, held where a hold leaves them
vout2p out2p 0 1.65
vout2n out2n 0 1.65
vout3p out3p 0 1.65
vout3n out3n 0 1.65
vout4p out4p 0 1.65
vout4n out4n 0 1.65

xfe vinp vinn clkp clkn rstb iref out1p out1n out2p out2n out3p out3n out4p out4n vdd 0 frontend4

* minimum drain-source voltages, the worst process's vdsat at each temperature plus about 25 %;
* node voltages stand in for device operating points, which an extracted netlist renames
bpairmin pairmin 0 v={temper < 0 ? 0.17 : temper < 100 ? 0.21 : 0.27}
btailmin tailmin 0 v={temper < 0 ? 0.12 : temper < 100 ? 0.15 : 0.20}
btemp temperature 0 v={temper}

.control
print ac_drive_v
op
let pair_vds_v = min(v(xfe.xcore.dp) - v(xfe.xcore.xgm.sn), v(xfe.xcore.dn) - v(xfe.xcore.xgm.sp))
let tail_vds_v = min(v(xfe.xcore.xgm.sp), v(xfe.xcore.xgm.sn))
let pair_vds_min_v = v(pairmin)
let tail_vds_min_v = v(tailmin)
let temperature_c = v(temperature)
print pair_vds_v pair_vds_min_v tail_vds_v tail_vds_min_v temperature_c

* transconductance of the stage, differential output current per volt of differential input
ac lin 1 1k 1k
let gm_stage_ms = abs(v(sensep) - v(sensen)) * 1e3 / ac_drive_v
print gm_stage_ms

* every device's contribution is kept, one summary a point
noise v(sensep, sensen) vinp dec 50 10k 20g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat all

* the same at dc, +10 mV and then -10 mV differential about the common mode. It follows the
* noise run, because an op before it renames the noise plot from noise1, and the first current
* is read back from its own plot by name.
alter vinp dc = common_mode_v + dc_step_v / 2
alter vinn dc = common_mode_v - dc_step_v / 2
op
let positive = v(sensep) - v(sensen)
set positive_plot = $curplot
alter vinp dc = common_mode_v - dc_step_v / 2
alter vinn dc = common_mode_v + dc_step_v / 2
op
let gm_dc_ms = ({$positive_plot}.positive - (v(sensep) - v(sensen))) / (2 * dc_step_v) * 1e3
print gm_dc_ms
.endc
.end
