* input_pair: matched pass and hold of the rising ref and fb edges, cleared by rst
.subckt input_pair ref fb rst a b vdd vss

* local rst buffer
xrb_p rstb rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ releases the set and hold gates
xrb_n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clears the set and hold gates
xrd_p rstd rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the two arm latches
xrd_n rstd rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ releases the arm latches early

xref ref rstd rstb a vdd vss ip_half
xfb fb rstd rstb b vdd vss ip_half
cw_a a vss 2f
cw_b b vss 2f
cw_rstb rstb vss 0.5f
.ends input_pair

.subckt ip_half in rst rstb out vdd vss

* arm request while in and rst are low
xq_p1 q_mid rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off the timing path
xq_p2 req in q_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small load on in
xq_n1 req in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small load on in
xq_n2 req rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ off the timing path

* arm latch, cleared by rst
xm_p1 m_mid armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ off the timing path
xm_p2 armb req m_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ off the timing path
xm_n1 armb req vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ sets the arm
xm_n2 armb armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch feedback
xk_p1 k_mid rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ arms fast, before the next edge
xk_p2 armed armb k_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series with xk_p1
xk_n1 armed rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ clears the arm on rst
xk_n2 armed armb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch feedback

* set gate, first timed stage
xs_p1 setb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xs_p2 setb armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xs_p3 setb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ forces setb high on rst
xs_n1 setb in s_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 $ timed falling edge, area for matching
xs_n2 s_mid armed s_low vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on before the edge
xs_n3 s_low rstb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ on before the edge

* output gate, held by its own feedback until rst
xo_p1 out setb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ timed rising edge into the stage-1 buffers
xo_p2 out holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds out high
xo_n1 out holdb o_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clears out on rst
xo_n2 o_mid setb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xo_n1
xh_p1 holdb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ feedback, small load on out
xh_p2 holdb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ releases the hold on rst
xh_n1 holdb out h_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback, small load on out
xh_n2 h_mid rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ series with xh_n1
.ends ip_half
