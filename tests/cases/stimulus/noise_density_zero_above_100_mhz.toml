bench = "noise"
planted = "every noise density zero above 100 MHz"
refusal = "onoise_spectrum = 0 at 1.04713e+08 Hz, where the noise bench's density must be positive"

[record]
zero_above_hz = 100e6
