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

The converter is a first cut of every block on transistors. It does not convert yet, so no
row of the specification is met. The figures below come from block runs of the schematics at
the typical corner (tt, 1.2 V, 25 C), made with `signoff sim` on development benches.

| Figure | Target | First cut | Source |
|---|---|---|---|
| Stage-1 offset Tv1 | about 40 ps | 44 ps | schematic, front-end block run |
| Stage-2 offset Tv2 | about 160 ps | 162 ps | schematic, front-end block run |
| Two-stage gain | 20 to 60 | about 2.4 (Tin = +-5 ps) | schematic, front-end block run |
| Delay-line tap Ttap | about 38 ps | 93 ps | schematic, delay-line threshold run |
| rst pulse width | about 150 ps | 641 ps | schematic, reset run with 59 gate loads and 40 fF |
| TSPC clock to q | about 50 ps | 69 ps rising, 139 ps falling | schematic, flip-flop run made before the output nmos was widened from 0.4 to 0.6 um, not rerun |

Every row of the specification that is not met, and every part not built, is listed in
`signoff/pending` with its reason. The stretch rows (gain within 20 % at +-15 ps, and the
jitter estimate from .noise) are not measured yet either.

## Using it

Two commands on a fresh machine, from the repository root:

| What | Command |
|---|---|
| Run the whole converter at typical, with its results | `make typ` |
| Pass the tests | `make test` |

`make typ` runs the `tdc_sweep` bench (81 conversions from -10 to +10 ps) through the sign-off
command. While the first cut does not convert, its bench is not yet in the configuration and
`make typ` stops with that message.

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
| benches/ | ngspice decks, their shared converter bench, and the generator of their PWL sources |
| scripts/ | Tcl measurements that the benches run after ngspice |
| tests/ | tcltest tests, run by `tests/all.tcl` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |
