Design notes
============

The converter converts at the typical corner on transistors: the ``tdc_sweep`` bench
(schematic, tt, 1.2 V, 25 C, ``signoff sim``) gives a monotonic code with no missing code,
16 codes spanned over -10 to +10 ps and an LSB of 1.107 ps. It is still too slow for the slow
corners, where conversions are lost, and the figures below say where the time goes. Every
figure on this page is from the schematics (no layout exists yet), and each names the run
that made it. The development runs (block benches in plain ngspice with the sign-off
command's corner libraries) are not part of the project; the ``signoff sim`` runs use the
benches in ``benches/``.

Timeline at typical
-------------------

From a saved run of five back-to-back conversions of the whole converter (plain ngspice,
typical, Tin = 0, +5, -5, 0, 0 ps, 20 ps maximum step) and from the ``tdc_timing`` bench.
Every conversion had exactly one sample and one rst pulse, each edge inside its own cycle,
and every stage node was low again about 1.5 ns before the next ref edge. The codes read 8,
13 and 4 for the first three conversions, and valid rose with the first of them.

.. list-table::
   :header-rows: 1

   * - Step (Tin = 0)
     - Budget
     - Measured
   * - ref to a (input pair)
     - 0.06 ns
     - 0.077 ns
   * - later of a, b to later of a1, b1 (stage 1)
     - 0.35 ns
     - 0.57 ns (0.60 ns at +-10 ps)
   * - later of a1, b1 to later of a2, b2 (stage 2)
     - 1.0 ns
     - 1.00 ns (1.19 ns at +-10 ps)
   * - later of a2, b2 to sample
     - 0.3 ns
     - 0.38 ns (0.67 ns from the earlier edge at +-300 ps)
   * - sample to the end of rst
     - 0.25 ns
     - 0.48 ns (rst 0.23 ns wide)
   * - later input edge to the end of rst
     - 1.96 ns
     - 2.51 ns

``tdc_timing`` at typical gives a worst conversion time of 2.25 ns and a worst reset time of
2.73 ns over its cases (Tin from -50 to +50 ps and a missing fb edge), with no range or valid
error. The stages take 0.39 ns more than their budget and the quantizer and reset 0.31 ns more.

Risk check at the corners
-------------------------

``ta_transfer`` was run with ``signoff sim`` at slow_hot, slow_cold and fast_cold, and
``tdc_timing`` at slow_cold and slow_hot; the gain, LSB and fast_cold timing figures below
are from the CI runs of ``signoff run`` (the last took 25 minutes of wall time and 104 minutes of CPU on
8 cores). The offsets and time constants come from the
front end's development bench (input pair and both stages, rst placed late enough for the
corner): Tv is the time between the two inputs of a latch at Tin = 0, and tau is fitted to the
stage law with that Tv. Ttap is from the delay line's development bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Ttap (ps)
     - 38.6
     - 61.0
     - 58.3
     - 25.2
   * - Tv1 / Tv2 (ps)
     - 45.2 / 169.9
     - 79.2 / 297.7
     - 47.8 / 188.6
     - 27.8 / 105.8
   * - tau1 / tau2 (ps)
     - 161 / 539
     - 256 / 936
     - 195 / 643
     - 107 / 340
   * - gain at 2 / 10 ps (``ta_transfer``)
     - 33.1 / 35.4
     - 29.2 / 29.7
     - 42.2 / 45.7
     - 37.3 / 47.6
   * - gain_error_pct (``ta_transfer``)
     - 6.6
     - 1.6
     - 7.4
     - 26.6
   * - LSB (ps, ``tdc_sweep``)
     - 1.107
     - 2.03, 40 of 81 conversions lost
     - 1.25, 40 of 81 conversions lost
     - 0.643
   * - conversion / reset time (ns)
     - 2.25 / 2.73
     - bench fails, conversions lost
     - 2.65 to 3.00 / 3.40 to 3.76 where a case converts
     - 1.51 / 2.39
   * - gate factor (Ttap) / tau1 / tau2 factor
     - 1 / 1 / 1
     - 1.58 / 1.59 / 1.74
     - 1.51 / 1.21 / 1.19
     - 0.65 / 0.66 / 0.63

Four things follow. At slow_cold tau grows less than the gates, so the gain rises to about 44.
At slow_hot the long-channel slow vernier devices lose more than the gates (Tv1 and Tv2 grow by
1.75), so the stages alone take 2.9 ns. At fast_cold Tv shrinks to 0.62 of typical while Tin
does not, so x2 reaches 0.67 and the gain at 10 ps is 27 % above its value at 2 ps. The LSB
follows Ttap at both ends and leaves the 0.8 to 2.0 ps window at fast_cold and slow_hot. At
both slow corners every second conversion is lost, because rst ends 3.4 to 3.8 ns after the
input edges and the input pair re-arms too late for the next ref edge (its arm latch is
released through two small rst buffers that lag rst by about 0.3 ns there). These are the
corner items of ``signoff/pending``.

CPU time
--------

One ngspice thread, 20 ps maximum step, breakpoints every 2 ps within about 40 ps of each
input edge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU
     - Per simulated ns
   * - ``tdc_sweep`` (81 conversions, 337 ns)
     - typ
     - 1293 s
     - 3.8 s
   * - ``tdc_sweep``
     - slow_cold
     - 875 s
     - 2.6 s (every second conversion lost)
   * - ``tdc_timing`` (109 ns)
     - typ
     - about 345 s
     - 3.2 s
   * - ``ta_transfer`` (129 ns)
     - typ
     - about 125 s
     - 1.0 s
   * - ``ta_offset`` (one sample, 3 to 5 conversions)
     - typ
     - about 16 s
     -
   * - ``ta_noise``
     - typ
     - 15 s
     -

CI (``.ci/run`` in a clean clone, with ``signoff run`` at every corner and the 30 offset
samples) took 25 minutes of wall time and 104 minutes of CPU on 8 cores; the four sweeps, of
up to 22 minutes each, set its length. The whole converter costs 3.8 s of CPU a simulated ns
against a target of 2 s. The delay
line (528 MOS on two complementary chains a line and 34 flip-flop loads) is the largest part.

Step halving
------------

Two runs at typical were repeated with the maximum step halved to 10 ps and the breakpoint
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
timed nmos of the first gate (fast 2 um by 0.13 um, stage-1 slow 0.7 um by 0.5 um, stage-2
slow 0.5 um by 1.3 um), with equal output loads.

**Completion gate on the common sag.** The skewed NAND2 switched at 0.51 V for one input and
0.59 V for both, above the latch's metastable voltage of 0.50 V, and its weak pmos rose
slowly. The completion gate's pmos sources now sit on the other latch output, so it reads
the difference between the two nodes and not their common sag.

**Stronger latch stacks killed the gain.** Wider latch input devices let the first node fall
before the second input arrived, and G1 fell to 1.8. The gain of this latch comes from a slow
pull-down of a large node, so its latency grows with tau. The latch node capacitors are
2 um by 2 um (stage 1) and 5.5 um by 5.5 um (stage 2).

**Second rising edge after rst (L1).** The latch nodes were still low when rst ended, because
the pull-down fought the reset pmos. Each latch now has a direct reset pmos and an nmos footer
cut by rst, every vernier buffer output and every completion output is forced low by rst, and
the stage nodes are idle 190 ps after rst rises (425 ps at slow_cold).

**Latency over budget (open, three attempts).** Stage 1 takes 0.57 ns against 0.35 ns and
stage 2 1.0 to 1.19 ns against 1.0 ns. Three attempts were made on copies of the cells and
none was kept:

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

The latency of this latch is set by the slew of its large node, so at a fixed Tv2 stage 2
cannot be made much faster without a new latch (a pull-down current large against the
regeneration gm). The completion gate of attempt 1 is the most promising start, once its
node is reset directly by rst.

**Input pair armed after its edge (open).** At slow_cold, with rst ending about 0.4 ns before
the next ref edge, the arm latch of one half was set while its input was already rising, and
the set gate then fired on the arm instead of on the input edge (a rose 285 ps after ref, in
the amplifier bench with rst 3.2 ns after ref). The arm request must be taken only while the
input is low, and the arm latch released directly by rst rather than through two small rst
buffers that lag it by 0.3 ns at slow_cold.

**Input pair over budget (open).** ref to a is 77 ps against 60 ps. The rst device in the
set gate's stack costs about 15 ps.

Delay line, flip-flops and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Taps too slow for two gates.** A non-inverting tap of two gates measured 93 ps. A tap is now
one inverting stage on each of two complementary chains (r rising, f falling), kept aligned by
weak cross-coupled inverters, and every flip-flop takes the rising node r, so every flip-flop
sees rising data and one setup time (the second review's first case). The f nodes carry a
replica of the flip-flop's input gate. Ttap is 37.4 to 40.0 ps.

**Gated supply rails for clearing the taps.** These made the taps 33 to 45 ps, because the
rail sagged 90 mV under the 0.7 mA drawn while the edge travels. rst now pulls every r node
low against its driver, and each f node follows through its own inverter.

**Alternating 28 and 44 ps taps.** The pass-gate half of the launch split had a slow edge.
Resizing the split inverter brought every tap to within 1.5 ps of the mean.

**TSPC clock to q above 115 ps.** With the data nmos above the clock nmos, the falling middle
node pulled the floating input node down through the gate overlap and stalled its own
discharge. The clock nmos now sits above the data nmos.

**Flip-flop history (open).** Each threshold depends on the flip-flop's previous state by 12 to
15 ps at the amplifier output (about 0.35 LSB), seen as the difference between an ascending
and a descending sweep of t(b2) - t(a2). Data arriving in the aperture leaves the middle node
partly discharged, and the output stage then settles from its old state. A stronger data nmos,
a weaker output stage and no keeper each left 7 to 13 ps. A clocked comparator of the two tap
nodes was too slow to decide (64 ps after the clock) and gave bubbles. Thresholds 8 and 9 sit
at -19.5 and +18 ps (mean of both sweep directions), within 2 ps of +-Ttap/2.

**Second sample after rst.** The line clocks fall only after rst, because a2 and b2 clear late,
so sample fired again. An arm latch on each line clock and one on sample stop this until both
inputs are idle.

**rst 400 ps wide, then 230 ps (open).** The pulse first waited for the loop through sample's
own clear; a disarm latch on the trigger fixed that. rst is now 230 ps wide and comes 262 ps
after sample, against 150 ps and about 100 ps. Driving about 160 fF of rst load from the
sample input takes three or four stages of 60 to 75 ps.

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
