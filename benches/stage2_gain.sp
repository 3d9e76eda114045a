* stage2_gain: ta_stage2 alone, gain and output offset from two conversions at Tin = -30 and +30 ps
.param tin = 30p

vdd vdd 0 {vdd}

* Each source falls at its edge, and an inverter sized like the input pair's
* output stage turns it into the rising stage input. Edges at 1, 5.5 and 10 ns.
* The first conversion (at +tin) only sets up the stage, because a conversion
* from the power-up state is slower than one after a reset. Each measured
* conversion then follows one of the other sign.
va a_src 0 pwl(0 {vdd} 0.96875n {vdd} 1.03125n 0 4.2n 0 4.3n {vdd}
+ 5.46875n {vdd} 5.53125n 0 8.7n 0 8.8n {vdd}
+ 9.96875n {vdd} 10.03125n 0 13.2n 0 13.3n {vdd})
vb b_src 0 pwl(0 {vdd} {0.96875n + tin} {vdd} {1.03125n + tin} 0 4.2n 0 4.3n {vdd}
+ {5.46875n - tin} {vdd} {5.53125n - tin} 0 8.7n 0 8.8n {vdd}
+ {9.96875n + tin} {vdd} {10.03125n + tin} 0 13.2n 0 13.3n {vdd})
xa_p a a_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xa_n a a_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xb_p b b_src vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xb_n b b_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* rst high from the start, then 300 ps between the conversions
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 4.3n 0 4.35n {vdd} 4.6n {vdd} 4.65n 0
+ 8.8n 0 8.85n {vdd} 9.1n {vdd} 9.15n 0)
xr_p1 rst_mid rst_src vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr_n1 rst_mid rst_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xr_p2 rst rst_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xr_n2 rst rst_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

xdut a b rst a2 b2 over2 under2 vdd 0 ta_stage2

* delay-line inputs and wires
cl_a2 a2 0 5f
cl_b2 b2 0 5f
cl_over2 over2 0 1f
cl_under2 under2 0 1f

.options method=gear reltol=1e-4

* Every edge is measured inside its own conversion, and a missing one leaves
* its vector undefined, so the gain line fails the run.
.control
set num_threads=1
save v(vdd) v(a2) v(b2)
tran 0.5p 13.5n 0 2p
let vh = v(vdd)[0] / 2
let tin = 30e-12
meas tran a2_minus when v(a2)=$&vh rise=1 from=5.3n to=8.7n
meas tran b2_minus when v(b2)=$&vh rise=1 from=5.3n to=8.7n
meas tran a2_plus when v(a2)=$&vh rise=1 from=9.8n to=13.2n
meas tran b2_plus when v(b2)=$&vh rise=1 from=9.8n to=13.2n
let tout_minus_ps = (b2_minus - a2_minus) * 1e12
let tout_plus_ps = (b2_plus - a2_plus) * 1e12
let gain = (tout_plus_ps - tout_minus_ps) * 1e-12 / (2 * tin)
let offset_ps = (tout_minus_ps + tout_plus_ps) / 2
print tout_minus_ps tout_plus_ps gain offset_ps
.endc
.end
