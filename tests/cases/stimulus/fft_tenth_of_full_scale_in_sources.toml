bench = "fft"
planted = "the fft input at a tenth of full scale in the two source lines, the parameters left as they are"
refusal = "the input column holds 40.0000 mV peak to peak at input_mhz = 492.1875 MHz"

[[deck]]
old = "vinp vinp 0 sin({vcm} {vid/4} {fin})"
new = "vinp vinp 0 sin({vcm} {vid/40} {fin})"

[[deck]]
old = "vinn vinn 0 sin({vcm} {-vid/4} {fin})"
new = "vinn vinn 0 sin({vcm} {-vid/40} {fin})"
