* quantizer: delay_line alone at one corner, one conversion a cycle at the Tq values of the stimulus
* corner.spice holds the corner's models and cells, stimulus.spice the sources and the cycle timing
.include corner.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* a2 and b2, falling sources through inverters sized like stage 2's completion gates
xa2_p a2 a2_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xa2_n a2 a2_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xb2_p b2 b2_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2_n b2 b2_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* rst driver, the last two stages of reset_gen
xrst_p1 rst_mid rst_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xrst_n1 rst_mid rst_src 0 0 sg13_lv_nmos w=6u l=0.13u ng=1
xrst_p2 rst rst_mid vdd vdd sg13_lv_pmos w=28u l=0.13u ng=1
xrst_n2 rst rst_mid 0 0 sg13_lv_nmos w=12u l=0.13u ng=1
cw_rst_mid rst_mid 0 1f
cw_rst rst 0 2f

* sample load, reset_gen's trigger gate and arm-latch inverter
xsl_p1 trn sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsl_n1 trn sample 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsl_p2 sb sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsl_n2 sb sample 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

xdut a2 b2 0 0 rst therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 flag_over flag_under sample vdd 0 delay_line

* Trapezoidal integration at trtol=3 put the 8th threshold within 0.2 ps of gear at trtol=0.2
* and a 5 ps maximum step, for a third of that run's CPU, so it replaces the corner's gear here.
.options method=trap reltol=1e-4 trtol=3

* Conversion k owns the window from first + k * period to the next one. Its edges, clocks
* and rst are counted and timed inside it, and a measure that finds no edge voids the run.
* The bits are read at the end of the window, after rst, as the encoder reads them. A bit
* that leaves the band within 10 % of vdd of its final rail after the hold point, hold_margin
* before rst, has resolved late (a flip-flop whose data came close to its clock can settle
* only once rst drops the clock), and it is counted instead of timed.
.control
set num_threads=1
set norefvalue
save v(vdd) v(a2) v(b2) v(rst) v(sample) v(xdut.ckp) v(xdut.ckn)
+ v(xdut.rp1) v(xdut.rp2) v(xdut.rp3) v(xdut.rp4) v(xdut.rp5) v(xdut.rp6) v(xdut.rp7)
+ v(xdut.rn1) v(xdut.rn2) v(xdut.rn3) v(xdut.rn4) v(xdut.rn5) v(xdut.rn6) v(xdut.rn7) v(xdut.rn8)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
tran 1p $&stop 0 20p uic
let vdd_volts = v(vdd)[0]
let vh = vdd_volts / 2
let band = 0.1
let points = length(time)

let k = 0
while k lt conversions
  let t_start = first + k * period
  let t_read = t_start + period - read_margin
  meas tran t_rst when v(rst)=$&vh rise=1 from=$&t_start to=$&t_read
  let t_hold = t_rst - hold_margin
  let i0 = floor(mean(time lt t_start) * points + 0.5)
  let i1 = floor(mean(time lt t_read) * points + 0.5)
  let n = i1 - i0 + 1
  let m = floor(mean(time lt t_hold) * points + 0.5) - i0
  let order = vector(n)
  let times = time[i0,i1]

  * rising edges in the window
  let high = v(a2)[i0,i1] gt vh
  let ups_a2 = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  let high = v(b2)[i0,i1] gt vh
  let ups_b2 = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  let high = v(xdut.ckp)[i0,i1] gt vh
  let ups_ckp = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  let high = v(xdut.ckn)[i0,i1] gt vh
  let ups_ckn = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  let high = v(sample)[i0,i1] gt vh
  let ups_sample = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  let high = v(rst)[i0,i1] gt vh
  let ups_rst = mean(high[1,n-1] * (1 - high[0,n-2])) * (n - 1)
  echo "quantizer_edges $&k $&ups_a2 $&ups_b2 $&ups_ckp $&ups_ckn $&ups_sample $&ups_rst"

  meas tran t_a2 when v(a2)=$&vh rise=1 from=$&t_start to=$&t_hold
  meas tran t_b2 when v(b2)=$&vh rise=1 from=$&t_start to=$&t_hold
  meas tran t_sample when v(sample)=$&vh rise=1 from=$&t_start to=$&t_hold

  * settling before rst, the last entry into the band of the final rail
  let settle = t_start
  let moved = 0
  let late = 0
  foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = v(therm$bit)[i0,i1] / vdd_volts
    let final = level[n-1] gt 0.5
    let away = abs(level - final) gt band
    let early = away[0,m] * (order[0,m] + 1)
    let last = vecmax(early)
    if vecmax(away[m,n-1]) gt 0
      let late = late + 1
    else
      if last gt 0
        let moved = moved + 1
        let before = abs(level[last - 1] - final) - band
        let after = abs(level[last] - final) - band
        let entered = times[last - 1] + (times[last] - times[last - 1]) * before / (before - after)
        if entered gt settle
          let settle = entered
        end
      end
    end
    let l$bit = level[n-1]
  end

  let tq_ps = (t_b2 - t_a2) * 1e12
  let a2_ps = (t_a2 - t_start) * 1e12
  let b2_ps = (t_b2 - t_start) * 1e12
  let sample_ps = (t_sample - t_start) * 1e12
  let rst_ps = (t_rst - t_start) * 1e12
  let settle_ps = (settle - t_start) * 1e12
  * tap and clock edges, for the prediction of the thresholds; -1 where a line did not run
  foreach node ckp ckn rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8
    let t_edge = -1
    meas tran t_edge when v(xdut.$node)=$&vh rise=1 from=$&t_start to=$&t_hold
    let e_$node = t_edge gt 0 ? (t_edge - t_start) * 1e12 : -1
  end
  echo "quantizer_taps $&k $&e_ckp $&e_ckn $&e_rp1 $&e_rp2 $&e_rp3 $&e_rp4 $&e_rp5 $&e_rp6 $&e_rp7 $&e_rn1 $&e_rn2 $&e_rn3 $&e_rn4 $&e_rn5 $&e_rn6 $&e_rn7 $&e_rn8"
  echo "quantizer_conversion $&k $&tq_ps $&a2_ps $&b2_ps $&sample_ps $&rst_ps $&settle_ps $&moved $&late $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7 $&l8 $&l9 $&l10 $&l11 $&l12 $&l13 $&l14 $&l15"
  let k = k + 1
end
.endc
.end
