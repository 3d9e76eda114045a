* delay_line: two complementary inverter lines sampled by TSPC flip-flops, with time-outs and sample

* input gates, the only load on a2 and b2
.subckt dl_inputs a2 b2 a2n b2n vdd vss
xpa a2n a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input load fixed with the stage-2 designer
xna a2n a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ input load fixed with the stage-2 designer
xpb b2n b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same as xpa
xnb b2n b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ same as xna
cw_a2 a2 vss 2f
cw_b2 b2 vss 2f
cw_a2n a2n vss 1f
cw_b2n b2n vss 1f
.ends dl_inputs

* One tap: r rises and f falls when the edge passes, and both return as the clear follows
* the edge down the line from the launch. rst pulls r low directly only on a line whose
* opposite input never came, because such a line is still set when rst starts.
.subckt dl_tap fin rin r f rst vdd vss
xpr r fin vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 $ tap delay, wide against the fixed loads
xnr r fin vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 $ tap delay, idle restore
xpf f rin vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 $ tap delay, idle restore
xnf f rin vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 $ tap delay, wide against the fixed loads
xpxr r f vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak cross-couple keeps r and f aligned
xnxr r f vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 $ weak cross-couple keeps r and f aligned
xpxf f r vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak cross-couple keeps r and f aligned
xnxf f r vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 $ weak cross-couple keeps r and f aligned
xnrst r rst vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1 $ overrides xpr, so r clears without waiting
xpd fd f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ dummy of the flip-flop input on r, pmos side
xnd fd f vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ dummy of the flip-flop input on r, nmos side
cw_r r vss 1f
cw_f f vss 1f
.ends dl_tap

* flip-flop input replica for the taps that carry no flip-flop
.subckt dl_load in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same gate as the flip-flop input
xn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same gate as the flip-flop input
.ends dl_load

* Launch: a NOR with clr, then a split into a falling and a rising edge for tap 1. The
* pass gate stands in for the split inverter, so both edges leave together. clr (rst, or
* the opposite input some gates back) holds the launch node low, and the clear then runs
* down the line behind the edge.
.subckt dl_launch inn fin rin clr vdd vss
xpl1 lp clr vdd vdd sg13_lv_pmos w=4.7u l=0.13u ng=1 $ cuts the launch on clr, sets the half-tap offset with xpl2
xpl2 l inn lp vdd sg13_lv_pmos w=3.55u l=0.13u ng=1 $ launch delay, tuned on the measured thresholds
xnl l inn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ idle restore
xnlr l clr vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ clears the launch node, also a launch already under way
xps fin l vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ idle restore
xns fin l vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ falling edge into tap 1, matched to the pass gate
xntg l vdd rin vss sg13_lv_nmos w=2u l=0.13u ng=1 $ pass gate, delay matched to xns
xptg l vss rin vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ pass gate, delay matched to xns
xnrr rin clr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ clears rin
cw_l l vss 0.5f
.ends dl_launch

* Line clear: clr rises on rst, or three gates after the opposite input. By then the
* line's own flip-flops have taken their bits, so the line clears early, and a line whose
* input comes more than about 150 ps later is never launched. Closer together both lines
* launch and each runs its whole length.
.subckt dl_clear oppn rsn opp idle clr vdd vss
xp1 opp oppn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ light load on the opposite input
xn1 opp oppn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ light load on the opposite input
xp2 idle opp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the nand
xn2 idle opp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ drives the nand
xpc1 clr rsn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ clr on rst
xpc2 clr idle vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ clr once the opposite input is in, drives 7 um of gate
xnc1 clr rsn nc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked nand pull-down
xnc2 nc idle vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked nand pull-down
cw_clr clr vss 1f
.ends dl_clear

* Line clock: rises on the opposite input (oppn falling) or on the own time-out (last falling).
* rst disarms it, and it re-arms only once both inputs are idle after rst, so a stage that
* clears late cannot clock the flip-flops again.
.subckt dl_clock oppn last ck gb arb rst rsn vdd vss
xpa1 ar rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ re-arms promptly after rst
xpa2 arm arb ar vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ series with xpa1
xna1 arm rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ disarms on rst, fast
xna2 arm arb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch feedback
xpb1 bp oppn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ arm latch, light load on the inputs
xpb2 bp last vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ arm latch, light load on the inputs
xpb4 bp rsn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ disarms sample in rst, before the inputs clear
xpb3 arb arm bp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series with xpb1, xpb2 and xpb4
xnb1 arb oppn bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ re-arms once both inputs are idle
xnb2 bn last vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series with xnb1
xnb3 arb arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch feedback

xpg1 g oppn vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 $ rising clock edge, light load on oppn, sets the thresholds with the launch
xpg2 g last vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 $ time-out edge, same as xpg1
xng1 g oppn gn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ idle restore
xng2 gn last vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ idle restore
xpe1 gb g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ idle restore
xpe2 gb arm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ drops the clock quickly in rst
xne1 gb g ge vss sg13_lv_nmos w=2.7u l=0.13u ng=1 $ timed falling edge, stacked
xne2 ge arm vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 $ series with xne1
xp2 ck gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ drives eight flip-flop clocks and the wire
xn2 ck gb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ clock low only after the conversion
cw_g g vss 0.5f
cw_ck ck vss 4f
.ends dl_clock

.subckt delay_line a2 b2 over under rst therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 flag_over flag_under sample vdd vss

* line clears
xpr0 rsn rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two clear nands and two arm latches
xnr0 rsn rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two clear nands and two arm latches
xclp b2n rsn b2d b2i clrp vdd vss dl_clear
xcln a2n rsn a2d a2i clrn vdd vss dl_clear

* Tap clears in rst, for a line whose opposite input never came. They stay low on every
* other conversion, so their gates are not charged.
xpgp rgp rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand, releases the clears after rst
xpgp2 rgp b2i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nand
xngp rgp rst ngp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked nand pull-down, drives the clear buffer
xngp2 ngp b2i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stacked nand pull-down
xprp rslp rgp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ nine r clears of line_p, about 35 fF, seldom timed
xnrp rslp rgp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ releases the nine r clears of line_p soon after rst
xpgn rgn rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same as xpgp for line_n
xpgn2 rgn a2i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xpgp2 for line_n
xngn rgn rst ngn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same as xngp for line_n
xngn2 ngn a2i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same as xngp2 for line_n
xprn rsln rgn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as xprp for line_n
xnrn rsln rgn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as xnrp for line_n
cw_rslp rslp vss 3f
cw_rsln rsln vss 3f

xin a2 b2 a2n b2n vdd vss dl_inputs

* line_p, launched by a2
xlp a2n fp0 rp0 clrp vdd vss dl_launch
xtp1 fp0 rp0 rp1 fp1 rslp vdd vss dl_tap
xtp2 fp1 rp1 rp2 fp2 rslp vdd vss dl_tap
xtp3 fp2 rp2 rp3 fp3 rslp vdd vss dl_tap
xtp4 fp3 rp3 rp4 fp4 rslp vdd vss dl_tap
xtp5 fp4 rp4 rp5 fp5 rslp vdd vss dl_tap
xtp6 fp5 rp5 rp6 fp6 rslp vdd vss dl_tap
xtp7 fp6 rp6 rp7 fp7 rslp vdd vss dl_tap
xtp8 fp7 rp7 rp8 fp8 rslp vdd vss dl_tap
xldp8 rp8 vdd vss dl_load

* line_n, launched by b2
xln b2n fn0 rn0 clrn vdd vss dl_launch
xtn1 fn0 rn0 rn1 fn1 rsln vdd vss dl_tap
xtn2 fn1 rn1 rn2 fn2 rsln vdd vss dl_tap
xtn3 fn2 rn2 rn3 fn3 rsln vdd vss dl_tap
xtn4 fn3 rn3 rn4 fn4 rsln vdd vss dl_tap
xtn5 fn4 rn4 rn5 fn5 rsln vdd vss dl_tap
xtn6 fn5 rn5 rn6 fn6 rsln vdd vss dl_tap
xtn7 fn6 rn6 rn7 fn7 rsln vdd vss dl_tap
xtn8 fn7 rn7 rn8 fn8 rsln vdd vss dl_tap
xtn9 fn8 rn8 rn9 fn9 rsln vdd vss dl_tap
xldn9 rn9 vdd vss dl_load

* line clocks, the opposite input or the own time-out
xckp b2n fp8 ckp gbp arbp rst rsn vdd vss dl_clock
xckn a2n fn9 ckn gbn arbn rst rsn vdd vss dl_clock

* line_p flip-flops, a reached tap reads 1
xfp1 rp1 ckp therm9 vdd vss tspc_dff
xfp2 rp2 ckp therm10 vdd vss tspc_dff
xfp3 rp3 ckp therm11 vdd vss tspc_dff
xfp4 rp4 ckp therm12 vdd vss tspc_dff
xfp5 rp5 ckp therm13 vdd vss tspc_dff
xfp6 rp6 ckp therm14 vdd vss tspc_dff
xfp7 rp7 ckp therm15 vdd vss tspc_dff
* matches the clock load of line_n
xfpx vss ckp qpx vdd vss tspc_dff

* line_n flip-flops, inverted and reversed so a reached tap reads 0
xfn1 rn1 ckn qn1 vdd vss tspc_dff
xfn2 rn2 ckn qn2 vdd vss tspc_dff
xfn3 rn3 ckn qn3 vdd vss tspc_dff
xfn4 rn4 ckn qn4 vdd vss tspc_dff
xfn5 rn5 ckn qn5 vdd vss tspc_dff
xfn6 rn6 ckn qn6 vdd vss tspc_dff
xfn7 rn7 ckn qn7 vdd vss tspc_dff
xfn8 rn8 ckn qn8 vdd vss tspc_dff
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

* output wires to the encoder
cw_therm1 therm1 vss 2f
cw_therm2 therm2 vss 2f
cw_therm3 therm3 vss 2f
cw_therm4 therm4 vss 2f
cw_therm5 therm5 vss 2f
cw_therm6 therm6 vss 2f
cw_therm7 therm7 vss 2f
cw_therm8 therm8 vss 2f
cw_therm9 therm9 vss 2f
cw_therm10 therm10 vss 2f
cw_therm11 therm11 vss 2f
cw_therm12 therm12 vss 2f
cw_therm13 therm13 vss 2f
cw_therm14 therm14 vss 2f
cw_therm15 therm15 vss 2f

* Sample rises in one gate once each line has its clock condition, the opposite input or the
* own time-out. The arm latches of both line clocks hold it low from rst until a2, b2 and the
* line ends are idle, against the pmos stack while rst clears them.
xps1 ys b2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge, small load on b2n
xps2 ys fp8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ time-out of line_p
xps3 sample a2n ys vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ timed rising edge, small load on a2n
xps4 sample fn9 ys vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ time-out of line_n
xns1 sample arbp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ disarmed, overrides the pmos stack
xns2 sample arbn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ disarmed, overrides the pmos stack
xns3 sample b2n hb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds sample low while line_p has no clock
xns4 hb fp8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series with xns3
xns5 sample a2n ha vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds sample low while line_n has no clock
xns6 ha fn9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ series with xns5
xpy1 yp b2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ ys back at vdd between conversions, whatever order the line ends clear in
xpy2 ys a2d yp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ series with xpy1, off once either input is in

* flag clock, buffered so that the two flip-flops stay off sample
xpf1 sfb sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small load on sample
xnf1 sfb sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small load on sample
xpf2 sfl sfb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ two flip-flop clocks
xnf2 sfl sfb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two flip-flop clocks
xfo over sfl flag_over vdd vss tspc_dff
xfu under sfl flag_under vdd vss tspc_dff
cw_flag_over flag_over vss 2f
cw_flag_under flag_under vss 2f
cw_sample sample vss 2f
.ends delay_line
