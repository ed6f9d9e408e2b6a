"""Writes the fft, settle and mismatch decks of frontend4, driven only at its ports:
python3 benches/frontend_deck.py NAME > benches/NAME.sp

--core4 writes the same bench on core4 with ideal phases instead, for the hand comparisons that need a
phase the clock generation does not offer (make hand's short-reset settle run and the noise transient),
and --rstend moves the end of every ideal reset there.
"""

import argparse

# rstb release after the clkp rise at 0 ns
# clkp is high at t = 0, so each run starts in the noise bench's static state. The retiming
# flip-flops take any release from 125 ps to 1125 ps after a clkp rise on the same s2 fall (make
# timing, eleven corners), and channel 1's first window then follows the clkp rise two periods
# later, at 4 ns. The settle deck releases while clkp is low and the others while it is high, so
# CI covers two release instants at every corner (review case R1).
RELEASE = {"fft": "250p", "settle": "1125p", "mismatch": "250p"}

# window lag behind the clkp or clkn edge that launches it, clock_lag_ps of make timing at commit
# de818d0 (doc/timing_tables.rst), shortest and longest at each corner in ps
#   tt_27 268.19 to 268.35   tt_m40 259.94 to 260.10   tt_125 276.88 to 277.08
#   ss_27 303.12 to 303.30   ss_m40 300.58 to 300.78   ss_125 307.23 to 307.45
#   ff_27 230.41 to 230.56   ff_m40 219.75 to 219.87   ff_125 259.39 to 259.56
#   sf_27 276.53 to 276.70   fs_27 262.71 to 262.87
# lag below is the middle of 219.75 to 307.45 ps, which kulmo/measure/record.py rounds outwards
TIMING = ".param slot=1n edge=50p lag=264p release={release}"

CLOCK = """vdd vdd 0 {vdd}
iref vdd iref 20u

* ideal complementary clock with 50 ps edges, and rstb released once
vclkp clkp 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vclkn clkn 0 pulse(0 {vdd} {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vrstb rstb 0 pwl(0 0 {release-edge/2} 0 {release+edge/2} {vdd})"""

LOADS = """* sub-ADC input of each output
c1p out1p 0 50f
c1n out1n 0 50f
c2p out2p 0 50f
c2n out2n 0 50f
c3p out3p 0 50f
c3n out3n 0 50f
c4p out4p 0 50f
c4n out4n 0 50f"""

FRONTEND = """xfe vinp vinn clkp clkn rstb iref out1p out1n out2p out2n out3p out3n out4p out4n vdd 0 frontend4

""" + LOADS

# core4 with ideal phases, for the hand comparisons; the windows open on the clkp edges, with no lag
IDEAL_TIMING = ".param slot=1n edge=50p lag=0 overlap=100p s4delay=400p rststart=100p rstend=800p"

PHASES = """vdd vdd 0 {vdd}
iref vdd iref 20u

* level 1 make-before-break: each gate is fully high before the other starts to fall, so a
* window opens on one falling edge and closes on the next; clkp stands for the clock input
vclk clkp 0 pulse(0 {vdd} {2*slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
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

""" + LOADS

DIFFERENTIAL = """let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
set wr_singlescale
set wr_vecnames"""

DECKS = {
    "fft": {
        "title": "fft: interleaved output of {cell} for a coherent sine, 63 cycles in 128 samples",
        "parameters": """.param cycles=63 samples=128 fin={cycles/samples/slot} vid=0.4 vcm=1.2
.csparam supply={vdd}
.csparam input_vpp={vid} input_cycles={cycles} record_samples={samples} input_mhz={fin*1e-6}""",
        "input": "vinp vinp 0 sin({vcm} {vid/4} {fin})\nvinn vinn 0 sin({vcm} {-vid/4} {fin})",
        "control": """print input_vpp input_cycles record_samples input_mhz
tran 5p 138n 0 10p
meas tran supply_a avg i(vdd) from=8n to=136n
let power_mw = -supply_a * supply * 1e3
print power_mw
let input = v(vinp) - v(vinn)
""" + DIFFERENTIAL + """
wrdata fft.dat v(clkp) input d1 d2 d3 d4""",
    },
    "settle": {
        "title": "settle: {cell} sampling full scale of alternate sign from frame to frame",
        "parameters": ".param vid=0.4 vcm=1.2\n.csparam full_scale_mv={vid/2*1000}",
        "input": """* +200 mV differential in the frames from 8 ns, 16 ns, ... and -200 mV in those between, each
* change centred one lag after the clkp rise that launches the frame's first window
vinp vinp 0 pulse({vcm+vid/4} {vcm-vid/4} {12*slot+lag-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vinn vinn 0 pulse({vcm-vid/4} {vcm+vid/4} {12*slot+lag-edge/2} {edge} {edge} {4*slot-edge} {8*slot})""",
        "control": """print full_scale_mv
tran 5p 44n 0 5p
let input = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clkp) input v(vdd) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)""",
    },
    "mismatch": {
        "title": "mismatch: gain and offset of each channel of {cell} from a DC input of +100 mV, then -100 mV",
        "parameters": ".param high=0.1 low=-0.1 vcm=1.2\n.csparam step_high_mv={high*1000} step_low_mv={low*1000}",
        "input": """* the step is centred half a slot after the clkp rise at 12 ns, inside channel 1's window from
* that edge, which is not read, nor is channel 2's window that opens within a slot after the step
vinp vinp 0 pwl(0 {vcm+high/2} {12.5*slot-edge/2} {vcm+high/2} {12.5*slot+edge/2} {vcm+low/2})
vinn vinn 0 pwl(0 {vcm-high/2} {12.5*slot-edge/2} {vcm-high/2} {12.5*slot+edge/2} {vcm-low/2})""",
        "control": """print step_high_mv step_low_mv
tran 5p 19.5n 0 5p
let input = v(vinp) - v(vinn)
""" + DIFFERENTIAL + """
wrdata mismatch.dat v(clkp) input d1 d2 d3 d4""",
    },
}


def deck(name, core4=False, rstend=None):
    parts = DECKS[name]
    if core4:
        timing = IDEAL_TIMING if rstend is None else IDEAL_TIMING.replace("rstend=800p", f"rstend={rstend}")
        header = ["* ideal phases timed from clkp, whose rising edges fall on the even slot boundaries; the",
                  "* slot that starts at 8 ns is channel 1's window"]
        stimulus, block = PHASES, CORE
    else:
        if rstend is not None:
            raise ValueError("--rstend moves the ideal resets of core4; frontend4 times its own")
        timing = TIMING.format(release=RELEASE[name])
        header = ["* driven only at the ports of frontend4; channel 1's window follows every fourth clkp",
                  "* edge from 4 ns, one lag after it"]
        stimulus, block = CLOCK, FRONTEND
    lines = [parts["title"].format(cell="core4" if core4 else "frontend4"),
             "* written by benches/frontend_deck.py" + (" --core4" if core4 else ""), "",
             *header, timing, parts["parameters"], "", stimulus, "", parts["input"], "", block, "",
             ".control", parts["control"], ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 benches/frontend_deck.py")
    parser.add_argument("name", choices=list(DECKS))
    parser.add_argument("--core4", action="store_true", help="core4 with ideal phases, for make hand")
    parser.add_argument("--rstend", help="end of each ideal reset into its slot, such as 400p; with --core4")
    arguments = parser.parse_args()
    if arguments.rstend and not arguments.core4:
        parser.error("--rstend needs --core4")
    print(deck(arguments.name, arguments.core4, arguments.rstend), end="")
