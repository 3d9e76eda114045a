* tdc_sweep: whole converter over Tin = -10 to +10 ps in 0.25 ps steps
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/tdc_sweep.spice

* Codes and valid are read from the saved vectors rather than by measures. A code that
* cannot be read shows as a wrong code (nonmonotonic_steps, missing_codes), a wrong valid
* level counts in valid_errors, and a conversion without exactly one sample pulse counts in
* lost_conversions, each held at 0.
.control
set num_threads=1
set numdgt=10
save v(vdd) i(vdd) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.sample)
* The operating point of the whole converter does not converge at slow_cold (its latches
* have no preferred state), so the run starts from zero with rst_n low, as at power-up.
tran 1p 337n 0 20p uic
let vh = v(vdd)[0] / 2
let vdd_volts = v(vdd)[0]
let code_now = (v(code0) gt vh) + 2 * (v(code1) gt vh) + 4 * (v(code2) gt vh) + 8 * (v(code3) gt vh)
let valid_now = v(valid) gt vh
let points = length(time)
echo "clock 1e-09 4e-09"

* rst_n rises once, before the first falling clk edge
let t_release = time[floor(mean(v(rst_n) le vh) * points + 0.5)]
echo "reset_release $&t_release"

* conversion k (cycle k, ref at 1 + 4k ns) reads out in cycle k + 2, sampled at its middle
let conversions = 81
let k = 1
while k le conversions
  let tin = (k - 1) * 0.25 - 10
  let t_read = 1n + (k + 2) * 4n + 2n
  let code = code_now[floor(mean(time lt t_read) * points + 0.5)]
  echo "tdc_point $&tin $&code"
  let k = k + 1
end

* sample pulses in each conversion's own cycle; a count other than 1 is a lost conversion
let k = 1
while k le conversions
  let tin = (k - 1) * 0.25 - 10
  let t_from = 1n + k * 4n - 0.1n
  let t_to = t_from + 4n
  let sample_first = -1
  let sample_second = -1
  meas tran sample_first when v(xdut.sample)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran sample_second when v(xdut.sample)=$&vh rise=2 from=$&t_from to=$&t_to
  let pulses = (sample_first gt 0) + (sample_second gt 0)
  echo "sample_count $&tin $&pulses"
  let k = k + 1
end

* valid in the middle of every cycle
let k = 0
while k lt 84
  let t_read = 1n + k * 4n + 2n
  let level = valid_now[floor(mean(time lt t_read) * points + 0.5)]
  echo "valid_point $&t_read $&level"
  let k = k + 1
end

* power over the 81 conversion cycles and in each one, from 0.1 ns before its ref edge;
* drivers and encoder draw nothing from vdd
let supply_mw = -i(vdd) * vdd_volts * 1e3
meas tran power_mw avg supply_mw from=4.9n to=328.9n
let k = 1
while k le conversions
  let tin = (k - 1) * 0.25 - 10
  let t_from = 1n + k * 4n - 0.1n
  let t_to = t_from + 4n
  let cycle_mw = -1
  meas tran cycle_mw avg supply_mw from=$&t_from to=$&t_to
  echo "power_point $&tin $&cycle_mw"
  let k = k + 1
end
.endc
.end
