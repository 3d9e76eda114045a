* model stage2: ta_stage2 alone, driven like stage 1's output gates, loaded as in the converter
.include corner.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* The input pair holds each edge until rst, as stage 1's outputs do, and each input
* then passes a copy of stage 1's last two gates: a series-nmos pull-down (here one
* 1 um device) and the 4u/2u output inverter.
rref ref_src ref 1k
cref ref 0 10f
rfb fb_src fb 1k
cfb fb 0 10f
xin ref fb rst a b vdd 0 input_pair
xwa_p wa a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwa_n wa a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xya_p a1 wa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xya_n a1 wa 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwb_p wb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwb_n wb b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xyb_p b1 wb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xyb_n b1 wb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* rst driver, sized as reset_gen's last two stages
rrst rst_src rst_in 1k
xrst_p1 rst_mid rst_in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xrst_n1 rst_mid rst_in 0 0 sg13_lv_nmos w=6u l=0.13u ng=1
xrst_p2 rst rst_mid vdd vdd sg13_lv_pmos w=28u l=0.13u ng=1
xrst_n2 rst rst_mid 0 0 sg13_lv_nmos w=12u l=0.13u ng=1

xs2 a1 b1 rst a2 b2 over2 under2 vdd 0 ta_stage2

* loads as in the converter
cw_a1 a1 0 2f
cw_b1 b1 0 2f
cw_over2 over2 0 1f
cw_under2 under2 0 1f
xload a2 b2 a2n b2n vdd 0 dl_inputs
xor_over over2 0 over_any vdd 0 flag_or
xor_under under2 0 under_any vdd 0 flag_or

* Conversion k has a1 at 1 + 4k ns, b1 up to 330 ps either side, and rst 3.05 ns after a1.
* Edge times print in ps from the start of their own window, a missing one as a large
* negative number.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(a1) v(b1) v(a2) v(b2) v(over2) v(under2)
tran 1p $&stop_time 0 20p
let vh = v(vdd)[0] / 2
let k = 0
while k lt conversions
  let t_from = 0.55n + k * 4n
  let t_to = t_from + 3.45n
  let t_a1 = -1
  let t_b1 = -1
  let t_a2 = -1
  let t_b2 = -1
  meas tran t_a1 when v(a1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b1 when v(b1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_a2 when v(a2)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b2 when v(b2)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran flag_over find v(over2) at=$&t_to
  meas tran flag_under find v(under2) at=$&t_to
  let over = flag_over gt vh
  let under = flag_under gt vh
  let r_a1 = (t_a1 - t_from) * 1e12
  let r_b1 = (t_b1 - t_from) * 1e12
  let r_a2 = (t_a2 - t_from) * 1e12
  let r_b2 = (t_b2 - t_from) * 1e12
  echo "stage2_run_point $&k $&r_a1 $&r_b1 $&r_a2 $&r_b2 $&over $&under"
  let k = k + 1
end
.endc
.end
