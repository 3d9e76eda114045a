* zaptimeamp top: front end, two time-amplifier stages, delay lines, reset and encoder
.subckt zaptimeamp ref fb clk rst_n code3 code2 code1 code0 over under valid vdd vss

* input edges held until rst
xin ref fb rst a b vdd vss input_pair

* two vernier stages
xs1 a b rst a1 b1 over1 under1 vdd vss ta_stage1
xs2 a1 b1 rst a2 b2 over2 under2 vdd vss ta_stage2

* wires between the drawn stages and their neighbours
cw_a1 a1 vss 2f
cw_b1 b1 vss 2f
cw_over1 over1 vss 1f
cw_under1 under1 vss 1f
cw_over2 over2 vss 1f
cw_under2 under2 vss 1f

* range flags of both stages
xor_over over1 over2 over_any vdd vss flag_or
xor_under under1 under2 under_any vdd vss flag_or

* quantizer
xdl a2 b2 over_any under_any rst
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ flag_over flag_under sample vdd vss delay_line

* reset after each conversion, synchronised release
xrg sample a b clk rst_n rst rstn_sync vdd vss reset_gen

* encoder, cosimulated
xenc clk rstn_sync
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ flag_over flag_under code3 code2 code1 code0 over under valid vdd vss tdc_encoder_bridge

.ends zaptimeamp
