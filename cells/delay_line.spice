* delay_line: two tapped lines sampled by TSPC flip-flops, with time-outs and sample

.subckt dl_tap in out rst rstb vdd vss
* NAND2 with rstb, falling stage
xp1 mid in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ only the idle restore rides on the pmos
xp2 mid rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ forces mid high during rst, speed not needed
xn1 mid in x1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ sets the falling half of the tap delay
xn2 x1 rstb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same as xn1 in the stack

* NOR2 with rst, rising stage
xp3 y1 rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ rst device at the rail, same width as xp4
xp4 out mid y1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ sets the rising half of the tap delay
xn3 out mid vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ idle restore only
xn4 out rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clears the tap during rst

* equal wire load on every tap
xc1 out vss cap_cmim w=1.14u l=1.14u $ tap to flip-flop wire, same on every tap
.ends dl_tap

.subckt delay_line a2 b2 over under rst therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 flag_over flag_under sample vdd vss

* local rst buffers, so rst sees one gate
xpr0 rstb0 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ the only load on rst
xnr0 rstb0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the only load on rst
xpr1 rsti rstb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the NOR inputs of every tap
xnr1 rsti rstb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the NOR inputs of every tap
xpr2 rstbi rsti vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the NAND inputs of every tap
xnr2 rstbi rsti vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the NAND inputs of every tap
xcr1 rsti vss cap_cmim w=2.28u l=2.28u $ runs along both lines
xcr2 rstbi vss cap_cmim w=2.28u l=2.28u $ runs along both lines

* input gates, one each so a2 and b2 see the same load
xpa a2n a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input load on a2 kept small
xna a2n a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ input load on a2 kept small
xpb b2n b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input load on b2 kept small
xnb b2n b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ input load on b2 kept small
xca a2n vss cap_cmim w=1.14u l=1.14u $ wire to launch and clock gates
xcb b2n vss cap_cmim w=1.14u l=1.14u $ wire to launch and clock gates

* line_p launch, sets the half-tap offset against the clock path
xpl1p l1p a2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl1p l1p a2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xpl2p l2p l1p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl2p l2p l1p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xpl3p tp0 l2p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl3p tp0 l2p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds

* line_p taps and dummy tap
xtp1 tp0 tp1 rsti rstbi vdd vss dl_tap
xtp2 tp1 tp2 rsti rstbi vdd vss dl_tap
xtp3 tp2 tp3 rsti rstbi vdd vss dl_tap
xtp4 tp3 tp4 rsti rstbi vdd vss dl_tap
xtp5 tp4 tp5 rsti rstbi vdd vss dl_tap
xtp6 tp5 tp6 rsti rstbi vdd vss dl_tap
xtp7 tp6 tp7 rsti rstbi vdd vss dl_tap
xtpd tp7 tpd rsti rstbi vdd vss dl_tap
xpdp tpdn tpd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ time-out only
xndp tpdn tpd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ time-out only

* line_n launch, sets the half-tap offset against the clock path
xpl1n l1n b2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl1n l1n b2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xpl2n l2n l1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl2n l2n l1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xpl3n tn0 l2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ launch delay, tuned with the thresholds
xnl3n tn0 l2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ launch delay, tuned with the thresholds

* line_n taps and dummy tap
xtn1 tn0 tn1 rsti rstbi vdd vss dl_tap
xtn2 tn1 tn2 rsti rstbi vdd vss dl_tap
xtn3 tn2 tn3 rsti rstbi vdd vss dl_tap
xtn4 tn3 tn4 rsti rstbi vdd vss dl_tap
xtn5 tn4 tn5 rsti rstbi vdd vss dl_tap
xtn6 tn5 tn6 rsti rstbi vdd vss dl_tap
xtn7 tn6 tn7 rsti rstbi vdd vss dl_tap
xtn8 tn7 tn8 rsti rstbi vdd vss dl_tap
xtnd tn8 tnd rsti rstbi vdd vss dl_tap
xpdn tndn tnd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ time-out only
xndn tndn tnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ time-out only

* flop clocks, first of the opposite input or the own dummy tap
xpmckp1 ckp0 b2n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ rising edge from the opposite input
xpmckp2 ckp0 tpdn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ time-out, same as the other input
xnmckp1 ckp0 b2n xckp vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ idle restore
xnmckp2 xckp tpdn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ idle restore
xpckp1 ckp1 ckp0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ taper to the clock driver
xnckp1 ckp1 ckp0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ taper to the clock driver
xpckp2 ckp ckp1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ drives eight flip-flop clocks
xnckp2 ckp ckp1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ drives eight flip-flop clocks
xcckp ckp vss cap_cmim w=2.28u l=2.28u $ clock wire along the line
xpmckn1 ckn0 a2n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ rising edge from the opposite input
xpmckn2 ckn0 tndn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ time-out, same as the other input
xnmckn1 ckn0 a2n xckn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ idle restore
xnmckn2 xckn tndn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ idle restore
xpckn1 ckn1 ckn0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ taper to the clock driver
xnckn1 ckn1 ckn0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ taper to the clock driver
xpckn2 ckn ckn1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ drives eight flip-flop clocks
xnckn2 ckn ckn1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ drives eight flip-flop clocks
xcckn ckn vss cap_cmim w=2.28u l=2.28u $ clock wire along the line

* line_p flip-flops, a reached tap reads 1
xfp1 tp1 ckp therm9 vdd vss tspc_dff
xfp2 tp2 ckp therm10 vdd vss tspc_dff
xfp3 tp3 ckp therm11 vdd vss tspc_dff
xfp4 tp4 ckp therm12 vdd vss tspc_dff
xfp5 tp5 ckp therm13 vdd vss tspc_dff
xfp6 tp6 ckp therm14 vdd vss tspc_dff
xfp7 tp7 ckp therm15 vdd vss tspc_dff
* matches the clock load of line_n
xfpx vss ckp qpx vdd vss tspc_dff

* line_n flip-flops, inverted so a reached tap reads 0
xfn1 tn1 ckn qn1 vdd vss tspc_dff
xfn2 tn2 ckn qn2 vdd vss tspc_dff
xfn3 tn3 ckn qn3 vdd vss tspc_dff
xfn4 tn4 ckn qn4 vdd vss tspc_dff
xfn5 tn5 ckn qn5 vdd vss tspc_dff
xfn6 tn6 ckn qn6 vdd vss tspc_dff
xfn7 tn7 ckn qn7 vdd vss tspc_dff
xfn8 tn8 ckn qn8 vdd vss tspc_dff
xpo1 therm8 qn1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno1 therm8 qn1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo2 therm7 qn2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno2 therm7 qn2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo3 therm6 qn3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno3 therm6 qn3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo4 therm5 qn4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno4 therm5 qn4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo5 therm4 qn5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno5 therm4 qn5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo6 therm3 qn6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno6 therm3 qn6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo7 therm2 qn7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno7 therm2 qn7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire
xpo8 therm1 qn8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the output wire
xno8 therm1 qn8 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the output wire

* output wires
xct1 therm1 vss cap_cmim w=2.28u l=2.28u $ output wire
xct2 therm2 vss cap_cmim w=2.28u l=2.28u $ output wire
xct3 therm3 vss cap_cmim w=2.28u l=2.28u $ output wire
xct4 therm4 vss cap_cmim w=2.28u l=2.28u $ output wire
xct5 therm5 vss cap_cmim w=2.28u l=2.28u $ output wire
xct6 therm6 vss cap_cmim w=2.28u l=2.28u $ output wire
xct7 therm7 vss cap_cmim w=2.28u l=2.28u $ output wire
xct8 therm8 vss cap_cmim w=2.28u l=2.28u $ output wire
xct9 therm9 vss cap_cmim w=2.28u l=2.28u $ output wire
xct10 therm10 vss cap_cmim w=2.28u l=2.28u $ output wire
xct11 therm11 vss cap_cmim w=2.28u l=2.28u $ output wire
xct12 therm12 vss cap_cmim w=2.28u l=2.28u $ output wire
xct13 therm13 vss cap_cmim w=2.28u l=2.28u $ output wire
xct14 therm14 vss cap_cmim w=2.28u l=2.28u $ output wire
xct15 therm15 vss cap_cmim w=2.28u l=2.28u $ output wire

* flag flops, clocked once both lines are sampled
xpf1 ckf0 ckp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on the clock nets
xpf2 ckf0 ckn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on the clock nets
xnf1 ckf0 ckp xf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ light load on the clock nets
xnf2 xf ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ light load on the clock nets
xpf ckf ckf0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ two flip-flop clocks and the sample chain
xnf ckf ckf0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ two flip-flop clocks and the sample chain
xfo over ckf flag_over vdd vss tspc_dff
xfu under ckf flag_under vdd vss tspc_dff
xcfo flag_over vss cap_cmim w=2.28u l=2.28u $ output wire
xcfu flag_under vss cap_cmim w=2.28u l=2.28u $ output wire

* sample, delayed past clock to q and cleared directly by rst
xps1 s1 ckf vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ slow on purpose, covers clock to q
xns1 s1 ckf vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 $ slow on purpose, covers clock to q
xps2 s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ slow on purpose, covers clock to q
xns2 s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 $ slow on purpose, covers clock to q
xps3 s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ slow on purpose, covers clock to q
xns3 s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 $ slow on purpose, covers clock to q
xpq1 ys s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives sample to reset_gen
xpq2 sample rsti ys vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as xps1 in the stack
xnq1 sample s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ idle restore
xnq2 sample rsti vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pulls sample down as soon as rst arrives
xcs sample vss cap_cmim w=2.28u l=2.28u $ wire to reset_gen
.ends delay_line
