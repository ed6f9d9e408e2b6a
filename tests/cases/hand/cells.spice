* pair_e, extracted by Magic
.subckt pair_e da db ga gb s b
X0 s s s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=7.88 ps=63.88 w=2 l=0.25
X1 da ga s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X2 s ga da b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X3 s s s b sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=0.25
X4 s gb db b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X5 s s s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0 ps=0 w=2 l=0.25
X6 da ga s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X7 da ga s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X8 db gb s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X9 s gb db b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X10 s s s b sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=0.25
X11 s ga da b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X12 s ga da b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X13 db gb s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X14 s gb db b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X15 db gb s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X16 da ga s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X17 db gb s b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X18 s gb db b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
X19 s ga da b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.25
Cw0 b da 3.1817e-16
Cw1 b db 3.1817e-16
Cw2 b ga 3.65443e-15
Cw3 b gb 3.65443e-15
Cw4 b s 2.51439e-15
Cw5 da db 2.9098e-16
Cw6 da ga 2.19541e-15
Cw7 da gb 1.2499e-16
Cw8 da s 3.33288e-15
Cw9 db ga 1.2499e-16
Cw10 db gb 2.19541e-15
Cw11 db s 3.33288e-15
Cw12 ga gb 4.708e-16
Cw13 ga s 7.7079e-16
Cw14 gb s 7.7079e-16
.ends pair_e
