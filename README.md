# zaptimeamp

zaptimeamp is a 4-bit fine time-to-digital converter for the all-digital PLL of a processor
core on IHP SG13G2 (sg13_lv MOS, 1.2 V). It converts Tin = t(fb) - t(ref), up to +-10 ps,
into a code. A two-stage vernier time amplifier multiplies Tin about 32 times. Each stage's
offset Tv is the delay difference of two buffers of unequal strength, which is what lets a
130 nm gate set an offset of a few tens of picoseconds. Two short inverter lines of about
38 ps a tap, which sample each other on TSPC flip-flops, quantize the amplified interval,
for an input LSB near 1.2 ps. A SystemVerilog encoder, cosimulated in ngspice, makes the code.

```
 ref ─┐                 ┌ ta_stage1 ┐         ┌ ta_stage2 ┐ a2 ┌ line_p (7 taps) ┐ therm9..15
      ├ input_pair a,b ─┤  vernier  ├─ a1,b1 ─┤  vernier  ├────┤                 ├──────────── tdc_encoder ─ code[3:0]
 fb ──┘  (edge hold)    │  latches  │         │  latches  ├────┤ line_n (8 taps) ├ therm1..8    (d_cosim)   over under valid
                        └───────────┘         └───────────┘ b2 └──── sample ─ reset_gen ─ rst ─► every block
 clk, rst_n ─────────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Status and results

The converter converts at the typical corner on transistors. It is still too slow for the
slow corners, where conversions are lost, and its gain flattens too little at fast_cold. The
figures below are from the schematics (no layout exists yet), made with `signoff sim` on the
benches in `benches/`, except where a development run is named.

| Figure | Specification | typ | slow_hot | slow_cold | fast_cold | Run |
|---|---|---|---|---|---|---|
| Two-stage gain, +-10 ps | 20 to 60 | 33.1 to 35.4 | 29.2 to 29.7 | 42.2 to 45.7 | 37.3 to 47.6 | `ta_transfer` |
| Gain against its 2 ps value | at most 20 % | 6.6 % | 1.6 % | 7.4 % | 26.6 % | `ta_transfer` |
| Input LSB | 0.8 to 2.0 ps | 1.107 ps | 2.03 ps | 1.25 ps | 0.643 ps | `tdc_sweep` |
| Code decreases, missing codes, codes spanned | 0, 0, at least 10 | 0, 0, 16 | 0, 0, 11 | 0, 0, 16 | 0, 0, 16 | `tdc_sweep` |
| Conversions lost of 81 (own row) | 0 | 0 | 40 | 40 | 0 | `tdc_sweep` |
| Power at 250 MS/s | at most 1.2 mW | 1.58 mW | | | | `tdc_sweep` |
| Conversion / reset time | at most 3.5 ns at slow | 2.25 / 2.73 ns | bench fails, conversions lost | bench fails, conversions lost | 1.51 / 2.39 ns | `tdc_timing` |
| Offset sigma, 30 samples | at most 3 ps | 3.09 ps | | | | `ta_offset` |
| Jitter (estimate from .noise) | stretch | 179 fs | bench fails | bench fails | 141 fs | `ta_noise` |

At the slow corners every second conversion is lost, because conversion and reset take longer
than the 4 ns cycle, so the sweep's codes there come from half of its points (a lost
conversion leaves the previous code). The figures are from the CI run of `signoff run`
(schematic). The last CI run took 25 minutes of wall time and 104 minutes of CPU on 8 cores.

The blocks at typical: ref to a 77 ps, stage 1 0.57 ns, stage 2 1.0 ns, a2/b2 to sample
0.38 ns and sample to the end of rst 0.48 ns, with Tv1 45 ps, Tv2 170 ps, tau1 161 ps,
tau2 539 ps and taps of 38.6 ps (development runs, schematic). `doc/design_notes.rst` has the
timeline against its budget, the corner factors, the CPU time of each bench and every design
failure met. Every row of the specification that is not met, and every part not built, is
listed in `signoff/pending` with its reason.

## Using it

Two commands on a fresh machine, from the repository root:

| What | Command |
|---|---|
| Run the whole converter at typical, with its results | `make typ` |
| Pass the tests | `make test` |

`make typ` runs the `tdc_sweep` bench (81 conversions from -10 to +10 ps, about 22 minutes of
one core) through the sign-off command and prints its figures against the specification.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice
with the IHP kit, Verilator, Yosys and tclsh with tcllib. CI (`.ci/run`) builds the encoder
library, runs `make test` and then `signoff run` on every configuration in `signoff/`. Only
a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `zaptimeamp` |
| rtl/ | the encoder and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks, their shared converter and amplifier benches, and the generator of their PWL sources |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/ | tcltest tests, run by `tests/all.tcl` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |
