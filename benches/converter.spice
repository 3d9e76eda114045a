* Whole converter with its bench drivers, shared by the converter benches

.include cells/input_pair.spice
.include cells/ta_stage1.spice
.include cells/ta_stage2.spice
.include cells/flag_or.spice
.include cells/tspc_dff.spice
.include cells/delay_line.spice
.include cells/reset_gen.spice
.include cells/tdc_encoder_bridge.spice
.include cells/zaptimeamp.spice

vdd vdd 0 {vdd}

* standard-cell-like drivers: PWL through 1 kohm and 10 fF
rclk clk_src clk 1k
cclk clk 0 10f
rref ref_src ref 1k
cref ref 0 10f
rfb fb_src fb 1k
cfb fb 0 10f
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f

xdut ref fb clk rst_n code3 code2 code1 code0 over under valid vdd 0 zaptimeamp

.options method=gear reltol=1e-4 trtol=1
