* tdc_encoder_bridge: thermometer code into the cosimulated encoder and back
.subckt tdc_encoder_bridge clk rst_n
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ flag_over flag_under code3 code2 code1 code0 over under valid vdd vss

* analog to digital, msb first
aadc [clk rst_n flag_over flag_under
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1]
+ [d_clk d_rst_n d_flag_over d_flag_under
+ d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1] encoder_in

* encoder
aencoder [d_clk d_rst_n d_flag_over d_flag_under
+ d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1]
+ [d_code3 d_code2 d_code1 d_code0 d_over d_under d_valid] encoder_logic

* digital to analog
adac [d_code3 d_code2 d_code1 d_code0 d_over d_under d_valid]
+ [code3 code2 code1 code0 over under valid] encoder_out

.model encoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The library path comes from the deck, as .param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so",
* because the sign-off command expands $ROOT in the deck itself and not in included files.
.model encoder_logic d_cosim delay=10p simulation={encoder_lib}
.model encoder_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.ends tdc_encoder_bridge
