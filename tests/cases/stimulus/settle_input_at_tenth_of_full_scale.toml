bench = "settle"
planted = "the settle input at a tenth of full scale"
refusal = "the input column is 20.0000 mV in the window from 8.0000 ns, where full_scale_mv is 200 mV"

[record]
column = "input"
scale = 0.1
