* reset_gen: self-timed reset pulse after each conversion, and the rst_n synchroniser

* Falling-edge flip-flop with asynchronous clear (clrn low clears q). Static, so a short
* rst_n pulse with no clock edge inside it still clears it.
.subckt rg_dff d clk clkb clrn clr q vdd vss
xpm1 d clkb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ master pass gate, open while clk is high
xnm1 d clk m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master pass gate, open while clk is high
xpm2 mb m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nand with clrn, logic only
xpm3 mb clrn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nand with clrn, logic only
xnm2 mb m xm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked nand pull-down
xnm3 xm clrn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stacked nand pull-down
xpm4 ym mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ master feedback, weak
xpm5 m clk ym vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ feedback only while clk is low
xnm4 m clkb zm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback only while clk is low
xnm5 zm mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ master feedback, weak
xps1 mb clk s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slave pass gate, open while clk is low
xns1 mb clkb s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ slave pass gate, open while clk is low
xps2 ys s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor with clr, stacked pull-up
xps3 q clr ys vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor with clr, stacked pull-up
xns2 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor pull-down
xns3 q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears q at once
xps4 yq q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slave feedback, weak
xps5 s clkb yq vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ feedback only while clk is high
xns4 s clk zq vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback only while clk is high
xns5 zq q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave feedback, weak
.ends rg_dff

.subckt reset_gen sample a b clk rst_n rst rstn_sync vdd vss

* clock and clear phases
xpc clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trigger gate and two flip-flops
xnc clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ trigger gate and two flip-flops
xpk clr rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ two flip-flop clears
xnk clr rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ two flip-flop clears

* Trigger, trn low once sample is high, the gate is armed, and either both holds are set or
* clk is low. Firing disarms it until sample has fallen, so the pulse ends on its own time.
xpt1 trn sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores trn, not timed
xpt5 trn armed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ releases trn as soon as the pulse starts
xpt2 tp a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ restores trn, not timed
xpt3 tp b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ restores trn, not timed
xpt4 trn clkb tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores trn, not timed
xnt1 trn sample tn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ timed edge from sample, at the output
xnt5 tn armed tm vss sg13_lv_nmos w=4u l=0.13u ng=1 $ stacked, armed between conversions
xnt2 tm a tab vss sg13_lv_nmos w=4u l=0.13u ng=1 $ both holds set
xnt3 tab b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ both holds set
xnt4 tm clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ or clk low

* arm latch, armed = not (p or (not armed and sample))
xpy sb sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic only
xny sb sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xpz1 zp armed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic only
xpz2 z sb zp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic only
xnz1 z armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xnz2 z sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xpa1 ap p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic only
xpa2 armed z ap vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic only
xna1 armed p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ disarms quickly once the pulse starts
xna2 armed z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only

* Pulse latch. p rises on trn and falls once donen has fallen and trn is gone. It is also
* held high while the first synchroniser stage is low.
xpp1 p trn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 $ timed rising edge starts rst
xpp2 p s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds rst during rst_n, prompt start
xpp3 p pb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ latch feedback
xnp1 p trn np1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, ends the pulse
xnp2 np1 s1 np2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, ends the pulse
xnp3 np2 pb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stacked, ends the pulse
xpq1 pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ ends the pulse
xpq2 pb donen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ ends the pulse
xnq1 pb p nq vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, holds p once it has risen
xnq2 nq donen vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, holds p once it has risen

* width delay, a gate delay so that the width tracks the corners
xpw1 donen p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sets the rst width with the latch loop
xnw1 donen p vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 $ sets the rst width with the latch loop
cw_donen donen vss 1f

* rst driver, about 60 gate inputs and 40 fF of wire
xpr1 r1 p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ taper into the driver, sets the end of rst
xnr1 r1 p vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ taper into the driver, skewed to the start of rst
xpr2 rst r1 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=1 $ final driver
xnr2 rst r1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 $ final driver, fast end of rst
cw_rst rst vss 2f
cw_r1 r1 vss 1f

* rst_n synchroniser, two stages on the falling clk edge
xs1 vdd clk clkb rst_n clr s1 vdd vss rg_dff
xs2 s1 clk clkb rst_n clr s2 vdd vss rg_dff
xpo1 s2b s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ buffer to the encoder
xno1 s2b s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ buffer to the encoder
xpo2 rstn_sync s2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the encoder reset wire
xno2 rstn_sync s2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the encoder reset wire
cw_rstn_sync rstn_sync vss 2f
.ends reset_gen
