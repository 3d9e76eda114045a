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
* edge. A missing edge or a node away from idle at the next ref edge fails the bench: the
* measure fails, or the case line reads "missing" or lists busy nodes, and the post script
* does not accept it. Codes and valid levels count in range_errors and valid_errors.
*
* A node is back at idle at its last crossing of vdd/2 in the window, and must be on its
* idle side at the next ref edge. Low at idle: rst, sample, the stage and flag outputs,
* the latch inputs (buffer outputs), the buffer stack nodes, the completion gates' z, the
* r taps and launch nodes of both lines. High at idle: the latch nodes, the buffer nodes
* x, the completion gates' w, the input pair's armed, setb and holdb, the f taps and the
* launch nodes lp, and n1 and n2 of every delay-line flip-flop (clk low, d low). The
* flip-flop outputs hold the code and are no reset nodes. The line clocks' and reset_gen's
* arm latches are left out, because they are needed only at the next sample.
*
* Inner nodes are named from the stage instances (xs1.xslow_a.x), which the sign-off maps
* onto the extracted nets. A name that does not resolve makes its measure fail with
* "no such vector", which voids the run.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(ref) v(fb) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(over) v(under) v(valid)
set idle_low = ( rst sample a b a1 b1 a2 b2 over1 under1 over2 under2
+ xs1.pin1 xs1.pin2 xs1.nin1 xs1.nin2 xs2.pin1 xs2.pin2 xs2.nin1 xs2.nin2
+ xs1.xslow_a.x_s1 xs1.xslow_a.x_mid xs1.xslow_b.x_s1 xs1.xslow_b.x_mid xs1.xfast_a.x_mid xs1.xfast_b.x_mid
+ xs2.xslow_a.x_s1 xs2.xslow_a.x_s2 xs2.xslow_a.x_mid xs2.xslow_b.x_s1 xs2.xslow_b.x_s2 xs2.xslow_b.x_mid
+ xs2.xfast_a.x_mid xs2.xfast_b.x_mid
+ xs1.xdone_p.z xs1.xdone_n.z xs2.xdone_p.z xs2.xdone_n.z
+ xdl.rp0 xdl.rp1 xdl.rp2 xdl.rp3 xdl.rp4 xdl.rp5 xdl.rp6 xdl.rp7 xdl.rp8
+ xdl.rn0 xdl.rn1 xdl.rn2 xdl.rn3 xdl.rn4 xdl.rn5 xdl.rn6 xdl.rn7 xdl.rn8 xdl.rn9
+ xdl.xlp.l xdl.xln.l )
set idle_high = ( xs1.pout1 xs1.pout2 xs1.nout1 xs1.nout2 xs2.pout1 xs2.pout2 xs2.nout1 xs2.nout2
+ xs1.xslow_a.x xs1.xslow_b.x xs1.xfast_a.x xs1.xfast_b.x xs2.xslow_a.x xs2.xslow_b.x xs2.xfast_a.x xs2.xfast_b.x
+ xs1.xdone_p.w xs1.xdone_n.w xs2.xdone_p.w xs2.xdone_n.w
+ xin.xref.armed xin.xref.setb xin.xref.holdb xin.xfb.armed xin.xfb.setb xin.xfb.holdb
+ xdl.fp0 xdl.fp1 xdl.fp2 xdl.fp3 xdl.fp4 xdl.fp5 xdl.fp6 xdl.fp7 xdl.fp8
+ xdl.fn0 xdl.fn1 xdl.fn2 xdl.fn3 xdl.fn4 xdl.fn5 xdl.fn6 xdl.fn7 xdl.fn8 xdl.fn9
+ xdl.xlp.lp xdl.xln.lp
+ xdl.xfp1.n1 xdl.xfp1.n2 xdl.xfp2.n1 xdl.xfp2.n2 xdl.xfp3.n1 xdl.xfp3.n2 xdl.xfp4.n1 xdl.xfp4.n2
+ xdl.xfp5.n1 xdl.xfp5.n2 xdl.xfp6.n1 xdl.xfp6.n2 xdl.xfp7.n1 xdl.xfp7.n2 xdl.xfpx.n1 xdl.xfpx.n2
+ xdl.xfn1.n1 xdl.xfn1.n2 xdl.xfn2.n1 xdl.xfn2.n2 xdl.xfn3.n1 xdl.xfn3.n2 xdl.xfn4.n1 xdl.xfn4.n2
+ xdl.xfn5.n1 xdl.xfn5.n2 xdl.xfn6.n1 xdl.xfn6.n2 xdl.xfn7.n1 xdl.xfn7.n2 xdl.xfn8.n1 xdl.xfn8.n2
+ xdl.xfo.n1 xdl.xfo.n2 xdl.xfu.n1 xdl.xfu.n2 )
foreach node $idle_low $idle_high
  save v(xdut.$node)
end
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

  * sample and rst
  let t_sample = -1
  let t_rst = -1
  let t_rst_rise = -1
  meas tran t_sample when v(xdut.sample)=$&vh rise=1 from=$&t_early to=$&t_next
  meas tran t_rst_rise when v(xdut.rst)=$&vh rise=1 from=$&t_early to=$&t_next
  meas tran t_rst when v(xdut.rst)=$&vh fall=LAST from=$&t_early to=$&t_next

  * First rising edge of each block output. An output that does not rise in the window
  * (b without an fb edge, one of a2 and b2 far beyond range) is left out of its pair.
  let t_out = 0 * vector(6) - 1
  let i = 0
  foreach node a b a1 b1 a2 b2
    meas tran node_high max v(xdut.$node) from=$&t_early to=$&t_next
    if node_high gt vh
      meas tran node_edge when v(xdut.$node)=$&vh rise=1 from=$&t_early to=$&t_next
      let t_out[$&i] = node_edge
    end
    let i = i + 1
  end

  * last crossing of every node, and its level at the next ref edge
  let t_last = t_rst
  set last_node = rst
  let busy = 0
  let lows = $#idle_low
  let i = 0
  foreach node $idle_low $idle_high
    meas tran node_high max v(xdut.$node) from=$&t_early to=$&t_next
    meas tran node_low min v(xdut.$node) from=$&t_early to=$&t_next
    if (node_high gt vh) and (node_low lt vh)
      meas tran node_edge when v(xdut.$node)=$&vh cross=LAST from=$&t_early to=$&t_next
      if node_edge gt t_last
        let t_last = node_edge
        set last_node = $node
      end
    end
    meas tran node_end find v(xdut.$node) at=$&t_next
    let idle = node_end lt vh
    if i ge lows
      let idle = node_end gt vh
    end
    if idle eq 0
      let busy = busy + 1
      echo "busy_node $&tin xdut.$node"
    end
    let i = i + 1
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

  * per block, from the later input edge: the later output of the input pair, of stage 1
  * and of stage 2, sample, rst rising and falling, and the last node back at idle, named
  let blocks = 0 * vector(3) - 1
  let k = 0
  while k lt 3
    let blocks[$&k] = t_out[2 * $&k]
    if t_out[2 * $&k + 1] gt blocks[$&k]
      let blocks[$&k] = t_out[2 * $&k + 1]
    end
    let k = k + 1
  end
  let to_ab = (blocks[0] - t_later) * 1e9
  let to_stage1 = (blocks[1] - t_later) * 1e9
  let to_stage2 = (blocks[2] - t_later) * 1e9
  let to_rst_rise = (t_rst_rise - t_later) * 1e9
  let to_rst_fall = (t_rst - t_later) * 1e9
  let edges = found and (vecmin(blocks) gt 0) and (t_rst_rise gt 0)
  if c lt 7
    if edges
      echo "timing_blocks $&tin $&to_ab $&to_stage1 $&to_stage2 $&conversion_time $&to_rst_rise $&to_rst_fall $&reset_time xdut.$last_node"
    else
      echo "timing_blocks $&tin missing"
    end
  else
    if edges
      echo "timing_blocks none $&to_ab $&to_stage1 $&to_stage2 $&conversion_time $&to_rst_rise $&to_rst_fall $&reset_time xdut.$last_node"
    else
      echo "timing_blocks none missing"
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
