Design notes
============

Every block of the converter exists as a first-cut schematic, and none meets its target yet.
This page keeps the design failures met so far, each with its cause and its fix or the fix
still to make. All figures are from the schematics at the typical corner (tt, 1.2 V, 25 C),
simulated with ``signoff sim`` on development benches that are not part of the
configuration. No corner other than typical has been run, so the risk check of the slow and
fast corners (Ttap, Tv, tau, gain, LSB and conversion time per corner), the CPU time of the
sweep at slow_cold and the step-halving run are still to be done.

Front end and amplifier stages
------------------------------

**Stage latency with weak latches.** Latch devices with 0.5 um channels and a completion
PMOS of 0.5 um by 0.6 um gave about 0.93 ns of stage-1 latency, and stage 2 did not finish
within 3 ns. The winning latch output fell linearly because the latch was too weak, and the
weak completion PMOS then took about 400 ps to raise its output. The latch channels were cut
to 0.2 um (0.4 um in stage 2) and the completion PMOS widened to 1 um by 0.3 um, which keeps
its 0.3 um2 for matching.

**Completion gate offset.** The two latches resolve on opposite inputs of their completion
NAND2s (the top NMOS of the stack in one gate, the bottom one in the other). For the bottom
input the weak PMOS must also charge the stack's middle node, which made Tout1 read 109 ps at
Tin = 0. Each completion gate now has two NMOS stacks in swapped order, and Tout1 reads 0 at
Tin = 0.

**Gain too low (open).** With the shorter latch channels tau fell to about 69 ps in stage 1
and 170 ps in stage 2, against 130 and 520 ps, so the stage gains are about 2.2 and 1.1 and
the two-stage gain about 2.4 (Tin = +-5 ps), where 20 to 60 is required. Tv1 (44 ps) and Tv2
(162 ps) are on target. The fix is more latch node capacitance or longer latch devices,
measured step by step against latency.

**Input pair too slow (open).** The input pair takes about 175 ps from ref to a, against
about 50 ps, because its output buffer drives four buffer inputs and a wire load. Its path
must be resized.

Delay line, flip-flops and reset
--------------------------------

**Setup time depends on the data polarity.** In the TSPC flip-flop the setup time for rising
data (-29 ps) and falling data (+47 ps) differ by 76 ps: once clk has risen, the first stage
can still pull its node low but no longer high. With inverting taps this would put odd and
even thresholds 76 ps apart, the hidden alternate wide and narrow codes that the plan review
warned of. Every tap was made non-inverting (a NAND2 with rstb and a NOR2 with rst), so each
flip-flop sees rising data and one setup time.

**Taps too slow (open).** That two-gate tap, loaded by the next tap, a flip-flop and about
2 fF, measured 93 ps against 38 ps. The thresholds that the delay-line run found (10 ps steps)
also put thresholds 8 and 9 in the wrong order (+25 and -15 ps), so the centre code has a
negative width and the launch offset is wrong. The taps need wider, less loaded gates, or a
single inverting stage per tap with the polarity difference of the flip-flop's setup removed
in the flip-flop itself, and then the launch chains retuned on the measured setup.

**Reset pulse too long (open).** rst is about 641 ps wide against 150 ps, and sample to idle
takes 1.05 ns against 0.25 ns, with 59 gate loads and 40 fF on rst. The width chain of 0.5 um
channel inverters is far too slow, and so is the path from sample through the stacked enable
and trigger gates into the rst driver. The logic itself behaved as intended in that run:
rstn_sync was released on the falling clk edge for rst_n released in either half of the
period, a missing fb edge waited for clk low, and there was one pulse per conversion.

Encoder and measurements
------------------------

**The cosimulation library path.** The sign-off command expands ``$ROOT`` in the deck and not
in the files that it includes, so a path written in the encoder bridge reached ngspice
literally and the library failed to load. Each converter deck now sets
``.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"``, and the bridge takes
``simulation={encoder_lib}``. When the library does not load, plain ngspice only prints a
message and runs on with the outputs at 0, so the cosimulation test also checks for that
message.

**Stage fit locking onto saturation.** A least-squares fit of the stage law over points that
reach into saturation can be self-consistent at a wrong offset (Tv1 = 113 ps on synthetic data
made with 40 ps). The fit now keeps only point sets consistent with their own Tv bound and
takes the largest one whose rms error is within three times the lowest. This has been tested
on synthetic data only.
