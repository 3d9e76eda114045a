* model front_end: input pair, ta_stage1 and ta_stage2, loaded as in the converter
.include corner.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* standard-cell-like drivers: PWL through 1 kohm and 10 fF
rref ref_src ref 1k
cref ref 0 10f
rfb fb_src fb 1k
cfb fb 0 10f

* rst driver, sized as reset_gen's last two stages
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

* Conversion k has ref at 1 + 4k ns and rst 3.05 ns later. Edge times print in ps from
* the start of their own window, so that late conversions keep their resolution; an edge
* that is not found there prints as a large negative number, and the script decides
* whether that point may miss.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(ref) v(fb) v(a) v(b) v(a1) v(b1) v(a2) v(b2) v(over1) v(under1)
tran 1p $&stop_time 0 20p
let vh = v(vdd)[0] / 2
let k = 0
while k lt conversions
  let t_from = 0.8n + k * 4n
  let t_to = t_from + 3.2n
  let t_ref = -1
  let t_fb = -1
  let t_a = -1
  let t_b = -1
  let t_a1 = -1
  let t_b1 = -1
  let t_a2 = -1
  let t_b2 = -1
  meas tran t_ref when v(ref)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_fb when v(fb)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_a when v(a)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b when v(b)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_a1 when v(a1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b1 when v(b1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_a2 when v(a2)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b2 when v(b2)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran flag_over find v(over1) at=$&t_to
  meas tran flag_under find v(under1) at=$&t_to
  let over = flag_over gt vh
  let under = flag_under gt vh
  let r_ref = (t_ref - t_from) * 1e12
  let r_fb = (t_fb - t_from) * 1e12
  let r_a = (t_a - t_from) * 1e12
  let r_b = (t_b - t_from) * 1e12
  let r_a1 = (t_a1 - t_from) * 1e12
  let r_b1 = (t_b1 - t_from) * 1e12
  let r_a2 = (t_a2 - t_from) * 1e12
  let r_b2 = (t_b2 - t_from) * 1e12
  echo "front_end_point $&k $&r_ref $&r_fb $&r_a $&r_b $&r_a1 $&r_b1 $&r_a2 $&r_b2 $&over $&under"
  let k = k + 1
end
.endc
.end
