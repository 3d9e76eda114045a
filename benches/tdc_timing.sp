* tdc_timing: conversion and reset time, out-of-range cases, and valid around reset
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/tdc_timing.spice

* rst_n is released at 3.5 ns (clk low), so the analog reset ends at the clk fall of 7 ns
* and the cases convert in cycles 2 to 9, the last one with no fb edge. Further rst_n
* pulses follow: released at 50.0 ns (clk high), and two of 1.7 ns with no clk fall inside,
* ending 200 ps and 0 ps before the clk edges of 69 and 89 ns.
*
* Every edge is measured between the earlier input edge of its case and the next ref
* edge. A missing edge or a stage node still high at the next ref edge fails the bench:
* the measure fails, or the case line reads "missing" or lists busy nodes, and the post
* script does not accept it. Codes and valid levels count in range_errors and valid_errors.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(ref) v(fb) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(over) v(under) v(valid)
+ v(xdut.rst) v(xdut.sample) v(xdut.a) v(xdut.b) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2)
+ v(xdut.over1) v(xdut.under1) v(xdut.over2) v(xdut.under2)
* The operating point of the whole converter does not converge at slow_cold (its latches
* have no preferred state), so the run starts from zero with rst_n low, as at power-up.
tran 1p 109n 0 20p uic
let vh = v(vdd)[0] / 2
let points = length(time)
let code_now = (v(code0) gt vh) + 2 * (v(code1) gt vh) + 4 * (v(code2) gt vh) + 8 * (v(code3) gt vh)
let over_now = v(over) gt vh
let under_now = v(under) gt vh
let valid_now = v(valid) gt vh
echo "clock 1e-09 4e-09"

let cases = 8
let tins = vector(8)
let tins[0] = -50
let tins[1] = -20
let tins[2] = -10
let tins[3] = 0
let tins[4] = 10
let tins[5] = 20
let tins[6] = 50
let tins[7] = 0
let c = 0
while c lt cases
  let tin = tins[c]
  let t_nominal = 1n + (c + 2) * 4n
  let t_from = t_nominal - 0.2n
  let t_to = t_nominal + 0.2n

  * input edges at the pins, and the next ref edge that ends the window
  let t_ref = -1
  let t_next = -1
  meas tran t_ref when v(ref)=$&vh rise=1 from=$&t_from to=$&t_to
  let t_from = t_nominal + 3.8n
  let t_to = t_nominal + 4.2n
  meas tran t_next when v(ref)=$&vh rise=1 from=$&t_from to=$&t_to
  let t_early = t_ref
  let t_later = t_ref
  if c lt 7
    let t_from = t_nominal - 0.2n
    let t_to = t_nominal + 0.2n
    let t_fb = -1
    meas tran t_fb when v(fb)=$&vh rise=1 from=$&t_from to=$&t_to
    if t_fb gt t_later
      let t_later = t_fb
    else
      let t_early = t_fb
    end
  end

  * sample, rst falling, and the last edge of every stage node
  let t_sample = -1
  let t_rst = -1
  meas tran t_sample when v(xdut.sample)=$&vh rise=1 from=$&t_early to=$&t_next
  meas tran t_rst when v(xdut.rst)=$&vh fall=LAST from=$&t_early to=$&t_next
  let t_last = t_rst
  let busy = 0
  foreach node xdut.rst xdut.sample xdut.a xdut.b xdut.a1 xdut.b1 xdut.a2 xdut.b2 xdut.over1 xdut.under1 xdut.over2 xdut.under2
    meas tran node_high max v($node) from=$&t_early to=$&t_next
    if node_high gt vh
      meas tran node_edge when v($node)=$&vh cross=LAST from=$&t_early to=$&t_next
      if node_edge gt t_last
        let t_last = node_edge
      end
    end
    meas tran node_end find v($node) at=$&t_next
    if node_end gt vh
      let busy = busy + 1
      echo "busy_node $&tin $node"
    end
  end
  let conversion_time = (t_sample - t_later) * 1e9
  let reset_time = (t_last - t_later) * 1e9

  * code and flags of this case, two cycles later
  let t_read = t_nominal + 10n
  let index = floor(mean(time lt t_read) * points + 0.5)
  let code = code_now[index]
  let over_flag = over_now[index]
  let under_flag = under_now[index]
  let found = (t_ref gt 0) and (t_next gt 0) and (t_early gt 0) and (t_sample gt 0) and (t_rst gt 0)
  if c lt 7
    if found
      echo "timing_case $&tin $&conversion_time $&reset_time $&busy $&code $&over_flag $&under_flag"
    else
      echo "timing_case $&tin missing"
    end
  else
    if found
      echo "timing_case none $&conversion_time $&reset_time $&busy $&code $&over_flag $&under_flag"
    else
      echo "timing_case none missing"
    end
  end
  let c = c + 1
end

* rst_n edges, each within 0.3 ns of where the sources put it
let releases = vector(4)
let releases[0] = 3.5n
let releases[1] = 50.0n
let releases[2] = 68.8n
let releases[3] = 89.0n
let asserts = vector(3)
let asserts[0] = 47.5n
let asserts[1] = 67.1n
let asserts[2] = 87.3n
let e = 0
while e lt 4
  let t_from = releases[e] - 0.3n
  let t_to = releases[e] + 0.3n
  let t_edge = -1
  meas tran t_edge when v(rst_n)=$&vh rise=1 from=$&t_from to=$&t_to
  if t_edge gt 0
    echo "reset_release $&t_edge"
  else
    echo "reset_release missing"
  end
  if e lt 3
    let t_from = asserts[e] - 0.3n
    let t_to = asserts[e] + 0.3n
    let t_edge = -1
    meas tran t_edge when v(rst_n)=$&vh fall=1 from=$&t_from to=$&t_to
    if t_edge gt 0
      echo "reset_assert $&t_edge"
    else
      echo "reset_assert missing"
    end
  end
  let e = e + 1
end

* valid in the middle of every cycle
let k = 0
while k lt 27
  let t_read = 1n + k * 4n + 2n
  let level = valid_now[floor(mean(time lt t_read) * points + 0.5)]
  echo "valid_point $&t_read $&level"
  let k = k + 1
end
.endc
.end
