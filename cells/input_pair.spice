* input_pair: edge-triggered pass and hold of ref and fb, cleared by rst
.subckt input_pair ref fb rst a b vdd vss
xrst_p rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives both halves
xrst_n rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the pmos
xref ref rst rstb a vdd vss ip_half
xfb fb rst rstb b vdd vss ip_half
xc_a a vss cap_cmim w=2u l=2u $ wire to the stage-1 buffers
xc_b b vss cap_cmim w=2u l=2u $ wire to the stage-1 buffers
xc_rstb rstb vss cap_cmim w=1.14u l=1.14u $ wire between halves
.ends

.subckt ip_half in rst rstb out vdd vss
* arm latch, set only while in is low and rst is low
xs_p1 s_mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ arming is off the timing path
xs_p2 s rst s_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series with xs_p1
xs_n1 s in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, off the timing path
xs_n2 s rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, off the timing path
xa_p1 a_mid rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor pull-up, off the timing path
xa_p2 armed armedb a_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series with xa_p1
xa_n1 armed rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the arm on rst
xa_n2 armed armedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ latch feedback
xb_p1 b_mid s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor pull-up, off the timing path
xb_p2 armedb armed b_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series with xb_p1
xb_n1 armedb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sets the arm
xb_n2 armedb armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ latch feedback

* set gate, first on the timing path
xg_p1 setb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xg_p2 setb armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores setb, not timed
xg_n1 setb in g_mid vss sg13_lv_nmos w=2u l=0.2u ng=1 $ timed edge, wide and long for matching
xg_n2 g_mid armed vss vss sg13_lv_nmos w=2u l=0.2u ng=1 $ series with xg_n1

* hold latch, cleared by rstb
xq_p1 q setb vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 $ timed rising edge, sized for matching
xq_p2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds q high
xq_n1 q setb q_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears q on rst
xq_n2 q_mid qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series with xq_n1
xr_p1 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ feedback, not timed
xr_p2 qb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ forces qb high on rst
xr_n1 qb q r_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ feedback
xr_n2 r_mid rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series with xr_n1

* output buffer
xo1_p qo q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ first buffer stage
xo1_n qo q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half the pmos
xo2_p out qo vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ drives four stage-1 buffers and the wire
xo2_n out qo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ half the pmos
xc_q q vss cap_cmim w=1.14u l=1.14u $ wire to the output buffer
.ends
