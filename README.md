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

The converter converts at every corner with both amplifier stages drawn and extracted, its
real-number model agrees with the transistors, and the encoder passes its testbench, reset
test and the stock flow. The datasheet (`doc/datasheet.rst`) has the ports, timing, results
and curves. The sweep is now monotonic with no missing code at every corner, including its
first conversion after reset, and inputs in random order convert within one code of a
straight line at every corner. Still open: near Tin = 0, where a locked loop keeps it, both
delay lines run their whole length, so a conversion there draws up to 1.39 mW at typical
against the 1.2 mW limit (1.20 mW averaged over the sweep); at the slow corners the reset
ends after the next ref edge when the input lies beyond about +-15 ps, so the conversion
after such an input is lost, and neighbouring inputs a fraction of an LSB apart can come out
one code out of order; the gain expands too much at fast_cold and, at 1.32 V, also for
typical transistors at -40 C and for fast transistors at 105 C; and the offset is over its
limit.
The figures below are from `signoff run` on `signoff/zaptimeamp.toml` in CI: both amplifier
stages are simulated from their extracted layout (capacitance only), every other block from
its schematic.

| Figure | Specification | typ | slow_hot | slow_cold | fast_cold | Run |
|---|---|---|---|---|---|---|
| Two-stage gain, 1 to 10 ps | 20 to 60 | 31.6 to 36.8 | 34.7 to 36.9 | 33.7 to 36.2 | 27.0 to 37.8 | `ta_transfer`, extracted |
| Gain against its 2 ps value | at most 20 % | 16.4 % | 6.3 % | 7.3 % | 38.9 % | `ta_transfer`, extracted |
| Input LSB | 0.8 to 2.0 ps | 1.143 ps | 1.775 ps | 1.705 ps | 0.875 ps | `tdc_sweep`, extracted |
| Code decreases, missing codes, codes spanned | 0, 0, at least 10 | 0, 0, 16 | 0, 0, 12 | 0, 0, 13 | 0, 0, 16 | `tdc_sweep`, extracted |
| Conversions lost of 81 (own row) | 0 | 0 | 0 | 0 | 0 | `tdc_sweep`, extracted |
| Codes out of order or off the line, 24 random inputs (own row) | 0 | 0 | 2 | 2 | 0 | `tdc_random`, extracted |
| Power at 250 MS/s, highest conversion of the sweep (mean) | at most 1.2 mW at typ | 1.391 mW at -0.25 ps (1.20 mW) | | | | `tdc_sweep`, extracted |
| Conversion / last node idle, worst case | at most 3.5 ns at slow | 1.97 / 2.79 ns | bench fails (cases lost); 3.29 / 3.98 ns | bench fails (cases lost); 3.29 / 3.99 ns | 1.33 / 2.47 ns | `tdc_timing`, extracted |
| Offset sigma, 30 samples | at most 3 ps | 3.68 ps | | | | `ta_offset`, extracted |
| Stage-1 gain / offset at its output (own rows), over the four corners | 4 to 9 / +-5 ps | 4.11 to 4.86 / -0.08 to 0.43 ps | | | | `stage1_gain` (`signoff/ta_stage1.toml`), extracted |
| Stage-2 gain / offset at its output (own rows), over the four corners | 4 to 8 / +-15 ps | 6.81 to 7.76 / -0.29 to -0.17 ps | | | | `stage2_gain`, extracted |
| Model DNL, code density | at most 0.6 LSB | 0.191 LSB | 0.136 LSB | 0.148 LSB | 0.164 LSB | `model`, model from extracted-stage runs |
| Model gain against the two-stage transistor run | within 10 % | +3.0 % | -2.5 % | +3.7 % | +4.3 % | `model`, model against extracted stages |
| Encoder testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | `encoder_bench`, `encoder_reset`, Icarus |
| Encoder flow: route violations, worst setup / hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 0.070 / 0.067 ns | | | | `encoder_flow`, routed netlist |

At the slow corners `tdc_timing` loses the cases that follow -50, -20 and +20 ps (slow_hot)
and -20 and +20 ps (slow_cold): an input near the edge of stage 1's range leaves a stage-1 latch nearly
metastable and the quantizer waits for its time-out, so rst ends after the next ref edge. For
inputs within +-10 ps rst ends 0.24 to 0.51 ns before the next ref edge, and the code no
longer depends on the conversion before it, except for the flip-flops' history of about
0.35 LSB at a transition. `doc/design_notes.rst` has the timeline per block against its
targets with every attempt, the saved run that shows how the code came to depend on the
conversion before it, the corner table, the gain over the corners, the offset's
contributors, the layout and every design failure met, and `doc/error_budget.rst` the split
of the DNL and offset limits. Every row of the specification that is not met, and the
planted fault that escapes (a line_p tap at half width), is listed in `signoff/pending` with
its reason and the worst consequence its bench shows. The figures above are from a whole CI
run (`.ci/run` on a clean clone of commit 11b7a84, 8 cores, no other simulations on the machine);
the rows other than the gain, its flatness and the power read the same as in the run on
commit 400c565, and the slow-corner timing figures are from that run. A later whole run on
a clean clone of commit e6aaf72 gave the same figures in every row (the results table
regenerated from it is identical) and ended SIGNOFF PASS for both stage configurations and
SIGNOFF OPEN for the converter: signoff judged all 25 rows, 8 failed and every one of them is on
the pending list, offset_sigma is noted as unmet and recorded as out of reach, signoff caught the
planted shared tap by the model's DNL at every corner (1.11 to 1.18 LSB) and the encoder's
double count by its logic bench (2452 failed checks), and the half-width tap escapes as listed
(0.42 to 0.49 LSB). That run took 5307 s (88 minutes) of wall time and 38202 s of user CPU,
over the hour that CI must stay within; the same benches took 3151 s and 22870 s on a clean
clone of commit a7dcf54 in an earlier session, and in this one `ta_transfer` alone ran about
20 % slower than before and the converter benches in CI 52 to 77 % slower than in the run on
commit 400c565 (listed as open, `ci_wall_time`).
The CPU time of each bench and why CI is not shorter are in the design notes ("CPU time").

Both stages are drawn by `layout/ta_stages.py` (`make layout`), clean in the kit's KLayout
deck and matched by LVS (`signoff/ta_stage1.toml`, `signoff/ta_stage2.toml`):

| ta_stage1 (31.6 x 59.1 um, 1869 um2) | ta_stage2 (36.9 x 55.5 um, 2045 um2) |
|---|---|
| ![ta_stage1](doc/layout_ta_stage1.png) | ![ta_stage2](doc/layout_ta_stage2.png) |

## Using it

Two commands on a fresh machine, from the repository root:

| What | Command |
|---|---|
| Run the whole converter at typical, with its results | `make typ` |
| Pass the tests | `make test` |

`make typ` draws both amplifier stages (`make layout`) and runs the `tdc_sweep` bench (81
conversions from -10 to +10 ps, about 20 minutes of one core) through the sign-off command,
with the stages extracted, and prints its figures against the specification.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice
with the IHP kit, KLayout, Verilator, Yosys, Icarus Verilog, the OpenROAD flow scripts
(`$FLOW_HOME`) and tclsh with tcllib; `make plots` also needs gnuplot. CI (`.ci/run`) builds the encoder
library and both layouts, runs `make test` and then `signoff run` on every configuration in `signoff/`. Only
a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list. The locked limits mark the offset_sigma row as out of reach; it is still
measured and listed as pending, and the records of its three attempts are in `signoff/out_of_reach/`.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `zaptimeamp` |
| layout/ | the KLayout script that draws both amplifier stages |
| rtl/ | the encoder and its one-vector wrapper for d_cosim |
| model/ | the timed real-number model of the converter, with the encoder inside |
| flow/ | the encoder's timing constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, their shared converter and amplifier benches, the generator of their PWL sources, the model bench's decks and code-density testbench (`benches/model/`), the encoder's testbench and reset test (`benches/encoder/`), and the crossings configuration (`make crossings`, outside CI) |
| scripts/ | Tcl measurements that the benches run after ngspice, the model bench, the logic benches' runner, the encoder's flow script, and the datasheet's plots (`make plots`) |
| tests/ | tcltest tests, run by `tests/all.tcl` |
| signoff/ | the sign-off configurations (the converter, and each drawn stage), the locked limits, the pending list and the records of offset_sigma's attempts (`out_of_reach/`) |
| doc/ | datasheet, design notes, error budget, review table, and the datasheet's curves and layout plots |
