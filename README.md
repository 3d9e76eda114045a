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
and curves. The converter's first conversion after reset is one code off, the reset still ends too close to the next
cycle at the slow corners, the gain expands too much at fast_cold, and offset and power are
over their limits. The figures below are from `signoff run` on `signoff/zaptimeamp.toml`:
both amplifier stages are simulated from their extracted layout (capacitance only), every
other block from its schematic.

| Figure | Specification | typ | slow_hot | slow_cold | fast_cold | Run |
|---|---|---|---|---|---|---|
| Two-stage gain, 1 to 10 ps | 20 to 60 | 32.3 to 37.6 | 35.0 to 37.5 | 28.3 to 29.8 | 27.0 to 37.3 | `ta_transfer`, extracted |
| Gain against its 2 ps value | at most 20 % | 16.2 % | 7.2 % | 5.3 % | 37.0 % | `ta_transfer`, extracted |
| Input LSB | 0.8 to 2.0 ps | 1.15 ps | 2.79 ps | 1.925 ps | 0.875 ps | `tdc_sweep`, extracted |
| Code decreases, missing codes, codes spanned | 0, 0, at least 10 | 1, 0, 16 | 5, 0, 10 | 1, 0, 11 | 0, 0, 16 | `tdc_sweep`, extracted |
| Conversions lost of 81 (own row) | 0 | 0 | 0 | 0 | 0 | `tdc_sweep`, extracted |
| Power at 250 MS/s | at most 1.2 mW at typ | 1.58 mW | 1.27 mW | 1.29 mW | 1.99 mW | `tdc_sweep`, extracted |
| Conversion / end of rst, worst case | at most 3.5 ns at slow | 2.04 / 2.50 ns | bench fails (one case dropped); 3.24 / 3.93 ns | bench fails (one case dropped); 3.26 / 3.93 ns | 1.37 / 2.36 ns | `tdc_timing`, extracted |
| Offset sigma, 30 samples | at most 3 ps | 4.29 ps | | | | `ta_offset`, extracted |
| Stage-1 gain / offset at its output (own rows), over the four corners | 4 to 9 / +-5 ps | 4.75 to 5.31 / 0.80 to 1.81 ps | | | | `stage1_gain` (`signoff/ta_stage1.toml`), extracted |
| Stage-2 gain / offset at its output (own rows), over the four corners | 4 to 8 / +-15 ps | 5.95 to 6.89 / -0.42 to -0.20 ps | | | | `stage2_gain` (`signoff/ta_stage2.toml`), extracted |
| Model DNL, code density | at most 0.6 LSB | 0.118 LSB | 0.145 LSB | 0.141 LSB | 0.143 LSB | `model`, model from extracted-stage runs |
| Model gain against the two-stage transistor run | within 10 % | 4.3 % | 3.1 % | 9.5 % | 7.1 % | `model`, model against extracted stages |
| Encoder testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | `encoder_bench`, `encoder_reset`, Icarus |
| Encoder flow: route violations, worst setup / hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 0.070 / 0.067 ns | | | | `encoder_flow`, routed netlist |

The first conversion after reset reads one code high at -10 ps (typical and slow_cold),
because the inner nodes of the slow vernier stacks float and start from a different voltage
after power-up than after a conversion. At slow_hot the codes at -10 to -6 ps are erratic.
At the slow corners one `tdc_timing` case is dropped: rst ends about 60 ps before the next ref
edge after the -50 ps case. `doc/design_notes.rst` has the corner table, the timeline, the
gain over the corners, the offset's contributors, the layout, the crossings and every design
failure met, and `doc/error_budget.rst` the split of the DNL and offset limits with what was
measured against each. Every row of the specification that is not met, and the planted fault that
escapes (a line_p tap at half width moves the model's DNL only to 0.40 to 0.49 LSB), is listed
in `signoff/pending` with its reason. The last CI run on a clean clone took
45 minutes of wall time on 8 cores (the model bench and its fault added 19 minutes); it ended
SIGNOFF PASS for both stage configurations and SIGNOFF OPEN for the converter.

Both stages are drawn by `layout/ta_stages.py` (`make layout`), clean in the kit's KLayout
deck and matched by LVS (`signoff/ta_stage1.toml`, `signoff/ta_stage2.toml`):

| ta_stage1 (31.6 x 58.6 um, 1852 um2, 239 fF of wiring) | ta_stage2 (31.7 x 54.6 um, 1730 um2, 234 fF of wiring) |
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
on the pending list.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `zaptimeamp` |
| layout/ | the KLayout script that draws both amplifier stages |
| rtl/ | the encoder and its one-vector wrapper for d_cosim |
| model/ | the timed real-number model of the converter, with the encoder inside |
| flow/ | the encoder's timing constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, their shared converter and amplifier benches, the generator of their PWL sources, the model bench's decks and code-density testbench (`benches/model/`), the encoder's testbench and reset test (`benches/encoder/`), and the crossings configuration (`make crossings`, outside CI) |
| scripts/ | Tcl measurements that the benches run after ngspice, the model bench, the logic benches' runner, the encoder's flow script and the datasheet's plots (`make plots`) |
| tests/ | tcltest tests, run by `tests/all.tcl` |
| signoff/ | the sign-off configurations (the converter, and each drawn stage), the locked limits and the pending list |
| doc/ | datasheet, design notes, error budget, review table, and the datasheet's curves and layout plots |
