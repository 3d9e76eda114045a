* stage1_gain: ta_stage1 alone, gain and output offset from two conversions at Tin = -5 and +5 ps
.param tin = 5p

vdd vdd 0 {vdd}

* Each source falls at its edge, and an inverter sized like the input pair's
* output stage turns it into the rising stage input. Edges at 1 and 5.5 ns.
va a_src 0 pwl(0 {vdd} 0.96875n {vdd} 1.03125n 0 4.2n 0 4.3n {vdd}
+ 5.46875n {vdd} 5.53125n 0 8.7n 0 8.8n {vdd})
vb b_src 0 pwl(0 {vdd} {0.96875n - tin} {vdd} {1.03125n - tin} 0 4.2n 0 4.3n {vdd}
+ {5.46875n + tin} {vdd} {5.53125n + tin} 0 8.7n 0 8.8n {vdd})
xa_p a a_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xa_n a a_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xb_p b b_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xb_n b b_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* rst high from the start, then 300 ps between the conversions
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.3n 0 4.35n {vdd} 4.6n {vdd} 4.65n 0)
xr_p1 rst_mid rst_src vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr_n1 rst_mid rst_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xr_p2 rst rst_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr_n2 rst rst_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

xdut a b rst a1 b1 over1 under1 vdd 0 ta_stage1

* stage-2 inputs and wires
cl_a1 a1 0 5f
cl_b1 b1 0 5f
cl_over1 over1 0 1f
cl_under1 under1 0 1f

.options method=gear reltol=1e-4

* Every edge is measured inside its own conversion, and a missing one leaves
* its vector undefined, so the gain line fails the run.
.control
set num_threads=1
save v(vdd) v(a1) v(b1)
tran 0.5p 9n 0 2p
let vh = v(vdd)[0] / 2
let tin = 5e-12
meas tran a1_minus when v(a1)=$&vh rise=1 from=0.8n to=4.2n
meas tran b1_minus when v(b1)=$&vh rise=1 from=0.8n to=4.2n
meas tran a1_plus when v(a1)=$&vh rise=1 from=5.3n to=8.7n
meas tran b1_plus when v(b1)=$&vh rise=1 from=5.3n to=8.7n
let tout_minus_ps = (b1_minus - a1_minus) * 1e12
let tout_plus_ps = (b1_plus - a1_plus) * 1e12
let gain = (tout_plus_ps - tout_minus_ps) * 1e-12 / (2 * tin)
let offset_ps = (tout_minus_ps + tout_plus_ps) / 2
print tout_minus_ps tout_plus_ps gain offset_ps
.endc
.end
