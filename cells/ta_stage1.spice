* ta_stage1: vernier time amplifier stage, gain about 4.5 at typical as drawn
.subckt ta_stage1 a b rst a1 b1 over1 under1 vdd vss

* local rst buffer
xrb_p rstb rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ releases the stage, drives every reset device
xrb_n rstb rst vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ clears the whole stage at once

* vernier buffers, latch P sees a slow and b fast, latch N the reverse
xslow_a a rstb pin1 vdd vss s1_slow
xfast_b b rstb pin2 vdd vss s1_fast
xfast_a a rstb nin1 vdd vss s1_fast
xslow_b b rstb nin2 vdd vss s1_slow

* latches
xlatch_p pin1 pin2 pout1 pout2 rstb vdd vss s1_latch
xlatch_n nin1 nin2 nout1 nout2 rstb vdd vss s1_latch

* completion, the fast side on in2 of both gates, cleared by rst itself
xdone_p pout1 pout2 rstb rst b1 vdd vss s1_done
xdone_n nout2 nout1 rstb rst a1 vdd vss s1_done

* flags on the slow sides, dummies on the fast sides
xflag_over pout1 rst over1 vdd vss s1_flag
xflag_under nout2 rst under1 vdd vss s1_flag
xdummy_p pout2 rst vdd vss s1_dummy
xdummy_n nout1 rst vdd vss s1_dummy
.ends ta_stage1

.subckt s1_fast in rstb out vdd vss
xx_p1 x in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores x, not timed
xx_p2 x rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ forces x high on rst
xx_n1 x in x_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ timed falling edge, strong side of the pair
xx_n2 x_mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ on before the edge
xo_p out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge into the latch, same in both
xo_n out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the latch input on rst
.ends s1_fast

.subckt s1_slow in rstb out vdd vss
xx_p1 x in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores x, not timed
xx_p2 x rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ forces x high on rst
xx_n1a x in x_s1 vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ timed falling edge, short-channel stack so Tv tracks the gates, 1.75 um for Tv with the clamp
xx_n1b x_s1 in x_mid vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ next unit of the weak stack
xx_n2 x_mid rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ on before the edge, last unit of the weak stack
xx_c1 x_s1 x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak clamp, holds the floating stack node at vss while x is high, so every conversion starts alike
xo_p out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge into the latch, same in both
xo_n out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the latch input on rst
.ends s1_slow

.subckt s1_latch in1 in2 out1 out2 rstb vdd vss
xp1a out1 in1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ restores out1 when in1 falls
xp1b out1 out2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ regeneration, short channel so tau tracks Tv, 2 um so the losing node recovers before the completion gate reads it
xp1r out1 rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ direct reset of the latch node within the rst pulse at slow_cold
xn1a out1 in1 m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ input switch
xn1b m1 out2 f1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ regeneration, short channel so tau tracks Tv, 1 um for matching
xn1f f1 rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ cuts the pull-down on rst
xp2a out2 in2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of xp1a
xp2b out2 out1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of xp1b
xp2r out2 rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ mirror of xp1r
xn2a out2 in2 m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of xn1a
xn2b m2 out1 f2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of xn1b
xn2f f2 rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of xn1f
xc_o1_0 out1 vss cap_cmim w=4.0u l=4.0u $ node load that sets tau
xc_o2_0 out2 vss cap_cmim w=4.0u l=4.0u $ node load that sets tau
.ends s1_latch

.subckt s1_done in1 in2 rstb rst y vdd vss
* pmos sources on the other input, so the gate reads the difference and not the common sag
xz_p1 z in1 in2 vdd sg13_lv_pmos w=2u l=0.15u ng=1 $ on once in1 is below in2, 0.3 um2 for matching
xz_p2 z in2 in1 vdd sg13_lv_pmos w=2u l=0.15u ng=1 $ mirror of xz_p1
xz_n1 z in2 z_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds z low while both inputs are high, 1 um to finish clearing z after rst
xz_n2 z_mid in1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series with xz_n1
xz_nr z rst vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ clears z from rst itself, against the pmos pair until the latch has recovered
xw_p1 w z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small load on z
xw_p2 w rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ forces the output low on rst, 3 um so the next stage sees its input fall within rst
xw_n1 w z w_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ timed falling edge
xw_n2 w_mid rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series with xw_n1
xy_p y w vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the next stage
xy_n y w vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ clears the next stage input early in rst
.ends s1_done

.subckt s1_flag in rst y vdd vss
xz_p z in vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ weak, trips only on a settled latch
xz_n z in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same input load as the completion gate
xz_nr z rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears z on rst
xw_p w z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same load on z as the completion gate
xw_n w z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same load on z as the completion gate
xy_p y w vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one OR2 input
xy_n y w vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the pmos
.ends s1_flag

.subckt s1_dummy in rst vdd vss
xz_p z in vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ same as the flag gate
xz_n z in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the flag gate
xz_nr z rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as the flag gate
xw_p w z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same as the flag gate
xw_n w z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the flag gate
.ends s1_dummy
