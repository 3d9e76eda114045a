zaptimeamp datasheet
====================

zaptimeamp is a 4-bit fine time-to-digital converter for the phase detector of an
all-digital PLL on IHP SG13G2 (sg13_lv MOS, 1.2 V). It converts the time between a
reference edge and a feedback edge, Tin = t(fb) - t(ref), within about +-10 ps, into a
thermometer code of 15 levels, once every cycle of a 250 MHz clock. A two-stage vernier
time amplifier multiplies Tin about 32 times. Each stage's offset is the delay
difference of a slow and a fast buffer driving a pair of cross-coupled NAND latches, which
is how a gate of about 40 ps sets an offset of a few tens of picoseconds. Two inverter
lines of about 38 ps a tap, each sampling the other on TSPC flip-flops, quantize the
amplified interval, and a synthesized encoder turns the 15 taps and two range flags into
a binary code.

The figures on this page come from the last ``signoff run`` of ``signoff/zaptimeamp.toml`` on
a clean clone (CI), except where a figure names another run. In the transistor runs the two amplifier stages are extracted from their
layout (capacitance only) and every other block is its schematic with estimated wire
loads; the model's figures come from the model, whose parameters were simulated in the same
way. Several limits are not met yet; the project's list of open items gives each one's
best figure and analysis.

Using it
--------

clk must rise with ref, so the rising ref edge of every cycle starts a conversion and fb
may come up to a little more than full scale before or after it. Each input keeps its first
rising edge until the converter resets itself, which ends 1.4 ns (fast_cold) to 3.8 ns
(slow_hot) after the later edge for inputs within +-10 ps (``tdc_timing``), so the inputs
may fall at any time in the cycle. A rising input during that reset is not
converted. The code of the conversion started by ref edge n is registered on clk edge
n + 2, with valid high.

The converter has no feedback amplifier and no self-biased block, so it needs no stability
or start-up check, and every converter bench starts from zero at power-up with rst_n low.

The converter resets itself after each conversion. rst_n may be asserted at any time. Its
release is taken through a two-stage synchroniser on the falling clk edge, and valid stays
low until the first conversion after the release has passed both encoder registers.

An input beyond full scale reads 15 (or 0). over (or under) is raised only when a stage
reaches its own flag limit, well beyond full scale, or when fb (or ref) is missing, so a code
of 15 or 0 with the flag low can be an input just beyond full scale. A cycle with no edge at
all leaves the previous raw bits in place.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - Reference edge, rising with clk
   * - fb
     - in
     - Feedback edge; Tin = t(fb) - t(ref) is positive when fb lags
   * - clk
     - in
     - 250 MHz conversion clock, 50 % duty
   * - rst_n
     - in
     - Reset, low active, asynchronous assertion, release synchronised on the falling clk edge
   * - code[3:0]
     - out
     - Number of thermometer taps reached, 8 near Tin = 0; 15 on over and 0 on under
   * - over
     - out
     - Tin beyond stage 1's or stage 2's flag limit, or fb missing
   * - under
     - out
     - Tin beyond the negative flag limit, or ref missing
   * - valid
     - out
     - code, over and under hold a conversion made since the last reset
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Condition
   * - Clock frequency
     - 250 MHz
     - one conversion a cycle
   * - Input edges (ref, fb)
     - 50 ps, 10 to 90 %
     - through 1 kohm and 10 fF, as in every bench
   * - Later input edge to settled thermometer
     - 1.97 ns (typ), 1.32 ns (fast_cold); the bench fails at the slow corners, because the case after an input beyond about +-15 ps is lost, and the cases that convert take up to 3.29 ns
     - ``tdc_timing``
   * - Later input edge to end of the internal reset
     - 2.72 ns (typ), 2.47 ns (fast_cold); up to 4.0 ns at the slow corners where cases convert, over the 3.5 ns limit
     - ``tdc_timing``
   * - Conversion to code and valid out
     - two rising clk edges
     - code registered in the encoder
   * - Raw bits to the encoder's registers (flow constraint)
     - at most 3.5 ns
     - input delay of the encoder's flow

Operating range
---------------

Supply 1.08 to 1.32 V and temperature -40 to 105 C. Every figure below is held at four
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 105 C
     - worst case
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - worst case
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - best case

Results
-------

The table gives each row of the specification and the project's own rows with its limit,
the figure at each corner where the row is judged, and the run that made it. A range is the
least and greatest of the values that the row judges (the gain at Tin = 1 to 10 ps, for
example). A figure with an asterisk was printed by the bench at that corner but not taken by
the sign-off command, because the same bench failed at another corner or the row has no
limit; "run failed" means that the bench stopped at that corner (see the conversion time
below). The jitter is an estimate from ``.noise`` at the latch's switching point, not a
transient noise figure, and at slow_cold the sign-off command voided its run because one of
its measures found nothing. Stretch rows are printed and gate nothing.

.. include:: results.rst

What is not met, with the figure at the worst corner:

* power in lock: within about +-1 ps of Tin = 0 both delay lines run their whole length, so
  a conversion there draws 1.39 mW at typical against 1.2 mW (5.6 pJ), and every conversion
  from -3.5 to +2.0 ps is over the limit (1.20 mW averaged over the sweep);
* gain flatness at fast_cold (38.9 % against 20 %), because stage 2's offset shrinks there
  while stage 1's output at 10 ps does not; at 1.32 V it is also over its limit for typical
  transistors at -40 C and for fast transistors at 105 C (crossings below);
* offset sigma (3.68 ps against 3 ps, 30 samples at typical; the sensitivities of the
  devices predict 4.68 ps);
* conversion and reset time at the slow corners: after an input beyond about +-15 ps the
  internal reset ends after the next ref edge and the next conversion is lost, and where
  cases convert the last internal node settles up to 4.0 ns after the later edge;
* inputs in random order at the slow corners, where two inputs a fraction of an LSB apart at a
  transition can read one code out of order (the flip-flops' history).

Seven crossings of the ranges are run outside the sign-off (``make crossings``, stages
extracted; the design notes give the whole table). They add these misses:

* at ff, 1.32 V, -40 C with worst-case passives the gain at 10 ps is 48.8 % above its 2 ps
  value and the LSB is 0.786 ps, so inputs beyond about +-5.5 ps read full scale;
* at ss, 1.32 V, -40 C the gain at 10 ps is 30.1 % above its 2 ps value, at tt, 1.32 V,
  -40 C 34.1 % and at ff, 1.32 V, 105 C with best-case passives 22.3 % (only the amplifier
  was run at the last two);
* at ss, 1.08 V with best-case passives, at 105 C and at -40 C, a conversion after an
  out-of-range input is lost and +50 ps reads under-range, as at the slow corners;
* at ff, 1.08 V, 105 C and at ss, 1.08 V, -40 C with best-case passives, one pair of random
  inputs 0.05 ps apart reads one code out of order.

Curves
------

Drawn by ``scripts/plots.tcl`` (``make plots``) from the same run. The amplifier's output
interval and its secant gain (``ta_transfer``, transistors with the stages extracted):

.. image:: amplifier_transfer.png

.. image:: amplifier_gain.png

Beyond about 12 ps at fast_cold the stage-2 latches near their offset and the gain peaks
before stage 2 flags the input as out of range. The code against Tin for the whole converter
(``tdc_sweep``, transistors with the stages extracted; the first point of each sweep is the
first conversion after reset):

.. image:: code_transfer.png

The model's DNL from its code density (``model`` bench, 131072 samples a corner):

.. image:: model_dnl.png

Both amplifier stages as drawn (``layout/ta_stages.py``; ta_stage1 is 31.6 by 59.1 um and
ta_stage2 36.9 by 55.5 um):

.. image:: layout_ta_stage1.png

.. image:: layout_ta_stage2.png

Real-number model
-----------------

``model/zaptimeamp_model.sv`` is a timed SystemVerilog model of the whole converter with the
ports above (the port ref is written ``\ref`` because ``ref`` is a SystemVerilog keyword),
and the encoder RTL inside. It reads one parameter file, written at a corner by the
``model`` bench of ``signoff/zaptimeamp.toml`` (``model_params.txt`` in that run's folder),
and its parameter ``PARAMS`` names that file. A conversion in the model is

* Tin1 = Tin - Tos, with Tos the front end's input-referred offset,
* Tout1 = T1(Tin1), the transfer of the input pair and stage 1,
* Tout2 = T2(Tout1), the transfer of stage 2,
* therm_k = 1 when Tout2 > theta_k, for the 15 thresholds theta_k of the quantizer,
* over when Tin1 or Tout1 passes its stage's flag limit, and under alike,

with T1 and T2 interpolated between simulated points, each threshold taken as the Tq =
t(b2) - t(a2) at which its flip-flop output flips, and the raw bits appearing after the
pair's, both stages' and the quantizer's delays. Tos can be overwritten with a mismatch
sample for chip-level runs (its sigma is in the results).

At each corner the ``model`` bench runs three transistor decks on the corner's netlist (the
stages extracted): the front end with stage 2 and the delay line's inputs as its load (29
points from -80 to +80 ps, which also give the two-stage transfer), stage 2 alone driven
through the input pair and a copy of stage 1's output gates (29 points from -330 to +330 ps),
and the delay line alone, whose thresholds are predicted from the tap edges of one run,
probed about the prediction and bisected to 0.5 ps at its input. It then runs 131072 conversions of uniform Tin over a range that covers
every code through the model in Icarus.

.. list-table::
   :header-rows: 1

   * - Figure (``model`` bench)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - DNL, codes 1 to 14 (limit 0.6 LSB)
     - 0.191 LSB
     - 0.136 LSB
     - 0.148 LSB
     - 0.164 LSB
   * - Three sigma of the DNL estimate
     - 0.036 LSB
     - 0.035 LSB
     - 0.036 LSB
     - 0.035 LSB
   * - Model gain against the two-stage transistor run, worst of 2, 5 and 10 ps (limit 10 %)
     - +3.0 %
     - -2.5 %
     - +3.7 %
     - +4.3 %
   * - Model LSB, (Tin at code 15 - Tin at code 1) / 14
     - 1.12 ps
     - 1.61 ps
     - 1.55 ps
     - 0.87 ps

These are from the ``model`` bench of the whole CI run on commit 400c565, with the stages extracted. The model
takes stage 2's table from stage 2 driven alone, whose gain differs slightly from that of
stage 2 inside the amplifier, which is most of the gain difference. The thresholds are those
of a rising sweep of Tq: the flip-flops' history of 12 to 15 ps at the amplifier output
(design notes) is not in the model.

Encoder
-------

``rtl/tdc_encoder.sv`` registers the raw bits on the rising clk edge, counts the ones in the
next cycle, forces 15 on over and 0 on under, and registers code, over, under and valid.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Self-checking testbench around the model (random, edge-case and out-of-range inputs,
       missing edges, rst_n released in both clk halves and after short pulses)
     - 0 failures in 12352 checks
     - ``encoder_bench``, Icarus
   * - Unknown outputs after reset
     - 0 in 163 samples
     - ``encoder_reset``, Icarus
   * - Stock OpenROAD flow on sg13g2_stdcell: route violations
     - 0
     - ``encoder_flow``
   * - Worst setup slack, slow and fast corners, 5 % derate, raw bits at 3.5 ns
     - 0.070 ns
     - ``encoder_flow``
   * - Worst hold slack, the same corners
     - 0.067 ns
     - ``encoder_flow``

The flow's constraints are in ``flow/tdc_encoder.sdc``: the raw bits arrive at most 3.5 ns
and at least 1.0 ns after the clock edge, rst_n comes from a synchroniser on the falling
edge, and the outputs leave half the period to the loop filter.
