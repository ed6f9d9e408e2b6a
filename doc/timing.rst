Clock generation and timing
===========================

``clockgen4`` in ``blocks/frontend4/clockgen4.spice`` makes the ten phases of
core4 from the differential clock clkp and clkn and the active-low rstb, with
nfet_01v8 and pfet_01v8 logic on vdd. ``frontend4`` in
``blocks/frontend4/frontend4.spice`` is clockgen4 driving core4, with the
ports of the block. Every device of clockgen4 has a length of 0.15 µm.

.. list-table:: Ports of clockgen4
   :header-rows: 1
   :widths: 24 14 62

   * - Port
     - Direction
     - Description
   * - clkp, clkn
     - input
     - 500 MHz differential clock, 0 V to vdd
   * - rstb
     - input
     - active low, holds the divider and every reset off
   * - s2, s2b
     - output
     - level-1 gates, s2 high while clkp is high
   * - s4i, s4ib, s4q, s4qb
     - output
     - level-2 gates, s4i and s4ib changing while s2 is low, s4q and s4qb
       while s2b is low
   * - rst1b … rst4b
     - output
     - reset gate of each channel, low through its reset slot
   * - vdd, vss
     - supply
     - 1.8 V and ground

Level-1 drive
-------------

Each level-1 line has its own half of the drive (subcircuit ``level1``): an
input chain of four inverters, a NAND gate and a driver of two inverters. The
NAND of s2 takes clkn and the line s2b, and the NAND of s2b takes clkp and
the line s2, so s2 is high while clkp is high (review case T3). Each NAND
senses the other side's driven line itself, so a line falls only once the
other has risen past the NAND's threshold. Make-before-break then holds by
construction, and each window edge is timed by the opposite clock input
through a path that is the mirror image of the other side's.

The two halves are one subcircuit, and both lines carry the same load: two
10 µm / 0.15 µm lvt gates of the demultiplexer, the other half's NAND input,
their own complement inverter (``inv4``), the gates of one latch and a small
inverter. The flip-flops of the rstb retiming are clocked from the inverter
on s2, and s2b carries an unloaded copy of it for that reason.

.. list-table:: Level-1 sizes, nfet / pfet width in µm
   :header-rows: 1
   :widths: 50 50

   * - Stage
     - Width
   * - input inverter 1
     - 3 / 6
   * - input inverters 2 to 4
     - 5 / 10
   * - NAND, each device
     - 8 / 8
   * - driver, first inverter
     - 5 / 10
   * - driver, second inverter
     - 12 / 24

Every device of clockgen4 is drawn as one device of its whole width with
``m=1``. The kit's mismatch model scales the threshold offset with
1/sqrt(l·w·mult) and does not see the instance multiplier ``m``, so a device
written as ``m=8`` of 2 µm would carry the offset of one 2 µm finger. Note
that core4 still uses ``m`` (the pair has m=8 and the tails m=16), so its
Monte Carlo offsets are pessimistic by up to that square root.

The window's spread under mismatch comes from every stage in the two paths,
the input chain of one side and both NANDs and drivers for each edge. The
spike of the plan, with minimum-size gates, had a standard deviation of about
3 ps. In scratch runs of the timing bench, a first version of this drive with
the spike's widths had 3.3 ps over 16 samples with ``m`` multipliers and 1.57
ps once each device was one device of its whole width. Doubling the input
chain gave 1.30 ps and widening the NAND and driver gave 1.10 ps, both over 16
samples, and the widths above gave the figure in the mismatch table below.

Divider
-------

The level-2 phases come from two latches (``latch2``), each a transmission
gate, a NAND with ``run`` and a feedback inverter, followed by a two-stage
driver for the true output and a three-stage driver for the complement. The
latch that drives s4i and s4ib is transparent while s2 is low and takes s4q,
so s4i = not s4q. The latch that drives s4qb and s4q is transparent while
s2b is low and takes s4i, so s4q = s4i. Each latch therefore opens on the
fall of its own branch's line, and its level-2 phase changes only after its
branch has stopped conducting (review case T6). While ``run`` is low the
NANDs hold s4i high and s4q low, the state in which the first slot with s2
high after a release is channel 1's.

Reset decode
------------

Each reset gate (``rstdec``) is a four-input NAND of the complement of its
slot's level-1 line, the clock input that is high in that slot, the selecting
level-2 line and ``run``, followed by two inverters into the two 60 µm
reset pfets. Channel 1 is reset in the slot with s2 low and s4q low, channel
3 with s2 low and s4q high, channel 2 with s2b low and s4i high, and channel 4
with s2b low and s4i low.

The reset starts when the level-1 line has fallen, through its complement
inverter, the NAND's series stack and the two inverters, which places the
start well after the window edge that ends the channel's hold. It ends on the
clock input edge that launches the channel's incoming level-1 line, through
the NAND's pfet and the two inverters, while that edge reaches the incoming
line through the four-inverter input chain, the line's NAND and its driver.
The reset path is the shorter one by about the input chain, so the reset's
end and the make edge move together over the corners (review case T2). The
series stack has the level-1 complement next to the output, because that input
arrives last.

The sum of the reset width and its margin to the make edge is fixed by the
slot less the overlap and the start delay, so the drive sizes trade the
reset width at ss 125 °C against the margins to the window and to the hold at
ff −40 °C. The clock pfet of the NAND (9 µm) and the first inverter's nfet
(8 µm) set the end, and the first inverter's pfet (18 µm) the start. The last
inverter's pfet (32 µm) gives a release edge of 65 ps or less into the reset
gate.

The last inverter's nfet (8 µm) has a pre-driver of its own, a second
inverter on the NAND's output with a 1 µm nfet and an 8 µm pfet. At the
release its gate falls 20 to 30 ps after the pfet's, so the nfet still holds
the reset gate while the pull-up turns on. With one pre-driver for both, the
fall of their gates coupled through the drivers' gate-drain capacitance and
pulled the reset gate 30 to 38 mV below vss just before it rose, and the reset
pfets carried 0.6 to 1.1 mV of that onto the outputs just before the release
step, where the settle bench reads the residue (review case U1).

rstb retiming
-------------

rstb clears two flip-flops (``dffr``, transmission-gate master and slave with
a NAND and a NOR for the clear) at once, and their output ``run`` rises on the
second fall of s2 after release. s2 falls one level-1 delay after clkp falls,
so the release is retimed to a falling edge of clkp as the level-1 drive
delivers it. The flip-flops are clocked by s2 rather than by clkp itself, so
that ``run`` rises after s2b has risen and the s4q latch has closed, which
holds by construction. A latch that is still open when ``run`` rises takes s4i
(high) at once, which would put channel 2 in the slot that must be channel
4's. A scratch variant of this circuit with the flip-flops clocked from clkp
(an inverter on clkp in place of the one on s2) still started with channel 1
after all eight releases at tt 27 °C and ss 125 °C, so its ``run`` rose after
the s4q latch had closed there, but that rests on a race between the flip-flop
and the level-1 drive. While rstb is low and clkp is high, s2 is high, s2b
low, s4i high and every reset off, the static point of the noise bench.

Timing bench
------------

``benches/timing.sp`` drives frontend4 from ideal clkp and clkn
(complementary, 50 ps edges) and rstb, with the settle bench's input of full
scale that changes sign from frame to frame, and writes every gate line, the
two pair drains and the four differential outputs. For the first nanosecond
rstb is low and clkp high. rstb is released at 1.5 ns, so channel 1's first
window follows the clkp edge at 6 ns and the span from 8 ns to 24 ns runs
after a whole frame. rstb is asserted again at 28 ns and then released eight
times, 12 ns apart, at 125 ps after a clkp rise and 250 ps later in the
period each time.

``kulmo/measure/timing.py`` measures every gate line at 50 % of vdd unless a
level is named, and judges the margins below. A missed margin fails the run
after every figure has been printed.

.. list-table:: Figures of the timing bench
   :header-rows: 1
   :widths: 28 52 20

   * - Figure
     - Definition
     - Margin
   * - window_error_ps
     - largest abs(window − 1000 ps), a window running from one level-1
       falling edge to the next
     - ≤ 5 ps
   * - overlap_ps
     - longest time from an incoming level-1 line's rise to the outgoing
       line's fall
     -
   * - make_before_break_ps
     - shortest time from the incoming line reaching 90 % to the outgoing
       line leaving 90 %
     - > 0
   * - s4_delay_ps
     - longest time from the level-1 fall that starts a slot to the later
       S4 edge in it
     - ≤ 500 ps
   * - s4_after_break_ps
     - shortest time from a level-1 fall to the earlier edge of its branch's
       level-2 phase
     - > 0
   * - reset_after_s4_ps
     - shortest time from the S4 edge that selects a channel to the end of
       its reset
     - ≥ 250 ps
   * - reset_to_make_ps
     - shortest time from a reset's end to the rise of its channel's
       incoming level-1 line
     - > 0
   * - reset_to_window_ps
     - shortest time from a reset's end to its channel's window opening
     - ≥ 100 ps
   * - reset_width_ps
     - shortest reset
     - ≥ 600 ps
   * - reset_edge_ps
     - longest 10 to 90 % rise of a reset gate at the reset's end
     - ≤ 80 ps
   * - hold_to_reset_ps
     - shortest time from a hold's end to the next reset's start
     - ≥ 100 ps
   * - pair_drain_dip_mv
     - largest fall of a pair drain below its level at the middle of the
       window before a hand-over, up to 200 ps after the outgoing fall, over
       hand-overs without an input step
     -
   * - clock_lag_min_ps, clock_lag_max_ps
     - shortest and longest time from a clock edge to the window edge that it
       launches, the falling line taken at 1.4 V
     -
   * - valid_start_ps, valid_end_ps
     - the interval around the middle of each hold in which the held
       differential output stays within 0.5 mV of its value there, from the
       rising clock edge that launches the window (clkp for channels 1 and 3,
       clkn for 2 and 4), as the latest start and the earliest end
     - end after start
   * - static_state_errors
     - lines not as the noise bench needs them at 0.9 ns (s2 high, s2b low,
       s4i high, s4ib low, every reset gate high)
     - 0
   * - startup_errors
     - releases after which the first window that follows the first reset is
       not channel 1's
     - 0

The span's figures are taken from the events between 8 ns and 24 ns, and
rstb stays high for a frame after it, so that every reset that starts in the
span has its window.

The deck also measures four figures on single edges of the span with
ngspice's own ``meas`` (an odd window, an overlap, a clock lag and a reset of
channel 1), and ``make timing`` requires each to agree at tt 27 °C with the
post script's figure, within 1 ps for the window and the lag, 3 ps for the
overlap and 5 ps for the reset, which differ by under 3 ps from event to
event. A window read from the wrong edge would be an overlap (about 80 ps)
off.

Results
-------

The tables at the end are from ``make timing`` at commit de818d0, the timing
bench at the eleven corners and over 40 mismatch samples at tt 27 °C. Every
margin holds at every corner and in every sample.

The tightest margins lie at the two ends of the process. At ss 125 °C the
shortest reset lasts 621 ps against 600 ps. At ff −40 °C the reset ends
115 ps before its window opens and starts 125 ps after the hold ends, each
against 100 ps, and 51.2 ps before its channel's incoming line rises. The
make-before-break margin is 34.7 ps or more and the overlap 64 to 97 ps, so
the aims of 20 ps and 150 ps are met. The S4 delay is 268.4 ps at most, and
every reset ends 586 ps or more after its S4 edge. The reset gates rise in
64.4 ps or less. Against the run of commit d7129ae, before the reset driver
of review case U1, each reset starts 6 to 14 ps later and ends 1 to 4 ps
earlier, so the shortest reset lost 15 ps.

The window edges lag the clock edge that launches them by 219.8 ps
(ff −40 °C) to 307.5 ps (ss 125 °C), taken where the falling line passes
1.4 V. The decks of the specification derive their instants from this range.

Without device mismatch the window-edge error is 0.22 ps or less. Over the 40
samples the odd window has a standard deviation of 0.96 ps, against the
1.5 ps that the window-edge budget allows, and the largest error is 2.44 ps
(sample 27).

Through each overlap both level-1 gates are high, and the pair drains ride up
on their coupling. When the outgoing switch opens, its channel charge pulls
the pair drains 87 to 101 mV below their level in the window for about 30 ps
(``pair_drain_dip_mv``). What that moves into the held samples is in the
figures of the fft and mismatch benches on frontend4 (doc/frontend.rst), whose
SFDR lies within 1 dB of core4's on ideal phases at every corner.

Each output stays within 0.5 mV of its mid-hold value from 1306.2 ps
(ss 125 °C) to 3354.6 ps (ff −40 °C) after the rising clock edge that launches
its window (clkp's for channels 1 and 3, clkn's for 2 and 4). A sub-ADC
strobed in that interval sees a settled output at every corner (review case
R3).

After each of the eight releases of rstb at every corner, the first window
that follows the first reset is channel 1's. A release from 125 ps to
1125 ps after a clkp rise gives that window two clkp periods later, and one
from 1625 ps on three periods later. A release at 1375 ps gives three, or
two at ss −40 °C, because the first flip-flop takes rstb on the fall of s2
about 1.2 to 1.3 ns after the clkp rise. rstb therefore needs no setup or
hold time for the channel order, and a release near that instant only moves
the start by one clkp period (review case R1). The first frame after a
release (one window of each channel) is not valid, because the first resets
do not restore the outputs that drained while rstb was low, and it misses the
reset-settling limit at every corner. Samples are valid from the second frame
(doc/frontend.rst, Ports).

Power
-----

At tt 27 °C, with the input at its common mode and averaged from 24 ns to 40
ns, frontend4 draws 3.411 mW from vdd and core4 on ideal phases 1.389 mW, so
the clock generation takes 2.021 mW. The hand sum of C vdd² f over the 89
switched nets of clockgen4 and the ten phase lines into core4 gives 2.009 mW,
a ratio of 1.006 (``kulmo/measure/hand_clock.py`` in ``make hand`` at commit
f5e42d5). The four reset gates take 137 µW each with the 60 µm reset pfets,
and s2 and s2b 119 µW each. The resets of the first frames after a release
recharge the outputs that drained while rstb was low, which adds to an average
from 8 ns, so the average starts at 24 ns. The fft bench's power_mw, averaged
from 8 ns, is compared with the same sum plus the bias branches in ``make
hand`` (doc/frontend.rst).

Tables
------

.. include:: timing_tables.rst
