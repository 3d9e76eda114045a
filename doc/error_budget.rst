Error budget
============

The converter's linearity limit is a DNL of at most 0.6 LSB (``model_dnl``, from a code-density
run of the real-number model), and its input-referred offset is a separate limit of 3 ps sigma
before any trim (``offset_sigma``, 30 fixed-seed mismatch samples at typical). We split both
among the blocks before closing the corners, so that each block has a number to design to and
each number has a run that measures it.

A code k is Ttap wide at the amplifier output, so at the input it is Ttap / G(Tin) wide, where
G(Tin) is the local slope of the amplifier's transfer. Any error that moves one threshold by
dt at the amplifier output moves the two adjacent code widths by dt / Ttap LSB. The terms
below are taken as independent and add linearly, which is pessimistic for the random ones.

DNL
---

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Term
     - Budget
     - How it is measured
     - Measured
   * - Gain nonlinearity (local slope against the mean slope over the codes used)
     - 0.30 LSB
     - ``ta_transfer`` points in 1 ps steps: max over the used range of G_mean / G_local - 1,
       where G_local is the slope between adjacent points
     - 0.150 (typ), 0.153 (slow_hot), 0.155 (slow_cold), 0.142 LSB (fast_cold) over the points whose amplifier output lies between therm1 and therm15 of the same run's ``model`` bench; ``ta_transfer`` of the whole CI run on commit 400c565, extracted stages
   * - Stage gain spread (P and N halves of a stage unequal)
     - 0.05 LSB
     - ``ta_transfer``: (Tout(+Tin) + Tout(-Tin)) / (Tout(+Tin) - Tout(-Tin)) over 1 to 10 ps,
       the relative width difference of the codes on either side of the centre
     - 1.8 % (fast_cold) to 4.4 % (slow_cold) between the halves, worst at 1 ps, 0.009 to 0.022 LSB; same runs
   * - Centre-code skew of the two lines
     - 0.05 LSB
     - thresholds 8 and 9 (t(b2) - t(a2) at which they flip, through the flip-flops), against
       +-Ttap / 2
     - thresholds 8 and 9 at -19.5 and +19.0 ps against +-19.3 ps, 0.006 LSB (delay line alone, typical, schematic, development run)
   * - Tap-delay spread (end taps and mismatch, 1 sigma)
     - 0.15 LSB
     - delay-line bench, each tap's delay against the mean; mismatch from the kit's threshold
       spread on the tap inverter
     - taps 37.4 to 38.7 ps against a mean of 37.9 ps, 0.03 LSB (delay line alone, typical, schematic, development run); mismatch not simulated
   * - Flip-flop aperture spread
     - 0.05 LSB
     - threshold of each flip-flop from an ascending and a descending sweep of t(b2) - t(a2)
     - 0.31 to 0.39 LSB: thresholds move by 12 to 15 ps at the amplifier output with the flip-flop's previous state (development run), over budget and open
   * - Total
     - 0.60 LSB
     -
     - 0.50 to 0.60 LSB from the terms above, without tap mismatch; the model's code density reads 0.136 to 0.191 LSB (without the flip-flop history)

Offset
------

The offset is input-referred and taken before any trim. A 30-sample estimate reads above
3 ps about 13 % of the time when the true sigma is 2.6 ps, so the design target is 2.4 ps in
root sum of squares. Each term is the sigma that the block adds at the input.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Term
     - Target
     - How it is measured
     - Measured
   * - Input pair (set gates, output stages)
     - 1.1 ps
     - offset per mV of threshold and per % of mobility of each device, times the kit's
       sigma for its size, in root sum of squares
     - 1.49 ps (both halves)
   * - Stage-1 vernier buffers
     - 1.25 ps
     - as above
     - 1.64 ps (slow and fast)
   * - Stage-1 latches
     - 1.25 ps
     - as above
     - 3.70 ps
   * - Stage-1 completion gates
     - 0.5 ps
     - as above
     - 1.12 ps
   * - Stage 2, divided by G1
     - 0.8 ps
     - as above
     - 1.43 ps
   * - Total (root sum of squares)
     - 2.4 ps
     - ``ta_offset``, 30 fixed-seed samples at typical
     - 3.68 ps over 30 samples (extracted stages, CI); the terms predict 4.68 ps

The measured terms come from a sensitivity run on the present cells (extracted stages,
typical): each device shifted by 10 mV of threshold and 1 % of mobility in turn, its W and L
draws converted to an equivalent threshold, times the kit's sigma for its size. Fed with each
sample's own draws, these terms reproduce the 30 samples with a correlation of 0.98, so we
take their root sum of squares (4.68 ps) as the design figure; the 30 samples read low by the
luck of their draws. The stage-1 latches are the largest term, through the regeneration nmos
on each latch's fast side. A resize of stage 1, the input pair and stage 2 for matching
brought the prediction to 3.30 ps and read 3.11 ps over 300 samples, still over the limit, and
was not kept because it moved the model's gain at slow_cold past its limit and the power over
its own (design notes, "Offset"). The offset is over its limit and open.

Two figures are over their budget: the flip-flop history (0.31 to 0.39 LSB against 0.05) and
the offset (4.68 ps predicted, 3.68 ps over 30 samples, against 3 ps). The DNL limit itself is held by the model's code-density
run (``model`` bench, extracted stages, whole CI run on commit 400c565): 0.136 to 0.191 LSB
over the four corners. The model
takes its thresholds from a rising sweep, so the flip-flop history is not in that figure.
