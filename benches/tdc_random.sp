* tdc_random: whole converter, 24 conversions back to back with Tin in random order
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/tdc_random.spice

* Conversion k (cycle k, ref at 1 + 4k ns) reads out 0.5 ns into cycle k + 2, once the
* encoder has registered its code. The two cycles after the last conversion carry clk
* alone, so they cost little, and the last conversion ends at the clk edge where the next
* ref edge would be. Tin is measured at the pins. In its own cycle each conversion lists
* its sample rises, rst rises and rst falls (2 for two or more), and whether sample or rst
* is still high at the next ref edge. A missing input edge prints "missing", which the
* post script does not accept.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(clk) v(ref) v(fb) v(code3) v(code2) v(code1) v(code0) v(xdut.sample) v(xdut.rst)
* The operating point of the whole converter does not converge at slow_cold (its latches
* have no preferred state), so the run starts from zero with rst_n low, as at power-up.
tran 1p 105.6n 0 20p uic
let vh = v(vdd)[0] / 2
let points = length(time)
let code_now = (v(code0) gt vh) + 2 * (v(code1) gt vh) + 4 * (v(code2) gt vh) + 8 * (v(code3) gt vh)

let conversions = 24
echo "random_count $&conversions"
let k = 1
while k le conversions
  let t_nominal = 1n + k * 4n

  * input edges, and the next ref edge that ends the cycle
  let t_from = t_nominal - 0.2n
  let t_to = t_nominal + 0.2n
  let t_ref = -1
  let t_fb = -1
  let t_next = -1
  meas tran t_ref when v(ref)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_fb when v(fb)=$&vh rise=1 from=$&t_from to=$&t_to
  let t_from = t_nominal + 3.8n
  let t_to = t_nominal + 4.2n
  if k lt conversions
    meas tran t_next when v(ref)=$&vh rise=1 from=$&t_from to=$&t_to
  else
    meas tran t_next when v(clk)=$&vh rise=1 from=$&t_from to=$&t_to
  end

  * pulses in the cycle
  let sample_first = -1
  let sample_second = -1
  let rst_rise_first = -1
  let rst_rise_second = -1
  let rst_fall_first = -1
  let rst_fall_second = -1
  meas tran sample_first when v(xdut.sample)=$&vh rise=1 from=$&t_ref to=$&t_next
  meas tran sample_second when v(xdut.sample)=$&vh rise=2 from=$&t_ref to=$&t_next
  meas tran rst_rise_first when v(xdut.rst)=$&vh rise=1 from=$&t_ref to=$&t_next
  meas tran rst_rise_second when v(xdut.rst)=$&vh rise=2 from=$&t_ref to=$&t_next
  meas tran rst_fall_first when v(xdut.rst)=$&vh fall=1 from=$&t_ref to=$&t_next
  meas tran rst_fall_second when v(xdut.rst)=$&vh fall=2 from=$&t_ref to=$&t_next
  meas tran sample_end find v(xdut.sample) at=$&t_next
  meas tran rst_end find v(xdut.rst) at=$&t_next
  let samples = (sample_first gt 0) + (sample_second gt 0)
  let rst_rises = (rst_rise_first gt 0) + (rst_rise_second gt 0)
  let rst_falls = (rst_fall_first gt 0) + (rst_fall_second gt 0)
  let sample_high = sample_end gt vh
  let rst_high = rst_end gt vh

  let t_read = t_nominal + 8.5n
  let code = code_now[floor(mean(time lt t_read) * points + 0.5)]
  let tin = (t_fb - t_ref) * 1e12
  if (t_ref gt 0) and (t_fb gt 0) and (t_next gt 0)
    echo "random_point $&tin $&code $&samples $&rst_rises $&rst_falls $&sample_high $&rst_high"
  else
    echo "random_point missing"
  end
  let k = k + 1
end
.endc
.end
