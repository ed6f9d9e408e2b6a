op: operating point of core4 with channel 1's path on and its outputs held at 1.65 V

vdd vdd 0 {vdd}
iref vdd iref 20u
vs2 s2 0 {vdd}
vs2b s2b 0 0
vs4i s4i 0 {vdd}
vs4ib s4ib 0 0
vs4q s4q 0 0
vs4qb s4qb 0 {vdd}
vrst rstb 0 {vdd}
vinp vinp 0 1.2
vinn vinn 0 1.2
vout1p out1p 0 1.65
vout1n out1n 0 1.65

xcore vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n
+ s2 s2b s4i s4ib s4q s4qb rstb rstb rstb rstb vdd 0 core4

.control
op

* input pair and R_S
let gm_ms = @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gmb_ms = @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[gmbs] * 1e3
let rs_kohm = (1 / @m.xcore.xgm.xr1.msky130_fd_pr__nfet_01v8[gds] + 1 / @m.xcore.xgm.xr2.msky130_fd_pr__nfet_01v8[gds]) / 1e3
let gm_rs = gm_ms * rs_kohm
let gm_stage_ms = 2 * gm_ms / (2 + (gm_ms + gmb_ms) * rs_kohm)
print gm_ms gmb_ms rs_kohm gm_rs gm_stage_ms

* branch currents, every one of them ending on vss
let pair_ua = @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_ua = @m.xcore.xgm.xt1.msky130_fd_pr__nfet_01v8[id] * 1e6
let cm_ua = @m.xcore.xgm.xc1.msky130_fd_pr__pfet_01v8[id] * 1e6
let replica_ua = @m.xcore.xbias.xrr.msky130_fd_pr__nfet_01v8[id] * 1e6
let reference_ua = @m.xcore.xbias.xn0.msky130_fd_pr__nfet_01v8[id] * 1e6
let mirror_ua = @m.xcore.xbias.xn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let branches_ua = tail_ua + @m.xcore.xgm.xt2.msky130_fd_pr__nfet_01v8[id] * 1e6 + reference_ua + mirror_ua
print pair_ua tail_ua cm_ua replica_ua reference_ua mirror_ua branches_ua
.endc
.end
