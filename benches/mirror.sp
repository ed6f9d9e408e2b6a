mirror ratio: output current of every current mirror against its drawn ratio

* 10 uA per reference unit, and each output held at its own reference's voltage by an
* e source, so both sides of a mirror run at the same vds and only the layout differs
vdd vdd 0 {vdd}

* mirror_a, nfet_01v8, 1:1
iref_a vdd ref_a 10e-6
xa ref_a out_a 0 0 mirror_a
ea out_a 0 ref_a 0 1

* mirror_b, nfet_01v8, 1:4
iref_b vdd ref_b 10e-6
xb ref_b out_b 0 0 mirror_b
eb out_b 0 ref_b 0 1

* mirror_c, pfet_01v8, 2:3
iref_c ref_c 0 20e-6
xc ref_c out_c vdd vdd mirror_c
ec out_c 0 ref_c 0 1

.control
op
* an nfet output draws its current out of the e source, a pfet output pushes it in
let mirror_a_out_ua = -i(ea) * 1e6
let mirror_b_out_ua = -i(eb) * 1e6
let mirror_c_out_ua = i(ec) * 1e6
print mirror_a_out_ua mirror_b_out_ua mirror_c_out_ua
* signed error of each output against its drawn share
let mirror_a_error_pct = (mirror_a_out_ua / 10 - 1) * 100
let mirror_b_error_pct = (mirror_b_out_ua / 40 - 1) * 100
let mirror_c_error_pct = (mirror_c_out_ua / 30 - 1) * 100
print mirror_a_error_pct mirror_b_error_pct mirror_c_error_pct
.endc
.end
