* Input pair and both amplifier stages, loaded by the delay line's input gates, rst from the bench

.include cells/input_pair.spice
.include cells/ta_stage1.spice
.include cells/ta_stage2.spice
.include cells/flag_or.spice
.include cells/delay_line.spice

vdd vdd 0 {vdd}

* standard-cell-like drivers: PWL through 1 kohm and 10 fF
rref ref_src ref 1k
cref ref 0 10f
rfb fb_src fb 1k
cfb fb 0 10f

* rst driver, in place of reset_gen and sized as its last two stages
rrst rst_src rst_in 1k
xrst_p1 rst_mid rst_in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xrst_n1 rst_mid rst_in 0 0 sg13_lv_nmos w=6u l=0.13u ng=1
xrst_p2 rst rst_mid vdd vdd sg13_lv_pmos w=28u l=0.13u ng=1
xrst_n2 rst rst_mid 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

xin ref fb rst a b vdd 0 input_pair
xs1 a b rst a1 b1 over1 under1 vdd 0 ta_stage1
xs2 a1 b1 rst a2 b2 over2 under2 vdd 0 ta_stage2

* loads as in the converter
cw_a1 a1 0 2f
cw_b1 b1 0 2f
cw_over1 over1 0 1f
cw_under1 under1 0 1f
cw_over2 over2 0 1f
cw_under2 under2 0 1f
xload a2 b2 a2n b2n vdd 0 dl_inputs
xor_over over1 over2 over_any vdd 0 flag_or
xor_under under1 under2 under_any vdd 0 flag_or

.options method=gear reltol=1e-4 trtol=1
