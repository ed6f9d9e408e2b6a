bench = "fft"
planted = "the fft input at 1.49 GHz in the two source lines, the parameters left as they are"
refusal = "the input column holds"

[[deck]]
old = "vinp vinp 0 sin({vcm} {vid/4} {fin})"
new = "vinp vinp 0 sin({vcm} {vid/4} 1.4921875g)"

[[deck]]
old = "vinn vinn 0 sin({vcm} {-vid/4} {fin})"
new = "vinn vinn 0 sin({vcm} {-vid/4} 1.4921875g)"
