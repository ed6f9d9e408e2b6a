bench = "fft"
planted = "the fft input at 1.49 GHz"
refusal = "input_mhz = 1490 MHz, the fft bench's tone lies below fs/2, 500 MHz for the record's clock"

[[deck]]
old = "fin={cycles/samples/slot}"
new = "fin=1.49g"
