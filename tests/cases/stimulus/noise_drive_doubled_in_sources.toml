bench = "noise"
planted = "the noise deck's AC drive doubled in its two sources, the parameter left at 1 V"
refusal = "gm_stage_ms = 1.8 mS differs from gm_dc_ms = 0.9 mS by more than 10 %"

[[deck]]
old = "ac {drive/2}"
new = "ac 1.0"

[[deck]]
old = "ac {-drive/2}"
new = "ac -1.0"
