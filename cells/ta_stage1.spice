* ta_stage1: vernier time amplifier stage, Tv about 40 ps, tau about 130 ps
.subckt ta_stage1 a b rst a1 b1 over1 under1 vdd vss
xrst_p rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the four buffer reset gates
xrst_n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the pmos

* vernier buffers, latch P sees a slow and b fast, latch N the reverse
xslow_a a rstb pin1 vdd vss s1_slow
xfast_b b rstb pin2 vdd vss s1_fast
xfast_a a rstb nin1 vdd vss s1_fast
xslow_b b rstb nin2 vdd vss s1_slow

* latches
xlatch_p pin1 pin2 pout1 pout2 vdd vss s1_latch
xlatch_n nin1 nin2 nout1 nout2 vdd vss s1_latch

* completion
xdone_n nout1 nout2 a1 vdd vss s1_done
xdone_p pout1 pout2 b1 vdd vss s1_done

* flags, with dummies to keep the latch loads equal
xflag_over pout1 over1 vdd vss s1_flag
xflag_under nout2 under1 vdd vss s1_flag
xdummy_p pout2 dummy_p vdd vss s1_flag
xdummy_n nout1 dummy_n vdd vss s1_flag

xc_a1 a1 vss cap_cmim w=2u l=2u $ wire to the next stage
xc_b1 b1 vss cap_cmim w=2u l=2u $ wire to the next stage
xc_rstb rstb vss cap_cmim w=1.14u l=1.14u $ wire to the buffers
.ends

.subckt s1_fast in rstb out vdd vss
xn_p1 x in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores x, not timed
xn_p2 x rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ forces x high fast on rst
xn_n1 x in mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ timed falling edge, wide for matching
xn_n2 mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xn_n1
xi_p out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge into the latch
xi_n out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the latch input on rst
xc_out out vss cap_cmim w=1.14u l=1.14u $ wire to the latch
.ends

.subckt s1_slow in rstb out vdd vss
xn_p1 x in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores x, not timed
xn_p2 x rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ forces x high fast on rst
xn_n1 x in mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ timed falling edge into the offset load
xn_n2 mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xn_n1
xi_p out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge into the latch
xi_n out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the latch input on rst
xc_x0 x vss cap_cmim w=3.5u l=3.5u $ sets the vernier offset
xc_out out vss cap_cmim w=1.14u l=1.14u $ wire to the latch
.ends

.subckt s1_latch in1 in2 out1 out2 vdd vss
xp1a out1 in1 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 $ restores out1 when in1 falls
xp1b out1 out2 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 $ regeneration, channel above minimum trades tau against latency
xn1a out1 in1 m1 vss sg13_lv_nmos w=2u l=0.2u ng=1 $ input switch, twice the cross device
xn1b m1 out2 vss vss sg13_lv_nmos w=1u l=0.2u ng=1 $ regeneration, channel above minimum trades tau against latency
xp2a out2 in2 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 $ mirror of xp1a
xp2b out2 out1 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 $ mirror of xp1b
xn2a out2 in2 m2 vss sg13_lv_nmos w=2u l=0.2u ng=1 $ mirror of xn1a
xn2b m2 out1 vss vss sg13_lv_nmos w=1u l=0.2u ng=1 $ mirror of xn1b
xc_o1_0 out1 vss cap_cmim w=2.0u l=2.0u $ node load that sets tau
xc_o2_0 out2 vss cap_cmim w=2.0u l=2.0u $ node load that sets tau
.ends

.subckt s1_done in1 in2 y vdd vss
xp1 z in1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ weak against the nmos, puts the threshold low, 0.3 um2
xp2 z in2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ mirror of xp1
* two stacks in swapped order so that both inputs see the same gate
xn1 z in1 m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ strong, keeps the threshold low
xn2 m1 in2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xn1
xn3 z in2 m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror stack
xn4 m2 in1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xn3
xi1_p zb z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small load on z
xi1_n zb z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the pmos
xi2_p y zb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the next stage
xi2_n y zb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half the pmos
.ends

.subckt s1_flag in y vdd vss
xp z in vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ weak, trips only on a settled latch
xn1 z in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches the completion gate load
xn2 z in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ second half of the matching load
xi1_p zb z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ squares the edge
xi1_n zb z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the pmos
xi2_p y zb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the flag wire
xi2_n y zb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the pmos
.ends
