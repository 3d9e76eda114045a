Design notes
============

The converter converts at every corner on the extracted amplifier stages: ``tdc_sweep``
(``signoff run``, the two stages extracted from their layout with capacitance, every other
block schematic) loses no conversion at any corner, and at typical it gives 16 codes over
-10 to +10 ps with none missing and an LSB of 1.125 ps. The sweep is monotonic at every
corner from its first conversion on. At the slow corners the reset still ends after the next
ref edge when the input lies beyond about +-15 ps, so the conversion after it is lost. Every figure on this page names the run that made it and says whether the stages
were schematic or extracted. The development runs (block benches in plain ngspice with the
sign-off command's corner libraries) are not part of the project; the ``signoff sim`` and
``signoff run`` runs use the benches in ``benches/``.

Corners
-------

From the whole CI run on commit 11b7a84 (``signoff run`` of ``signoff/zaptimeamp.toml``,
extracted stages; ``ta_transfer`` with a 2.5 ps maximum step). The slow-corner timing
figures are from the run before it on commit 400c565, because the timing bench fails there
and the last run's log kept no figure:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - gain, 1 to 10 ps (``ta_transfer``)
     - 31.6 to 36.8
     - 34.7 to 36.9
     - 33.7 to 36.2
     - 27.0 to 37.8
   * - gain_error_pct
     - 16.4
     - 6.3
     - 7.3
     - 38.9
   * - stage gains G1 / G2 (law fit)
     - 4.20 / 7.53
     - 4.41 / 7.85
     - 4.53 / 7.40
     - 3.92 / 7.07
   * - Tv1 / Tv2 (law fit)
     - 33.4 / 85.1 ps
     - 40.0 / 146.6 ps
     - 38.1 / 134.7 ps
     - 30.5 / 58.1 ps
   * - LSB (``tdc_sweep``)
     - 1.143 ps
     - 1.775 ps
     - 1.705 ps
     - 0.875 ps
   * - code decreases / codes spanned / lost conversions
     - 0 / 16 / 0
     - 0 / 12 / 0
     - 0 / 13 / 0
     - 0 / 16 / 0
   * - codes counted by ``tdc_random`` (24 random inputs)
     - 0
     - 2
     - 2
     - 0
   * - power, highest conversion and mean (``tdc_sweep``, limit at typical only)
     - 1.391 / 1.195 mW
     -
     -
     -
   * - conversion / last node idle, worst case (``tdc_timing``)
     - 1.97 / 2.79 ns
     - bench fails (cases lost), 3.28 / 3.97 ns where cases convert
     - bench fails (cases lost), 3.29 / 4.00 ns where cases convert
     - 1.33 / 2.47 ns

At typical the cases of ``tdc_timing`` (Tin = -50, -20, -10, 0, 10, 20, 50 ps, fb missing)
convert in at most 1.97 ns and their last node is idle 2.79 ns after the later input edge. At
slow_hot the cases after -50, -20 and +20 ps are not converted, and at slow_cold those after
-20 and +20 ps, because rst of those cases ends after the next ref edge. Where cases convert
at the slow corners they take up to 3.29 ns to sample, and the last node (a delay-line
flip-flop's internal node or a line clock's arm latch) settles up to 4.0 ns after the later
edge. At fast_cold the gain at 10 ps is 38.9 % above its value at 2 ps: Tv2 shrinks to 58 ps
while the stage-1 output at 10 ps does not.

The blocks at typical, from a development run of the whole converter (schematic stages of
that time): ref to a 65 ps, stage 1 0.51 ns, stage 2 0.72 ns, the later of a2 and b2 to sample
0.25 ns (0.21 ns at full scale), sample to rst 0.22 ns and rst 0.23 ns wide. At slow_hot the
same run gave 0.096, 0.84, 1.26, 0.39, 0.33 and 0.37 ns.

Timeline at the slow corners
----------------------------

The next ref edge comes 4 ns after the last one, and the input pair needs rst to be over
well before it: its arm latch sets about 85 ps after rst falls at slow_hot, and an input edge
that comes within about 100 ps of the arm fires late. So the design target is every node back
at idle within 3.2 ns of the later input edge at both slow corners, which leaves 0.8 ns, against
the specification's 3.5 ns. The table gives the blocks for a conversion at Tin = +9.8 ps
(development runs of the whole converter on the extracted stages of the present cells, with
the encoder left out; the end of rst is the edge that matters to the next conversion). At
slow_cold the figures are within 0.05 ns of slow_hot's.

.. list-table::
   :header-rows: 1

   * - Block (worst case)
     - Target, slow_hot
     - Before, slow_hot
     - Now, slow_hot
     - Now, typ
   * - later input edge to a (input pair)
     - 0.1 ns
     - 0.09 ns
     - 0.10 ns
     - 0.07 ns
   * - a to the later of a1 and b1 (stage 1)
     - 0.75 ns
     - 1.00 to 1.04 ns
     - 1.05 ns
     - 0.64 ns
   * - a1, b1 to the later of a2 and b2 (stage 2)
     - 1.45 ns
     - 1.28 to 1.58 ns
     - 1.65 ns
     - 1.09 ns
   * - the later of a2 and b2 to sample
     - 0.2 ns
     - 0.38 ns
     - 0.27 ns
     - 0.17 ns
   * - sample to rst
     - 0.15 ns
     - 0.33 ns
     - 0.33 ns
     - 0.21 ns
   * - rst rising to rst falling
     - 0.3 ns to every node idle
     - 0.37 ns
     - 0.36 ns
     - 0.23 ns
   * - later input edge to the end of rst
     - 
     - 3.67 to 3.80 ns
     - 3.76 ns (3.53 ns at Tin = 0)
     - 2.41 ns

For inputs within +-10 ps rst now ends 0.24 to 0.51 ns before the next ref edge at both slow
corners (it was 0.1 to 0.33 ns), and the random-order bench reads every input within one code of
its fitted line, with two neighbouring pairs out of order at slow_hot and one at slow_cold
(below). Inputs near the edge of stage 1's range (+-15 to +-20 ps)
are the slowest, because a stage-1 latch is then nearly metastable and the quantizer waits for
its time-out: their rst ends after the next ref edge, so the conversion after them is lost.
The last nodes to settle after rst are the delay-line flip-flops' internal nodes and the
line clocks' arm latches, which follow rst's falling edge by 0.2 to 0.3 ns, so the reset time
of the row reads 3.9 to 4.0 ns there.

What was tried for the time, with what it gave (development runs, extracted stages):

1. sample in one gate from the line inputs and the time-outs, (a2n or fn9) and (b2n or fp8) in
   series, held low by the line clocks' arm latches: the later of a2 and b2 to sample went from
   0.37 to 0.39 ns to 0.23 to 0.27 ns at the slow corners (kept). The two flag flip-flops are
   clocked through a buffer after sample, 60 ps later, so that their clock gates stay off it.
2. A trigger with its enable computed ahead, two devices high: sample to rst 330 to 325 ps, and
   the pulse grew to 465 ps, because the trigger's release took three more gates.
3. A reset that ends when every block reports idle (sample falling only once a2, b2 and the
   line ends are idle): rst 1.1 ns wide at slow_hot, because a2 and b2 clear 335 ps after rst
   and the end path adds four to five gates.
4. The rst driver fed from one gate: the end through two series pmos into the driver gave a
   1.1 ns pulse.
5. A skewed input inverter on a2 and b2: 94 to 71 ps from a2 to a2n, but the clock-to-tap
   margins moved by 10 to 15 ps, so the thresholds would have moved.
6. Stage 1: the completion, flag and dummy gates cleared by rst itself instead of a slow
   local inverter, and a 2 um regeneration pmos so that the losing node recovers before the
   completion gate reads it: 60 ps less in stage 1, and stage 1 now clears inside rst
   (kept).
7. Stage 1: an nmos difference detector on the latch nodes driving one inverter (0.95 ns), and
   a short-channel completion pmos without the series rst device (0.93 ns in stage 1, 1.39 ns in
   stage 2): once the stacks were widened to restore the gain, stage 1 was back at 0.96 to
   0.98 ns and the reset got slower. Not kept.
8. The width device of the pulse latch at 0.13 um instead of 0.25 um, and at twice the width:
   the pulse stayed at 353 to 358 ps at both slow corners, because the width is set by the
   latch loop and the driver, not by that device. Not kept.

9. Stage 2 with the clamps and its stack units at 1.05 um (3.6 um MIMs): Tv2 rose from 128 to
   185 ps and tau2 to 755 ps at typ (``ta_transfer``, CI run), so stage 2 took 1.6 ns at
   slow_hot and did not decide at +-100 ps of stage-1 output inside the model bench's cycle at
   typ. Units of 1.3 um with 2.9 um MIMs bring Tv2 back to 129 ps and tau2 to 561 ps at typ
   (two-stage gain 32.4 to 36.9), and are the present sizes; 1.4 um with 2.8 um MIMs gave a
   gain up to 39 at typ and 41 at fast_cold. Stage 2 is still 1.65 ns at slow_hot at +9.8 ps.

What limits the time now: the winning latch node of each stage must fall to about 0.35 V
before its completion gate sees the difference, which costs about 0.4 ns in stage 1 at
slow_hot, and rst carries about 100 fF of gate and wire, about four gate delays from sample
whatever the number of stages. A stage that is faster at the same gain needs a different
latch or completion scheme, and the reset a lighter rst net; neither fitted this landing.

The code that depended on the conversion before it
--------------------------------------------------

At slow_hot, in the random order, a conversion near +9.5 ps was often followed by a wrong
code. A saved run of the cells before this change (development run, extracted stages:
+9.5, +3.16, +9.5, -6.87 and 0 ps back to back) shows why. After the second +9.5 ps conversion
rst ended only 98 ps before the next ref edge (263 ps after the +3.16 ps one). The input pair's
arm latch sets 85 ps after rst falls, so both set gates fired on a half-armed stack: the ref
half 118 ps after its edge instead of 65 ps, and the fb half, whose edge came 7 ps earlier,
later still. The -6.87 ps input reached stage 1 as +43 ps and read as a large positive code.
The longer a conversion, the later its rst ends, so the next code depended on it. With the
reset ending 0.25 to 0.49 ns before the next ref edge the race is gone for inputs within
+-10 ps (``tdc_random`` at slow_hot), and it remains after inputs of +-15 to +-20 ps.

What ``tdc_random`` still counts (CI run, extracted stages) are neighbouring inputs at a
transition. Tin = 0.68 and 0.73 ps, 0.05 ps apart at the 8 to 9 transition, read 9 and 8 at
slow_hot and slow_cold: 0.68 ps follows 8.13 ps (therm9 was 1) and reads 9, and 0.73 ps follows
-4.42 ps (therm9 was 0) and reads 8. At slow_hot -4.63 and -4.42 ps, after 7.74 and -6.03 ps,
read 6 and 5. Each reads towards the code of the conversion before it, which is the
flip-flops' history (below, about 0.35 LSB), so two inputs within a fraction of an LSB of a
threshold can come out in either order. At typ and fast_cold nothing is counted. No code is more than one code off the
fitted line at any corner.

Power
-----

The specification's 1.2 mW holds for every conversion, since it names no input and a locked
PLL keeps Tin near zero cycle after cycle, so ``tdc_sweep`` prints the power of each 4 ns
conversion cycle and its highest (``power_max_mw``) as well as the mean. At typical the
converter draws 1.391 mW at Tin = -0.25 ps and 1.385 to 1.391 mW for every input within
+-0.75 ps, 5.6 pJ a conversion, and 23 of the 81 conversions, from -3.5 to +2.0 ps, are over
the limit. The mean over the sweep is 1.20 mW (``tdc_sweep``, ``signoff sim`` at typ, stages
extracted). The row is open (see "Power in lock over the limit" under the design failures).
The mean was 1.64 mW before the delay line changed as described here. Most of the saving is in the
taps. Both lines used to run their whole length on every conversion, and rst then cleared
every tap by pulling r low while that tap's own pmos was still on. In a development run the
tap supply drew 0.5 pJ a conversion while the edges travelled and 1.55 pJ during the clear,
so about 1 pJ of every conversion was current through a tap's pmos into its rst nmos.

Each line is now cleared from its launch. The launch node is pulled low by ``clr``, which
rises on rst or three gates after the opposite input (``dl_clear``), and the clear then runs
down the line behind the edge at the tap delay, with no node driven against its own driver.
By then the line's flip-flops have been clocked by the same opposite input, and the clear
reaches tap 1 about 120 ps after the line clock at typical, which is the flip-flops' hold
margin. A line whose input comes more than about 150 ps after the opposite one (at the
amplifier output, typical) finds ``clr`` already high and is never launched. Closer to zero
both lines start, and the later one is pulled back by ``clr`` about 60 ps after its launch,
so it carries a short pulse that clears behind itself and no node is left floating. Within
about 100 ps of Tq = 0, which is where a locked loop keeps the converter, ``clr`` has not
risen when the later input comes, so both lines launch and each runs its whole length
before its clear catches up. That second line is most of the 0.2 mW between a conversion
near Tin = 0 (1.39 mW) and one near +-5 ps (1.16 to 1.19 mW) in the sweep.

A blocked launch loads its input inverter less than a launch does, so beyond about 100 ps
the line clock made by that input comes a few ps earlier. The outer thresholds moved outward
by up to 9 ps (therm1 at -302.6 ps and therm15 at 263.7 ps against -292.7 and 254.3 ps, at
the amplifier output), and the model's DNL at typical read 0.183 LSB against 0.190 LSB
(``model`` at typ, attempt 3 below).

The r clear devices stay in the taps, but their rst buffers now fire only for a line whose
opposite input never came (fb or ref missing), whose line would otherwise still be set when
rst starts and would clear too late by the ripple. On other conversions they only pulse
briefly when an input clears before rst ends (0.005 mW in the development run below).

The blocks at typical, from development runs of the whole converter (9 conversions from -10
to +10 ps in 2.5 ps steps, a supply a block, stages extracted, ``signoff sim``'s netlist of
``tdc_sweep`` at typ), in mW:

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - input pair
     - 0.080
     - 0.080
   * - stage 1
     - 0.255
     - 0.255
   * - stage 2
     - 0.220
     - 0.221
   * - taps (both lines)
     - 0.507
     - 0.172
   * - launches
     - 0.043
     - 0.029
   * - line clears (``dl_clear``) and the gates of the tap clears
     - 
     - 0.029
   * - local rst buffers of the tap clears
     - 0.116
     - 0.005
   * - line clocks
     - 0.102
     - 0.105
   * - flip-flops and output buffers
     - 0.100
     - 0.084
   * - sample gate
     - 0.009
     - 0.012
   * - flag clock and flag flip-flops
     - 0.019
     - 0.019
   * - input gates (``dl_inputs``)
     - 0.014
     - 0.011
   * - ``reset_gen`` logic
     - 0.049
     - 0.049
   * - ``reset_gen`` rst driver
     - 0.131
     - 0.128
   * - total
     - 1.645
     - 1.197

The delay line went from 0.91 to 0.47 mW. The same run of the cells before the change
read 1.644 mW on the sweep deck cut to these 9 conversions, and the full sweep read 1.64 mW,
so the short run stands for the sweep to about 0.01 mW. ``reset_gen``'s driver was left
as it was. It charges about 350 fF a conversion, most of it the gates of the stages' rst
buffers, so a smaller driver would save little and move the end of rst at the slow corners.

Attempts, each a development run as above unless named otherwise:

1. ``clr`` four gates after the opposite input, and no r clear devices (a dummy drain in
   their place): 1.183 mW. The floating middle node of the sample gate (``ys``) was left at
   0.8 V instead of above 1.2 V, because the lines' ends now cleared in another order, and
   sample came 20 ps late near Tq = 0. ``model`` at typ: DNL 0.198 LSB, gain +3.04 %.
2. A pmos pair that returns ``ys`` to vdd while both inputs are idle: 1.190 mW, sample back
   to within 4 ps of the cells before.
3. ``clr`` three gates after the opposite input: 1.169 mW. ``tdc_sweep`` at typ 1.161 mW
   with every row met, ``model`` at typ DNL 0.183 LSB and gain +3.04 %. ``tdc_timing`` at
   slow_hot read 3.979 ns to the last node, against 3.974 ns for the cells before in the
   same bench, because sample now fell late (below).
4. The line clocks' arm latches disarm sample harder (0.6 um on the opposite input): sample
   fell before the end of rst, but the wider device slowed a2n and b2n, and the conversion
   of the +20 ps case grew to 3.294 ns at slow_hot (3.278 ns before). ``tdc_sweep`` at typ
   1.166 mW, rows met.
5. The arm latches disarmed by rst instead: sample falls within rst, and the +20 ps case
   converts in 3.286 ns, but with fb missing line_p was cleared only by the ripple from rst
   and 18 nodes were still busy at the next ref edge at slow_hot (2 before).
6. The r clears fired by rst for a line whose opposite input never came, through a nand of
   1 um and 3 um and the former 17 um by 8 um buffers: 1.214 mW, and ``tdc_sweep`` at typ
   1.219 mW, over the limit (rows otherwise met, ``random_order`` 0 at typ). The nand's load
   on rst, the pulses of the clear buffers when an input clears before rst ends, the rst
   pmos of the arm latches and the ``ys`` pair together cost 0.045 mW against attempt 3.
   ``tdc_timing`` at slow_hot: conversion 3.283 ns, last node 3.981 ns (the flag flip-flops
   of the +10 ps case, which the cells before left away from idle at the next ref edge),
   fb missing back at idle in 3.910 ns.
7. The same with the clear buffers at 6 um by 3 um, a 1.5 um nand, and the rst devices of
   ``dl_clear`` and the arm latches at half width (present cells): 1.198 mW, and ``tdc_sweep`` at typ
   1.195 mW with every row met. ``tdc_timing`` at slow_hot loses the same cases as
   before (those after -50, -20 and +20 ps). Where cases convert they sample within 3.292 ns
   and are back at idle within 3.978 ns, against 3.278 and 3.974 ns for the cells before in
   the same bench. Both worst cases are the +20 ps input, whose stage 2 is nearly
   metastable and whose sample comes from line_p's time-out, which the added gates on a2n
   slow slightly. With fb missing every node is back at idle in 3.915 ns (3.937 ns before).
   ``model`` and ``tdc_random`` were not run on these cells (attempt 3 and attempt 6 above
   carry their figures).

Gain over the corners
---------------------

The LSB is Ttap / G, and Ttap follows the gates (0.65 of typical at fast_cold, 1.58 at slow_hot, 1.51 at
slow_cold). With the window of 0.8 to 2.0 ps the gain must be about the same at fast_cold and
slow_hot (G(fast_cold) / G(slow_hot) at most 1.03) and may fall by no more than about 4 % at
slow_cold. The first stages did the opposite: the long-channel slow vernier devices (0.7 um by
0.5 um and 0.5 um by 1.3 um) grew by 1.75 at slow_hot and shrank to 0.62 at fast_cold, while
the stage-1 tau grew by only 1.59 and 1.21 (slow_hot, slow_cold), so G was 29 at slow_hot and
37 at fast_cold, and the first landing's CI sweep gave 2.03 and 0.643 ps. We measured the offset Tv and the gain of
each stage at the four corners on the amplifier's development bench (input pair and both
stages, Tin = -10 to 10 ps) for these choices of the slow device and the latch:

.. list-table::
   :header-rows: 1

   * - Stage-1 slow device, latch regeneration devices
     - G1 typ / slow_hot / slow_cold / fast_cold (at 2 ps)
   * - one 0.7/0.5 um, 1/0.3 um (first design)
     - 6.71 / 6.03 / 7.87 / 7.22
   * - 0.7/0.5 um with a 0.6/0.13 um footer, 1/0.3 um
     - 4.37 / 3.97 / 3.94 / 4.67
   * - two 1/0.2 um, 1/0.3 um
     - 12.9 / 12.1 / 14.2 / 12.9
   * - two 0.65/0.13 um, 1/0.3 um
     - 7.15 / 6.87 / 4.82 / 7.14
   * - three 1/0.13 um (two switched, footer), 1/0.3 um
     - 6.21 / 6.05 / 4.31 / 5.98
   * - three 1/0.13 um, 1/0.26 um
     - 5.68 / 5.54 / 4.03 / 5.48
   * - three 1/0.13 um, 0.5/0.13 um
     - 6.09 / 6.29 / 5.85 / 5.62

Long-channel devices keep the gain at slow_cold but lose it at slow_hot; a stack of
short-channel 1 um devices follows the gates at slow_hot and fast_cold but grows by 1.65 at
slow_cold, where the latch's tau grows by only 1.2 with long regeneration devices. Only
short-channel devices on both sides (stack and regeneration) keep G1 within 12 % over the
four corners. Narrow devices (0.65 um) follow the gates worse than 1 um ones. Stage 2 got the
same treatment (five 1/0.13 um units and the footer, regeneration 0.5/0.15 um), and on the
schematics the two-stage gain at 2 ps became 32.5 / 38.3 / 31.5 / 25.8 (development bench).
The latency of stage 2 fell from 0.85 to 1.07 ns to 0.74 to 0.97 ns at typical, because Tv2
came down from 170 to 128 ps. The drawn stages then needed three units in stage 2 and larger
stage-1 regeneration devices (1 um, for the offset), as the sections below explain.

On the drawn stages the same choices give G1 4.6 to 4.95 and G2 6.1 to 7.1 over the four
corners (table above). The LSB is inside its window at typical, slow_cold and fast_cold; at
slow_hot the sweep's codes at -10 to -6 ps are erratic, so its LSB reads 2.79 ps.

Flatness at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-stage gain at 10 ps is 37 % above its value at 2 ps at fast_cold, against the
specification's 20 %. The ``stage1_point`` lines of ``ta_transfer`` give the stage-1 output
for each Tin, so each stage's own gain can be read at 2 and 10 ps. From ``signoff sim`` runs
of ``ta_transfer`` on the present cells (stages extracted; the three crossings through
``benches/crossings/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error_pct
     - G1, 2 to 10 ps
     - G2, 2 to 10 ps
     - stage-1 output at 10 ps
     - Tv2 at the latch inputs
   * - typ
     - 13.6
     - 4.19 to 4.37 (+4.4 %)
     - 7.76 to 8.44 (+8.8 %)
     - 43.7 ps
     - 89.7 ps
   * - slow_hot
     - 4.8
     - 4.43 to 4.58 (+3.3 %)
     - 8.02 to 8.13 (+1.4 %)
     - 45.8 ps
     - 150.5 ps
   * - slow_cold
     - 6.9
     - 4.69 to 4.83 (+3.0 %)
     - 7.52 to 7.80 (+3.7 %)
     - 48.3 ps
     - 145.5 ps
   * - fast_cold
     - 37.1
     - 3.77 to 4.12 (+9.5 %)
     - 7.27 to 9.10 (+25.2 %)
     - 41.2 ps
     - 58.8 ps
   * - slow_cold_high
     - 28.9
     - 4.75 to 5.06 (+6.6 %)
     - 8.51 to 10.30 (+20.9 %)
     - 50.6 ps
     - 80.8 ps
   * - fast_hot_low
     - 9.7
     - 3.62 to 3.77 (+4.3 %)
     - 7.02 to 7.38 (+5.2 %)
     - 37.7 ps
     - 98.4 ps
   * - fast_cold_wcs
     - 46.4
     - 4.07 to 4.46 (+9.6 %)
     - 7.64 to 10.21 (+33.6 %)
     - 44.6 ps
     - 58.8 ps

G1 and G2 are secants over the stage's own input (G2 = G / G1). Tv2 is the time between the
slow and the fast buffer outputs at Tin = 0, taken from a development deck of the extracted
stage 2 alone (below), because the law fit of ``ta_transfer`` reads 128.6 ps at typical
where the latch inputs are 89.7 ps apart. The crossings moved since the table under
"Crossings" was made (25.4 and 44.0 % on the cells of that time).

The stage-1 output at 10 ps is 38 to 51 ps at every corner, while Tv2 follows the gates, and
more so with the supply than with the process: 1.68 and 1.62 times typical at the slow
corners, 0.655 at fast_cold, and 145.5 against 80.8 ps between 1.08 and 1.32 V at ss and
-40 C. So x2 = Tin2 / Tv2 at 10 ps is 0.30 to 0.33 at the slow corners, 0.49 at typical and
0.70 at fast_cold, and the stage-2 latch expands as the law ln((1 + x) / (1 - x)) / 2x says.
Stage 1 adds 9.5 % at fast_cold on its own, half of the allowed error, with x1 near 0.3.

Both terms of the stage-2 law follow the gates. With G2 = 2 tau2 / Tv2 - 1 held, any Tv2 that
keeps x2 low enough at fast_cold asks for tau2 = (G2 + 1) Tv2 / 2 in proportion, and tau2 then
grows with the gates to slow_hot, where it sets the stage's latency. On the development deck
the stage-2 expansion at fast_cold (secant at 42 ps against 8.4 ps) falls from +22 % at
Tv2 = 58.8 ps to +9 % at 71 ps and to about 0 at 84 ps, so x2 must stay near 0.5 there. That
needs Tv2 and tau2 about 1.4 times today's at every corner, which costs 0.2 to 0.3 ns of
stage-2 latency at slow_hot. The alternative of letting G2 fall instead runs into the LSB
window: the LSB at slow_hot (1.75 ps today) reaches 2.0 ps when G falls by 12 %, and the
LSB at fast_cold (0.857 ps) reaches 0.8 ps when G rises by 7 %.

We therefore looked for a Tv2 and a tau2 that move less than the gates between fast_cold and
slow_hot. The development deck runs the extracted ``ta_stage2`` of the present layout alone,
driven through inverters sized like stage 1's output stage, with conversions at Tin2 = 0,
+-8.4, +-42 and +-47 ps and rst 2.65 ns after the edges. A change is made by editing device
sizes or adding devices in the extracted netlist, so the wiring stays that of the present
layout and the figures are estimates. Latency is from the later of a1 and b1 to the later of
a2 and b2 at Tin2 = 42 ps. The deck is not in the project.

.. list-table::
   :header-rows: 1

   * - Stage-2 change
     - Tv2, slow_hot / fast_cold
     - G2, slow_hot / fast_cold
     - expansion, fast_cold
     - latency, slow_hot
   * - present cells
     - 150.5 / 58.8 ps
     - 8.17 / 7.63
     - +22.1 %
     - 1598 ps
   * - 1. fast buffer's timed nmos 0.3 um long
     - 141.8 / 56.7 ps
     - 8.67 / 7.83
     - +27.3 %
     - 1655 ps
   * - 2. slow stack as one 0.45 um device
     - 258.9 / 105.1 ps
     - 3.57 / 3.62
     - +5.8 %
     - 1298 ps
   * - 3. regeneration devices 0.13 um long
     - 150.5 / 58.8 ps
     - 7.74 / 7.02
     - +23.5 %
     - 1542 ps
   * - 4. regeneration devices 0.3 um long
     - 150.6 / 58.8 ps
     - 12.66 / 11.71
     - +18.9 %
     - 2240 ps
   * - 5. fast buffer's timed nmos thick-oxide, 2 by 0.45 um
     - -107.6 / +5.6 ps (-22.0 at typ)
     - 
     - 
     - 
   * - 6. a 2 by 0.65 um nmos gate in place of each MIM
     - 150.5 / 58.7 ps
     - 8.12 / 8.34
     - +21.5 %
     - 1577 ps
   * - 7. output inverters 4 um and 2 um
     - 158.2 / 61.3 ps
     - 7.50 / 7.07
     - +21.8 %
     - 1531 ps
   * - 8. stack units 1.0 um, MIMs 4.2 um
     - 184.8 / 70.9 ps
     - 8.12 / 7.58
     - +9.3 %
     - 1772 ps
   * - 9. stack units 0.9 um, MIMs 4.6 um
     - 201.6 / 76.6 ps
     - 7.93 / 7.49
     - +5.1 %
     - 1824 ps
   * - 10. a 0.5 by 8 um rppd on top of each slow stack, units 1.9 um
     - 173.7 / 95.9 ps
     - 6.49 / 3.98
     - +4.0 %
     - 1496 ps
   * - 11. as 10, with a 0.5 by 2 um rppd under each regeneration nmos
     - 173.7 / 96.1 ps
     - 8.64 / 5.49
     - +3.3 %
     - 1896 ps
   * - 12. a 0.5 by 16 um rppd, units 3 um, nmos gates in place of the MIMs
     - 243.2 / 155.1 ps
     - 4.18 / 2.76
     - -1.9 %
     - 1363 ps
   * - 13. a 0.5 by 5.5 um rppd, units 1.6 um, 2 by 0.65 um nmos gates for the MIMs
     - 164.8 / 81.2 ps
     - 7.03 / 5.27
     - +6.8 %
     - 1510 ps
   * - 14. as 13, with 2.5 by 0.65 um nmos gates
     - 164.8 / 81.2 ps
     - 7.56 / 5.70
     - +5.8 %
     - 1583 ps

Every MOS sizing (1 to 4, 7 to 9) moves Tv2 by 2.46 to 2.63 times and tau2 = (G2 + 1) Tv2 / 2
by 2.44 to 2.79 times between fast_cold and slow_hot. Attempts 8 and 9, on the latency line
that the other sizings also follow (about 1.1 ps of latency per ps of tau2), show the price of
meeting the flatness by size: 174 to 226 ps more at slow_hot. The thick-oxide device (5) slows
far more than the thin-oxide ones at the slow corners, but hardly differs at fast_cold, so it
cannot lift Tv2 there. A gate capacitor (6) grows with the thinner oxide of ff while the MIM
shrinks with the bcs corner, which brings the tau2 ratio from 2.72 to 2.50, too little alone.
A poly resistor in the slow stack (10, 12) gives the Tv2 that we want, 1.57 to 1.81 times
between the corners, because rppd moves only +-10 % with the corner and 170 ppm/K with
temperature. It leaves tau2 to the gates, so G2 falls at fast_cold to below what the gain
floor allows (a two-stage gain under 20 for G2 below about 5.6). A resistor under the
regeneration devices (11) lengthens tau2 at every corner alike and does not change its ratio.

Attempts 13 and 14 take the resistor only as far as the gain allows. Attempt 14 holds the
latency at slow_hot and would give about 19 to 20 % at fast_cold (its stage-2 expansion of
5.8 % on the development deck with stage 1's 9.5 %), but G2 falls by 25 % at fast_cold and by
7.5 % at slow_hot. The two-stage gain at fast_cold would then be about 20.5, on the
specification's floor, and at fast_cold_wcs (G2 of 5.0 on the same deck) below it. It would
also need rppd devices and MOS capacitors in the stage-2 drawing and a review of a slow
buffer limited by a resistor against the vernier technique, so it was not drawn.

The latency that all of this trades against is mostly the completion of the winning latch
node. At slow_hot and Tin2 = 0 (development deck) the later latch input arrives 277 ps after
a1, the winning node crosses mid-rail 529 ps after a1, and b2 rises only at 1430 ps, because
the completion gate needs that node a pmos threshold below the losing one, which itself sits
near 0.85 V. Smaller series nmos and a weaker w pmos in the completion gate, or a 3 um pmos
pair, moved the latency by -17 to +52 ps. Regeneration pmos of 1 to 1.5 um, with larger MIMs,
stayed within 35 ps of the latency that the other sizings give for the same tau2. A faster
stage 2 at the same tau2 needs a completion scheme that fires on a smaller difference, which
the earlier latency attempts (under "Front end and amplifier stages") could not make reset in
time.

Two of the sizings were drawn (``make layout``) and run through the flow, and neither was
kept:

.. list-table::
   :header-rows: 1

   * - Stage 2 as drawn
     - ``ta_transfer``, fast_cold
     - ``ta_transfer``, slow_hot
     - ``stage2_gain``, typ / slow_hot / slow_cold / fast_cold
   * - present cells (units 1.3 um, MIMs 2.9 um)
     - gain 27.2 to 37.5, 37.1 %
     - gain 35.4 to 37.3, 4.8 %
     - 7.52 / 7.28 / 6.81 / 7.76
   * - units 0.9 um, MIMs 4.6 um
     - gain 23.2 to 26.9, 15.9 % (G1 +12.2 %, G2 +3.3 %)
     - gain 29.5 to 30.5, 2.9 %
     - 6.06 / 5.94 / 5.23 / 6.07
   * - units 0.9 um, MIMs 5.2 um
     - gain 28.7 to 34.4, 20.2 % (G1 +12.1 %, G2 +7.3 %)
     - stage 2 undecided inside the cycle from 6 ps on, run fails
     - 7.73 / 7.72 / 7.14 / 7.65

Both passed ``signoff run`` of ``signoff/ta_stage2.toml``. The first meets the flatness at
fast_cold but its gain at slow_hot falls by 17 %, which would put the LSB there near 2.1 ps,
and its stage-2 latency at slow_hot grows by 89 ps (development deck on its extraction). The
second restores the gain and misses the flatness by a little, because stage 1 expanded by
12 % instead of 9.5 % with the narrower stack units on its outputs, and its latency at
slow_hot grows by 346 ps, more than the cycle allows. ``tdc_timing``, ``tdc_sweep`` and the
crossings were not run on either.

The row stays missed with the present cells. It can close in one of three ways, each outside
what stage 2 alone can do within its present latency: 0.2 to 0.3 ns more stage-2 time at the
slow corners, once the rest of the timeline gives it up; a Tv2 and a tau2 that both move less
than the gates, for example poly resistors in the slow stacks with a latch whose regeneration
does not follow the gates, which the layout generator cannot draw today (it places MOS and
MIM only); or a more linear front end, since stage 1 and the input pair take 9.5 to 12 % of
the 20 % at fast_cold and stage 2 alone would then need only a Tv2 about 10 % larger there.

Offset
------

The offset is taken before any trim, from ``ta_offset`` with 30 fixed-seed mismatch samples
at typical. For each sample, the sign-off command loads the kit's mismatch libraries and each
MOS draws its threshold (3.9 mV um for nmos and 2.2 mV um for pmos, over the square root of
W L), its mobility (0.5 and 0.33 % um), and its W and L (4 nm and 2 nm, absolute). The MIM
capacitors draw 1 % um of area. The draws follow the order of the devices in the netlist, so
every change of the layout (which renumbers the extracted devices) gives each sample new draws.
A 30-sample sigma is itself uncertain by about 13 % (one sigma), so we design to the sigma
predicted from the sensitivities below.

The present cells are those from before the matching work below. Stage 1, the input pair and
stage 2 were resized for matching, drawn, checked and run through a whole CI run, and the
resize was then taken back for two reasons. With both stages resized the model's gain
against the transistors reached 11.6 % at slow_cold against its 10 % limit (CI run of the
resized cells; 9.2 % with stage 1 alone resized, ``signoff sim`` of the model bench), because
the model bench drives stage 2 alone through copies of stage 1's output gates, and the larger
stage-1 latch and completion pmos change the edges that stage 2 sees inside the amplifier.
And the larger latch capacitors and devices drew 0.11 mW more (1.31 against 1.20 mW on a
copy of ``tdc_sweep`` with 9 conversions at typical, both with the line clears), which would
put the power row over its limit again. The offset therefore stays at its figure on the
present cells, 3.68 ps over the 30 samples with 4.68 ps predicted, and open. Even resized it
was not met: 3.24 ps over 30 samples and 3.11 ps over 300 (``signoff sim --samples 300`` at
typical, 3.30 ps predicted). In what follows "before" is the present cells and "resized" the
cells that were tried.

Sensitivities
~~~~~~~~~~~~~

Each device of the input pair and both stages is shifted by 10 mV of threshold and by 1 % of
mobility in turn (``alter`` of ``delvto`` and ``factuo`` on the model instance, Tin = 0,
typical models without mismatch, extracted stages), and the change of t(b2) - t(a2) is
referred to the input with the gain measured at +-2 ps on the same deck. Altering L on a
compiled instance has no effect, so a one-device deck converts the 2 nm L and 4 nm W draws
into an equivalent threshold for each size, from the drain current at a gate drive of 1.2 V and
a drain voltage of 0.6 V (magnitudes). Each device's sigma is then its sensitivity times the kit's sigma for its size,
and the terms add in root sum of squares.

The linear model holds. Fed with each sample's own draws (printed from the sample's deck),
it reproduces the 30 samples with a correlation of 0.976 on the cells before this change
(3.91 ps predicted against 3.68 ps measured) and 0.966 on the present cells (29 samples,
3.47 ps predicted against 3.04 ps measured). The W and L
conversion matters: taken at 0.8 V instead of 1.2 V it understates the pmos L term and the
correlation falls to 0.93.

The L draw dominates every short-channel pmos: at 0.13 um it is worth 11 to 12 mV of
threshold at any width, against 2.2 to 4.3 mV of threshold sigma, and at 0.2 um it is worth
4.5 mV. For nmos it is worth 1 to 1.5 mV, so area helps there.

By group, in ps at the input (1 sigma), before (the present cells, the last CI run's 3.68 ps)
and with stage 1 and the input pair resized. Both are full runs over the input pair and both stages.

.. list-table::
   :header-rows: 1

   * - Group
     - Before
     - Resized
   * - Input pair, both halves
     - 1.49
     - 0.97
   * - Stage-1 vernier buffers (slow and fast)
     - 1.64
     - 1.29
   * - Stage-1 latches
     - 3.70
     - 2.43
   * - Stage-1 completion gates
     - 1.12
     - 0.95
   * - Stage-1 flag and dummy gates
     - 0.04
     - 0.02
   * - Stage 2, all devices
     - 1.43
     - 1.45
   * - Total (root sum of squares)
     - 4.68
     - 3.39

The largest single terms, per device (each has a twin with the same term):

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Resized
   * - Stage-1 regeneration nmos on the fast side (xlatch_p/xn2b, xlatch_n/xn1b)
     - 2.16 ps (1 um, 0.18 ps/mV)
     - 0.42 ps (4 um, 0.07 ps/mV)
   * - Stage-1 input switch on the fast side (xlatch_p/xn2a, xlatch_n/xn1a)
     - 0.89 ps (0.11 ps/mV)
     - 1.39 ps (0.17 ps/mV)
   * - Input pair output pmos (xo_p1)
     - 0.87 ps (6/0.13 um)
     - 0.47 ps (9/0.2 um)
   * - Stage-2 regeneration nmos on the fast side
     - 0.85 ps
     - 0.86 ps
   * - Other stage-1 regeneration nmos (xlatch_p/xn1b, xlatch_n/xn2b)
     - 0.81 ps
     - 0.43 ps
   * - Stage-1 regeneration pmos (xlatch_p/xp1b, xlatch_n/xp2b)
     - 0.76 ps
     - 0.67 ps
   * - Stage-1 buffer output pmos (xo_p), fast and slow
     - 0.73 and 0.68 ps (2/0.13 um)
     - 0.45 and 0.34 ps (3/0.2 um)
   * - Completion-gate pmos (xz_p2)
     - 0.62 ps (2/0.15 um)
     - 0.42 ps (2.6/0.2 um)
   * - Input pair set nmos (xs_n1)
     - 0.58 ps (3 um)
     - 0.44 ps (6 um)

In each latch the regeneration nmos and the input switch on the side of the fast buffer are
in series and carry the head start Tv of that side, so one of the pair sets how far the node
falls before the slow edge arrives. Once the regeneration nmos was four times wider, the
input switch became the narrow device of the stack and its sensitivity rose from 0.11 to
0.17 ps/mV.

What was tried
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Resized
     - Why
   * - Stage-1 regeneration nmos (xn1b, xn2b)
     - 1/0.13 um
     - 4/0.13 um
     - threshold and mobility sigma halved
   * - Stage-1 latch MIM
     - 4.0 by 4.0 um
     - 6.0 by 6.0 um
     - holds tau1 and G1 with the stronger regeneration
   * - Stage-1 buffer output pmos (xo_p)
     - 2/0.13 um
     - 3/0.2 um
     - L draw
   * - Completion-gate pmos (xz_p1, xz_p2)
     - 2/0.15 um
     - 2.6/0.2 um
     - L draw
   * - Input pair output pmos (xo_p1)
     - 6/0.13 um
     - 9/0.2 um
     - L draw
   * - Input pair set nmos (xs_n1)
     - 3/0.13 um
     - 6/0.13 um
     - threshold sigma

Resized, stage 1 was 31.90 by 59.14 um. On the extracted stage alone (``signoff run`` of
``signoff/ta_stage1.toml``) G1 is 4.68 / 4.78 / 4.95 / 4.18 at typ / slow_hot / slow_cold /
fast_cold, against 4.55 / 4.69 / 4.86 / 4.11 before, so fast_cold rises by 1.7 % and
slow_hot by 1.9 %. The law fits of ``ta_transfer`` give G1 4.25 / 4.49 / 4.67 at typ,
slow_hot and slow_cold.

The stage-1 latency moved little (development deck of the input pair and both extracted
stages at Tin = 0 and +-9.8 ps). From a to the later of a1 and b1 it is 1.006 to 1.035 ns at
slow_hot (1.027 to 1.055 ns before) and 0.619 to 0.647 ns at typ (0.616 to 0.644 ns). The
input pair is slower, from ref to a 135 ps at slow_hot (114 ps before) and 101 ps at typ
(84 ps), because of the larger set nmos and output pmos; the arm latch is unchanged, so the
input pair arms as before. From ref to the later stage-1 output the total is the same at
slow_hot (1.142 to 1.170 ns) and 20 ps longer at typ.

The two-stage transfer (``signoff sim`` of ``ta_transfer``, extracted stages) before (the
last CI run) and resized:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain, before
     - gain, resized
     - gain_flatness, before
     - gain_flatness, resized
   * - typ
     - 32.4 to 36.9
     - 32.1 to 37.3
     - 13.6 %
     - 15.3 %
   * - slow_hot
     - 35.4 to 37.3
     - 35.5 to 37.3
     - 4.8 %
     - 4.9 %
   * - slow_cold
     - 35.0 to 37.7
     - 34.7 to 37.2
     - 6.9 %
     - 6.4 %
   * - fast_cold
     - 27.2 to 37.5
     - 27.0 to 37.0
     - 37.1 %
     - 35.6 %

The flatness at typ grows because stage 1 gives a little more at 10 ps, so stage 2 sees a
larger input there. ``tdc_timing`` at slow_hot (``signoff sim``, both runs made for this
comparison) loses the same three cases as before (those after -50, -20 and +20 ps) and gives a
worst conversion of 3.276 ns and a worst reset of 3.972 ns where cases convert, against 3.278
and 3.974 ns on the cells before.

Attempts
~~~~~~~~

Every figure is from ``signoff run`` of ``signoff/ta_stage1.toml`` (extracted, G1 at typ /
slow_hot / slow_cold / fast_cold) unless named otherwise. na is the input switch, nb the
regeneration nmos, C the side of the MIM.

.. list-table::
   :header-rows: 1

   * - Stage-1 latch
     - G1
     - Result
   * - na 2 um, nb 1 um, C 4.0 um (before)
     - 4.55 / 4.69 / 4.86 / 4.11
     - fast_cold / slow_hot 0.876
   * - na 4 um, nb 3 um, C 5.5 um
     - 4.98 / 4.86 / 4.69 / 4.59
     - a wider input switch costs G1 at the slow corners (fast_cold / slow_hot 0.94), not kept
   * - na 2 um, nb 3 um, C 5.5 um
     - 5.14 / 5.22 / 5.38 / 4.59
     - tracking kept (0.879), G1 too high
   * - na 2 um, nb 3 um, C 5.0 um
     - 4.35 / 4.33 / 4.42 / 3.93
     - under the row's 4 at fast_cold
   * - na 2 um, nb 4 um, C 6.0 um
     - 4.69 / 4.74 / 4.87 / 4.21
     - ``ta_offset`` 3.86 ps over 30 samples (new draws)
   * - na 2 um, nb 4 um, C 5.9 um
     - 5.08 / 5.15 / 5.37 / 4.52
     - the cell is 0.3 um narrower, the slow buffer's output loses 0.7 fF and Tv falls
   * - na 2 um, nb 4 um, C 5.55 um
     - 4.84 / 4.90 / 5.03 / 4.35
     - G1 too high
   * - nb 4 um, C 6.0 um, pmos at 0.2 um, input pair (resized cells)
     - 4.68 / 4.78 / 4.95 / 4.18
     - fast_cold / slow_hot 0.874
   * - as resized, na 4 um
     - 4.49 / 4.38 / 4.19 / 4.15
     - slow_cold falls by 15 %, not kept
   * - as resized, na 3/0.2 um
     - 4.65 / 4.64 / 4.39 / 4.23
     - slow_cold falls by 11 %, not kept
   * - as resized, regeneration pmos 3/0.2 um
     - 4.19 / 4.11 / 3.97 / 3.92
     - under the row's 4 at two corners, not kept
   * - as resized, only the fast side's input switch at 4 um
     - 3.86 / 3.78 / 3.82 / 3.58
     - fast_cold / slow_hot 0.95 and G1 under 4, not kept
   * - as resized, na 4 um, buffer output pmos 6/0.2 um
     - 3.89 / 3.71 / 3.32 / 3.73
     - a faster edge into the latch makes it worse, not kept
   * - as resized, na 4 um, buffer output pmos 2/0.2 um
     - 4.92 / 4.87 / 4.85 / 4.43
     - fast_cold / slow_hot 0.91
   * - as resized, na 4 um, buffer output pmos 1.5/0.2 um
     - 5.31 / 5.32 / 5.45 / 4.68
     - tracking back to 0.88, G1 too high
   * - the same, C 5.5 um
     - 5.55 / 5.55 / 5.75 / 4.84
     - the cell is 0.1 um narrower and Tv falls, G1 higher still
   * - the same, C 5.0 um
     - 4.19 / 4.12 / 4.13 / 3.78
     - tracking 0.92 at the lower gain, not kept

The input switch cannot be made larger without breaking the gain over the corners, even on
the fast side alone, and it became the largest term. A slower edge from a weaker buffer pmos
restores the tracking only at a G1 about 15 % too high, and with a smaller MIM to bring G1
back the tracking is lost again. A longer regeneration pmos does the
same. With the switch at 2 um, a regeneration nmos of 3 to 6 um gives nearly the same sum
for the pair, because the narrower device of the stack takes the sensitivity.

The 30 samples on the resized cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ta_offset`` on the resized cells (extracted stages) gave 29 samples with a sigma of
3.04 ps, and sample 26 lies beyond the bench's +-12 ps search: Tout is -19.8 ps at Tin =
+12 ps. Swept by hand with that sample's draws, its stage 1 crosses zero at +7.8 ps and the
two stages at about +12.6 ps. The linear model gives +11.9 ps: +4.6 ps from the stage-1
latches (the input switches xlatch_p/xn2a +1.53 ps, xlatch_n/xn1a +1.40 ps and xlatch_p/xn1a
+1.13 ps), +2.6 ps from the stage-2 latches, +2.0 ps from the stage-1 fast buffers and
+1.4 ps from the completion gates. It is a tail sample (3.5 sigma of the predicted 3.39 ps)
with many terms of one sign, not a failure of the circuit. The bench then searched to
+-12 ps only, so the row read "not measured"; it now searches to +-20 ps.

Before this change the worst of the 30 samples was sample 24 at +7.91 ps (predicted
+9.16 ps), with +7.99 ps from the stage-1 latches, of which +4.23 ps came from one
regeneration nmos (xlatch_n/xn1b, 1 um).

With stage 1 resized, the stage-1 input switches (1.39 ps each) and the stage-2 latches
(1.37 ps together) were the largest terms, and at 3.39 ps the predicted sigma was still above
the 3 ps limit and the 2.4 ps target.

Stage 2
~~~~~~~

With stage 1 resized, stage 2 added 1.45 ps at the input, and 1.37 ps of it came from the two
latches. In each latch the regeneration nmos on the fast side (xlatch_p/xn2b and
xlatch_n/xn1b, 0.5 by 0.15 um) took 0.86 ps alone, the one on the slow side 0.34 ps, the
regeneration pmos 0.19 ps and the input switch on the fast side 0.17 ps. The ratio of the
nmos regeneration strength to the pmos one and to the input switch sets how tau2 follows the
corners, so the pair can only grow together, with the MIM grown to hold tau2.

Every figure below is G2 from ``signoff run`` of ``signoff/ta_stage2.toml`` (extracted, typ /
slow_hot / slow_cold / fast_cold) unless named otherwise. nb and pb are the regeneration nmos
and pmos, na the input switch, C the side of the MIM. The stage-2 latency is from the earlier of
a1 and b1 to the later of a2 and b2 on a development deck (input pair and both extracted stages, slow_hot,
Tin = -9.8 ps); Tout is t(b2) - t(a2) on the same run.

.. list-table::
   :header-rows: 1

   * - Stage-2 latch
     - G2
     - Result
   * - nb 0.5/0.15, pb 0.5/0.15, na 2 um, C 2.9 um (before)
     - 7.52 / 7.28 / 6.81 / 7.76
     - latency 1683 ps, Tout -362.1 ps
   * - nb 2 um, C 5.0 um
     - 4.83 / 4.29 / 3.72 / 5.44
     - under 4 at slow_cold, fast_cold / slow_hot 1.27 against 1.07
   * - nb 2 um, C 6.5 um
     - 5.66 / 5.24 / 4.58 / 6.17
     - fast_cold / slow_hot 1.18
   * - nb 2 um, na 8 um, C 6.5 um
     - 4.33 / 3.85 / 3.08 / 5.03
     - a wider switch costs the slow corners, as in stage 1
   * - nb 1 um, C 3.6 um
     - 5.12 / 4.67 / 4.07 / 5.63
     - fast_cold / slow_hot 1.21
   * - nb 1/0.3 um, C 2.9 um
     - 6.22 / 5.99 / 4.71 / 6.39
     - tracking of fast_cold and slow_hot kept, slow_cold falls to 0.76 of typ (0.91 before)
   * - nb 0.7/0.21 um, C 2.9 um
     - 6.40 / 6.15 / 5.10 / 6.62
     - slow_cold 0.80 of typ
   * - nb 1/0.3 um, pb 0.7/0.21 um, C 2.9 um
     - 6.10 / 5.75 / 4.35 / 6.39
     - slow_cold worse still
   * - nb and pb 1 um, C 4.1 um
     - 4.18 / 3.91 / 3.47 / 4.44
     - the MIM is less than half of the node load, so it must grow by more than the devices
   * - nb and pb 1 um, C 5.2 um
     - 5.25 / 5.06 / 4.62 / 5.40
     - fast_cold / slow_hot 1.07 as before, G2 low
   * - nb and pb 1 um, C 6.8 and 7.0 um
     - none
     - the layout generator stops (xdummy_n/w and xdummy_p/w would need two tracks)
   * - nb and pb 1 um, C 6.6 um
     - 7.05 / 7.00 / 6.54 / 7.04
     - stage 2 1.21 ps, total 3.29 ps predicted; G2 low at slow_hot
   * - nb and pb 0.9 um, C 6.6 um
     - 7.90 / 7.90 / 7.45 / 7.84
     - G2 too high
   * - nb and pb 0.95 um, C 6.6 um
     - 7.45 / 7.42 / 6.96 / 7.41
     - ``ta_transfer`` typ 32.19 to 36.81 (14.4 %), slow_hot 36.39 to 38.33 (5.2 %), but b2 is missing at +15 ps and t(a2) comes 48 ps later
   * - nb and pb 0.97 um, C 6.6 um
     - 7.28 / 7.25 / 6.78 / 7.26
     - latency 1703 ps (20 ps longer), Tout -361.6 ps; ``ta_transfer`` slow_hot 35.47 to 37.44 (5.0 %), fast_cold 26.07 to 33.94 (30.1 %)
   * - nb and pb 0.97 um, na 2.5 um, C 6.6 um
     - 7.15 / 7.08 / 6.54 / 7.18
     - latency 1647 ps, Tout -354.5 ps
   * - nb and pb 0.94 um, na 2.5 um, C 6.6 um
     - 7.40 / 7.34 / 6.80 / 7.42
     - latency 1690 ps, Tout -367.6 ps
   * - nb and pb 0.95 um, na 2.5 um, C 6.6 um (resized cells)
     - 7.32 / 7.25 / 6.71 / 7.34
     - latency 1676 ps, Tout -363.1 ps
   * - as resized, reset pmos xp1r and xp2r 12 um
     - 7.67 / 7.62 / 7.09 / 7.68
     - the reset pmos loads the node, latency 1748 ps
   * - as resized, nb and pb 0.98 um, reset pmos 9 um
     - 7.24 / 7.17 / 6.63 / 7.27
     - latency 1668 ps, Tout -359.2 ps
   * - as resized, nb and pb 0.97 um, reset pmos 9 um
     - 7.32 / 7.26 / 6.72 / 7.35
     - latency 1682 ps, Tout -363.3 ps; ``tdc_timing`` slow_hot resets as the resized cells (worst 3.997 ns), not kept

The wider input switch shortens the stage at slow_hot more than it costs in gain, so with it
the regeneration pair can stay a little narrower (more gain per tau) and the latency ends up
7 ps shorter than before at the same Tout. Each regeneration nmos keeps its offset per mV
(0.054 to 0.058 ps/mV on the fast side) as it grows, so its term falls with the square root
of the area. The slow side's regeneration nmos and the input switch become more sensitive
(0.022 to 0.032 and 0.021 to 0.030 ps/mV).

Sensitivities on the resized stage 2 against stage 2 before (sensitivity run as above, extracted stages,
typical), in ps at the input:

.. list-table::
   :header-rows: 1

   * - Device or group
     - Before
     - Resized
   * - Fast-side regeneration nmos (xlatch_p/xn2b, xlatch_n/xn1b), each
     - 0.86
     - 0.66
   * - Slow-side regeneration nmos, each
     - 0.34
     - 0.34
   * - Fast-side input switch, each
     - 0.17
     - 0.21
   * - Regeneration pmos, each
     - 0.19
     - 0.10
   * - Latches
     - 1.37
     - 1.12
   * - Vernier buffers, slow and fast
     - 0.34 and 0.25
     - 0.37 and 0.27
   * - Completion gates
     - 0.25
     - 0.27
   * - Stage 2, all devices
     - 1.45
     - 1.24
   * - Total with the input pair and stage 1
     - 3.39
     - 3.30

G2 on the extracted stage alone is 7.32 / 7.25 / 6.71 / 7.34 at typ / slow_hot / slow_cold /
fast_cold (7.52 / 7.28 / 6.81 / 7.76 before). The two-stage transfer (``signoff sim`` of
``ta_transfer``, extracted stages), with the secant gain at +-2 ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain, before
     - gain, resized
     - at 2 ps, before
     - at 2 ps, resized
     - gain_flatness, before
     - gain_flatness, resized
   * - typ
     - 32.1 to 37.3
     - 31.5 to 36.3
     - 32.34
     - 31.59
     - 15.3 %
     - 14.9 %
   * - slow_hot
     - 35.5 to 37.3
     - 35.5 to 37.4
     - 35.54
     - 35.56
     - 4.9 %
     - 5.3 %
   * - slow_cold
     - 34.7 to 37.2
     - 34.5 to 36.9
     - 34.97
     - 35.07
     - 6.4 %
     - 5.3 %
   * - fast_cold
     - 27.0 to 37.0
     - 26.2 to 34.4
     - 27.29
     - 26.26
     - 35.6 %
     - 31.1 %

The gain at fast_cold falls against slow_hot, so the LSB at fast_cold moves away from the
0.8 ps limit (about 0.87 ps from 0.84 ps), and fast_cold's flatness improves from 35.6 to
31.1 %, still open.

``tdc_timing`` at slow_hot (``signoff sim``, extracted stages) on the resized cells against the
run with stage 1 alone resized, conversion and reset time in ns per case:

.. list-table::
   :header-rows: 1

   * - Case (ps)
     - Before
     - Resized
   * - -50
     - 2.852 / 3.872
     - 2.917 / 3.956
   * - -20
     - lost
     - 3.293 / 3.998
   * - -10
     - lost
     - lost
   * - 0
     - 2.842 / 3.926
     - 2.825 / 3.964
   * - 10
     - 3.068 / 3.871
     - 3.052 / 3.852
   * - 20
     - 3.276 / 3.972
     - 3.248 / 3.972
   * - 50
     - lost
     - lost
   * - no input
     - 3.131 / 3.945
     - 3.109 / 3.919

Stage 2 itself is faster (a to the stage-2 outputs 2.565 ns at 0 ps against 2.572 ns), and
the case after -50 ps converted, so two cases were lost instead of three. That case sets the
new worst figures, 3.293 ns to convert and 3.998 ns to reset, above the 3.28 and 3.97 ns of
the cases that converted before. The reset of the -50 ps and 0 ps cases grows by 84 and 38 ps.
The last node to settle is in the delay line in both runs, and a 9 um reset pmos in the latch
(last attempt above) leaves the reset unchanged, so the cause is not the latch's own reset. We
have not traced it further.

``ta_offset`` (30 fixed-seed samples, typical, extracted stages, new draws since the devices
are renumbered) gave 3.24 ps on the resized cells, within the 13 % spread of the 3.30 ps
predicted and above the 3 ps limit. The regeneration pair cannot grow further without a larger
MIM, and 6.6 um is the largest the layout generator routes today. Resized, stage 2 was 36.85 by
54.14 um (36.85 by 55.49 um as drawn now).

Layout
------

Both stages, with their vernier buffers, are drawn by ``layout/ta_stages.py`` from the kit's
SG13_dev PCells (``make layout``). Each stage is a stack of mirrored row pairs (nmos and pmos)
between Metal1 rails: the vernier buffers (slow_a, fast_b, the rst buffer on the axis,
fast_a, slow_b), the latch core, and the rest of the completion, flag and dummy gates. The
right half of every pair holds the twins of the left half at mirrored positions (P and N
swapped, and out1 and out2 swapped inside a latch), every net shares its wiring row with its
twin, and each net that leaves its row takes a Metal3 column mirrored on its twin's. The two
NAND latches share one row pair, each with its out2 half mirrored on its out1 half, so the
latch pair is common-centroid about the axis, and the input devices of the gates that read a
latch node sit beside it. The four MIM capacitors form one row over the core, centred on the
axis. Nets that cross the axis (a and b, rst) are split into two mirrored columns joined on
Metal4.

Both cells are clean in the kit's KLayout deck and match their schematics (``signoff run``
on ``signoff/ta_stage1.toml`` and ``signoff/ta_stage2.toml``, kind analog), and each has two
rows on that stage alone: its gain (a secant over two conversions at +-5 ps for stage 1 and
+-30 ps for stage 2) and its systematic output offset, both on the extracted netlist at the
four corners. The models configuration simulates the extracted stages (capacitance only), and
the drawn cells carry no wire estimates.

Every inner net of both stages carries a text label with its name in the extracted netlist
(``xslow_a_x``, ``pout1`` and so on), so a bench reaches it on the extracted stage whatever
LVS does. The buffer row pair has 1.8 um more on the axis, which the stage-1 dummy gates'
columns needed once the clamps were in; stage 1 is now 1869 um2 and stage 2 1995 um2.

**Latch nodes three times the MIM.** The first drawing gave every net its own track in one
wide channel: 17 to 26 fF of wiring on each stage-1 latch node against a 7 fF MIM, and out1
and out2 of one latch 7 fF apart. The extracted stage-1 gain was 36 and the stage did not
decide at the slow corners. The latch core now sits in one row pair with the reading gates
beside it, and its nodes carry 12.4 to 12.8 fF, out1 and out2 within 0.3 fF. About 3.5 fF of
that is fixed by the PCells (the MIM's top plate and the drain strips of the 8 um reset pmos).

**Offset from the routing.** With twins on different wiring rows and the right half placed
after the longer of its two rows, the input nets a and b differed by 4.7 fF and the slow
buffers' inner nodes by 1 fF. The extracted stage 1 gave -121 and -56 ps at -5 and +5 ps, an
output offset of -88 ps (-13.5 ps at the input), and stage 2 -84 ps. The offset rows were
added then. Mirroring every twin about one axis brought every twin pair within 0.02 fF and the
offsets to 0.8 to 1.8 ps (stage 1) and -0.2 to -0.4 ps (stage 2) at the four corners (last runs of both configurations).

**Wiring on the buffer nodes moves Tv.** Extracted wiring on the slow stacks' inner nodes
(about 5 fF on x and 1.4 to 2.7 fF on each stack node) slows the slow buffer more than the
fast one, so the drawn stages had a larger Tv than the schematic. Larger MIMs first restored
the gain, but they made both stages too slow to decide inside the cycle at slow_hot. The
stage-2 stack is now three units and both MIMs are smaller (3.6 um in stage 2 and 4.0 um in stage 1).

**Gain decks and the first conversion.** A conversion that starts from the power-up state
came out about 36 ps shorter at the stage-2 output than one that follows a conversion and a
reset, whatever its sign, so the stage-2 deck's offset read +33 ps on the schematic. The
deck now runs one unmeasured conversion first, so that each measured one follows a
conversion of the other sign.

Crossings
---------

``make crossings`` runs ``ta_transfer``, ``tdc_timing``, ``tdc_sweep`` and ``tdc_random`` at
five crossings of the specification's ranges through ``benches/crossings/crossings.toml``
(outside CI): slow and cold at high supply (ss, 1.32 V, -40 C), fast and hot at low supply
(ff, 1.08 V, 105 C), and passives against transistors (ff, 1.32 V, -40 C with worst-case
passives; ss, 1.08 V at 105 C and at -40 C with best-case passives), and two more at high
supply (tt, 1.32 V, -40 C; ff, 1.32 V, 105 C with best-case passives). The figures below are
from ``make crossings CROSSING_JOBS=6`` on commit 32b559f (the present cells, stages
extracted, every other block from its schematic), except the gain rows, which come from
``signoff sim`` of ``ta_transfer`` (2.5 ps maximum step) at each crossing on the present deck.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_high
     - fast_hot_low
     - fast_cold_wcs
     - slow_hot_bcs
     - slow_cold_bcs
   * - gain (20 to 60)
     - 38.8 to 50.7
     - 25.1 to 27.9
     - 30.7 to 46.1
     - 30.1 to 31.8
     - 29.0 to 30.8
   * - gain_flatness (at most 20 %)
     - 30.1, missed
     - 10.6
     - 48.8, missed
     - 5.4
     - 6.1
   * - lsb (0.8 to 2.0 ps)
     - 0.893
     - 1.462
     - 0.786, missed
     - 2.000
     - 1.944
   * - monotonic, missing codes, codes spanned
     - 0, 0, 16
     - 0, 0, 15
     - 0, 0, 16
     - 0, 0, 11
     - 0, 0, 11
   * - conversions lost of 81
     - 0
     - 0
     - 0
     - 0
     - 0
   * - conversion / reset (at most 3.5 ns)
     - 1.97 / 2.75
     - 2.04 / 2.78
     - 1.35 / 2.47
     - bench fails
     - bench fails
   * - range cases, valid after reset
     - 0, 0
     - 0, 0
     - 0, 0
     - bench fails
     - bench fails
   * - random_order (24 inputs)
     - 0
     - 1, missed
     - 0
     - 0
     - 1, missed
   * - power over the sweep
     - 1.42 mW
     - 1.01 mW
     - 1.51 mW
     - 0.96 mW
     - 0.96 mW

Power is held at typical only, and the mean is printed here for reference.

At the two crossings at high supply only ``ta_transfer`` was run. At tt, 1.32 V, -40 C
(``typ_cold_high``) the gain is 32.6 to 44.0 and the flatness 34.1 %, and at ff, 1.32 V,
105 C with best-case passives (``fast_hot_high_bcs``) 23.5 to 28.9 and 22.3 %, both over the
limit. The sweep, timing and random-order benches were not run there.

At slow_cold_high, fast_cold_wcs and both crossings at high supply the gain expands as at
fast_cold: stage 1's output range moves little between corners while Tv2 follows the gates
(see "Flatness at the fast corner"). At slow_cold_high stage 2 also leaves two points beyond 10 ps undecided at the
amplifier output. At fast_cold_wcs the gain is highest, so the LSB falls to 0.786 ps and the
15 thresholds lie within -5.9 to +5.1 ps. Inputs beyond about +-5.5 ps then read full scale,
so the converter does not cover its +-10 ps there.

At slow_hot_bcs and slow_cold_bcs ``tdc_timing`` fails as it does at the locked slow corners.
The -10 ps case, which follows -20 ps, is not converted (no sample or rst pulse in its own
cycle), +50 ps reads code 0 with the under flag instead of full scale with the over flag,
and where cases convert the last node settles up to 4.0 ns after the later input edge. At
slow_cold_bcs the case without an fb edge, which follows +50 ps, is lost too.

At fast_hot_low and slow_cold_bcs ``tdc_random`` counts one pair out of order: 0.68 ps reads
9 and 0.73 ps then reads 8, the pair that the flip-flops' history puts out of order at the
locked slow corners (see "The code that depended on the conversion before it").

None of these could become a row of the converter's configuration (its corners carry their
own passives, and the causes are already open there), so all five crossings stand in
``signoff/pending`` under crossing keys, with these figures.

Model
-----

The ``model`` bench (``signoff run`` of the converter's configuration, stages extracted)
measures at each corner the front end's table (input pair and stage 1, against Tin at the
pins), stage 2's own table and the quantizer's 15 thresholds through its flip-flops, writes
``model_params.txt`` and runs the model's code density in Icarus. Its thresholds, at the
amplifier output (Tq = t(b2) - t(a2), ps, a rising sweep of Tq), from the whole CI run
(commit 400c565):

.. list-table::
   :header-rows: 1

   * - Corner
     - therm1 to therm8
     - therm9 to therm15
     - quantizer delay
   * - typ
     - -302.1 -261.7 -222.2 -180.5 -137.9 -96.5 -58.6 -18.2
     - 25.2 64.3 100.6 141.2 183.1 223.6 262.9
     - 420 ps
   * - slow_hot
     - -475.4 -412.0 -348.8 -283.5 -216.8 -151.1 -91.9 -27.4
     - 40.4 102.9 159.9 225.2 290.0 354.5 416.0
     - 530 ps
   * - slow_cold
     - -457.3 -394.9 -333.9 -268.5 -203.4 -138.2 -82.2 -18.4
     - 39.4 101.1 155.4 219.4 283.0 346.2 405.6
     - 599 ps
   * - fast_cold
     - -200.7 -173.9 -147.1 -119.1 -90.8 -62.9 -37.7 -11.3
     - 14.9 40.6 65.0 91.8 119.6 147.1 173.5
     - 276 ps

The model's DNL is 0.191, 0.136, 0.148 and 0.164 LSB (typ, slow_hot, slow_cold, fast_cold),
each with a three-sigma estimate error of 0.035 to 0.036 LSB from 131072 samples, and its
gain differs from the two-stage transistor run by +3.0, -2.5, +3.7 and +4.3 %, worst at
2 ps. Its LSB is 1.116, 1.606, 1.550 and 0.874 ps. The outer thresholds lie up to 12 ps
further out than before the line clears (see "Power"). At the slow corners stage 1 never flags
within the front end's +-80 ps, so its flag limit is put at +-160 ps and stage 2 flags the
range there (at 139 ps of stage-1 output).

The quantizer search starts with one prediction run of two conversions, at -600 ps (line_n
runs to its end first) and at +600 ps (line_p). The deck prints the rising edge of every tap
and of both line clocks, and from them each threshold follows but for the flip-flops' setup
offset: therm(9 - k) near C_n - D_nk and therm(8 + k) near D_pk - C_p, where D is the delay of
tap k after its own line's input and C the delay of the line clock after the opposite input.
One round then probes each threshold three times, at offsets spread over -0.5 to +0.75 taps
about its prediction (interleaved along the line, so that neighbours fill each other's
gaps), and bisection narrows every bracket to 0.5 ps. Every run starts with a warm-up
conversion at -600 ps, so each probe follows a lower Tq, as in one long ascending run.

The prediction alone is not close enough for a bisection over a few picoseconds. On the
cells before the line clears (``signoff sim`` of the bench alone at typical) the thresholds
lay 9.1 to 13.2 ps above their prediction on line_p and -2.6 to +2.0 ps on line_n: the setup
offset differs between the lines, because in a rising sweep a line_p flip-flop goes from 0
to 1 and a line_n one from 1 to 0 (the flip-flop history). With the line clears the outer
line_n thresholds moved a further 12 ps outward against their prediction, because a blocked
launch loads the later input less and its line clock comes earlier, while at +-600 ps the
opposite line still launches. A version that bounded one setup offset a line and bisected
inside windows of 8 to 12 ps around the predictions was tried first: on the present cells
its windows missed the outer thresholds, each fell back to its own bracket, and the search
took eleven rounds and 16 minutes of CPU at typical. The offset round of three probes needs
no such assumption.

The search takes seven rounds in a row (the prediction, the offset round and five bisection
rounds at typical), against eight for the coarse grid of 21 points and seven bisection
rounds before it, and simulates about 125 conversions of 2.7 ns against 145 of 3.1 ns, with
rst 1.1 ns after the later edge against a quantizer delay of at most 0.62 ns (slow_cold).

With the planted half-width tap (``tests/faults/half_width_tap.patch``: the r inverter of
line_p's fourth tap at half width) the thresholds of therm12 and therm14 move by about
+15 ps and those of therm13 and therm15 by 2 to 6 ps at typical (``signoff sim`` on a patched
copy of the cells of the first landing), and the model's DNL reads 0.450, 0.469, 0.485 and
0.423 LSB (typ, slow_hot, slow_cold, fast_cold; the fault's run in the whole CI run on commit 400c565,
present cells). The tap's weak
cross-coupling to the other chain pulls its r node up with the other chain's f edge, which
holds the shift near 0.4 LSB, so the fault stays under the 0.6 LSB limit and escapes
``model_dnl``. It is kept as a listed escape.

The planted shared tap (``tests/faults/shared_tap.patch``: line_p's fourth flip-flop takes
its data from tap 5, as a wiring slip would) makes therm12 flip together with therm13, so
code 12 is never read and the codes on either side take its width. The model's DNL then
reads 1.180 LSB at slow_cold (``signoff sim`` of the model bench on a patched copy of the
present cells), against 0.148 LSB without the fault. In the whole CI run on commit 400c565 it reads
1.113, 1.175, 1.180 and 1.159 LSB (typ, slow_hot, slow_cold, fast_cold), and the fault is
caught by ``model_dnl`` at every corner (see "CPU time").

CPU time
--------

One ngspice thread a run, 20 ps maximum step (2.5 ps in ``ta_transfer``), breakpoints every
2 ps within about 40 ps of each input edge. The figures below are from the whole CI run (``.ci/run`` on a clean
clone of commit 400c565, 8 cores, nothing else running on the machine). Wall time is from each
run folder's creation to its last file; CPU is the user and system time of each ngspice or
Icarus process, read from ``/proc`` every 10 s from the eleventh minute of the run, so runs
that ended before then have a wall time only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time a run (typ, slow_hot, slow_cold, fast_cold)
     - CPU a run
     - CPU per simulated ns
   * - ``tdc_sweep`` (81 conversions, 337 ns)
     - 1589, 1464, 1573, 1787 s
     - 1577, 1454, 1565, 1775 s
     - 4.3 to 5.3 s
   * - ``tdc_timing`` (109 ns)
     - 429, 367, 406, 471 s
     - 419 s (typ), 463 s (fast_cold); slow corners not sampled
     - 3.8 to 4.2 s
   * - ``tdc_random`` (24 conversions and two clocks, 105 ns)
     - 403, 360, 400, 482 s
     - 401, 358, 398, 473 s
     - 3.4 to 4.5 s
   * - ``ta_transfer`` (129 ns, 20 ps maximum step then)
     - 123, 96, 114, 122 s
     - not sampled
     - at most 1.0 s (wall)
   * - ``ta_offset`` (one sample, 3 to 5 conversions)
     - 12 to 28 s a sample, 509 s for the 30 samples at typ
     - not sampled
     -
   * - ``ta_noise``
     - 14 to 17 s
     - not sampled
     -
   * - ``model`` (front end 121 ns and stage 2 121 ns beside the quantizer's predicted search,
       about 125 conversions of 2.7 ns, then 131072 model conversions in Icarus)
     - 1159, 1123, 1091, 1053 s, at a lower priority than the converter benches
     - 775 to 825 s (from the fault runs below, which were sampled whole)
     - about 1 s (delay line alone)
   * - ``encoder_flow`` (synthesis, place and route of the encoder)
     - 72 s
     - not sampled
     -

``ta_transfer`` now runs with a 2.5 ps maximum step, because the 20 ps step read the gain at
1 and 2 ps about 2.5 % high, and that gain is the flatness's reference (16.4 % against
13.6 % at typical). Alone (``signoff sim`` of one corner, with other runs on the machine) it
took 266, 282, 285 and 250 s of wall time and 266, 281, 284 and 250 s of CPU for 128.6 ns at
typ, slow_hot, slow_cold and fast_cold, 1.9 to 2.2 s of CPU a simulated ns.

The model bench alone (``signoff sim`` of one corner, nothing else on the machine) took 182 s
of wall time at typical on the cells before the line clears. On the present cells it took
209 s (slow_hot), 237 s (slow_cold) and 252 and 262 s (fast_cold, two runs), so it is over
the 4 minutes set for it at fast_cold by up to 22 s; typical was not rerun on these cells. The offset round is its longest step
(77 s at fast_cold, against 15 s for the prediction, 28 s for each of the five bisection
rounds and 27 s for the code density in Icarus), because its 45 probes run as three runs of
15. As five runs of 9 probes the bench took 236 s (typ), 207 s (slow_hot), 208 s (slow_cold)
and 217 s (fast_cold) alone, for 710 to 810 s of CPU a corner as before and the same 15
thresholds to 0.1 ps. In the whole CI run on that change (commit 2424dc3) the model bench
took about 1000 s of CPU a corner against about 800 s before, the faults' step 1133 s against
831 and 950 s, and CI 3350 s (56 minutes), close to the hour that CI must stay within. The
change was taken back: CI time is the purpose of the bench's 4 minutes, and the bench runs
alone only outside CI. In CI it runs at a lower priority (``nice``) beside the converter
benches and takes what they leave, so its wall time is about half of the spec step but it
does not lengthen it.

A second whole CI run on a clean clone of the next commit, which changed only documents and
the pending list's text, took 2891 s (48 minutes) and 20450 s of CPU with the same figures in
every row, so the same work varies by about 10 % in both between runs on this machine. The
first run took 3187 s (53 minutes) of wall time and 22600 s of CPU (user, nice and system time
of the whole machine over the run, from ``/proc/stat`` every 30 s): 58 s and about 180 s of CPU to
build, test and sign off both stage configurations, 2179 s and about 15,200 s of CPU for the
converter's rows, set by the four sweeps of 24 to 30 minutes, and 950 s and about 7,200 s of
CPU for its three faults, the model bench of the half-width tap and of the shared tap at every
corner (3294 s and 3100 s of CPU) and the vernier swap on the stage-1 gain (about 20 s). The
machine was busy on 7.0 of its 8 cores over the spec step and 7.6 over the faults, so CI is set
by its CPU: on 8 cores it cannot take less than 20450 / 8 = 2556 s to 22600 / 8 = 2825 s
(43 to 47 minutes) however the runs are ordered or split, and the aim of 30 minutes needs the
CPU to fall by 30 to 36 %, to 14,400 s. The four sweeps are 28 % of it and the two faults' model benches another 28 %. The
whole converter costs 3.4 to 5.3 s of CPU a simulated ns against a target of 2 s; the delay
line (about 500 MOS on two complementary chains a line and 34 flip-flop loads) is the largest
part.

The whole CI run on a clean clone of commit e6aaf72, with the same benches and figures, took
5307 s (88 minutes) of wall time and 38202 s of user CPU, over the hour that CI must stay
within: 3495 s for the converter's rows and 1732 s for its faults. Each bench's wall time in
that run (typ, slow_hot, slow_cold, fast_cold, from each run folder's creation to its last
file) was 2471, 2206, 2486 and 2730 s for ``tdc_sweep``, 705, 587, 640 and 853 s for
``tdc_timing``, 712, 652, 690 and 768 s for ``tdc_random``, 400, 406, 429 and 392 s for
``ta_transfer`` and 1765, 1716, 1638 and 1622 s for the model bench, 52 to 77 % longer than in
the run on commit 400c565 above. ``ta_transfer`` alone (``signoff sim`` at typ, nothing else on
the machine) took 318 s of wall time and 319 s of CPU in the same session against 266 s before,
so the machine of that run was slower by about a fifth for one run and by more with all its
cores busy; the work is the same.

Attempts to shorten CI, each recorded with its run:

1. Transient truncation tolerance (``trtol``) 1 (the converter decks' setting), 3 and 7 on
   ``tdc_sweep`` at typ, run outside CI on copies of the converter: 1217, 1193 and 1204 s of
   user CPU, the same codes. No gain; not taken.
2. Trapezoidal integration with ``trtol`` 3 on ``tdc_sweep`` at typ: 1232 s of CPU. No gain;
   not taken.
3. ``reltol`` 1e-3 against the decks' 1e-4 on ``tdc_sweep`` at typ: 855 s of CPU (-29 %),
   but 2 of the 81 codes moved (4.25 ps read 11 instead of 12, 6.5 ps read 13 instead of 14)
   and ``tdc_random`` at slow_cold read 1 out of order instead of 2, so the looser tolerance
   changes what the bench measures. Not taken. The same setting on the quantizer of the model
   bench (with six rounds to 1 ps) had halved its time on the cells of the first landing but
   moved the thresholds by up to 5.4 ps.
4. The planted vernier swap is aimed at the stage-1 gain row (one stage simulated alone,
   about 20 s) instead of the four ``ta_transfer`` runs of the converter. Taken.
5. The model bench runs its own ngspice processes at a lower priority and the longest benches
   are listed first, so that the sweeps have the cores. Taken; the spec step's wall time did
   not change (2157 s before, 2179 s after), since ``signoff`` starts the benches in its own
   order and the step is bound by its CPU.
6. The model bench's offset round as five runs of 9 probes instead of three of 15: the
   bench alone within 4 minutes at every corner, but CI took 3350 s with its faults' step at
   1133 s (see above). Taken back.

Earlier the model bench ran its three block decks side by side, bisected each quantizer round
as three runs at once and moved to a predicted search with a 2.7 ns cycle, from 10 to 13
minutes a corner to 3 minutes alone, and the line clears halved the delay line's activity.
The 30-minute aim is not met; it is listed as open in the pending list (``ci_wall_time``).

Step halving
------------

On the cells of the first landing, two runs at typical were repeated with the maximum step halved to 10 ps and the breakpoint
spacing halved to 1 ps (plain ngspice on the decks that ``signoff sim`` wrote; 1559 s of CPU
for the halved sweep against 1293 s).

* ``ta_transfer`` (rst 3.2 ns after ref): Tout2 moved by at most 1.03 ps within +-10 ps, which
  is 0.030 ps at the input with a gain of 34, and by at most 2.5 ps (0.07 ps at the input) at
  +-11 to +-15 ps. Tout2 is printed to 0.01 ps.
* ``tdc_sweep``: 80 of the 81 codes were the same. At -6.25 ps the code read 2 instead of 3,
  so the 2 to 3 transition lies within the step error of that sweep point. A sweep in 0.25 ps
  steps cannot resolve a transition's move to 0.05 ps, so the amplifier figure above is the
  one that bounds it; the delay line's share (its thresholds at the amplifier output, divided
  by the gain) was not run on its own.

Design failures
---------------

Front end and amplifier stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Vernier offset from a capacitor.** The first cut made each slow buffer the fast buffer
with a MIM capacitor on its inner node, so Tv tracked the capacitor and the large capacitor
slowed the reset. Both buffers are now the same two-gate buffer, and they differ only in the
timed pull-down of the first gate, with equal output loads. The fast buffer has one 2 um by
0.13 um nmos over a 2 um footer; the slow buffer has a stack of short-channel 1 um units (two
and the footer in stage 1, three and the footer in stage 2), so that Tv follows the gates over
the corners (see "Gain over the corners").

**Completion gate on the common sag.** The skewed NAND2 switched at 0.51 V for one input and
0.59 V for both, above the latch's metastable voltage of 0.50 V, and its weak pmos rose
slowly. The completion gate's pmos sources now sit on the other latch output, so it reads
the difference between the two nodes and not their common sag.

**Stronger latch stacks killed the gain.** Wider latch input devices let the first node fall
before the second input arrived, and G1 fell to 1.8. The gain of this latch comes from a slow
pull-down of a large node, so its latency grows with tau. The latch node capacitors are now
4.0 um by 4.0 um (stage 1) and 3.6 um by 3.6 um (stage 2), sized on the extracted layout.

**Second rising edge after rst (L1).** The latch nodes were still low when rst ended, because
the pull-down fought the reset pmos. Each latch now has a direct reset pmos and an nmos footer
cut by rst, every vernier buffer output and every completion output is forced low by rst, and
the stage nodes are idle 190 ps after rst rises (425 ps at slow_cold).

**Latency over budget (open, five attempts).** In the first landing stage 1 took 0.57 ns
against 0.35 ns and stage 2 1.0 to 1.19 ns against 1.0 ns. Five attempts were made on copies
of the cells. The completion gate of the first is now in the cells, with its reset fixed
(below); the others were not kept:

1. A faster completion gate (short-channel pmos, stronger second stage) brought stage 1 to
   0.46 ns and stage 2 to 0.83 to 1.02 ns at the same gain (typical), because about 0.34 ns of
   stage 1 was the completion gate. At slow_cold its internal node did not reset within the rst
   pulse and the next conversions failed.
2. A precharged completion gate gave 0.42 and 0.78 to 0.99 ns at typical, but at fast_cold the
   gain at 10 ps was 45 % above its 2 ps value and at slow_cold the gate could not precharge
   within rst.
3. A new split (G1 about 5.2, Tv2 about 209 ps with a larger stage-2 capacitor) met the
   fast_cold flatness (14 %) with 0.36 and 0.97 to 1.10 ns at typical, but with short-channel
   slow devices Tv grew to 87 and 375 ps at slow_cold and the gain fell to 8.

4. A stronger completion clear (the rst-gated pull-up of the gate's middle node at 3 um, the
   output nmos at 3 um in stage 1 and 2 um in stage 2) with a shorter rst pulse (the width
   nmos of ``reset_gen`` at 0.13 um): on ``tdc_timing`` (schematic) the conversion grew by
   about 50 ps at every corner, the end of rst moved by less than 20 ps, and the range cases
   failed twice at slow_hot.

5. A completion pmos pair twice as wide (4 um by 0.15 um) in both stages, because on the drawn
   stages the completion node rose 450 ps (stage 1) and 580 ps (stage 2) after the winning
   latch node crossed mid-rail at slow_hot: the wider pair loaded the latch nodes, the gain
   rose to 40 to 48 at typical, and at slow_hot and slow_cold every second conversion of
   ``tdc_timing`` was lost (extracted).

On the drawn stages the winning latch node falls only as fast as the regeneration nmos can
discharge the MIM and the wiring, and the completion gate waits for it. Three sizings of
stage 2 were run on the extracted core at slow_hot (``ta_transfer``): five units and a
7.2 um MIM, four units and 5.8 um, both with 0.5 um regeneration devices, did not decide inside
the cycle; 0.7 um regeneration devices decided but gave a two-stage gain of 16 to 18. Three
units and a 3.6 um MIM (with a 4.0 um MIM in stage 1) decide at every corner with a gain of
28 to 38, and are the present sizes.

The latency of this latch is set by the slew of its large node, so at a fixed Tv2 stage 2
cannot be made much faster without a new latch (a pull-down current large against the
regeneration gm). With the short-channel slow stacks Tv2 came down from 170 to 128 ps and
stage 2 from 0.85 to 1.07 ns to 0.72 to 0.97 ns at typical (development bench).

**Completion gate stuck on through a short rst (attempt 1 at slow_cold).** The fast
completion gate's pmos pair (2 um by 0.15 um, 0.3 um2 for matching) held its middle node
high against the 0.5 um rst nmos while the latch nodes were still apart, so at slow_cold the
output cleared only after the latch had recovered, 550 ps after rst rose, and the next stage
fired again once rst had ended. The rst nmos is now 1.5 um, the stage's local rst buffer
8 um by 8 um, and the latch reset pmos 8 um (stage 1) and 6 um (stage 2), so each latch node
is back high within the pulse.

**First conversion after reset one code off.** ``tdc_sweep`` read code 1 at -10 ps for its
first conversion and 0 for the next ones (typical, extracted stages), and 4 then 3 at
slow_cold, so ``monotonic_typ`` counted one decrease. The first conversion after a long reset
came out about 70 ps shorter at the stage-2 output (about 2 ps at the input). In a saved run
of the first two conversions, the only stage nodes that differed before the two ref edges
were the inner nodes of the slow stacks: after power-up they sat at +0.18 V (stage 1) and
+0.29 V (stage 2), after a conversion at -0.22 V and +0.09 V, because they float once the
stack is off and each conversion's falling input couples them down. Their start voltage sets
how much charge the stack must move, so it moves Tv.

Each inner stack node now has a 0.3 um by 0.5 um nmos to vss whose gate is the buffer's own
node x, so the node is held at vss whenever the buffer is idle and released only while x
falls. Clamps gated by rst, or by the stage's delayed rst, were tried first and always
released before something moved the node again: the falling latch input couples into the
first stack node through about 0.6 fF of wiring, and at the slow corners stage 2's inputs fall
after the delayed rst has ended. Clamps during rst also fought the pull-up of x. The clamps
raise Tv, so the stack units were widened instead of enlarging the MIMs, which would have
slowed the latches (stage 1 from 1 to 1.75 um, stage 2 from 1 to 1.05 um; at 1.3 um in
stage 2 its gain rose to 9.3 and its latency to 1.78 ns). On the extracted stages the first
conversion at +9.8 ps now differs from a later one by -0.05 to +0.10 ps at the stage-2 output
(under 0.01 ps at the input) at the four corners, against -54 to -64 ps before (development
runs of the input pair and both stages). The stage-1 gain row is now 4.11 at fast_cold against
its floor of 4.

**Input pair armed after its edge.** At slow_cold, with rst ending about 0.4 ns before
the next ref edge, the arm latch of one half was set while its input was already rising, and
the set gate then fired on the arm instead of on the input edge (a rose 285 ps after ref).
The arm latch is now set only through a pmos pair gated by the input and by rst, so only while
both are low, and cleared by rst itself, with a weak keeper. An input that is already high when
rst ends cannot arm its half, so it is dropped rather than converted late. On a bench of the
input pair loaded by stage 1, a fires on time when rst ends at least 100 ps (typical) or
200 ps (slow_cold) before ref, and the edge is dropped when rst ends less than 60 or 100 ps
before it. In between a can still be late (650 ps at most, with rst ending 110 ps before ref at
slow_cold); this race belongs to any arming, and in the converter rst ends at least 0.35 ns
before the next ref edge at every corner.

**Input pair over budget.** ref to a was 77 ps against 60 ps. With the arm in place of the rst
device in the set gate's stack it is 65 ps, and a falls 79 ps after rst (it was 152 ps) with a
direct rst nmos on the output and a 4 um pull-up on the set node.

**Stage-2 gain expansion at fast_cold (open, fourteen attempts on the development deck, two
drawn).** The stage-1 output range is the same at every corner, while Tv2 shrinks with the
gates to 58.8 ps at fast_cold, so x2 reaches 0.70 at 10 ps and stage 2 alone expands by
25 %. Keeping x2 near 0.5 there by size needs a Tv2 and tau2 about 1.4 times larger at every
corner, and 0.2 to 0.3 ns more stage-2 latency at slow_hot. No MOS choice of length, stack,
oxide or capacitor changed how Tv2 and tau2 move between the corners by more than 10 %, and a
poly resistor fixes only Tv2. The attempts and their figures are under "Flatness at the fast
corner". Test: ``gain_flatness`` at every corner and at the crossings.

Delay line, flip-flops and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Taps too slow for two gates.** A non-inverting tap of two gates measured 93 ps. A tap is now
one inverting stage on each of two complementary chains (r rising, f falling), kept aligned by
weak cross-coupled inverters, and every flip-flop takes the rising node r, so every flip-flop
sees rising data and one setup time (the second review's first case). The f nodes carry a
replica of the flip-flop's input gate. Ttap is 37.4 to 40.0 ps.

**Gated supply rails for clearing the taps.** These made the taps 33 to 45 ps, because the
rail sagged 90 mV under the 0.7 mA drawn while the edge travels. rst then pulled every r node
low against its driver, and each f node followed through its own inverter. That fight cost
about 1 pJ a conversion, and the lines are now cleared from their launch (see Power).

**Alternating 28 and 44 ps taps.** The pass-gate half of the launch split had a slow edge.
Resizing the split inverter brought every tap to within 1.5 ps of the mean.

**TSPC clock to q above 115 ps.** With the data nmos above the clock nmos, the falling middle
node pulled the floating input node down through the gate overlap and stalled its own
discharge. The clock nmos now sits above the data nmos.

**Flip-flop history (open).** Each threshold depends on the flip-flop's previous state by 12 to
15 ps at the amplifier output (about 0.35 LSB), seen as the difference between an ascending
and a descending sweep of t(b2) - t(a2). Data arriving in the aperture leaves the middle node
partly discharged, and the output stage then settles from its old state. A stronger data nmos,
a weaker output stage and no keeper each left 7 to 13 ps, and smaller evaluate and output
devices (tried for power) moved the 7 to 8 threshold by more than 5 ps and made the history
worse. A clocked comparator of the two tap nodes was too slow to decide (64 ps after the
clock) and gave bubbles. Thresholds 8 and 9 sit at -19.5 and +19.0 ps (mean of both sweep
directions, delay line alone, typical), within 1 ps of +-Ttap/2.

**Second sample after rst.** The line clocks fall only after rst, because a2 and b2 clear late,
so sample fired again. An arm latch on each line clock and one on sample stop this until both
inputs are idle.

**Sample six gates after the later edge.** sample went through the flag clock, an inverter
and a disarm latch. It is now a NOR2 of the two gated line clocks and also clocks the two
flag flip-flops; the gated-clock stack was widened from 2.4 to 2.7 um to keep the line clocks
where they were. The later of a2 and b2 to sample is 0.25 ns at typical and 0.21 ns at full
scale (it was 0.37 ns).

**rst 400 ps wide, then 230 ps (open).** The pulse first waited for the loop through sample's
own clear; a disarm latch on the trigger fixed that. The pulse latch then did not latch
(its feedback node fell before the latch output did), so the width came from the trigger's
recovery; a stronger pull-down and a 0.25 um long width device make it latch now. The rst
driver was larger than its load and driven at a fanout of about five; it is now 28 um by 12 um
from an 8 um by 4 um stage. Sample to the end of rst is 0.45 ns at typical against 0.25 ns:
rst starts 0.22 ns after sample and is 0.23 ns wide, and the width cannot come down while
the stages need about 170 ps (typical) to 280 ps (slow) to clear their outputs, because the
reset path does not watch them (attempt 4 above).

**Power over the limit.** 1.46 mW at typical against 1.2 mW (four
back-to-back conversions at Tin = 0, development run with one supply a block): delay line
0.92 mW (taps 0.51, flip-flops 0.12, line clocks 0.11, rst buffers 0.11), stage 1 0.15,
stage 2 0.18, reset_gen 0.14, input pair 0.09. The attempts were removing the f-node rst
helpers (no saving alone, because the tap current while rst pulls r against its pmos stayed
at 0.1 to 0.14 mW, but the taps got faster), then scaling every tap device by 0.85 on that
speed (together 0.11 mW less, Ttap unchanged at 38.6 ps), and smaller flip-flop devices
(rejected, above). What is left is the switching of 38 tap nodes (about 0.4 mW) and the rst
distribution (about 0.25 mW). The line clears
from the launch and the blocked launch of the later line brought the sweep's mean to
1.195 mW (see Power).

**Power in lock over the limit (open).** The row judges the highest conversion of the sweep,
and near Tin = 0 both lines run their whole length (see Power): 1.391 mW at typical
(``tdc_sweep``, ``signoff sim`` at typ, stages extracted). A run of the whole converter with a
supply a block and Tin held for two conversions each (development run, typ, stages
extracted, the second conversion of each pair) puts the input pair, both stages and
``reset_gen`` at 0.73 to 0.74 mW together whatever the input, and the delay line at 0.642 to
0.646 mW for Tin = 0 and -1 ps, 0.498 mW at -2 ps, 0.466 mW at -3 ps, 0.448 mW at -5 ps and
0.427 mW at -10 ps (0.460, 0.445, 0.425 and 0.419 mW at +2, +3, +5 and +10 ps). A single line
that runs its whole length therefore leaves the converter at 1.14 to 1.21 mW, the highest
between -2 and -5 ps, where more flip-flops read 0 (each then discharges and precharges its
middle node) and the later line still starts a short pulse. The attempts, each in development runs of the delay line alone (the model
bench's quantizer deck, typ, one supply a part, energy a conversion) unless named otherwise,
against 2.90 pJ at Tq = 0 and 2.00 to 2.15 pJ at +-600 ps for the present line:

1. A stop at tap 2 of each line, a 6.8 um pmos in series with r's pull-up on the line clock
   and a 3.4 um nmos in series with f's pull-down on its inverse: 1.78 pJ at Tq = 0, but
   +0.07 to +0.09 pJ at +-600 ps (the stop devices' gates and the clock's extra load), tap 2
   11 ps slower and the clock 7 ps later, so the codes at -60 and +150 ps moved. Where the
   earlier line had passed tap 2 at its clock nothing was saved (2.40 and 2.30 pJ at Tq = -60
   and -150 ps, about -1.8 and -4.5 ps at the input, against 2.40 and 2.18 pJ).
2. The supply of each line's r pull-ups (and their cross-coupled pmos) through one header,
   off once the line clock has sampled: the line then stops one or two taps after the clock
   (1.78 to 1.93 pJ at every Tq within +-150 ps), but with a 20 um header on the clock every
   tap took 47 to 49 ps instead of 38 to 40 ps, and the conversions at +-600 ps took 0.14 pJ
   more. With 10 um and 120 fF of decoupling the rail sat at 1.07 V while the edge travelled
   and the taps took 50 to 56 ps. The same cut on f's pull-downs through a 20 um nmos footer
   added 1 to 3 ps a tap, but on ``gb`` it made the clock 60 ps late, and driven by its own
   inverter from the clock it cost 0.12 pJ in those two inverters alone (a 20 um gate and
   its driver are about 40 fF here), 0.17 pJ a conversion at +-600 ps in all.
3. Each line's r clears (``xnrst``) fired on its line clock while the line's end is idle
   (an and-or-invert in place of the rst nand): the clear buffer reached the taps 120 ps after
   the clock, when the line had run on, so every set tap fought its pmos (5 mA for about
   100 ps): 2.57 pJ at Tq = 0 and 2.28 to 2.64 pJ elsewhere, worse than before.
4. A mutual exclusion of the two launches: each launch node pulls the other down through a
   2.5 um nmos, and the launch pull-up was widened (6 um and 4.5 um) to keep tap 1 within
   2 ps of its time. Beyond about 10 ps of Tq only the earlier line runs. Whole converter
   with a supply a block (development run, typ, stages extracted): 1.225 to 1.230 mW from
   Tin = -1 to 0 ps, 1.217 to 1.225 mW at -2 ps, 1.21 to 1.22 mW at -3 ps, 1.195 mW at -5 ps, 1.168 mW at
   -10 ps and 1.163 mW at +10 ps (0.01 to 0.02 mW more than the present line there). The
   blocked launch is held against its own pull-up until ``clr`` comes, about 0.1 pJ at small
   Tq, and near Tq = 0 neither launch wins at once, so both lines start about 30 ps late.
5. The same with the blocked line's ``clr`` raised by an inverter of the other launch node
   (a three-input nand): no change (2.17 to 2.34 pJ at +-15 to +-60 ps), because the launch
   nodes rise over about 100 ps and the blocked one reaches 0.5 V before it is held.

None of these meets 1.2 mW at every input, and none was kept. Attempt 4 is the best (1.23 mW
at the worst input), but it moves the centre thresholds and its late launches near Tq = 0
were not run at the other corners, so it would need every row rerun for a figure that
still misses. What stands in the way: with the encoder excluded the single line alone
already reaches 1.19 to 1.22 mW between -2 and -5 ps, and a stop that cuts a line once it has
been sampled must carry a tap's current, about 20 um of gate whose charge costs 0.1 pJ
(0.025 mW) in every conversion, while the conversions at full scale, where a stop saves
nothing, are at 1.14 to 1.16 mW. The row is listed as open with these figures.

**Tap clear against its own pmos.** The r clear of each tap pulled r low while the tap's pmos,
whose gate is the previous f node, was still on, and that f node rose only once the r node
before it had come down against its own pmos. Every tap drew about 1 mA for about 50 ps,
about 1 pJ a conversion in all (0.25 mW). Gated rails, f-node helpers and smaller clear
devices could not shorten it (above), so the clear now starts at the launch and follows the
edge.

**Sample late after an early line clear.** Once the lines cleared before rst, the end of the
later line (fp8 or fn9) returned after sample had fallen, and pulled the sample gate's middle
node ``ys`` down to 0.8 V through its pmos. The next sample then had to charge it first and
came 20 ps late. A pmos pair now returns ``ys`` to vdd while both inputs are idle.

**Sample falling late at the slow corners.** With the lines already clear at rst, the arm
latches of the line clocks saw both line ends idle and were disarmed only through the
0.3 um device on the opposite input, which turned off as a2 and b2 cleared. arb reached
0.56 to 0.78 V, sample fell 20 ps later than before at typical, and the flag flip-flops at
slow_hot were back at idle 49 ps later (``tdc_timing``, case 0). rst now disarms the latches
through its own pmos (``xpb4``), so sample falls within rst.

**Line left set with fb missing.** Without a second input the line of the first one is not
cleared until rst, and the ripple from the launch took about 0.55 ns at slow_hot, so taps
were still set at the next ref edge. The r clear devices are kept and fired by rst for such a
line alone.

**Reset synchroniser bypassed by a short rst_n pulse (L7).** rstn_sync was rst_n AND a
flip-flop that could still hold 1. The synchroniser is now two static falling-edge flip-flops
cleared asynchronously while rst_n is low. rst is held while the first stage is low and the
encoder is reset by the second, so it is released one clk period after the analog reset, and
valid rises on the second rising clk edge after that (the first conversion's code).

Benches
~~~~~~~

**Amplifier bench reset too early for the slow corners.** With rst 2.5 ns after ref and
150 ps wide, the stages had not decided at slow_hot and slow_cold, and the short pulse did not
clear the input pair there. The amplifier bench now fires rst 3.05 ns after ref for 250 ps.
A stage that has not decided by then fails the run within +-10 ps and is counted in
``wide_undecided_points`` beyond 10 ps.

**Lost conversions read as good codes.** At slow_cold every second conversion is lost, yet
the sweep read 16 monotonic codes with none missing and an LSB of 1.25 ps, because a lost
conversion leaves the previous conversion's bits in the flip-flops and the steps are small.
The sweep now counts the sample pulses in each conversion's own cycle, and the row
``conversions_kept`` holds the count of conversions without exactly one at zero.

**Operating point of the whole converter at slow_cold.** Its many latches have no preferred
state, and every continuation method failed. The converter benches start from zero with
``uic`` and rst_n low, as at power-up.

**ta_noise at the slow corners (open).** The bench finds no falling edge of the input pair's
set gate between 0.9 and 2.5 ns at slow_hot and slow_cold, so its slew and the jitter estimate
are not measured there. This is the input pair's late arming (above); the stretch row gates
nothing, and the figure is 179 fs at typical and 141 fs at fast_cold.

**The cosimulation library path.** The sign-off command expands ``$ROOT`` in the deck and not
in the files that it includes, so each converter deck sets ``encoder_lib`` itself. When the
library does not load, plain ngspice only prints a message and runs on with the outputs at 0,
so the cosimulation test also checks for that message.

**Stage fit locking onto saturation.** A least-squares fit of the stage law over points that
reach into saturation can be self-consistent at a wrong offset. The fit keeps only point sets
consistent with their own Tv bound and takes the largest one whose rms error is within three
times the lowest. Near a linear transfer (slow_hot) the fit is poorly conditioned, so the Tv
and tau of the corner table above come from the measured latch input edges.

**Two layout builds at once.** With ``vernier_swap`` moved to the stage-1 configuration beside
``latch_width``, both faults rebuilt the layout at the same time and one build failed
(``FileNotFoundError: /tmp/via_stack_code_pre.py``), which counts as no catch. The kit's
PCell library writes each preprocessed module under a fixed name in the temporary folder and
deletes it after loading, so two KLayout runs remove each other's file. ``make layout`` now
gives KLayout a temporary folder of its own under ``build/layout``, and both faults are caught
(``signoff run`` of ``signoff/ta_stage1.toml``, 20 s for both).

**Amplifier bench's step (fixed).** ``ta_transfer`` ran with a 20 ps maximum step, which read
the gain at 1 and 2 ps about 2.5 % high, and the 2 ps gain is the flatness's reference: 13.6 %
at typical against 16.4 % with a 2.5 ps step (38.9 % against 37.1 % at fast_cold). The bench
now runs at 2.5 ps and stops at 128.61 ns, because a stop at exactly 129 ns failed on its last
point (timestep too small) at typ and at three crossings.

Model and logic views
~~~~~~~~~~~~~~~~~~~~~

**No operating point for the quantizer deck at slow_cold.** With the line clears, the
quantizer deck's operating point did not converge at slow_cold on the two planted-fault
copies of the delay line (the whole CI run after the line clears: ``Transient op failed,
timestep too small`` in the prediction run of ``half_width_tap`` and ``shared_tap``), while
the unpatched delay line happened to converge; the lines' latches and flip-flops have no
preferred state. The fault was not caught because its bench could not run. The deck now
starts from zero (``uic``) under the 250 ps rst pulse that opens every run, as the converter
benches do, and the warm-up conversion must still read all zeros. This was checked with
``signoff sim`` of the model bench at slow_cold on the unpatched cells and on both patched
copies (DNL 0.148 LSB on the unpatched cells, 1.180 with ``shared_tap`` and 0.485 with
``half_width_tap``); the whole CI run that followed is given under "CPU time".

**Stage-2 inputs that fell at half period.** The first stage-2 table run drove a1 and b1
from plain inverters, which fell again 2 ns after their rising edge, while stage 1 holds its
outputs until rst. The latches then lost their state before the flags were read, and no
stage-2 flag was ever seen, even at +-330 ps. The stage-2 run now takes its inputs through
the input pair, which holds them until rst, and then through a copy of stage 1's last two
gates.

**Edge times with five digits.** ngspice prints a measured time with six significant
digits, so an absolute edge time 100 ns into a run has a resolution of 1 ps, about one LSB at
the amplifier output. The model decks print each edge from the start of its own window
(0.01 ps resolution), and the script takes the differences.

**The input pair compresses Tin.** Read at the stage-1 inputs, Tin comes out 13 to 15 %
smaller than at the pins within +-15 ps (1.7 ps at 2 ps, 8.7 ps at 10 ps, typical), and
about 2 ps smaller near 25 ps, while the stage inputs at +-80 ps are not compressed. The
first model keyed the stage-1 table on the stage inputs and added the pair as an offset
only, so its gain was 26 % above the transistors'. The front-end table (input pair and
stage 1) is now keyed on Tin at the pins, less the front end's input-referred offset.

**First conversion in the model decks.** The first conversion after power-up starts from
other internal levels than every later one (see the open first-conversion item above). Each
model deck therefore converts once at Tin = 0 before its table points and drops that row.

**Lone edge timed at the table's end.** The model first timed a lone edge like an input at
its stage's flag limit, where the table's delay is that of a nearly metastable latch (1.6 ns
for stage 2 under the ideal law), so its code came one edge late and the next conversion was
dropped. The encoder bench caught it (seven failed checks). A flagged conversion and a lone
edge, which a latch decides from one input without regeneration, are now timed as a centred
input.

**Flip-flops that stop part-way.** When the data of a TSPC flip-flop in the delay line
arrives within a few picoseconds of its clock, its second stage can stop near 0.55 V and its
output near mid-rail, and the bit settles only once rst takes the line clock low. The
quantizer run therefore reads the bits after rst, as the encoder does, with an undecided
level read at half vdd, and reports the number of such conversions. The model's latency of
the quantizer is taken from conversions at least a quarter of a tap from every threshold,
because near a threshold the settling time has no bound.
