sizing: operating point of core4 and one held sample of channel 1, beside the hand equations

* xop has channel 1's path on and its outputs held at 1.65 V, and channel 2 in reset; xtr
* integrates channel 1 once a frame for 1 ns of a DC input, while the even branch is dumped
* into channel 2 in reset
.param vid=0.1 vcm=1.2 slot=1n edge=50p overlap=100p
.csparam supply={vdd}
.csparam differential={vid}

vdd vdd 0 {vdd}

* operating point
iref_op vdd iref_op 20u
vinp_op vinp_op 0 {vcm}
vinn_op vinn_op 0 {vcm}
vout_p out1p_op 0 1.65
vout_n out1n_op 0 1.65
vreset o2p_op 0 {vdd-0.01}
xop vinp_op vinn_op iref_op out1p_op out1n_op o2p_op o2n_op o3p_op o3n_op o4p_op o4n_op
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd vdd 0 core4

* one window a frame, from s2b falling at the frame's start to s2 falling 1 ns later
iref_tr vdd iref_tr 20u
vinp_tr vinp_tr 0 {vcm+vid/2}
vinn_tr vinn_tr 0 {vcm-vid/2}
vs2 s2 0 pulse(0 {vdd} {4*slot-overlap-3*edge/2} {edge} {edge} {slot+overlap} {4*slot})
vs2b s2b 0 pulse({vdd} 0 {4*slot-edge/2} {edge} {edge} {slot-overlap-2*edge} {4*slot})
vrst rst1b 0 pulse({vdd} 0 {3*slot+100p} {edge} {edge} {650p} {4*slot})
xtr vinp_tr vinn_tr iref_tr out1p out1n o2p o2n o3p o3n o4p o4n
+ s2 s2b vdd 0 vdd 0 rst1b 0 vdd vdd vdd 0 core4
c1p out1p 0 50f
c1n out1n 0 50f

.control
op

* input pair and R_S
let gm_ms = @m.xop.xgm.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gmb_ms = @m.xop.xgm.xm1.msky130_fd_pr__nfet_01v8[gmbs] * 1e3
let rs_kohm = (1 / @m.xop.xgm.xr1.msky130_fd_pr__nfet_01v8[gds] + 1 / @m.xop.xgm.xr2.msky130_fd_pr__nfet_01v8[gds]) / 1e3
let gm_rs = gm_ms * rs_kohm
let gm_stage_ms = 2 * gm_ms / (2 + (gm_ms + gmb_ms) * rs_kohm)
print gm_ms gmb_ms rs_kohm gm_rs gm_stage_ms

* branch currents, every one of them ending on vss
let pair_ua = @m.xop.xgm.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_ua = @m.xop.xgm.xt1.msky130_fd_pr__nfet_01v8[id] * 1e6
let cm_ua = @m.xop.xgm.xc1.msky130_fd_pr__pfet_01v8[id] * 1e6
let replica_ua = @m.xop.xbias.xrr.msky130_fd_pr__nfet_01v8[id] * 1e6
let reference_ua = @m.xop.xbias.xn0.msky130_fd_pr__nfet_01v8[id] * 1e6
let mirror_ua = @m.xop.xbias.xn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_reference_ua = (@m.xop.xbias.xnp.msky130_fd_pr__nfet_01v8[id] + @m.xop.xbias.xnn.msky130_fd_pr__nfet_01v8[id]) * 1e6
let branches_ua = tail_ua + @m.xop.xgm.xt2.msky130_fd_pr__nfet_01v8[id] * 1e6 + reference_ua + mirror_ua + tail_reference_ua
print pair_ua tail_ua cm_ua replica_ua reference_ua mirror_ua tail_reference_ua branches_ua

* standing current of each integrating branch against the peak signal current at 400 mVpp
let alpha = cm_ua / pair_ua
let standing_ua = pair_ua - cm_ua
let peak_ua = gm_stage_ms * 0.1 * 1e3
let standing_ratio = standing_ua / peak_ua
print alpha standing_ua peak_ua standing_ratio

* headroom
let source_v = v(xop.xgm.sp)
let drain_v = v(xop.dp)
let rs_gate_v = v(xop.vrs)
print source_v drain_v rs_gate_v

* reset switch on, 10 mV across it and its diffusions
let reset_ohm = 0.01 / i(vreset)
print reset_ohm

tran 5p 12n 0 5p

* held sample of the window from 8 ns, read 1 ns after it closes
let held = v(out1p) - v(out1n)
let common = (v(out1p) + v(out1n)) / 2
meas tran held_v find held at=10n
meas tran start_cm_v find common at=8n
meas tran read_cm_v find common at=10n
let gain = held_v / differential
let cm_drop_mv = (start_cm_v - read_cm_v) * 1e3
print gain cm_drop_mv

* reset from 11.1 ns: the last tenfold approach to vdd before the release at 11.8 ns
meas tran far when v(out1p)={vdd-0.02} rise=1 td=11.15n
meas tran near when v(out1p)={vdd-0.002} rise=1 td=11.15n
let reset_tau_ps = (near - far) / ln(10) * 1e12
print reset_tau_ps
.endc
.end
