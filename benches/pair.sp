pair cap skew: node capacitance of sides A and B of every common-centroid pair
* written by benches/pair_deck.py from kulmo/catalogue.py

* each driven node carries 1 V of ac on its dc bias, and every other pin is held by a
* dc source, so the current into a driven node is its whole capacitance to the cell
vdd vdd 0 {vdd}
vdrain drain 0 {vdd/2}
vgate gate 0 {vdd/2}

* pair_a, nfet_01v8, ABBA
xda_pair_a da_pair_a drain gate gate 0 0 pair_a
xdb_pair_a drain db_pair_a gate gate 0 0 pair_a
xga_pair_a drain drain ga_pair_a gate 0 0 pair_a
xgb_pair_a drain drain gate gb_pair_a 0 0 pair_a
vda_pair_a da_pair_a 0 dc {vdd/2} ac 1
vdb_pair_a db_pair_a 0 dc {vdd/2} ac 1
vga_pair_a ga_pair_a 0 dc {vdd/2} ac 1
vgb_pair_a gb_pair_a 0 dc {vdd/2} ac 1

* pair_b, nfet_01v8_lvt, ABBA
xda_pair_b da_pair_b drain gate gate 0 0 pair_b
xdb_pair_b drain db_pair_b gate gate 0 0 pair_b
xga_pair_b drain drain ga_pair_b gate 0 0 pair_b
xgb_pair_b drain drain gate gb_pair_b 0 0 pair_b
vda_pair_b da_pair_b 0 dc {vdd/2} ac 1
vdb_pair_b db_pair_b 0 dc {vdd/2} ac 1
vga_pair_b ga_pair_b 0 dc {vdd/2} ac 1
vgb_pair_b gb_pair_b 0 dc {vdd/2} ac 1

* pair_c, pfet_01v8, ABBA
xda_pair_c da_pair_c drain gate gate vdd vdd pair_c
xdb_pair_c drain db_pair_c gate gate vdd vdd pair_c
xga_pair_c drain drain ga_pair_c gate vdd vdd pair_c
xgb_pair_c drain drain gate gb_pair_c vdd vdd pair_c
vda_pair_c da_pair_c 0 dc {vdd/2} ac 1
vdb_pair_c db_pair_c 0 dc {vdd/2} ac 1
vga_pair_c ga_pair_c 0 dc {vdd/2} ac 1
vgb_pair_c gb_pair_c 0 dc {vdd/2} ac 1

* pair_d, nfet_01v8, ABBA-BAAB
xda_pair_d da_pair_d drain gate gate 0 0 pair_d
xdb_pair_d drain db_pair_d gate gate 0 0 pair_d
xga_pair_d drain drain ga_pair_d gate 0 0 pair_d
xgb_pair_d drain drain gate gb_pair_d 0 0 pair_d
vda_pair_d da_pair_d 0 dc {vdd/2} ac 1
vdb_pair_d db_pair_d 0 dc {vdd/2} ac 1
vga_pair_d ga_pair_d 0 dc {vdd/2} ac 1
vgb_pair_d gb_pair_d 0 dc {vdd/2} ac 1

* pair_e, nfet_01v8, ABBA-BAAB
xda_pair_e da_pair_e drain gate gate 0 0 pair_e
xdb_pair_e drain db_pair_e gate gate 0 0 pair_e
xga_pair_e drain drain ga_pair_e gate 0 0 pair_e
xgb_pair_e drain drain gate gb_pair_e 0 0 pair_e
vda_pair_e da_pair_e 0 dc {vdd/2} ac 1
vdb_pair_e db_pair_e 0 dc {vdd/2} ac 1
vga_pair_e ga_pair_e 0 dc {vdd/2} ac 1
vgb_pair_e gb_pair_e 0 dc {vdd/2} ac 1

* pair_f, nfet_01v8, ABBA-BAAB
xda_pair_f da_pair_f drain gate gate 0 0 pair_f
xdb_pair_f drain db_pair_f gate gate 0 0 pair_f
xga_pair_f drain drain ga_pair_f gate 0 0 pair_f
xgb_pair_f drain drain gate gb_pair_f 0 0 pair_f
vda_pair_f da_pair_f 0 dc {vdd/2} ac 1
vdb_pair_f db_pair_f 0 dc {vdd/2} ac 1
vga_pair_f ga_pair_f 0 dc {vdd/2} ac 1
vgb_pair_f gb_pair_f 0 dc {vdd/2} ac 1

.control
ac lin 1 10meg 10meg
let pair_a_da_ff = 1e15 * imag(-i(vda_pair_a)) / (2 * pi * real(frequency))
let pair_a_db_ff = 1e15 * imag(-i(vdb_pair_a)) / (2 * pi * real(frequency))
let pair_a_ga_ff = 1e15 * imag(-i(vga_pair_a)) / (2 * pi * real(frequency))
let pair_a_gb_ff = 1e15 * imag(-i(vgb_pair_a)) / (2 * pi * real(frequency))
let pair_b_da_ff = 1e15 * imag(-i(vda_pair_b)) / (2 * pi * real(frequency))
let pair_b_db_ff = 1e15 * imag(-i(vdb_pair_b)) / (2 * pi * real(frequency))
let pair_b_ga_ff = 1e15 * imag(-i(vga_pair_b)) / (2 * pi * real(frequency))
let pair_b_gb_ff = 1e15 * imag(-i(vgb_pair_b)) / (2 * pi * real(frequency))
let pair_c_da_ff = 1e15 * imag(-i(vda_pair_c)) / (2 * pi * real(frequency))
let pair_c_db_ff = 1e15 * imag(-i(vdb_pair_c)) / (2 * pi * real(frequency))
let pair_c_ga_ff = 1e15 * imag(-i(vga_pair_c)) / (2 * pi * real(frequency))
let pair_c_gb_ff = 1e15 * imag(-i(vgb_pair_c)) / (2 * pi * real(frequency))
let pair_d_da_ff = 1e15 * imag(-i(vda_pair_d)) / (2 * pi * real(frequency))
let pair_d_db_ff = 1e15 * imag(-i(vdb_pair_d)) / (2 * pi * real(frequency))
let pair_d_ga_ff = 1e15 * imag(-i(vga_pair_d)) / (2 * pi * real(frequency))
let pair_d_gb_ff = 1e15 * imag(-i(vgb_pair_d)) / (2 * pi * real(frequency))
let pair_e_da_ff = 1e15 * imag(-i(vda_pair_e)) / (2 * pi * real(frequency))
let pair_e_db_ff = 1e15 * imag(-i(vdb_pair_e)) / (2 * pi * real(frequency))
let pair_e_ga_ff = 1e15 * imag(-i(vga_pair_e)) / (2 * pi * real(frequency))
let pair_e_gb_ff = 1e15 * imag(-i(vgb_pair_e)) / (2 * pi * real(frequency))
let pair_f_da_ff = 1e15 * imag(-i(vda_pair_f)) / (2 * pi * real(frequency))
let pair_f_db_ff = 1e15 * imag(-i(vdb_pair_f)) / (2 * pi * real(frequency))
let pair_f_ga_ff = 1e15 * imag(-i(vga_pair_f)) / (2 * pi * real(frequency))
let pair_f_gb_ff = 1e15 * imag(-i(vgb_pair_f)) / (2 * pi * real(frequency))
print pair_a_da_ff pair_a_db_ff pair_a_ga_ff pair_a_gb_ff
print pair_b_da_ff pair_b_db_ff pair_b_ga_ff pair_b_gb_ff
print pair_c_da_ff pair_c_db_ff pair_c_ga_ff pair_c_gb_ff
print pair_d_da_ff pair_d_db_ff pair_d_ga_ff pair_d_gb_ff
print pair_e_da_ff pair_e_db_ff pair_e_ga_ff pair_e_gb_ff
print pair_f_da_ff pair_f_db_ff pair_f_ga_ff pair_f_gb_ff
.endc
.end
