* reset_gen: self-timed reset pulse and synchronised reset release
.subckt reset_gen sample a b clk rst_n rst rstn_sync vdd vss

* enable, both holds set or clk low
xpab1 abn a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only, small input load
xpab2 abn b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only, small input load
xnab1 abn a xab vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, a little wider
xnab2 xab b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, a little wider
xpen1 en abn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only
xpen2 en clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only
xnen1 en abn xen vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, a little wider
xnen2 xen clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, a little wider

* trigger, sample and enable
xptr1 trn sample vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ on the critical path from sample
xptr2 trn en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ on the critical path from sample
xntr1 trn sample xtr vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, fast fall starts the pulse
xntr2 xtr en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, fast fall starts the pulse
xptr3 trig trn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the latch input
xntr3 trig trn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ half the pmos

* pulse latch, x = trig + x*xdb
* It holds x until the delayed copy has fallen and trig has gone, so the pulse
* neither ends early when sample drops nor restarts while sample stays high.
xpl1 xl trig vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ series with the pair below
xpl2 xb x xl vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ parallel pair, series with xpl1
xpl3 xb xdb xl vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ parallel pair, series with xpl1
xnl1 xb trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the latch quickly
xnl2 xb x xm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ hold path
xnl3 xm xdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ hold path
xpl4 x xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the pulse gate and the delay chain
xnl4 x xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ half the pmos

* pulse width delay, five slow inverters
xpd1 d1 x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the pulse width
xnd1 d1 x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long channel sets the pulse width
xpd2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the pulse width
xnd2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long channel sets the pulse width
xpd3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the pulse width
xnd3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long channel sets the pulse width
xpd4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel sets the pulse width
xnd4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long channel sets the pulse width
xpd5 xdb d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sharp edge into the pulse gate
xnd5 xdb d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sharp edge into the pulse gate

* pulse gate, pn low during the pulse
xpp1 pn x vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ on the rst path
xpp2 pn xdb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ on the rst path
xnp1 pn x xp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, fast fall starts rst
xnp2 xp xdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, fast fall starts rst

* rst also held while rstn_sync is low
xpr1 r0 pn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ first stage of the rst driver
xpr2 r0 rstn_sync vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ first stage of the rst driver
xnr1 r0 pn xr vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ stacked, first stage of the rst driver
xnr2 xr rstn_sync vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ stacked, first stage of the rst driver

* rst driver, about 60 gates and 40 fF of wire
xpr3 r1 r0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ taper of four
xnr3 r1 r0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ taper of four
xpr4 rst r1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ final driver, split in two fingers
xpr5 rst r1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ final driver, second finger
xnr4 rst r1 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ final driver, fast release of rst
xc1 rst vss cap_cmim w=3.42u l=3.42u $ rst leaves the cell
xc2 r0 vss cap_cmim w=1.14u l=1.14u $ wire
xc3 r1 vss cap_cmim w=1.14u l=1.14u $ wire

* rst_n release on the falling clk edge
xpc clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ one flip-flop clock
xnc clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one flip-flop clock
xff rst_n clkb qs vdd vss tspc_dff

* rstn_sync = rst_n and qs, so assertion does not wait for clk
xps1 sn rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic only
xps2 sn qs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic only
xns1 sn rst_n xs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked
xns2 xs qs vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked
xps3 rstn_sync sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the encoder reset wire
xns3 rstn_sync sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the pmos
xc4 rstn_sync vss cap_cmim w=2.28u l=2.28u $ rstn_sync leaves the cell
.ends reset_gen
