bench = "noise"
planted = "the noise deck's AC drive doubled through its parameter"
refusal = "ac_drive_v = 2 V, the noise bench's AC drive is 1 V differential, ac 0.5 and ac -0.5"

[[deck]]
old = " drive=1 "
new = " drive=2 "
