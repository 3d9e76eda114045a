* input_pair: matched pass and hold of the rising ref and fb edges, cleared by rst
.subckt input_pair ref fb rst a b vdd vss

* local rst buffer
xrb_p rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ releases the set and hold gates
xrb_n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clears the set and hold gates
cw_rstb rstb vss 0.5f

xref ref rst rstb a vdd vss ip_half
xfb fb rst rstb b vdd vss ip_half
cw_a a vss 2f
cw_b b vss 2f
.ends input_pair

.subckt ip_half in rst rstb out vdd vss

* Arm latch, set only while both in and rst are low and cleared by rst itself. An input
* that is already high when rst ends cannot arm it, so it is never converted late.
xa_p1 a_mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ arms only while in is low
xa_p2 armed rst a_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ arms as soon as rst falls
xa_n1 armed rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clears the arm on rst
xi_p armb armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper inverter, logic only
xi_n armb armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper inverter, logic only
xk_p armed armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds the arm while in is high
xk_n armed armb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, overridden by the set pair

* set gate, first timed stage
xs_p1 setb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xs_p2 setb armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xs_p3 setb rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ forces setb high on rst, fast clear of out
xs_n1 setb in s_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 $ timed falling edge, area for matching
xs_n2 s_mid armed vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on before the edge

* output gate, held by its own feedback until rst
xo_p1 out setb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ timed rising edge into the stage-1 buffers
xo_p2 out holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds out high
xo_nr out rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ clears out on rst without waiting for setb
xo_n1 out holdb o_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds out low between conversions
xo_n2 o_mid setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series with xo_n1
xh_p1 holdb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ feedback, small load on out
xh_p2 holdb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ releases the hold on rst
xh_n1 holdb out h_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback, small load on out
xh_n2 h_mid rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ series with xh_n1
.ends ip_half
