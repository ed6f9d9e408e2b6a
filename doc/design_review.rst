Design review
=============

Most of the risk in the front end lies in the timing between the current
demultiplexer, the reset switches and the outputs in hold, and in the way the
benches read those outputs. The plan was checked against the specification
before any block was built. Each finding that could fail a limit of the
specification or change how a bench measures has a row below, with the fix
taken into the design and the step of the order of work that builds its test.
The repository, CI, MOS unit, guard ring and tap stitching of step 1 test none
of these findings, so every row points at a later step and names the pending
key that stays open until that step is done.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 1
     - The triode R_S falls from 1.46 kΩ at 125 °C to 0.70 kΩ at −40 °C,
       which raises Gm by 38 % in the cold. With α = 0.5 the switches of the
       low side carry only 10 to 30 µA at the sine peak at ff and tt −40 °C.
       The switch-path pole then moves with the signal, and HD3 after the
       window weighting reaches −40.3 dBc. The low side cuts off at
       462 mVpp, 1.2 dB above full scale.
     - high
     - The standing current per side is at least twice the peak signal
       current at every corner, and α is 0.25. The R_S gate is biased from a
       replica so that Gm stays within ±15 %. HD3 of the switch path is
       budgeted at −50 dBc or less after the window weighting.
     - Step 6: sizing study of the transconductor with its switch stack at
       492 MHz at tt 27 °C, tt −40 °C and ff −40 °C with HD3 printed, and
       the fft bench at nine corners. The fft bench on the schematic of
       core4 with ideal phases, R_S biased from a replica and α = 0.13
       (``signoff run signoff/frontend.toml`` at commit 095ac26,
       doc/frontend.rst) gave 54.47 dBc at ff −40 °C and up to 64.92 dBc,
       HD3 at every corner, with a standing current 2.4 times the peak
       signal current at ff −40 °C. The linearity sweep of ``make sizing``
       (doc/sizing.rst) ran the fft bench at tt 27 °C, tt −40 °C and
       ff −40 °C against α and R_S. At ff −40 °C α = 0.5 gave 43.4 dBc with
       a standing current 1.32 times the peak, and α = 0.125 gave 54.5 dBc.
       Open under ``frontend:spec:sfdr`` until the layout.
   * - 2
     - On 2 cores, 3.5 µs of extracted transient at 1.3 s/ns together with
       the faults takes about 67 minutes, which is over the 60-minute limit
       for CI.
     - high
     - The benches are shortened. The fft start-up is 8 ns, the mismatch
       bench uses two levels of one frame, the jitter bench runs at tt for at
       most 150 ns, and the timing bench is left out of CI. The cost per ns
       is measured on the first extracted netlist against a target of
       50 minutes on 2 cores. The step size is raised only after a run at tt
       gives the same figures.
     - Step 8: ``taskset -c 0,1 bash .ci/run`` is timed and the time
       recorded when the block's benches enter CI. Open under
       ``block:frontend4_layout``.
   * - 3
     - The planted open reset drain is a layout fault, under which a deck
       can probe only nets labelled in the top cell. A settle deck that
       counts windows on the level-2 gates then fails to measure, and a run
       that fails to measure is no catch. One ``[[fault]]`` entry also takes
       one check, while this fault must fail two.
     - high
     - The settle, fft, noise and mismatch decks read only ports and take
       their instants from the stimulus clock. Two ``[[fault]]`` entries
       share the patch. One must fail lvs and the other
       ``spec:reset_settling``.
     - Step 8: both ``[[fault]]`` entries in ``signoff/frontend.toml``.
       Open under ``fault:reset_drain_open``.
   * - 4
     - A residue read at the end of reset against the reset level measures
       the reset pfet's own charge injection, 27 to 39 mV above vdd, so the
       row fails however well the output settles. A signed residue is
       negative and is refused against a lone maximum.
     - medium
     - ``residue_mv`` is the absolute value of the output minus vdd, and of
       the differential output, at an instant before the reset release, for
       resets after 8 ns. The 37 mV pedestal is carried in the headroom
       budget. Case R2 below shows that one fixed instant taken from the
       stimulus clock cannot serve every corner.
     - Step 6, built: settle bench, and tests of ``kulmo/measure/settle.py``
       with residues of 0.99 and 1.01 mV and a 40 mV pedestal after the
       instant. The run of commit 33d0ffb gave 0.068 to 0.222 mV
       (ss 125 °C) on the schematic with ideal phases (doc/frontend.rst).
       Open under ``frontend:spec:reset_settling`` until the layout.
   * - 5
     - Each level-2 switch turns on inside the reset slot of its own
       channel. With the S4 edge 750 ps into the slot and the reset ending at
       850 ps, its kick leaves +1.2 to +1.3 mV (up to 6.5 mV for a 20 µm
       switch at ss 125 °C), and the branch level of the previous channel
       leaks into the next.
     - medium
     - The S4 delay is at most 500 ps. Every reset ends at least 250 ps
       after the S4 edge of its channel and is timed from that channel's
       level-2 gate.
     - Step 7: timing bench (``make timing``) at nine corners, and the settle
       bench with the slow S4 path. Issue 29, built: the timing bench on
       frontend4 in ``make timing`` at commit d7129ae (doc/timing.rst) gave an
       S4 delay of 268.5 ps at most (ss 125 °C) and every reset ending 588 ps
       or more after its S4 edge, at eleven corners and over 40 samples. The
       settle bench on frontend4 (``signoff run signoff/frontend.toml`` at
       commit e56736d) gave residues of 0.32 to 0.76 mV at nine corners once
       U1 below was fixed. Open under ``frontend:spec:reset_settling`` until
       the layout.
   * - 6
     - Make-before-break by crossing level cannot hold the pair drains. The
       switch sources sit at 0.98 to 1.16 V, so a switch conducts only with
       its gate within about 0.1 V of vdd. A crossing at 1.35 V dips the
       drains by 0.39 V and moves 18 fC per side between channels.
     - medium
     - Level 1 is driven with both gates high through each hand-over, and
       each window is bounded by falling edges measured at the switch
       threshold. The pair-drain dip and the hand-over charge are budgeted
       for the chosen drive, and the headroom table is corrected.
     - Step 7: timing bench (level-1 overlap and pair-drain dip) and fft bench.
       Issue 29, built: the level-1 NANDs sense each other's driven line, and
       ``make timing`` at commit d7129ae (doc/timing.rst) gave a
       make-before-break margin of 34.6 ps or more and an overlap of 64 to 97
       ps at eleven corners. The pair drains fall 87 to 102 mV below their
       level in the window for about 30 ps after each outgoing line falls. Its
       effect on the held samples is measured by the fft and mismatch benches
       on frontend4 (``signoff run signoff/frontend.toml`` at commit
       e56736d), without device mismatch, over nine corners: SFDR 54.02 to
       66.16 dBc, a gain mismatch of 0.089 % and an offset mismatch of
       0.082 mV at most. Open under ``frontend:spec:sfdr`` until the layout.
   * - 7
     - A 0.5 % duty error of the 2 ns S2 period is 10 ps, not 5 ps. It gives
       a 2 % odd/even gain error and leaves no margin to the specification's
       limit of 3 %.
     - medium
     - The window-edge error is at most 5 ps (0.25 % duty of S2) at every
       corner, which gives 1 % at DC. SFDR at 492 MHz is insensitive to it,
       at about −74 dBc.
     - Step 7: timing bench, and the mismatch bench at nine corners. Issue 29,
       built: ``make timing`` at commit d7129ae (doc/timing.rst) gave a
       window-edge error of 0.21 ps at most at eleven corners, and over 40
       samples at tt 27 °C a standard deviation of 0.96 ps of the odd window
       and a worst error of 2.48 ps. The mismatch bench on frontend4 is issue
       30. Open under ``frontend:spec:gain_mismatch_corners``.
   * - 8
     - The noise bench cannot run as written, because ngspice 45 refuses
       ``.noise i(vx)``. With the outputs held at 0 V the pair sits at
       Vds = 29 mV and gm = 0.45 mS, so the noise is computed at a wrong
       operating point and the trnoise cross-check shares the error.
     - medium
     - Channel 1's outputs are held at 1.65 V, the holding currents are
       sensed by h elements, and the analysis is ``.noise v(node)``. The
       bench fails when the pair or a tail source is out of saturation.
     - Step 6, built: noise bench and its trnoise cross-check at tt
       (doc/frontend.rst). The run of commit c97e32c gave 0.30 to 0.48 mVrms
       at nine corners, with the outputs held at 1.65 V. Open under
       ``frontend:spec:noise`` until the layout.
   * - 9
     - A rate counted on gates sits on the specification's limit. Whole
       pulses in the span give 0.9375 GS/s and rising edges 1.000 GS/s, and a
       channel whose level-1 switch never conducts is still counted.
     - low
     - ``rate_gsps`` counts valid samples at the ports, which are held
       values with the sign of the stimulus, from 8 to 40 ns in a 44 ns run.
     - Step 6, built: settle bench, and a test of its post script with one
       channel's samples of the wrong sign (0.75 GS/s). The run of commit
       33d0ffb gave 1.0 GS/s at nine corners. Open under
       ``frontend:spec:rate`` until the layout.
   * - 10
     - After its window a channel's level-2 switch stays on until the S4
       edge, and the branch node recharges from the output in hold. The output
       moves by 2.2 to 3.3 mV differential, which is over the specification's
       stretch limit of 2 mV for droop and compresses the signal.
     - low
     - Droop is measured from 650 ps after the window closes, which is after
       the S4 edge at every corner. The charge moved before the edge is part
       of the held value and is counted in the SFDR budget.
     - Step 6: settle bench (``droop_mv``) and fft bench. The fft bench
       reads each channel 1 ns after its window, so the charge moved before
       the S4 edge (400 ps into the slot in the testbench) is in every
       sample of the run at commit 095ac26, which gave 54.47 dBc or more at
       nine corners. The settle bench of commit 33d0ffb measured droop from
       650 ps after each window at 0.0001 to 0.078 mV (ff 125 °C). The droop
       row is a stretch row without a pending key, so the finding stays open
       under ``frontend:spec:sfdr`` until the layout.

Cases from the second reading
-----------------------------

A second reading of the plan against the specification found three more
cases. They were not simulated when found. R2's settle bench is built on the
core with ideal phases, and R1 and R3 are tested by the timing bench on the
schematic of frontend4.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 10 16

   * - #
     - Case
     - Fix in the design
     - State
     - Pending key
   * - R1
     - The channel order after reset depends on where rstb rises within the
       clock period. For slot 0 to follow the release, the divider must be
       held with S4I on channel 1 and S4Q on channel 4. With clkp high from
       0 to 1 ns and again from 2 ns, a release at 0.5 ns finds the S4Q latch
       transparent, so it flips at once and channel 3 integrates from 2 ns. A
       release at 0.98 ns is missed by that latch, and channel 1 integrates
       from 2 ns. The two orders differ by two slots, and the release time
       that separates them moves with corner. The plan gives rstb no setup or
       hold time and no retiming, and the benches release it at one instant
       only.
     - The release is retimed on chip so that the divider always starts
       while clkp is low. The port table states the setup and hold times of
       rstb to clkp. The benches must release rstb at instants across the
       whole clock period at every corner.
     - built on the schematic of frontend4 (issue 29): rstb clears two
       flip-flops clocked by the fall of s2, and ``make timing`` at commit
       d7129ae (doc/timing.rst) released rstb at eight instants over one clkp
       period at eleven corners, each followed by channel 1 first. The fft and
       mismatch benches on frontend4 release it 250 ps after a clkp rise and
       the settle bench 1125 ps after it, while clkp is low, at every corner
       in CI.
     - ``frontend:spec:rate`` (settle bench on the layout, step 8)
   * - R2
     - The fixed residue instant falls before the level-2 kick at slow
       corners. At ff −40 °C the delay from clkp to S2 is about 100 ps, the
       S4 delay 250 ps, and the reset ends 250 ps later, 600 ps after the
       clkp edge. At ss these are 180, 450 and 450 ps, so the reset ends at
       1080 ps. An instant common to all corners must lie before 600 ps. At
       ss it then precedes the S4 edge at 630 ps and never sees its kick,
       and it reads about 15 mV for a reset that settles properly
       (τ = 100 ps, reset started at 280 ps or later). A reset switch
       enlarged until the row passes would also pass a reset that ends just
       after the S4 edge and leaves the previous channel's charge in the
       sample. That memory is largely linear, and SFDR need not show it.
     - The settle bench finds the instant in each run from the output
       ports, just before the charge-injection step at reset release. For an
       output without a step, the instant is taken from its other side or
       from another channel.
     - built on the schematic with ideal phases (``kulmo/measure/settle.py``,
       run of commit 33d0ffb), and on frontend4 with the on-chip clock's
       release (``signoff run signoff/frontend.toml`` at commit e56736d,
       0.32 to 0.76 mV)
     - ``frontend:spec:reset_settling`` (settle bench, step 6)
   * - R3
     - The port table promises outputs valid in both hold slots, but for
       much of the first slot they are not. The user has only clkp to time
       the sub-ADC, and the delay from clkp to S2 has no limit and is not
       among the printed margins. At ss, with 250 ps for that delay and
       450 ps for the S4 delay, a sub-ADC strobed 200 ps into the first hold
       slot samples while the channel still integrates. One strobed at
       500 ps samples while the branch node still moves the output by up to
       3 mV differential. The output is final only about 700 ps into the
       slot. The SFDR, rate and mismatch figures are read at mid-hold, 1 ns
       in, so they all pass.
     - The port table and the datasheet give the start and end of the valid
       interval relative to clkp over all corners. The timing bench must print
       both ends and check them.
     - built on the schematic of frontend4 (issue 29): ``make timing`` at
       commit d7129ae (doc/timing.rst) gave every output within 0.5 mV of its
       mid-hold value from 1306.9 ps (ss 125 °C) to 3348.5 ps (ff −40 °C) after the
       rising clock edge that launches its window. The port table and the
       datasheet are not written yet.
     - ``views:datasheet`` (step 10)

Review of step 6
----------------

Before the analog core was built, the plan and the work orders of step 6 were
read once more against the specification. The five cases below were checked
by reading and with small ngspice decks of a few devices, S1 with the pair,
R_S, ideal tails and common-mode sources and lvt switches at both levels
driven by a 1 ps input step. Each row names the issue that builds its test.

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Case
     - Fix in the design
     - Test
   * - S1
     - The mismatch bench changes its input from +100 to −100 mV at a frame
       edge, the start of channel 1's window. The stack lags the input by 13
       to 33 ps, so that window loses 1.8 to 2.6 % of its charge at ff
       −40 °C, 3.3 to 3.7 % at tt 27 °C and 6.3 to 6.6 % at ss 125 °C. A
       matched core then fails ``gain_mismatch_corners`` at ss 125 °C, and
       the halved C_I fault cannot be caught because its row never passes.
     - No sample is taken from a window that starts within one slot after an
       input step. That channel's second sample comes from the next frame.
     - Issue 18, built: ``test_window_at_the_step_is_not_read`` and
       ``test_run_that_ends_before_channel_1_is_read_again_fails`` in
       ``tests/test_measure_mismatch.py``. In the run of commit 33d0ffb at
       tt 27 °C channel 1's window at the step held 16 % less than a frame
       later, more than estimated, because the level-1 overlap starts it
       100 ps before the step.
   * - S2
     - Each channel is read 1 ns after its window closes. An fft run ending
       at 136 ns, where its last window ends, would read its last sample at
       137 ns, and a mismatch run of 16 ns loses channel 4's second sample.
     - Every run ends at least 1.25 ns after the last window that it reads,
       the fft run at 138 ns and the mismatch run at about 19 ns.
     - Issue 16, built: ``benches/fft.sp`` runs to 138 ns, and
       ``test_s2_last_read_too_close_to_the_end_fails`` in
       ``tests/test_measure_fft.py`` refuses records that end 0.1 ns and
       0.24 ns after the last read. ``benches/mismatch.sp`` runs to 19 ns,
       and ``test_s2_last_read_too_close_to_the_end_fails`` in
       ``tests/test_measure_mismatch.py`` refuses records that end 0.1 ns and
       0.24 ns after their last read.
   * - S3
     - A trnoise cross-check injected at channel 1's outputs integrates from
       reset release to the read, at least 2.1 ns and not T_I, so the held
       rms is 1.45 to 2.05 times S T_I / (2 C_I²) and can never agree.
     - The trnoise sources go on the two pair drains, where the
       demultiplexer steers them into the integrating channel alone, and
       every channel's held samples are read.
     - Issue 19, built: ``kulmo/measure/hand_noise.py`` in ``make hand``
       puts random currents at both pair drains of a copy of core4 taken
       apart, beside a noiseless copy, and reads every channel
       (doc/frontend.rst). They are trrandom sources, because trnoise did not
       repeat from run to run.
   * - S4
     - A saturation test of the noise bench on device operating points
       fails in every extracted run, because signoff renumbers the devices,
       so the row would fail at all nine corners from the layout step on.
     - The test compares node voltages (pair drains, pair sources, tail
       drains) with minimum drain-source voltages per corner stated in the
       deck.
     - Issue 19, built on the schematic: ``benches/noise.sp`` states the
       minimum drain-source voltages by temperature, and
       ``kulmo/measure/noise.py`` refuses a run under them, with tests just
       past each. The extracted netlist is step 8.
   * - S5
     - A replica of the R_S gate with its source on the midpoint of R_S
       returns its 42 µA through the tails, so each side carries 279 µA and
       not 300 µA. At α = 0.125 the standing current is 241.5 µA against a
       131 µA peak at ff −40 °C, a ratio of 1.84, and a hand figure of
       (1 − α) I0 hides it.
     - Bias current that returns through the tails is subtracted from the
       standing current, or the tails sink I0 plus half of it.
     - Issue 17, built: core4's tails sink I0 plus half the replica
       current (317 µA tails, 297 µA a side at tt 27 °C in the sizing bench),
       and ``make sizing`` prints the standing current net of it beside the
       peak signal current at nine corners (doc/sizing.rst). The least
       simulated ratio is 2.44, at ff −40 °C.

Review of step 7
----------------

Before the clock generation was built, one reader with no part in the plan
read the requirements, the plan with its section on clock generation, the
core as built and the level-1 spike, and checked the cases with small ngspice
decks of the level-1 drive, a transmission-gate divider and core4 with ideal
phases moved in time. Four of the five faults were accepted and the plan was
fixed before the work was filed. T4 was not accepted, and T6, reported as
holding with a small margin, was made a rule.

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Case
     - Fix in the design
     - Test
   * - T1
     - With clockgen4 in place every window lags the clkp edge that launches
       it, by 187 ps at ff −40 °C to 382 ps at ss −40 °C in the reader's run.
       An input step on a clkp edge then falls inside a window, and at
       tt 27 °C a lag of 261 ps gave a matched core 18.7 % gain mismatch and
       21.8 mV offset mismatch. The settle steps leave channel 4 with 24 to
       62 % of full scale.
     - The decks state the lag's range from the timing bench, and every
       derived instant holds over it. The mismatch step lies half a slot
       after a clkp edge, and the settle steps follow the lag at the middle
       of its range.
     - Issue 29, built: the timing bench prints the lag, 219.8 ps (ff −40 °C)
       to 307.5 ps (ss 125 °C) at the 1.4 V threshold in ``make timing`` at
       commit d7129ae (doc/timing.rst). Issue 30, built: the decks on
       frontend4 state that range, the mismatch step lies at 12.5 ns and the
       settle steps 264 ps after their clkp rise, and the post scripts of
       fft, settle and mismatch give the same figures for records lagging
       by 219.7 ps and by 307.5 ps (``tests/test_measure_*.py``).
   * - T2
     - A reset ended a fixed delay after its S4 edge lasts only 260 to
       340 ps where the S4 path is fast (5.8 mV of residue at ff −40 °C) and
       ends after the incoming level-1 line has risen where it is slow
       (4.4 mV at ss 125 °C).
     - Both ends of each reset are timed from the clock inputs, its end from
       the edge that launches the channel's incoming line through a path
       shorter than the level-1 drive. The timing bench prints
       ``reset_width_ps`` and ``reset_to_make_ps``.
     - Issue 29, built: each reset ends through its NAND's clock pfet and two
       inverters, and ``make timing`` at commit d7129ae (doc/timing.rst) gave
       resets of 636 ps or more (ss 125 °C) ending 49.8 ps or more before the
       make edge (ff −40 °C) at eleven corners. Issue 30: with the reset
       driver of U1, ``make timing`` at commit de818d0 gave 621 ps or more and
       51.2 ps or more, and the settle bench on frontend4 gave residues of
       0.32 to 0.76 mV at nine corners (``signoff run`` at commit e56736d).
   * - T3
     - The spike's level-1 drive had S2 low while clkp is high, so at the
       noise bench's static point channel 1's path is off, the pair drains
       sit at 20 mV and the saturation check fails at every corner.
     - S2's NAND takes clkn and S2b's takes clkp. The timing bench prints
       ``static_state_errors`` for rstb low and clkp high.
     - Issue 29, built: ``static_state_errors`` was 0 at eleven corners and
       over 40 samples in ``make timing`` at commit d7129ae (doc/timing.rst).
       Issue 30, built: the noise bench holds rstb low and clkp high on
       frontend4, and its saturation checks pass at nine corners
       (``signoff run signoff/frontend.toml`` at commit e56736d).
   * - T4
     - An ngspice run that loads the kit took 34 s before it solved a single
       resistor, so the frontend runs of CI would take it to about 77
       minutes.
     - Not accepted. The load was measured on the binned library under
       libs.tech/ngspice. signoff loads the combined continuous models in
       0.41 s a run, and its 76 frontend runs took 134 s on 2 cores in the CI
       run of commit 0ca2a2b. No project script runs ngspice on the binned
       library.
     - The CI time on 2 cores in step 8.
   * - T5
     - A hand sum of the reset and level-1 lines alone came out 31 to 34 %
       below the clock generation's power, because the level-1 drive, the
       divider and the level-2 lines drew 0.68 mW at tt 27 °C.
     - The hand figure is C vdd² f over every switched net with the drivers'
       own capacitance, within 30 %.
     - Issue 29, built: ``kulmo/measure/hand_clock.py`` in ``make hand`` sums
       85 nets of clockgen4 and the ten phase lines from the kit's models. In
       the CI run of commit ba3238a, at tt 27 °C, the clock generation drew
       1.750 mW against a hand figure of 1.785 mW, a ratio of 0.981. Issue 30:
       the fft bench's power_mw on frontend4, 3.415 mW at tt 27 °C in the run
       of commit e56736d, against the bias branches times vdd plus that sum,
       3.397 mW, a ratio of 1.005 (``make hand`` at commit de818d0).
   * - T6
     - A latch opened on the rise of the other level-1 line changes its
       level-2 phase while its own branch still conducts. In the reader's runs
       S4Q crossed 50 % only 41 to 120 ps after S2b fell through 1.4 V.
     - Each latch is transparent while its own branch's line is low. The
       timing bench prints ``s4_after_break_ps``, which must be positive.
     - Issue 29, built: ``make timing`` at commit d7129ae (doc/timing.rst) gave
       an ``s4_after_break_ps`` of 139.0 ps or more (ff −40 °C) at eleven
       corners.

Findings of step 7, part 2
--------------------------

Once the benches of the specification drove frontend4 at its ports, two
figures moved far from those of core4 with ideal phases. Both were traced with
probe runs of the settle and fft decks (``signoff sim`` on copies of the
schematic under build/, not committed) and fixed in the design before the
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Case
     - Fix in the design
     - Test
   * - U1
     - The reset residue rose from 0.10 to 0.38 mV with ideal phases to 0.52
       to 1.90 mV, over the 1 mV limit at five corners. As the last inverter
       of ``rstdec`` switched, its input's fall coupled through the driver's
       gate-drain capacitance and pulled the reset gate 30 to 38 mV below
       vss just before it rose, and the reset pfets carried 0.6 to 1.1 mV of
       that onto the outputs, where the residue is read. At ss the 46 µm
       pfets (about 95 to 100 ps with C_I) also left 1.2 to 1.6 mV in resets
       of 636 to 675 ps.
     - The final nfet of each reset driver has its own pre-driver with a
       1 µm pull-down, so it lets go of the gate line 20 to 30 ps after the
       pull-up has turned on. The reset pfets are 60 µm, the pull-up 32 µm
       with an 18 µm pre-driver pfet, and the NAND's clock pfet 9 µm, so the
       release edge stays under 80 ps and the reset still ends 100 ps before
       its window at ff −40 °C.
     - The settle bench on frontend4 at nine corners, and ``make timing``
       for the reset margins. The variants tried are listed below.
   * - U2
     - While rstb is low, channel 1's path is on with its reset off, so its
       outputs, the pair drains and the pair sources fall to near 0 V and
       the tails enter triode. At the first windows after release every
       bias node is kicked, and the tail gate, which carries about 0.5 pF
       and was fed from iref's 20 µA alone, recovered with a time constant
       of about 2.5 ns. At tt 27 °C a held output was 3.3 % high at 8 ns,
       0.6 % at 12 ns and 0.1 % at 16 ns, which cost the fft bench 6 to
       7 dB of SFDR (48.4 dBc at tt −40 °C) and gave 1.2 to 2.4 % of gain
       mismatch without device mismatch.
     - The tails copy a tail reference of four times iref (75 µA at
       tt 27 °C), fed by a pfet from vbp into a split replica of the input
       pair and two tail-sized diodes, and the 20 µA branch keeps only the
       common-mode leg. The start-up error at tt 27 °C became 0.08 % at 8 ns.
     - The fft and mismatch benches on frontend4 at nine corners. A run of
       the fft deck with channel 1's outputs forced to 1.65 V at t = 0 gave
       58.37 dBc at tt 27 °C against 51.96 dBc from the true static state,
       and the same deck with 80 µA into iref 57.78 dBc, which located the
       slow node.

The variants of ``rstdec`` and the reset pfets below were run with the settle
deck at the corners named and, where given, the timing bench. Residues are the
largest over the corners run.

.. list-table::
   :header-rows: 1
   :widths: 34 28 38

   * - Variant
     - Residue
     - Timing
   * - as built in issue 29
     - 1.90 mV (ss −40 °C), nine corners
     - every margin met
   * - pre-driver nfet 4 µm
     - 1.59 mV (ss 125 °C), two corners
     - not run
   * - final nfet 16 µm, or with the pull-up at 32 µm
     - 1.70 and 1.79 mV (ss 125 °C), two corners
     - not run
   * - final pull-up 12 µm
     - undershoot 32 mV at tt 27 °C, no gain
     - not run
   * - reset pfets 60 µm, driver as built
     - 1.29 mV (ss −40 °C), five corners
     - not run
   * - own pre-driver for the final nfet (1 or 2 µm pull-down), clock pfet
       12 µm, 46 µm pfets
     - 1.92 to 2.22 mV (ss 125 °C), five corners
     - not run
   * - the same with 60 µm pfets
     - 0.83 mV (ss 125 °C), six corners
     - not run
   * - the same with the clock pfet at 6 µm
     - 0.59 mV, nine corners
     - reset ends 90 ps before its window at ff −40 °C, release edge 84 ps
       at ss 125 °C
   * - pull-up 32 µm, pre-driver pfet 18 µm, clock pfet 12 µm
     - 1.01 mV (ss 125 °C), four corners
     - every margin met at ff −40 °C and ss 125 °C
   * - the same with the clock pfet at 9 µm (built)
     - 0.80 mV (ss −40 °C), nine corners
     - every margin met at ff −40 °C and ss 125 °C
   * - the built one with a 14 µm pfet in the nfet's pre-driver
     - 0.74 mV (ss 125 °C), four corners
     - every margin met at ff −40 °C and ss 125 °C, the reset ending 108 ps
       before its window at ff −40 °C against 115 ps for the built one
   * - the built one with a 12 µm final nfet and a 10 µm pre-driver pfet
     - 0.70 mV (ss 125 °C), four corners
     - release edge 81 ps at ss 125 °C

Findings 1, 4, 8, 9 and 10 and case R2 have runs on the schematic of the
analog core with ideal phases, as given in their rows, and S1 to S5 have their
tests or runs. Findings 5, 6 and 7, cases R1 and R3 and T1, T2, T3 and T6 have
runs of the timing bench on the schematic of frontend4, and T5 the power
comparison of ``make hand``. U1 and U2 have the benches of the specification
on the schematic of frontend4 and the probe runs named in their rows.
Findings 1 to 10
were checked in the earlier review with single-device and two-switch ngspice
runs and a numpy model, as recorded in "Design review of the architecture",
and R1 to R3 were found by reading the plan and the specification. No other
row has been simulated in this project yet.
