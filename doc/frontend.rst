Front end
=========

The front end converts the differential input voltage into a current in a
source-degenerated nfet_01v8 pair and steers that current, one 1 ns slot in
every 4 ns, into one of four channels through a two-level demultiplexer of
nfet_01v8_lvt switches. Each channel integrates its current on a pair of MIM
capacitors, holds the result for two slots and is reset to vdd in the slot
before its next window. ``frontend4`` in ``blocks/frontend4/frontend4.spice``
is the clock generation ``clockgen4`` (doc/timing.rst) driving the analog core
``core4`` (``blocks/frontend4/core4.spice``), which holds the transconductor,
its bias, the demultiplexer and the four channels. Every bench of the
specification drives frontend4 at its ports alone, so every figure below is a
fact about the whole front end on its schematic, clock generation included.

Analog core
-----------

The pair's sources are joined by R_S, an nfet_01v8 in triode drawn as two
halves of 4 µm / 0.25 µm in series. Each source has its own tail, so no tail
carries signal across the pair. The channel gain for a DC input is
G = Gm T_I / C_I with Gm = 2 gm / (2 + (gm + gmb) R_S), because the pair's
body is on vss while its sources carry the signal.

The gate of R_S is driven from a replica, a diode-connected nfet_01v8 of
1 µm / 0.5 µm (the length of R_S) fed with 40 µA and with its source on the
midpoint of R_S. R_S then works with the overdrive of the saturated replica,
so 1/R_S scales with sqrt(µCox) as gm does and gm·R_S holds between 3.32 and
4.08 over the nine corners, while Gm itself moves from 0.72 to 1.05 mS
(``make sizing`` at commit 93c729c, doc/sizing.rst). The replica's current
returns through the tails, so each side of the pair carries 20 µA less than
its tail (review case S5).

iref (20 µA) feeds the reference XN0, whose drain is held by a scaled copy of
the input pair (two 0.53 µm / 0.25 µm devices with their gates on vinp and
vinn and their sources joined). It runs at the pair's current density, so the
reference sits at the pair's source voltage over corners and input common
mode. A plain diode reference would sit about 0.5 V above the tail drains,
and the tails would run below their ratio by their channel-length modulation.
XN0 sets the 42 µA leg of XN1 into the pfet reference XP0, which biases the
common-mode sources and the replica feed.

The tails copy a tail reference of their own, XPT from vbp into a split copy
of the input pair (XTP, XTN at four times the width of XQP) and two diodes of
the tails' finger (XNP, XNN), which carries 79 µA at tt 27 °C. Their gate node
(vbn) carries about 0.5 pF of tail gate. Fed from iref's 20 µA alone it
recovered from the kick of the first windows after rstb with a time constant
of about 2.5 ns, and the held outputs were still 3.3 % high 8 ns after the
start (review case U2). From the 80 µA branch the error at 8 ns is 0.08 %.
The copy is split like the tails, so each half follows one input linearly and
no second harmonic of the input reaches vbn.

The common-mode sources are pfet_01v8 mirrors that return 39 µA to each pair
drain, α = 0.13 of the pair current, and the standing current of the
integrating branch stays at least twice the peak signal current at every
corner, 2.40 times at ff −40 °C (doc/sizing.rst).

.. list-table:: Device sizes (width / length, times the multiplier)
   :header-rows: 1
   :widths: 22 18 36 24

   * - Device
     - Type
     - Size
     - Operating point at tt 27 °C
   * - input pair XM1, XM2
     - nfet_01v8
     - 2 µm / 0.25 µm × 8 a side
     - 295 µA, gm 2.79 mS, gmb 0.53 mS
   * - tails XT1, XT2
     - nfet_01v8
     - 5 µm / 0.5 µm × 16 a side
     - 315 µA
   * - R_S halves XR1, XR2
     - nfet_01v8, triode
     - 4 µm / 0.25 µm each
     - 1.31 kΩ in all
   * - common-mode sources XC1, XC2
     - pfet_01v8
     - 1 µm / 1 µm × 15 a side
     - 39 µA
   * - reference XN0
     - nfet_01v8
     - 5 µm / 0.5 µm
     - 20 µA (iref)
   * - reference drain copy XQP, XQN
     - nfet_01v8
     - 0.53 µm / 0.25 µm each
     - 10 µA each
   * - mirror leg XN1
     - nfet_01v8
     - 5 µm / 0.5 µm × 2
     - 42 µA
   * - pfet reference XP0, replica feed XPR
     - pfet_01v8
     - 1 µm / 1 µm × 16 each
     - 42 µA and 41 µA
   * - R_S replica XRR
     - nfet_01v8
     - 1 µm / 0.5 µm
     - 41 µA
   * - tail reference feed XPT
     - pfet_01v8
     - 1 µm / 1 µm × 30
     - 79 µA
   * - tail reference drain copy XTP, XTN
     - nfet_01v8
     - 2.12 µm / 0.25 µm each
     - 39 µA each
   * - tail reference XNP, XNN
     - nfet_01v8
     - 5 µm / 0.5 µm × 2 each
     - 39 µA each
   * - demultiplexer, both levels
     - nfet_01v8_lvt
     - 10 µm / 0.15 µm, 12 devices
     -
   * - integration capacitors
     - cap_mim_m3_1
     - 9 µm × 9 µm × 6 on each output
     - 1004.7 fF with the kit's model
   * - reset switches
     - pfet_01v8
     - 60 µm / 0.15 µm, one on each output
     - 54 Ω with 10 mV across it

The bias branches draw 771 µA at tt 27 °C (the two tails and the nfet legs of
XN0, XN1 and the tail reference), which is 1.39 mW from 1.8 V. The operating
points are from the sizing bench (``signoff sim signoff/sizing.toml sizing``
at commit de818d0), which runs core4 alone on static ideal phases.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - differential input, 400 mVpp full scale at a common mode of 1.2 V
   * - clkp, clkn
     - input
     - 500 MHz differential clock, 0 V to vdd. s2 is high while clkp is
       high. clkp and clkn must be complementary with a 50 % duty cycle. The
       gain-mismatch row holds only for such a clock, and a duty error of
       1 %, or 20 ps of skew between clkp and clkn, fails it.
   * - rstb
     - input
     - active low. It holds the divider and turns every reset off, and
       channel 1 integrates first after its release (doc/timing.rst). The
       first frame after a release (one window of each channel) is not
       valid, because the first resets do not restore the outputs that
       drained while rstb was low, and it misses the reset-settling limit at
       every corner. Samples are valid from the second frame.
   * - iref
     - input
     - 20 µA reference current sourced into the pin
   * - out1p, out1n … out4p, out4n
     - output
     - held differential output of each channel, outkp rising with vinp
   * - vdd, vss
     - supply
     - 1.8 V and ground. Every bench row of the specification is met on the
       schematic at 1.8 V from the second frame after a release of rstb. At
       1.71 V the second frame also misses the reset-settling limit.

The limits on the clock, the first frame and the supply come from probe runs
of the fft, settle and mismatch decks on frontend4 with the clock, rstb or vdd
changed and without device mismatch, recorded with issue 38 and not committed.
No bench of the specification repeats them.

Inside frontend4, clockgen4 drives core4's level-1 gates (s2, s2b), level-2
gates (s4i, s4ib, s4q, s4qb) and reset gates (rst1b to rst4b).

Testbench stimulus
------------------

The fft, settle and mismatch decks are written by ``benches/frontend_deck.py``
and drive frontend4 only at its ports. clkp and clkn are ideal complementary
pulses of 50 ps edges, clkp high from 0 to 1 ns and rising on the even
nanoseconds. rstb is low at t = 0, so each run starts from the noise bench's
static state, and rises once, 250 ps after the clkp rise at 0 ns in the fft
and mismatch decks and 1125 ps after it, while clkp is low, in the settle
deck. Both releases are taken by the retiming flip-flops on the same s2 fall,
and channel 1's first window follows the clkp rise at 4 ns, so the windows
read from 8 ns begin with the second frame, the first valid one. CI thereby
covers two release instants at every corner (review case R1). The input comes
from ideal sources at a common mode of 1.2 V, iref from a 20 µA source on vdd,
and each output carries 50 fF.

Every window edge lags the clkp or clkn edge that launches it, by 219.8 ps
(ff −40 °C) to 307.5 ps (ss 125 °C) in ``make timing`` (doc/timing.rst). The
decks state that range, ``kulmo/measure/record.py`` holds it rounded outwards
to 219.7 and 307.5 ps, and every instant that a post script derives from clkp
holds over the whole range:

- fft reads each window 2 ns after the clkp or clkn edge that launches it,
  inside the output's valid interval (1306 to 3355 ps after that edge) at
  every corner.
- settle reads the held outputs in the same way, counts the droop from 650 ps
  after a window's closing clock edge to the edge two slots later, and seeks
  each release step from the start of its reset slot to 500 ps past the clock
  edge that ends it, because the reset ends up to one lag after that edge,
  less its margin of 100 ps to the window.
- settle's frame steps are centred 264 ps after their clkp rise, the middle of
  the range, so each window spends at least 90 % of its span at one level.
- mismatch's step is centred at 12.5 ns, half a slot after a clkp rise. The
  post script reads the last window of each channel that closes by the step
  at the longest lag and the first that opens a whole slot or more after it
  at the shortest, so it skips the window that holds the step (channel 1's
  from 12 ns) and the one that opens within a slot after it (channel 2's from
  13 ns).

``tests/test_measure_fft.py``, ``test_measure_settle.py`` and
``test_measure_mismatch.py`` run each post script on records lagging by the
shortest and the longest lag, which give the same figures as an unlagged one,
and on records whose channels integrate two slots off the expected order,
which all three refuse (settle finds no release step, and its rate would be
0 GS/s). One slot off, the reads of fft and mismatch land in a neighbouring
window's hold and give the right figures under other channel numbers, while
settle either finds no release step or counts 25 valid samples of 32, a rate
of 0.78 GS/s.

The deck writer also writes each bench on core4 with ideal phases
(``--core4``), the windows then opening on the clkp edges themselves. make hand
uses it for runs that need a phase the clock generation does not offer, and
the core4 columns below come from it.

Figures
-------

``kulmo/measure/fft.py`` builds the interleaved record of 128 samples and
prints SFDR (the fundamental over the largest other bin, DC excluded, the
offset tones at fs/4 and fs/2 included, no window), SNDR, the fundamental's
amplitude and each channel's amplitude and SFDR. A record that is short, ends
less than 0.25 ns after its last read (review case S2), is not coherent,
holds a NaN or has a missing or garbled column is refused, and the run then
fails.

The frontend4 columns are from ``signoff run signoff/frontend.toml`` at
commit e56736d. The core4 columns are from ``signoff sim`` on the decks of
``python3 benches/frontend_deck.py NAME --core4`` with core4 of the same
commit, run from a configuration under build/ that is not committed.

.. list-table:: fft bench without device mismatch, frontend4 beside core4 on ideal phases
   :header-rows: 1
   :widths: 12 12 12 12 12 12 14 14

   * - Corner
     - SFDR frontend4 (dBc)
     - SFDR core4 (dBc)
     - SNDR frontend4 (dB)
     - SNDR core4 (dB)
     - Amplitude frontend4 (mV)
     - Power frontend4 (mW)
     - Power core4 (mW)
   * - tt 27 °C
     - 59.35
     - 60.12
     - 59.03
     - 60.10
     - 104.4
     - 3.415
     - 1.389
   * - tt −40 °C
     - 54.96
     - 55.75
     - 54.87
     - 55.75
     - 122.3
     - 3.325
     - 1.378
   * - tt 125 °C
     - 64.61
     - 65.12
     - 62.40
     - 65.06
     - 88.9
     - 3.589
     - 1.407
   * - ss 27 °C
     - 59.99
     - 60.93
     - 59.36
     - 60.91
     - 91.9
     - 3.379
     - 1.396
   * - ss −40 °C
     - 55.64
     - 56.53
     - 55.56
     - 56.52
     - 107.6
     - 3.293
     - 1.385
   * - ss 125 °C
     - 66.16
     - 66.38
     - 63.18
     - 66.30
     - 77.8
     - 3.532
     - 1.413
   * - ff 27 °C
     - 58.61
     - 59.39
     - 58.35
     - 59.38
     - 119.6
     - 3.473
     - 1.387
   * - ff −40 °C
     - 54.02
     - 54.98
     - 53.98
     - 54.98
     - 140.0
     - 3.373
     - 1.375
   * - ff 125 °C
     - 63.75
     - 64.24
     - 62.26
     - 64.19
     - 102.4
     - 3.692
     - 1.406

The largest spur is the third harmonic (bin 61, 476.6 MHz) at every corner,
and the worst corner is ff −40 °C, where Gm and the signal current are
largest. frontend4 lies 0.22 to 0.96 dB below core4 on ideal phases. Without
device mismatch its interleaving spurs (bins 1, 31, 32, 33 and 64) reach
−69 dBc at worst (ss 125 °C), against −116.7 dBc or lower for core4 with
ideal phases, and HD5 (bin 59) stays at −84 to −90 dBc. Against the figures
of core4 in the run of commit 095ac26, before the tail reference of review
case U2, SFDR moved by −0.51 to +1.27 dB. The largest change, +1.27 dB at
ss 125 °C, is the core's own (core4 with ideal phases gives 66.38 dBc there),
not the clock generation's.

Under device mismatch the interleaving spurs, set by the channel offsets, are
the largest spurs. In the worst of a few samples probed at tt 27 °C they took
SFDR just below the specification's 40 dBc (probe runs of the fft deck
recorded with issue 38, not committed). The specification judges SFDR at the
corners without device mismatch, and no bench of the project runs the fft
deck under mismatch.

The power is 3.29 to 3.69 mW, of which the clock generation takes about
2.0 mW (see Hand comparisons), against the specification's 10 mW.

Settling, droop and rate
------------------------

The settle bench (``benches/settle.sp``) drives ±200 mV differential DC that
changes sign from frame to frame, so every channel integrates full scale of
the other sign from the one it held before. ``kulmo/measure/settle.py`` counts
the samples from 8 ns to 40 ns whose held value has the sign of the input, and
reads the residue of each reset on each output just before its release step.
The step is found on the output itself, at the knee where the settling reset
hands over to the charge that the reset pfet injects as it opens, because no
instant taken from the clock serves every corner (review case R2). Droop is
the largest change of a held output from 650 ps after its window closes to
the start of its reset. The mismatch columns are from the mismatch bench
without device mismatch, described below. The run is the one of the fft table.

.. list-table:: settle and mismatch benches without device mismatch, frontend4 beside core4 on ideal phases
   :header-rows: 1
   :widths: 10 8 11 11 11 12 12 13 12

   * - Corner
     - Rate (GS/s)
     - Residue frontend4 (mV)
     - Residue core4 (mV)
     - Droop frontend4 (mV)
     - Gain mismatch frontend4 (%)
     - Gain mismatch core4 (%)
     - Offset mismatch frontend4 (mV)
     - Offset mismatch core4 (mV)
   * - tt 27 °C
     - 1.0
     - 0.492
     - 0.053
     - 0.0003
     - 0.024
     - 0.015
     - 0.044
     - 0.015
   * - tt −40 °C
     - 1.0
     - 0.673
     - 0.043
     - 0.0003
     - 0.040
     - 0.014
     - 0.061
     - 0.014
   * - tt 125 °C
     - 1.0
     - 0.527
     - 0.067
     - 0.0189
     - 0.038
     - 0.017
     - 0.052
     - 0.017
   * - ss 27 °C
     - 1.0
     - 0.699
     - 0.082
     - 0.0002
     - 0.081
     - 0.025
     - 0.061
     - 0.025
   * - ss −40 °C
     - 1.0
     - 0.759
     - 0.066
     - 0.0002
     - 0.041
     - 0.022
     - 0.052
     - 0.022
   * - ss 125 °C
     - 1.0
     - 0.721
     - 0.101
     - 0.0022
     - 0.089
     - 0.027
     - 0.082
     - 0.027
   * - ff 27 °C
     - 1.0
     - 0.711
     - 0.050
     - 0.0007
     - 0.027
     - 0.019
     - 0.050
     - 0.019
   * - ff −40 °C
     - 1.0
     - 0.323
     - 0.041
     - 0.0004
     - 0.039
     - 0.018
     - 0.054
     - 0.018
   * - ff 125 °C
     - 1.0
     - 0.567
     - 0.064
     - 0.1365
     - 0.045
     - 0.022
     - 0.053
     - 0.022

The residue of the resets from 8 ns is 0.32 to 0.76 mV against the
specification's 1 mV, worst at ss −40 °C. The first frame after the release
misses that limit (see Ports). Each reset of frontend4 lasts 621 ps or more
and ends a clock path after the clkp edge (doc/timing.rst), where core4's
ideal resets last 700 ps with 50 ps edges, so the residue is 7 to 16 times
core4's. Before the fixes of review case U1 it was 0.52 to 1.90 mV. The droop
reaches 0.14 mV at ff 125 °C and stays under 0.001 mV at 27 °C and −40 °C.

Channel mismatch
----------------

The mismatch bench (``benches/mismatch.sp``) holds +100 mV differential until
a step centred on 12.5 ns and −100 mV after it. Each channel's gain is the
difference of its two held samples over 200 mV, and its offset their mean
referred to the input. Without device mismatch the channels of frontend4
differ by 0.024 to 0.089 % in gain and 0.044 to 0.082 mV in offset (table
above), against 0.014 to 0.027 for core4 with ideal phases.

The 40 Monte Carlo samples at tt 27 °C of the same run gave a gain mismatch of
0.26 % (median) and 0.600 % at worst (sample 18), and an offset mismatch of
1.22 mV (median) and 3.04 mV at worst (sample 24), against the
specification's 3 % and 10 mV. core4 with ideal phases, in the run of the
core4 columns, gave 0.32 % and 0.81 % (sample 11) in gain and 2.06 mV and
5.56 mV (sample 27) in offset. The samples of the two runs are not the same
draws, because frontend4's netlist also holds the clock generation's
devices.

The offset mismatch comes mostly from the two branches of the demultiplexer.
While both level-1 gates are high, the current of each side splits between
the branches in a ratio that the thresholds of their switches set, and that
charge goes into the next window. A probe run with the ideal overlap at 50 ps
instead of 100 ps lowered each sample's offset mismatch to 0.59 to 0.64 of
its value (``signoff sim`` on an uncommitted copy of the deck, commit
33d0ffb). The clock generation holds both lines fully high for less time than
the ideal phases do: its make-before-break margin, from the incoming line at
90 % to the outgoing one leaving 90 %, is 48 ps at tt 27 °C in ``make timing``,
against about 100 ps for the ideal phases. That is why frontend4's offset
mismatch is about half of core4's, 1.22 against 2.06 mV in the median.

Noise
-----

The noise bench (``benches/noise.sp``) holds rstb low and clkp high, which
leaves s2 high, s4i on channel 1 and every reset off (doc/timing.rst). Channel
1's outputs are held at 1.65 V through 0 V sources, and h elements turn the
differential holding current into a voltage, because ngspice's ``.noise``
takes only a voltage as its output. ``kulmo/measure/noise.py`` weights the
output current density by \|T_I sinc(π f T_I)\|² / C², integrates it from
10 kHz to 20 GHz, adds 2kT/C for the two outputs' resets and divides by the
DC gain Gm T_I / C, with C the six MIM units and the 50 fF load. It refuses a
run in which the pair or a tail is out of saturation, judged from node
voltages against the minimum drain-source voltages stated in the deck (review
case S4). The run is the one of the fft table. Each share is the part of the
held variance from that group of devices, with the reset as the 2kT/C term.

.. list-table:: Input-referred noise on the schematic of frontend4
   :header-rows: 1
   :widths: 14 12 10 10 10 12 10 10 12

   * - Corner
     - Noise (mVrms)
     - Tails (%)
     - Pair (%)
     - R_S (%)
     - Common-mode sources (%)
     - Reset (%)
     - Demux (%)
     - Clock generation (%)
   * - tt 27 °C
     - 0.376
     - 62.1
     - 16.1
     - 8.9
     - 4.5
     - 7.9
     - 0.5
     - 0.0
   * - tt −40 °C
     - 0.303
     - 60.7
     - 18.9
     - 8.9
     - 4.4
     - 6.8
     - 0.4
     - 0.0
   * - tt 125 °C
     - 0.478
     - 63.3
     - 13.6
     - 8.7
     - 4.6
     - 9.1
     - 0.7
     - 0.0
   * - ss 27 °C
     - 0.373
     - 61.0
     - 16.8
     - 8.9
     - 4.6
     - 8.2
     - 0.6
     - 0.0
   * - ss −40 °C
     - 0.301
     - 59.7
     - 19.5
     - 8.9
     - 4.5
     - 7.0
     - 0.4
     - 0.0
   * - ss 125 °C
     - 0.476
     - 62.2
     - 14.2
     - 8.7
     - 4.8
     - 9.4
     - 0.8
     - 0.0
   * - ff 27 °C
     - 0.379
     - 63.2
     - 15.5
     - 8.8
     - 4.4
     - 7.6
     - 0.5
     - 0.0
   * - ff −40 °C
     - 0.305
     - 61.7
     - 18.3
     - 8.8
     - 4.3
     - 6.6
     - 0.3
     - 0.0
   * - ff 125 °C
     - 0.478
     - 64.2
     - 13.2
     - 8.7
     - 4.5
     - 8.8
     - 0.7
     - 0.0


The noise is 0.30 to 0.48 mVrms against the specification's 1 mVrms, worst
at 125 °C, within 0.001 mVrms of core4's with static phases in the run of
commit fe33589, before the clock generation drove the bench. The split tails
carry about 62 % of it at every corner. Each tail is 16 units of
5 µm / 0.5 µm, whose 2 I_D / V_dsat is about 5 mS at tt 27 °C, and its noise
current enters its own side of the pair, so it reaches the output nearly
whole. A longer tail at the same current would lower that share at the cost of
the headroom the tails keep at ss −40 °C. The clock generation is static in
this state and adds nothing, and the bias noise is common to both sides.

The cross-check in ``make hand`` (``kulmo/measure/hand_noise.py``) runs a
transient of two copies of core4 on ideal phases with a DC input.
One copy is taken apart into its subcircuits so that random current sources
can be placed at its two pair drains, where the demultiplexer steers them into
the integrating channel alone (review case S3). Each source carries half of
the white floor of the tt 27 °C noise run (its median density from 100 MHz to
1 GHz, above the flicker corner near 30 MHz) as Gaussian values held for
20 ps. The sources are ngspice's trrandom rather than trnoise, because trnoise
gave a different record on every run under the same seed (0.87 to 0.97 of the
integral in seven runs), while trrandom repeats. The held samples of every
channel over 256 windows, less those of the noiseless copy, are compared with
the post script's integral for that white density, and must agree within
25 %. The rms of 256 samples is known to about 4.4 % (one standard
deviation), and the held samples see a window whose edges are softer than the
integral's rectangle, so the two are expected to differ by several percent.
25 % still catches a density off by a factor of 2. A run of
``make hand`` at commit de818d0 on the noise run of commit e56736d injected
8.85e-23 A²/Hz a side (half of 1.77e-22 A²/Hz) and held 0.2561 mVrms against
an integral of 0.2814 mVrms, a ratio of 0.910.

Hand comparisons
----------------

``make hand`` runs the sizing bench at tt 27 °C with ``signoff sim`` and
compares figures of the tt 27 °C runs with hand figures. The amplitude and
each channel's DC gain must lie within 10 %, and the power within 30 %,
because its hand figure leaves out short-circuit current and wiring (review
case T5). The power's hand figure is the bias branch currents times vdd plus
C vdd² f summed over every switched net of clockgen4 and the ten phase lines
into core4, from the gate and overlap capacitance of the kit's models, in the
run's own netlist (``kulmo/measure/hand_clock.py``). The residue is compared
on a settle run of core4 with ideal phases whose resets end 350 ps into their
slots, before the S4 edge, and must lie within a factor of 1.5. Its hand
figure is the excursion of a full-scale output, (standing current +
Gm × 100 mV) T_I / C_I, times exp(−t / (R_on C_I)), with t = 200 ps while the
reset gate is at 0 V and R_on measured with 10 mV across the reset switch at
the operating point. The figures below are from ``make hand`` at commit
de818d0 on the fft and mismatch runs of commit e56736d.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Hand
     - Measured
     - Ratio
   * - fundamental amplitude, Gm T_I sinc(π f T_I) v_id / C_I with Gm from
       the operating point and C_I = 1054.7 fF with the load
     - 107.35 mV
     - 104.42 mV
     - 0.973
   * - power, the bias branch currents times 1.8 V (1.3879 mW) plus the
       clock generation's C vdd² f (2.0087 mW)
     - 3.3967 mW
     - 3.4151 mW
     - 1.005
   * - channel gain at DC, Gm T_I / C_I, channels 1 to 4
     - 0.8302
     - 0.8183 to 0.8185
     - 0.986
   * - residue of the shortened reset, 325.3 mV × exp(−200 ps / (54.37 Ω ×
       1054.7 fF))
     - 9.94 mV
     - 11.69 mV
     - 1.176

``kulmo/measure/hand_clock.py`` also compares the clock generation's own
power, frontend4 less core4 on ideal phases with the input at its common mode
(2.0213 mW), with the same sum (2.0087 mW), a ratio of 1.006. The sizing bench
reads device operating points by name, which only the schematic keeps, and no
row of the specification uses it, so it has a configuration of its own
(``signoff/sizing.toml``) that ``signoff run`` leaves out.

Stimulus checks
---------------

Each deck prints the stimulus that it applies, set by ``.csparam`` from the
same parameters that drive its input sources, and its post script refuses a
run whose stimulus is not the bench's. A printed figure must equal its
definition within a relative 1e-6, which the six or seven digits that ngspice
prints leave exact for these round values. Every record also holds the
differential input. In the settle and mismatch records that column must agree
with the printed figures within 1 % in the middle of every window that the
post script uses, and in the fft record a least-squares sine at the printed
input_mhz, fitted from 8 ns to the last read, must be 400 mVpp within 1 % and
leave a residue of at most 1 % of its own amplitude. A record is thereby
refused even when its run.log is right, and so is a source line edited while
the parameters stay. A missing run.log and a
missing, repeated or garbled figure are refused as well.

.. list-table:: What each post script refuses
   :header-rows: 1
   :widths: 12 28 60

   * - Bench
     - Printed figures
     - Refused when
   * - fft
     - input_vpp, record_samples, input_cycles, input_mhz
     - input_vpp is not 0.4 V, record_samples is not 128, input_cycles is
       not a whole number prime to 128 or is not 63, input_mhz is not below
       fs/2 of the record's own clock, or the record's slot times 128 times
       input_mhz differs from 63 by more than 1e-3 cycles, or the input
       column is not a 400 mVpp sine at input_mhz within 1 %
   * - settle
     - full_scale_mv
     - full_scale_mv is not 200 mV, or the input column in any of the 32
       counted windows differs from +200 or −200 mV by more than 1 % or does
       not change sign from one frame of four windows to the next
   * - mismatch
     - step_high_mv, step_low_mv
     - step_high_mv is not +100 mV, step_low_mv is not −100 mV, or the input
       column in a window that is read differs from the printed level by
       more than 1 %
   * - noise
     - ac_drive_v, gm_stage_ms, gm_dc_ms
     - ac_drive_v is not 1 V, gm_stage_ms differs from gm_dc_ms by more than
       10 % of gm_dc_ms, onoise_spectrum is zero or negative at any point of
       the sweep, or two neighbouring points lie further apart than 50 points
       a decade allow (with 0.1 % of margin)

The mismatch gains are referred to the input column, so a column at half
scale would halve the offset mismatch if it were used. The noise deck
measures the stage's transconductance twice. gm_stage_ms is the AC
differential output current per volt of ac_drive_v, and gm_dc_ms is the
change of the DC output current from −10 mV to +10 mV differential about the
common mode, divided by 20 mV, from two operating points that follow the
noise run. At tt 27 °C they are 0.88429 and 0.88426 mS on the schematic. An
AC drive that the two sources apply but ac_drive_v does not state therefore
shows as a ratio far from 1, while a drive changed through its parameter is
refused by ac_drive_v itself. A NaN in the noise table is refused by the
reader.

``tests/cases/stimulus`` holds the stimulus faults that were once passed: the
fft tone at a tenth of full scale and at 1.49 GHz, each through the deck's
parameters and in its two source lines, the noise drive doubled
through its parameter and in its two sources, every noise density zero above
100 MHz, the mismatch input column at half scale and the settle input column
at a tenth of full scale. ``tests/test_stimulus_cases.py`` plants each in a
deck or a synthetic record, derives the figures of a planted deck from its
``.param`` and ``.csparam`` lines, and requires the post script to refuse
the run.

Post scripts
------------

The post scripts of fft, settle, mismatch, noise and timing share one module,
``kulmo/measure/record.py``, with the wrdata reader, the clock edges, the
end-of-run check, the log parser and the benches' constants. No post script
imports another or a hand comparison, and the hand comparisons import the
post scripts that they read. The move was checked by running
``signoff run signoff/frontend.toml`` at commit fe33589, before it, and at
commit 0e60d9f, after it, on core4 with ideal phases. The 76 post logs of the
two runs (9 fft, 9 settle, 49 mismatch and 9 noise) are identical byte for
byte, and so are their tables of figures (``values.csv``).
