Front end
=========

The front end converts the differential input voltage into a current in a
source-degenerated nfet_01v8 pair and steers that current, one 1 ns slot in
every 4 ns, into one of four channels through a two-level demultiplexer of
nfet_01v8_lvt switches. Each channel integrates its current on a pair of MIM
capacitors, holds the result for two slots and is reset to vdd in the slot
before its next window. The analog core, ``core4`` in
``blocks/frontend4/core4.spice``, holds the transconductor, its bias, the
demultiplexer and the four channels. Its clock generation, ``clockgen4``, is
described in doc/timing.rst, but the benches of the specification still drive
core4's phases from ideal pulse sources, so every figure below was simulated
that way, on the schematic.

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
so 1/R_S scales with sqrt(µCox) as gm does and gm·R_S holds between 3.35 and
4.06 over the nine corners, while Gm itself moves from 0.72 to 1.05 mS. The
replica's current returns through the tails, so the tails sink 317 µA and
each side of the pair carries 297 µA (review case S5).

The tails copy iref at their own drain voltage. The reference device's drain
is held by a scaled copy of the input pair (two 0.53 µm / 0.25 µm devices with
their gates on vinp and vinn and their sources joined), which runs at the
pair's current density, so the reference sits at the pair's source voltage
over corners and input common mode. A plain diode reference would sit about
0.5 V above the tail drains, and the tails would run below their ratio by
their channel-length modulation.

The common-mode sources are pfet_01v8 mirrors that return 39 µA to each pair
drain, α = 0.13 of the pair current. In the sizing runs below the integrating
branch keeps a standing current of 257 µA per side at ff −40 °C, against a
peak signal current of 105 µA at that corner's Gm, the largest, a ratio of
2.4.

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
     - 297 µA, gm 2.80 mS, gmb 0.54 mS
   * - tails XT1, XT2
     - nfet_01v8
     - 5 µm / 0.5 µm × 16 a side
     - 317 µA
   * - R_S halves XR1, XR2
     - nfet_01v8, triode
     - 4 µm / 0.25 µm each
     - 1.31 kΩ in all
   * - common-mode sources XC1, XC2
     - pfet_01v8
     - 1 µm / 1 µm × 15 a side
     - 39 µA
   * - tail reference XN0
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
     - 46 µm / 0.15 µm, one on each output
     -

The supply current is 697 µA at tt 27 °C, the sum of the two tails and the
two nfet legs of the bias, which is 1.25 mW from 1.8 V.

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
   * - iref
     - input
     - 20 µA reference current sourced into the pin
   * - out1p, out1n … out4p, out4n
     - output
     - held differential output of each channel, outkp rising with vinp
   * - s2, s2b
     - input
     - level-1 gates, odd branch (channels 1 and 3) and even branch (2 and 4)
   * - s4i, s4ib
     - input
     - level-2 gates of the odd branch, channel 1 and channel 3
   * - s4q, s4qb
     - input
     - level-2 gates of the even branch, channel 2 and channel 4
   * - rst1b … rst4b
     - input
     - reset gate of each channel, active low
   * - vdd, vss
     - supply
     - 1.8 V and ground

Testbench phases
----------------

The fft bench (``benches/fft.sp``) times its phases from a 500 MHz clock
``clk`` whose rising edges fall on the even slot boundaries. Every edge is
50 ps long, and the slot that starts at 8 ns is channel 1's window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Phase
     - Timing
   * - s2, s2b
     - level 1 make-before-break in time, each gate fully high 100 ps before
       the other starts to fall, so every window opens and closes on a
       falling edge
   * - s4i, s4ib, s4q, s4qb
     - edges 400 ps into the slot, s4i and s4ib while s2 is low, s4q and
       s4qb while s2 is high
   * - rst1b … rst4b
     - low from 100 ps to 850 ps into the channel's reset slot, so each
       reset ends 425 ps after its S4 edge and 150 ps before its window

``tests/test_fft_timing.py`` evaluates the deck's pulse sources over one frame
and checks these margins against the front end's timing limits: an S4 edge
at most 500 ps into its slot, and a reset that starts at least 100 ps after
the hold and ends at least 250 ps after the S4 edge and 100 ps before the
window.

The input is a sine of 63 cycles in 128 samples (492.1875 MHz), 400 mVpp
differential at 1.2 V common mode, with 50 fF on each output and iref from a
20 µA source on vdd. The run starts with channel 1's outputs at 1.65 V (an
``.ic``), because channel 1's path is on at t = 0 with its reset off. From
outputs at 0 V the first operating point has the pair in triode. In a
scratch run of this deck without the ``.ic`` at tt 125 °C the bias then took
about 16 ns to settle, and its drift raised the bins next to the fundamental
to −60 dBc.

Figures
-------

``kulmo/measure/fft.py`` reads each channel's held differential output 1 ns
after its window closes, in the middle of its hold slots, at instants taken
from the crossings of ``clk``. It builds the interleaved record of 128 samples
and prints SFDR (the fundamental over the largest other bin, DC excluded, the
offset tones at fs/4 and fs/2 included, no window), SNDR, the fundamental's
amplitude and each channel's amplitude and SFDR. A record that is short, ends
less than 0.25 ns after its last read (review case S2), is not coherent,
holds a NaN or has a missing or garbled column is refused, and the run then
fails.

The table is from ``signoff run signoff/frontend.toml`` within
``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 095ac26. The
operating-point columns are from the sizing bench on the same schematic
(``signoff sim signoff/frontend.toml sizing`` within ``make sizing`` at commit
e8a8038), and doc/sizing.rst sets them beside the hand figures.

.. list-table:: Schematic of core4 with ideal phases
   :header-rows: 1
   :widths: 12 12 12 16 12 12 12

   * - Corner
     - SFDR (dBc)
     - SNDR (dB)
     - Amplitude (mV)
     - Power (mW)
     - gm·R_S
     - Gm (mS)
   * - tt 27 °C
     - 59.35
     - 59.34
     - 103.4
     - 1.252
     - 3.68
     - 0.877
   * - tt −40 °C
     - 55.22
     - 55.22
     - 121.3
     - 1.251
     - 3.50
     - 1.047
   * - tt 125 °C
     - 63.86
     - 63.82
     - 87.7
     - 1.253
     - 3.90
     - 0.732
   * - ss 27 °C
     - 60.04
     - 60.02
     - 102.8
     - 1.257
     - 3.51
     - 0.870
   * - ss −40 °C
     - 55.91
     - 55.91
     - 120.7
     - 1.256
     - 3.35
     - 1.040
   * - ss 125 °C
     - 64.92
     - 64.86
     - 86.8
     - 1.257
     - 3.75
     - 0.720
   * - ff 27 °C
     - 58.66
     - 58.65
     - 104.0
     - 1.248
     - 3.86
     - 0.882
   * - ff −40 °C
     - 54.47
     - 54.47
     - 121.9
     - 1.247
     - 3.66
     - 1.054
   * - ff 125 °C
     - 63.10
     - 63.06
     - 88.8
     - 1.250
     - 4.06
     - 0.743

The largest spur is the third harmonic (bin 61, 476.6 MHz) at every corner,
and the worst corner is ff −40 °C, where Gm and the signal current are
largest. HD5 (bin 59) follows at −84 to −86 dBc. The bins of the
interleaving spurs (1, 31, 32, 33 and 64) lie at −118 dBc or lower in the
same runs, read from their ``fft.dat`` with ``kulmo.measure.fft.power``,
because the four channels of the schematic are identical and the phases are
ideal, so SNDR equals SFDR within 0.06 dB. The margin over the specification's 40 dBc is
kept for the clock generation, the layout and the interleaving spurs.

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
the start of its reset.

The figures below are from ``signoff run signoff/frontend.toml`` within
``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 33d0ffb.

.. list-table:: Settling on the schematic of core4 with ideal phases
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - Corner
     - Rate (GS/s)
     - Residue (mV)
     - Droop (mV)
     - Gain mismatch (%)
     - Offset mismatch (mV)
   * - tt 27 °C
     - 1.0
     - 0.120
     - 0.0001
     - 0.069
     - 0.069
   * - tt −40 °C
     - 1.0
     - 0.100
     - 0.0001
     - 0.066
     - 0.066
   * - tt 125 °C
     - 1.0
     - 0.142
     - 0.0147
     - 0.071
     - 0.070
   * - ss 27 °C
     - 1.0
     - 0.195
     - 0.0001
     - 0.084
     - 0.084
   * - ss −40 °C
     - 1.0
     - 0.166
     - 0.0001
     - 0.079
     - 0.079
   * - ss 125 °C
     - 1.0
     - 0.222
     - 0.0021
     - 0.087
     - 0.087
   * - ff 27 °C
     - 1.0
     - 0.083
     - 0.0004
     - 0.071
     - 0.071
   * - ff −40 °C
     - 1.0
     - 0.068
     - 0.0001
     - 0.069
     - 0.069
   * - ff 125 °C
     - 1.0
     - 0.104
     - 0.0783
     - 0.074
     - 0.074

The residue is read 800 ps into each reset slot, where the pfet's gate starts
to rise, and the largest is on out2n at every corner. The droop reaches
0.078 mV at ff 125 °C and stays under 0.001 mV at 27 °C and −40 °C.

Channel mismatch
----------------

The mismatch bench (``benches/mismatch.sp``) holds +100 mV differential until
a step centred on 12 ns, the opening of channel 1's window, and −100 mV after
it. ``kulmo/measure/mismatch.py`` reads each channel's last window that closes
before the step and its first window that opens half a slot or more after it,
so channel 1's second sample comes from its window at 16 ns (review finding
S1). In the tt 27 °C run of the table above, channel 1's window at the step
held −68.9 mV against −82.3 mV one frame later. It loses 16 %, more than the
2 to 7 % of the review's estimate, mainly because the make-before-break
overlap starts that window 100 ps before the step, while the input is still
positive.

Without device mismatch the channels differ by 0.066 to 0.087 % in gain and
0.066 to 0.087 mV in offset (table above). The two figures agree within 0.002
at every corner, and the channel that sets both is channel 2 in the tt 27 °C
record. Their common cause has not been traced.

The 40 Monte Carlo samples at tt 27 °C of the same run gave a gain mismatch of
0.30 % (median) and 0.670 % at worst (sample 39), and an offset mismatch of
2.61 mV (median) and 5.87 mV at worst (sample 1), against the specification's
3 % and 10 mV. The offsets of sample 1 alternate between the odd channels
(+2.4 and +3.0 mV) and the even ones (−2.6 and −2.9 mV), so they come from the
two branches of the demultiplexer. While both level-1 gates are high, the
current of each side splits between the branches in a ratio that the
thresholds of their switches set, and that charge goes into the next window.
A probe run of the mismatch deck with the overlap at 50 ps in place of 100 ps
(``signoff sim`` on an uncommitted copy of the deck, samples 1 to 5 at
tt 27 °C) lowered each sample's offset mismatch to 0.59 to 0.64 of its value,
5.87 to 3.44 mV for sample 1. The clock generation must therefore keep the
level-1 overlap short, and the plan's estimate of under 1 mV for the
differential offset does not hold at 100 ps.

Noise
-----

The noise bench (``benches/noise.sp``) holds core4 in channel 1's
integration state with static phases, channel 1's outputs held at 1.65 V
through 0 V sources, and turns the differential holding current into a voltage
with h elements, because ngspice's ``.noise`` takes only a voltage as its
output. ``kulmo/measure/noise.py`` weights the output current density by
\|T_I sinc(π f T_I)\|² / C², integrates it from 10 kHz to 20 GHz, adds 2kT/C for
the two outputs' resets and divides by the DC gain Gm T_I / C, with C the six
MIM units and the 50 fF load. It refuses a run in which the pair or a tail
is out of saturation, judged from node voltages against the minimum
drain-source voltages stated in the deck (review case S4).

The figures below are from ``signoff run signoff/frontend.toml`` within
``taskset -c 0,1 bash .ci/run`` on a clean clone of commit c97e32c. Each share
is the part of the held variance from that group of devices, with the reset
as the 2kT/C term.

.. list-table:: Input-referred noise on the schematic of core4
   :header-rows: 1
   :widths: 16 14 12 12 12 14 10 10

   * - Corner
     - Noise (mVrms)
     - Tails (%)
     - Pair (%)
     - R_S (%)
     - Common-mode sources (%)
     - Reset (%)
     - Demux (%)
   * - tt 27 °C
     - 0.377
     - 62.3
     - 16.0
     - 8.8
     - 4.5
     - 7.9
     - 0.5
   * - tt −40 °C
     - 0.304
     - 61.1
     - 18.7
     - 8.8
     - 4.3
     - 6.7
     - 0.4
   * - tt 125 °C
     - 0.478
     - 63.2
     - 13.7
     - 8.7
     - 4.6
     - 9.1
     - 0.7
   * - ss 27 °C
     - 0.373
     - 61.1
     - 16.7
     - 8.9
     - 4.6
     - 8.1
     - 0.5
   * - ss −40 °C
     - 0.301
     - 60.0
     - 19.4
     - 8.8
     - 4.5
     - 6.9
     - 0.4
   * - ss 125 °C
     - 0.476
     - 62.2
     - 14.2
     - 8.7
     - 4.8
     - 9.4
     - 0.8
   * - ff 27 °C
     - 0.379
     - 63.3
     - 15.5
     - 8.8
     - 4.4
     - 7.6
     - 0.5
   * - ff −40 °C
     - 0.306
     - 62.0
     - 18.2
     - 8.7
     - 4.2
     - 6.5
     - 0.3
   * - ff 125 °C
     - 0.478
     - 64.0
     - 13.2
     - 8.7
     - 4.5
     - 8.8
     - 0.7

The noise is 0.30 to 0.48 mVrms against the specification's 1 mVrms, worst
at 125 °C. The split tails carry about 62 % of it at every corner. Each tail
is 16 units of 5 µm / 0.5 µm, whose 2 I_D / V_dsat is about 5 mS at tt 27 °C,
and its noise current
enters its own side of the pair, so it reaches the output nearly whole. A
longer tail at the same current would lower that share at the cost of the
headroom the tails keep at ss −40 °C.

The cross-check in ``make hand`` (``kulmo/measure/hand_noise.py``) runs a
transient of two copies of core4 on the fft bench's phases with a DC input.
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
25 % still catches a density off by a factor of 2. The CI run of commit
a08d402 injected 8.89e-23 A²/Hz a side (half of 1.78e-22 A²/Hz) and held
0.2535 mVrms against an integral of 0.2820 mVrms, a ratio of 0.899.

Hand comparisons
----------------

``make hand`` runs the sizing bench (``benches/sizing.sp``, whose operating
point has channel 1's path on and its outputs held at 1.65 V) at tt 27 °C with
``signoff sim`` and compares figures of the tt 27 °C runs with hand figures.
The amplitude, the power and each channel's DC gain must lie within 10 %. The
residue is compared on a settle run of its own, whose resets end 350 ps into
their slots, before the S4 edge, and must lie within a factor of 1.5. Its hand
figure is the excursion of a full-scale output, (standing current +
Gm × 100 mV) T_I / C_I, times exp(−t / (R_on C_I)), with t = 200 ps while the
reset gate is at 0 V and R_on measured with 10 mV across the reset switch at
the operating point. The CI run of commit 33d0ffb gave the figures below, and
the amplitude and power are unchanged from the run of commit 095ac26.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Hand
     - Measured
     - Ratio
   * - fundamental amplitude, Gm T_I sinc(π f T_I) v_id / C_I with Gm from
       the operating point and C_I = 1054.7 fF with the load
     - 107.48 mV
     - 103.39 mV
     - 0.962
   * - power, the bias branch currents at the operating point times 1.8 V
     - 1.2541 mW
     - 1.2519 mW
     - 0.998
   * - channel gain at DC, Gm T_I / C_I, channels 1 to 4
     - 0.8312
     - 0.8229 to 0.8235
     - 0.990 to 0.991
   * - residue of the shortened reset, 327.5 mV × exp(−200 ps / (70.91 Ω ×
       1054.7 fF))
     - 22.58 mV
     - 26.99 mV
     - 1.195

The sizing bench reads device operating points by name, which only the
schematic keeps, and no row of the specification uses it, so ``signoff run``
does not run it.
