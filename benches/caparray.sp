caparray ratio: capacitance of each group of every MIM unit array against its drawn share
* written by benches/caparray_deck.py from kulmo/catalogue.py

* each driven top plate carries 1 V of ac and every other pin is on ground, so the current
* into a top plate is its group's whole capacitance to the rest of the cell
* the plates sit at 0 V dc because the MIM model is linear

* caparray_a, units of 10.0 x 10.0 um in groups of 4, 4
xta_caparray_a ta_caparray_a 0 0 caparray_a
xtb_caparray_a 0 tb_caparray_a 0 caparray_a
vta_caparray_a ta_caparray_a 0 dc 0 ac 1
vtb_caparray_a tb_caparray_a 0 dc 0 ac 1

* caparray_b, units of 7.75 x 7.75 um in groups of 8, 8, 8, 8
xta_caparray_b ta_caparray_b 0 0 0 0 caparray_b
xtb_caparray_b 0 tb_caparray_b 0 0 0 caparray_b
xtc_caparray_b 0 0 tc_caparray_b 0 0 caparray_b
xtd_caparray_b 0 0 0 td_caparray_b 0 caparray_b
vta_caparray_b ta_caparray_b 0 dc 0 ac 1
vtb_caparray_b tb_caparray_b 0 dc 0 ac 1
vtc_caparray_b tc_caparray_b 0 dc 0 ac 1
vtd_caparray_b td_caparray_b 0 dc 0 ac 1

* caparray_c, units of 9.0 x 9.0 um in groups of 6, 6, 6, 6, 6, 6, 6, 6
xta_caparray_c ta_caparray_c 0 0 0 0 0 0 0 0 caparray_c
xtb_caparray_c 0 tb_caparray_c 0 0 0 0 0 0 0 caparray_c
xtc_caparray_c 0 0 tc_caparray_c 0 0 0 0 0 0 caparray_c
xtd_caparray_c 0 0 0 td_caparray_c 0 0 0 0 0 caparray_c
xte_caparray_c 0 0 0 0 te_caparray_c 0 0 0 0 caparray_c
xtf_caparray_c 0 0 0 0 0 tf_caparray_c 0 0 0 caparray_c
xtg_caparray_c 0 0 0 0 0 0 tg_caparray_c 0 0 caparray_c
xth_caparray_c 0 0 0 0 0 0 0 th_caparray_c 0 caparray_c
vta_caparray_c ta_caparray_c 0 dc 0 ac 1
vtb_caparray_c tb_caparray_c 0 dc 0 ac 1
vtc_caparray_c tc_caparray_c 0 dc 0 ac 1
vtd_caparray_c td_caparray_c 0 dc 0 ac 1
vte_caparray_c te_caparray_c 0 dc 0 ac 1
vtf_caparray_c tf_caparray_c 0 dc 0 ac 1
vtg_caparray_c tg_caparray_c 0 dc 0 ac 1
vth_caparray_c th_caparray_c 0 dc 0 ac 1

* caparray_d, units of 5.0 x 5.0 um in groups of 1, 2, 4, 8
xta_caparray_d ta_caparray_d 0 0 0 0 caparray_d
xtb_caparray_d 0 tb_caparray_d 0 0 0 caparray_d
xtc_caparray_d 0 0 tc_caparray_d 0 0 caparray_d
xtd_caparray_d 0 0 0 td_caparray_d 0 caparray_d
vta_caparray_d ta_caparray_d 0 dc 0 ac 1
vtb_caparray_d tb_caparray_d 0 dc 0 ac 1
vtc_caparray_d tc_caparray_d 0 dc 0 ac 1
vtd_caparray_d td_caparray_d 0 dc 0 ac 1

* caparray_e, units of 8.0 x 8.0 um in groups of 2, 6
xta_caparray_e ta_caparray_e 0 0 caparray_e
xtb_caparray_e 0 tb_caparray_e 0 caparray_e
vta_caparray_e ta_caparray_e 0 dc 0 ac 1
vtb_caparray_e tb_caparray_e 0 dc 0 ac 1

.control
ac lin 1 10meg 10meg
let caparray_a_a_ff = 1e15 * imag(-i(vta_caparray_a)) / (2 * pi * real(frequency))
let caparray_a_b_ff = 1e15 * imag(-i(vtb_caparray_a)) / (2 * pi * real(frequency))
let caparray_b_a_ff = 1e15 * imag(-i(vta_caparray_b)) / (2 * pi * real(frequency))
let caparray_b_b_ff = 1e15 * imag(-i(vtb_caparray_b)) / (2 * pi * real(frequency))
let caparray_b_c_ff = 1e15 * imag(-i(vtc_caparray_b)) / (2 * pi * real(frequency))
let caparray_b_d_ff = 1e15 * imag(-i(vtd_caparray_b)) / (2 * pi * real(frequency))
let caparray_c_a_ff = 1e15 * imag(-i(vta_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_b_ff = 1e15 * imag(-i(vtb_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_c_ff = 1e15 * imag(-i(vtc_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_d_ff = 1e15 * imag(-i(vtd_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_e_ff = 1e15 * imag(-i(vte_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_f_ff = 1e15 * imag(-i(vtf_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_g_ff = 1e15 * imag(-i(vtg_caparray_c)) / (2 * pi * real(frequency))
let caparray_c_h_ff = 1e15 * imag(-i(vth_caparray_c)) / (2 * pi * real(frequency))
let caparray_d_a_ff = 1e15 * imag(-i(vta_caparray_d)) / (2 * pi * real(frequency))
let caparray_d_b_ff = 1e15 * imag(-i(vtb_caparray_d)) / (2 * pi * real(frequency))
let caparray_d_c_ff = 1e15 * imag(-i(vtc_caparray_d)) / (2 * pi * real(frequency))
let caparray_d_d_ff = 1e15 * imag(-i(vtd_caparray_d)) / (2 * pi * real(frequency))
let caparray_e_a_ff = 1e15 * imag(-i(vta_caparray_e)) / (2 * pi * real(frequency))
let caparray_e_b_ff = 1e15 * imag(-i(vtb_caparray_e)) / (2 * pi * real(frequency))
print caparray_a_a_ff caparray_a_b_ff
print caparray_b_a_ff caparray_b_b_ff caparray_b_c_ff caparray_b_d_ff
print caparray_c_a_ff caparray_c_b_ff caparray_c_c_ff caparray_c_d_ff caparray_c_e_ff caparray_c_f_ff caparray_c_g_ff caparray_c_h_ff
print caparray_d_a_ff caparray_d_b_ff caparray_d_c_ff caparray_d_d_ff
print caparray_e_a_ff caparray_e_b_ff
.endc
.end
