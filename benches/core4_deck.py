"""Writes the fft, settle and mismatch decks of core4, which share their phases:
python3 benches/core4_deck.py NAME > benches/NAME.sp

--rstend moves the end of every reset, for the short-reset settle run of make hand.
"""

import argparse

TIMING = ".param slot=1n edge=50p overlap=100p s4delay=400p rststart=100p rstend=800p"

PHASES = """vdd vdd 0 {vdd}
iref vdd iref 20u

* level 1 make-before-break: each gate is fully high before the other starts to fall, so a
* window opens on one falling edge and closes on the next
vclk clk 0 pulse(0 {vdd} {2*slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vs2 s2 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-overlap-2*edge} {2*slot})
vs2b s2b 0 pulse(0 {vdd} {slot-overlap-3*edge/2} {edge} {edge} {slot+overlap} {2*slot})

* level 2 changes while its branch is off, s4delay into the slot
vs4i s4i 0 pulse({vdd} 0 {slot+s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4ib s4ib 0 pulse(0 {vdd} {slot+s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4q s4q 0 pulse(0 {vdd} {s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vs4qb s4qb 0 pulse({vdd} 0 {s4delay-edge/2} {edge} {edge} {2*slot-edge} {4*slot})

* each channel is reset in the slot before its window, which holds the S4 edge that selects it
vr1 rst1b 0 pulse({vdd} 0 {3*slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr2 rst2b 0 pulse({vdd} 0 {rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr3 rst3b 0 pulse({vdd} 0 {slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})
vr4 rst4b 0 pulse({vdd} 0 {2*slot+rststart} {edge} {edge} {rstend-rststart-edge} {4*slot})"""

CORE = """* channel 1 is on at t = 0 with its reset off, so its outputs start where a window would
* leave them, to avoid a first operating point with the pair in triode and the bias far
* from its running state
.ic v(out1p)=1.65 v(out1n)=1.65

xcore vinp vinn iref out1p out1n out2p out2n out3p out3n out4p out4n
+ s2 s2b s4i s4ib s4q s4qb rst1b rst2b rst3b rst4b vdd 0 core4

* sub-ADC input of each output
c1p out1p 0 50f
c1n out1n 0 50f
c2p out2p 0 50f
c2n out2n 0 50f
c3p out3p 0 50f
c3n out3n 0 50f
c4p out4p 0 50f
c4n out4n 0 50f"""

DIFFERENTIAL = """let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames"""

DECKS = {
    "fft": {
        "title": "fft: interleaved output of core4 for a coherent sine, 63 cycles in 128 samples",
        "parameters": ".param fin={63/128/slot} vid=0.4 vcm=1.2\n.csparam supply={vdd}",
        "input": "vinp vinp 0 sin({vcm} {vid/4} {fin})\nvinn vinn 0 sin({vcm} {-vid/4} {fin})",
        "control": """tran 5p 138n 0 10p
meas tran supply_a avg i(vdd) from=8n to=136n
let power_mw = -supply_a * supply * 1e3
print power_mw
""" + DIFFERENTIAL + """
wrdata fft.dat v(clk) d1 d2 d3 d4""",
    },
    "settle": {
        "title": "settle: core4 sampling full scale of alternate sign from frame to frame",
        "parameters": ".param vid=0.4 vcm=1.2",
        "input": """* +200 mV differential in the frames from 8 ns, 16 ns, ... and -200 mV in those between,
* each change centred on the frame's first edge
vinp vinp 0 pulse({vcm+vid/4} {vcm-vid/4} {12*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vinn vinn 0 pulse({vcm-vid/4} {vcm+vid/4} {12*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})""",
        "control": """tran 5p 44n 0 5p
let input = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) input v(vdd) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)""",
    },
    "mismatch": {
        "title": "mismatch: gain and offset of each channel of core4 from a DC input of +100 mV, then -100 mV",
        "parameters": ".param vid=0.1 vcm=1.2",
        "input": """* the step is centred on 12 ns, the start of channel 1's window, which is not read
vinp vinp 0 pwl(0 {vcm+vid/2} {12*slot-edge/2} {vcm+vid/2} {12*slot+edge/2} {vcm-vid/2})
vinn vinn 0 pwl(0 {vcm-vid/2} {12*slot-edge/2} {vcm-vid/2} {12*slot+edge/2} {vcm+vid/2})""",
        "control": """tran 5p 19n 0 5p
let input = v(vinp) - v(vinn)
""" + DIFFERENTIAL + """
wrdata mismatch.dat v(clk) input d1 d2 d3 d4""",
    },
}


def deck(name, rstend=None):
    parts = DECKS[name]
    timing = TIMING if rstend is None else TIMING.replace("rstend=800p", f"rstend={rstend}")
    lines = [parts["title"], "* written by benches/core4_deck.py", "",
             "* ideal phases timed from clk, whose rising edges fall on the even slot boundaries; the slot",
             "* that starts at 8 ns is channel 1's window",
             timing, parts["parameters"], "", PHASES, "", parts["input"], "", CORE, "",
             ".control", parts["control"], ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 benches/core4_deck.py")
    parser.add_argument("name", choices=list(DECKS))
    parser.add_argument("--rstend", help="end of each reset into its slot, such as 400p")
    arguments = parser.parse_args()
    print(deck(arguments.name, arguments.rstend), end="")
