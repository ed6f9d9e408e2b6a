bench = "fft"
planted = "the fft input at a tenth of full scale"
refusal = "input_vpp = 0.04 V, the fft bench's tone is 0.4 V peak to peak differential"

[[deck]]
old = " vid=0.4 "
new = " vid=0.04 "
