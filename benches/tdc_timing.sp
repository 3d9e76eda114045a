* tdc_timing: conversion and reset time, and out-of-range cases, rst_n released in the low half of clk
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/tdc_timing.spice

.control
set num_threads=1
save v(vdd) v(ref) v(fb) v(xdut.sample) v(xdut.rst) v(xdut.a) v(xdut.b)
+ v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.over1) v(xdut.under1) v(xdut.over2) v(xdut.under2)
+ v(code3) v(code2) v(code1) v(code0) v(over) v(under) v(valid)
tran 1p 49n 0 2p
let vh = v(vdd)[0]/2

* rst_n rises at 3.5 ns, so rstn_sync follows at the clk fall of 7 ns, the ref edge of
* cycle 1 (5 ns) comes during reset and is dropped, and the cases run in cycles 2 to 9.
* Case 8 has no fb edge.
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
let range_errors = 0
let c = 0
while c lt cases
  let cycle = c + 2
  let t_start = 1n + cycle * 4n - 0.1n
  let t_end = t_start + 3.9n
  let tin = tins[c]

  * later input edge, at the converter's pins
  meas tran t_ref when v(ref)=$&vh rise=1 td=$&t_start
  let t_later = t_ref
  if c lt 7
    meas tran t_fb when v(fb)=$&vh rise=1 td=$&t_start
    if t_fb gt t_ref
      let t_later = t_fb
    end
  end

  * thermometer settled when sample rises; idle after the last edge of any stage node
  meas tran t_sample when v(xdut.sample)=$&vh rise=1 td=$&t_start
  let t_idle = t_sample
  foreach node xdut.rst xdut.sample xdut.a xdut.b xdut.a1 xdut.b1 xdut.a2 xdut.b2 xdut.over1 xdut.under1 xdut.over2 xdut.under2
    meas tran t_last when v($node)=$&vh cross=LAST from=$&t_start to=$&t_end
    if t_last gt t_idle
      let t_idle = t_last
    end
  end
  let conversion_ns = (t_sample - t_later) * 1e9
  let reset_ns = (t_idle - t_later) * 1e9
  echo "conversion_ns = $&conversion_ns"
  echo "reset_ns = $&reset_ns"

  * code of this case, two cycles later
  let t_read = 1n + (cycle + 2) * 4n + 2n
  meas tran bit0 find v(code0) at=$&t_read
  meas tran bit1 find v(code1) at=$&t_read
  meas tran bit2 find v(code2) at=$&t_read
  meas tran bit3 find v(code3) at=$&t_read
  meas tran over_level find v(over) at=$&t_read
  meas tran under_level find v(under) at=$&t_read
  let code = (bit0 gt vh) + 2 * (bit1 gt vh) + 4 * (bit2 gt vh) + 8 * (bit3 gt vh)
  let over_flag = over_level gt vh
  let under_flag = under_level gt vh
  echo "timing_point $&tin $&code $&over_flag $&under_flag $&conversion_ns $&reset_ns"

  * expected: full scale with its flag beyond range, centre code at zero
  if (c eq 0) and ((code ne 0) or (under_flag ne 1))
    let range_errors = range_errors + 1
  end
  if ((c eq 6) or (c eq 7)) and ((code ne 15) or (over_flag ne 1))
    let range_errors = range_errors + 1
  end
  if (c eq 3) and ((code lt 7) or (code gt 9))
    let range_errors = range_errors + 1
  end
  if (c gt 0) and (c lt 7)
    if code lt code_before
      let range_errors = range_errors + 1
    end
  end
  let code_before = code
  let c = c + 1
end
echo "range_errors = $&range_errors"

* valid: low at the read-out slot before the first case, high at the first case's
let valid_errors = 0
let t_early = 1n + 3 * 4n + 2n
let t_first = 1n + 4 * 4n + 2n
meas tran valid_early find v(valid) at=$&t_early
meas tran valid_first find v(valid) at=$&t_first
if valid_early gt vh
  let valid_errors = valid_errors + 1
end
if valid_first lt vh
  let valid_errors = valid_errors + 1
end
echo "valid_errors = $&valid_errors"
.endc
.end
