Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete
cases through it by hand. A second reading of the plan added three cases (S1 to S3), a
review of the first landing, read netlist by netlist and run at typical, added L1 to L8, the
corner, mismatch and layout work added C1 to C6, the model and logic views added V1 to V4, and a review of the drawn and modelled converter,
which ran it in random input order at every corner, added N1 to N10. The power of
every single conversion added N11 and the amplifier bench's time step N12.
Each finding below keeps its failing case, its severity, the fix that was taken and the
test or run that now covers it. "Not covered yet" means the part that would show it is
not built, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The stage law lacked the -Tin term (each latch counts from its later input). With
       the first sizes the two-stage gain at 2 ps was 20.1 against a floor of 20 and the
       LSB near 2 ps.
     - serious
     - Law written as Tout = tau ln((Tv+Tin)/(Tv-Tin)) - Tin, G = 2 tau/Tv - 1, and both
       stages resized (tau1 about 130 ps, tau2 about 520 ps).
     - Rows ``gain`` and ``lsb``; tau and Tv of each stage fitted by the ``ta_transfer``
       script.
   * - R2
     - Tv shrinks to about 0.7 of typical at fast_cold while Tin does not; with the first
       sizes the gain at 10 ps was 22 to 32 % above its 2 ps value there.
     - serious
     - Stages sized for x1 at most 0.35 and x2 at most 0.5 at fast_cold (Tv1 about 40 ps,
       Tv2 about 160 ps).
     - Row ``gain_flatness`` at every corner (``ta_transfer``), and the corner runs
       recorded in the design notes.
   * - R3
     - The slow time budget had 0.1 ns of margin, scaled tau with the gates, and left out
       reset generation and the rst drive.
     - serious
     - No fixed offset delay (two lines that sample each other), tau and gate terms
       budgeted apart, reset path counted, rst 150 ps wide.
     - Rows ``conversion_time`` and ``reset_time`` at slow_hot and slow_cold
       (``tdc_timing``); tau and gate factors recorded in the design notes.
   * - R4
     - LSB and time pulled against each other at slow: a typical LSB of 1.26 ps gives
       2.02 ps at slow unless tau outgrows the gates.
     - serious
     - Typical LSB aimed at 1.15 to 1.2 ps (Ttap about 38 ps).
     - Row ``lsb`` at every corner (``tdc_sweep``).
   * - R5
     - The encoder had no time to count ones between the last thermometer bit (3.5 ns at
       slow) and the next clk edge.
     - serious
     - Raw bits registered first, ones counted in the next cycle, flow input delay 3.5 ns.
     - Rows ``encoder_setup`` and ``encoder_hold`` (``encoder_flow``, slow and fast corners
       with a 5 % derate) and ``encoder_bench``.
   * - R6
     - Inputs beyond range had no bound on conversion time: near Tout1 = Tv2 a stage-2
       latch stalls.
     - serious
     - Each line's flip-flops are also clocked by their own launch edge through a dummy
       tap, so an undecided latch still gives 15 or 0.
     - ``tdc_timing`` cases Tin = -50 to +50 ps and a missing fb edge, rows
       ``conversion_time``, ``reset_time`` and the project's ``range_cases``.
   * - R7
     - A 30-sample sigma estimate reads above 3 ps about 13 % of the time at a true 2.6 ps,
       and the completion gates were left out of the budget.
     - serious
     - Target 2.4 ps in root sum of squares, completion gates 0.5 ps with their weak device
       at least 0.3 um2.
     - Row ``offset_sigma`` (``ta_offset``, 30 fixed seeds at typical).
   * - R8
     - A planted tap inverter at twice the width gave a DNL of only 0.45 to 0.55 LSB, under
       the limit, so the fault escaped.
     - serious
     - The planted tap is at half width. Measured on the model bench it reads only 0.41 to
       0.44 LSB over the four corners, because the tap's weak cross-coupling to the other
       chain holds its threshold shift to about 15 ps, so the fault still escapes.
     - Fault ``half_width_tap`` run on row ``model_dnl`` in every ``signoff run``; listed in
       ``signoff/pending`` as an escape.
   * - R9
     - A global 0.25 ps step would take the sweep 22 to 43 minutes a corner.
     - serious
     - Fine steps only in windows around the input edges, about 2 ps elsewhere, with a
       step-halving check.
     - CPU time of ``tdc_sweep`` and the step-halving run, in the design notes.
   * - M1
     - The +-15 ps stretch row is out of reach with this split (x2 near 0.55).
     - minor
     - None. The row is printed and gates nothing.
     - Row ``gain_flatness_wide`` (``ta_transfer``).
   * - M2
     - At fast_cold a late edge (+1.6 ns) converted alone after the reset and wrapped the
       sign.
     - minor
     - reset_gen waits for both input holds or for clk to fall.
     - Missing-fb case of ``tdc_timing`` (row ``range_cases``). The wide-range sweep is not
       built yet.
   * - M3
     - With rst_n released 5 ps after ref, fb converted alone and never-clocked flip-flops
       reached the output.
     - minor
     - rst_n released through a flip-flop on the falling clk edge; valid waits for the
       first conversion.
     - Start of every transistor bench; rows ``valid_after_reset`` and
       ``valid_after_reset_early``; row ``encoder_reset`` (Icarus, rst_n released in both
       clk halves and after short pulses).
   * - S1
     - A flip-flop setup time of 30 ps widens the centre code to 2.6 taps (DNL near
       +1.6 LSB), yet the sweep rows and a model of equal tap delays still pass. Taps of
       alternate polarity hide alternate wide and narrow codes the same way.
     - serious
     - Each tap is one inverting stage on two complementary chains, and every flip-flop
       takes the rising node, so every flip-flop sees one data polarity. The launch offset
       includes the setup time: thresholds 8 and 9 sit at -19.5 and +18 ps at the amplifier
       output, measured through the flip-flops.
     - Threshold run of the delay line (development bench, both sweep directions) in the
       design notes. The flip-flops' history of 12 to 15 ps is open there. The model's
       thresholds are measured through the flip-flops at every corner (``model`` bench,
       ascending Tq), and row ``model_dnl`` holds them.
   * - S2
     - rst ends while the slow stage-2 vernier buffers still hold latch inputs high, so a
       latch is released with one input high and fires false a2 and b2 edges.
     - serious
     - rst forces every vernier buffer output and every completion output low directly, and
       each latch node has its own reset pmos and an nmos footer cut by rst.
     - ``tdc_timing`` (every stage node idle at the next ref edge, at typical) and the saved
       run of back-to-back conversions in the design notes.
   * - S3
     - The encoder saw raw rst_n and counted clk edges, so valid rose on a code never
       converted when rst_n was released in the low half of clk.
     - serious
     - reset_gen brings out rstn_sync from the second stage of its synchroniser, one clk
       period after the analog reset is released, and the encoder raises valid with its
       second rising clk edge after that, which carries the first conversion's code.
     - Rows ``valid_after_reset`` (``tdc_timing``: releases in both halves of clk and two
       short pulses) and ``valid_after_reset_early`` (``tdc_sweep``), met at typical; the
       encoder's cosimulation test.
   * - L1
     - After each conversion a second sample and rst fired: the reset rippled through the
       stages in about 0.7 ns while rst lasted 0.64 ns, so a2 and b2 were still high when rst
       ended, the lines relaunched and the second rst covered the next ref edge.
     - serious
     - rst clears every vernier buffer output and every completion output (a1, b1, a2, b2)
       directly, in parallel, so every stage node is idle well inside the pulse.
     - ``tdc_timing`` (``reset_ns`` to the last edge of any stage node, every node idle at the
       next ref edge) and the saved run of three back-to-back conversions in the design notes.
   * - L2
     - A meas with td alone found the next cycle's edge when this cycle's was missing, and a
       failed meas kept its old value, so ta_transfer's 31 points came as 16 equal pairs.
     - serious
     - Every meas is bounded to its own cycle, and a missing edge fails the run or counts in
       an error figure held at zero.
     - The bench decks, the measurement scripts' tests with a missing point, and the sweep's
       ``lost_conversions`` (row ``conversions_kept``), because a lost conversion leaves the
       previous code and still reads as monotonic.
   * - L3
     - 3.16 ns from the input edges to the end of rst at typical, with the stages at a 13th
       of their gain, against 1.84 ns budgeted and 3.5 ns allowed at slow.
     - serious
     - A time budget per block at typical: input pair 0.06 ns, stage 1 0.35 ns, stage 2
       1.0 ns, a2/b2 to sample 0.3 ns, sample to the end of rst 0.25 ns.
     - The timeline per block in the design notes; rows ``conversion_time`` and
       ``reset_time`` at slow_hot and slow_cold.
   * - L4
     - The slow vernier buffer was the fast buffer with a MIM capacitor on its inner node, so
       Tv tracked the capacitor and the large capacitor slowed the reset.
     - serious
     - Slow and fast buffers differ in the drive of their timed devices, with equal output
       loads.
     - Tv1 and Tv2 fitted by ``ta_transfer`` at every corner.
   * - L5
     - About 7 s of CPU a simulated ns for the whole converter: listed as they were, the
       benches would have taken CI past its hour.
     - serious
     - The amplifier benches simulate the input pair and both stages alone, the offset uses a
       short search, and the maximum step is relaxed where nothing switches.
     - CPU time of every bench in the design notes, and the CI wall time.
   * - L6
     - Estimated wire loads were kit MIM capacitors of at least 2 fF, mixed with the designed
       capacitors.
     - minor
     - Designed capacitors stay kit devices; wire estimates are plain capacitors named
       ``cw_...``, sized from the expected wire length.
     - Reading of the cell files; a drawn cell drops its ``cw_`` capacitors.
   * - L7
     - A short rst_n pulse with no falling clk edge inside it skipped the reset synchroniser
       (rstn_sync was rst_n AND a flip-flop that could still hold 1), so valid could rise on
       bits that no conversion wrote.
     - serious
     - Two synchroniser stages cleared asynchronously while rst_n is low; the analog rst
       follows the first, the encoder the second, one clk period later.
     - ``tdc_timing`` reset cases (a 1.7 ns rst_n pulse ending just before a rising clk edge,
       releases in both halves of clk), row ``valid_after_reset``.
   * - L8
     - tdc_timing's idle window ended 0.1 ns before the next cycle, so a reset that overran
       it read as a pass.
     - serious
     - Each case is measured up to the next ref edge, rst's falling edge is measured
       explicitly, every listed node must be idle there, and a failed meas fails the run.
     - ``tdc_timing``: a case whose rst does not fall, or whose nodes are not idle, before the
       next ref edge fails the run, as it does at slow_cold and slow_hot now.
   * - C1
     - The gain did not follow the tap delay over the corners: long-channel slow vernier
       devices grew by 1.75 at slow_hot while the stage-1 tau grew by 1.59, so G was 29 at
       slow_hot and 37 at fast_cold and the LSB 2.03 and 0.643 ps there.
     - serious
     - Short-channel stacks as the slow vernier devices and short-channel regeneration
       devices, so that Tv and tau follow the gates together (design notes, "Gain over the
       corners").
     - Rows ``lsb`` and ``gain`` at every corner (``tdc_sweep``, ``ta_transfer``).
   * - C2
     - The first drawing of the stages put 17 to 26 fF of wiring on each latch node against
       a 7 fF MIM, and its twins were routed apart: a and b differed by 4.7 fF and the
       extracted stage 1 had an output offset of -88 ps (-13.5 ps at the input), which the
       gain rows, secants over +-Tin, could not see.
     - serious
     - A compact latch core, every twin mirrored about one axis (all twin pairs within
       0.02 fF), and an offset row on each drawn stage.
     - Rows ``stage1_offset`` and ``stage2_offset`` (``signoff/ta_stage1.toml``,
       ``signoff/ta_stage2.toml``, extracted, four corners), and ``offset_sigma``.
   * - C3
     - Offset contributors: the kit's L mismatch is absolute (2 nm), so a short-channel pmos
       on a timed path carries 6 to 7 mV of threshold-equivalent mismatch at any width, and
       the stage-1 regeneration devices dominate (one 2-sigma device gave -1.7 ps).
     - serious
     - Stage-1 regeneration devices at 1 um with the capacitor enlarged to keep tau. The
       sensitivities on the present cells predict 4.68 ps (3.68 ps over the 30 samples). A
       resize of stage 1, the input pair and stage 2 for matching predicted 3.30 ps and read
       3.11 ps over 300 samples, still over 3 ps, and was not kept because the model's gain
       then missed its limit at slow_cold (11.6 %) and the power rose by 0.11 mW. Open.
     - Row ``offset_sigma`` (``ta_offset``, 30 fixed seeds at typical), and the sensitivity
       table in the design notes.
   * - C4
     - At slow_cold a completion gate held its output through the whole rst pulse, because
       its pmos pair kept its middle node high while the latch nodes were still apart, and
       the next stage fired again after rst.
     - serious
     - A 1.5 um rst nmos on the middle node, 8 um local rst buffers and stronger latch reset
       pmos, so every latch node is back high within the pulse.
     - ``tdc_timing`` idle check at slow_hot and slow_cold.
   * - C5
     - The drawn stages had a larger Tv than the schematics (wiring on the slow stacks' inner
       nodes), and the larger MIMs that restored the gain made the stages too slow to decide
       within the cycle at slow_hot.
     - serious
     - Shorter stage-2 stack and smaller MIMs, sized on the extracted netlists.
     - Rows ``gain``, ``conversion_time`` and ``reset_time`` on the extracted core.
   * - C6
     - The first conversion after a long reset comes out about 2 ps (input) off the ones that
       follow, so the sweep's first point reads one code high at typical and slow_cold: the
       slow stacks' inner nodes float and start from +0.2 V after power-up but -0.2 V after a
       conversion.
     - serious
     - Fixed with a clamp nmos on each inner stack node (see N4).
     - Rows ``monotonic_typ`` and ``monotonic`` (``tdc_sweep``).
   * - V1
     - The model's front end was first the stage-1 table on the stage inputs with the pair
       as an offset, but the input pair passes only 85 to 87 % of Tin within +-15 ps, so the
       model's gain was 26 % above the transistors' at typical.
     - serious
     - The front-end table (input pair and stage 1) is keyed on Tin at the pins, less its
       input-referred offset.
     - Row ``model_gain`` at every corner (``model``).
   * - V2
     - The model timed a lone edge like an input at its stage's flag limit, where the table
       holds a nearly metastable latch's delay, so its code came one edge late and the next
       conversion was dropped.
     - serious
     - Flagged conversions and lone edges are timed as a centred input, as a latch decided
       from one side.
     - Missing-edge cases of ``encoder_bench``.
   * - V3
     - Edge times printed with six significant digits lose resolution late in a run (1 ps
       at 100 ns), enough to move a table point by one output LSB.
     - minor
     - The model decks print each edge from the start of its own window.
     - ``model`` bench decks; reading tested in ``tests/model_bench.test``.
   * - V4
     - A delay-line flip-flop whose data arrives within a few picoseconds of its clock can
       stop near mid-rail and settle only after rst, so a bit read before rst can differ from
       the bit the encoder registers.
     - minor
     - The quantizer run reads the bits after rst, as the encoder does, counts such
       conversions, and takes the latency only from conversions a quarter tap or more from
       every threshold.
     - ``model`` bench (quantizer run); ``tests/model_quantizer.test``.
   * - N1
     - At slow_hot 5 of 24 conversions in a fixed-seed random order within +-10 ps read more
       than one code from the sweep's transfer (5.47 ps read 0, -6.87 ps read 11), each after a
       conversion near +9.5 ps. ``tdc_sweep`` converts in rising order and cannot see it.
     - serious
     - The cause is the input pair's arming race (N6). The reset now ends earlier (N2), the
       stack clamps remove the first-conversion error (N4), and the random order is a bench
       of its own. What is left is one neighbouring pair (0.05 ps apart) out of order at
       every corner, set by the flip-flops' history; open in ``signoff/pending``.
     - ``tdc_random`` and its row ``random_order`` (24 conversions, own seed, every corner).
   * - N2
     - At the slow corners rst ended 3.67 to 3.80 ns after the later input edge, 0.2 to
       0.33 ns before the next ref edge, inside the input pair's arming race.
     - serious
     - sample from the line inputs and time-outs in one gate, a faster start and re-arm of
       the reset path, completion gates cleared by rst itself, and stack clamps. rst still
       ends 3.53 to 3.76 ns after the later edge for inputs within +-10 ps, because stage 2
       (1.65 ns at slow_hot) ate what the sample path saved; 3.2 ns is not
       reached and inputs near +-15 to +-20 ps still end after the next ref edge. The
       attempts are in the design notes; open in ``signoff/pending``.
     - Rows ``conversion_time`` and ``reset_time`` at slow_hot and slow_cold (``tdc_timing``),
       and ``tdc_random``.
   * - N3
     - The pending list gave the slow corners' figures only (one case dropped), while the bench
       showed a wrong sign at +20 ps and several cases not converted at all.
     - serious
     - Every pending reason now names the worst consequence that its bench shows.
     - ``signoff/pending``, printed by CI.
   * - N4
     - ``monotonic_typ``, once met, was pending again: the first conversion after reset read
       one code high because the slow stacks' inner nodes float.
     - serious
     - Each inner stack node has a small nmos to vss gated by the buffer's own node x, so it
       is held at vss whenever the buffer is idle (gating by rst let later edges couple into
       the released nodes). The first conversion now matches a later one within 0.01 ps at
       the input; the stack units were widened to restore Tv.
     - Rows ``monotonic_typ`` and ``monotonic`` (``tdc_sweep``, from its first conversion),
       and ``tdc_random``, whose first conversion is at -5.22 ps.
   * - N5
     - ``reset_time`` took the last edge of rst, sample and the stage outputs only, so it
       could read low.
     - serious
     - ``tdc_timing`` takes the last crossing of 157 nodes (every latch, latch input, vernier
       buffer inner node, completion node, input-pair node, tap, launch node and delay-line
       flip-flop node) and checks each against its idle level at the next ref edge. The
       drawn stages label their inner nets, so the extracted netlists keep the names.
     - Row ``reset_time``; the bench prints each case's block times and its last node.
   * - N6
     - At slow_hot the code depended on the conversion before it.
     - serious
     - Shown in a saved run (+9.5 ps followed by -6.87 ps, design notes): after the long
       conversion rst ended 98 ps before the next ref edge, the arm latch set 85 ps after rst,
       and the set gates fired 53 ps late and out of order, so -6.96 ps reached stage 1 as
       +43 ps. Mended as far as the reset now ends earlier (N2).
     - ``tdc_random`` at slow_hot and slow_cold.
   * - N7
     - No caught circuit fault moves a figure of the model; the half-width tap escapes.
     - serious
     - A second quantizer fault, line_p's fourth flip-flop wired to tap 5 (``shared_tap``),
       makes therm12 flip with therm13, so code 12 is never read, and model_dnl reads
       above 1 LSB at every corner. The model bench now predicts each threshold from the
       tap edges of one run, probes three times about each prediction and bisects, so it
       needs 7 rounds and about 125 conversions of 2.7 ns against 8 rounds and 145 of 3.1 ns;
       its code density reruns with four times the samples when a doubled code raises the
       estimate's error. The half-width tap stays a listed escape.
     - Faults ``shared_tap`` (caught) and ``half_width_tap`` (listed in ``signoff/pending``)
       on row ``model_dnl`` in every ``signoff run``.
   * - N8
     - Stage 1's output range is the same at every corner while Tv2 follows the gates, so x2
       reached 0.63 and the flatness 37 % at fast_cold.
     - serious
     - Not mended. Split per stage on the present cells, stage 2 expands by 25 % and stage 1
       by 9.5 % at fast_cold, where Tv2 is 58.8 ps against a stage-1 output of 41 ps at 10 ps.
       Fourteen stage-2 attempts (design notes, "Flatness at the fast corner") show that
       x2 near 0.5 needs Tv2 and tau2 1.4 times larger at every corner, 0.2 to 0.3 ns more
       latency at slow_hot, where the timeline is already over; the two drawn sizings that
       met 15.9 and 20.2 % at fast_cold took the slow_hot LSB to 2.1 ps or lost decisions
       there. A Tv2 set by poly resistors follows the corners less, but leaves the gain at
       its floor at fast_cold and needs resistors in the layout generator. Open with 37 %.
     - Row ``gain_flatness`` at fast_cold, open in ``signoff/pending``, and the crossings
       (``make crossings``, design notes).
   * - N9
     - CI took 45 minutes against an aim of 30.
     - minor
     - The random-order bench added four runs and CI grew to 87 minutes. The model bench
       took 10 to 13 minutes a corner and runs again at every corner, two at a time, for the
       planted half-width tap. It now runs its three block decks side by side and
       each bisection round of the quantizer as three runs at once: 6 minutes a corner in
       CI, and CI took 34 minutes on 8 cores. The model bench then moved to a predicted
       search with a 2.7 ns cycle (about 125 conversions against 145), and the line clears
       halved the delay line's activity. The vernier swap fault now runs on the stage-1 gain
       row alone. Two whole CI runs of the same work, on clean clones with nothing else on
       the machine, took 53 and 48 minutes and 22600 and 20450 s of CPU; 8 cores bound them at
       43 to 47 minutes whatever the order, so the aim of 30 needs 30 to 36 % less CPU. Looser solver tolerances were the
       only setting that saved CPU (-29 % with reltol 1e-3) and moved two sweep codes, so
       they were not taken. The aim is not met and is listed as open (``ci_wall_time``).
     - CI wall time and each bench's CPU, recorded in the design notes ("CPU time").
   * - N10
     - No document said that the converter needs no stability or start-up check.
     - minor
     - The datasheet says it: there is no feedback amplifier and no self-biased block, and
       every converter bench starts from zero at power-up with rst_n low.
     - Datasheet, "Using it".
   * - N11
     - A locked loop holds Tin near 0, where both lines run their whole length: 1.39 mW.
     - serious
     - Not mended. Five delay-line attempts (design notes) reached 1.23 mW at best; none
       kept.
     - Row ``power`` (highest conversion of ``tdc_sweep``), open in ``signoff/pending``.
   * - N12
     - ``ta_transfer`` ran with a 20 ps maximum step, which read the 2 ps gain, the flatness's
       reference, about 2.5 % high: 13.6 % at typ where 2.5 ps reads 16.4 %.
     - minor
     - Maximum step 2.5 ps.
     - Rows ``gain`` and ``gain_flatness``.
