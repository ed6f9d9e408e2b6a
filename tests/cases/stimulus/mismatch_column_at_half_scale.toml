bench = "mismatch"
planted = "the mismatch stimulus column at half scale"
refusal = "the input column is 50.0000 mV in channel 1's window from 8.0000 ns, where step_high_mv is 100 mV"

[record]
column = "input"
scale = 0.5
