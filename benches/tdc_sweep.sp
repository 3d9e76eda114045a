* tdc_sweep: whole converter over Tin = -10 to +10 ps in 0.25 ps steps
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/tdc_sweep.spice

.control
set num_threads=1
save v(vdd) i(vdd) v(code3) v(code2) v(code1) v(code0) v(over) v(under) v(valid)
tran 1p 337n 0 2p
let vh = v(vdd)[0]/2
let vdd_volts = v(vdd)[0]

* codes: conversion k (cycle k, clk rising at 1 + 4k ns) reads out after clk edge k + 2
let conversions = 81
let tins = vector(81) * 0.25 - 10
let valid_errors = 0
let k = 1
while k le conversions
  let t_read = 1n + (k + 2) * 4n + 2n
  meas tran bit0 find v(code0) at=$&t_read
  meas tran bit1 find v(code1) at=$&t_read
  meas tran bit2 find v(code2) at=$&t_read
  meas tran bit3 find v(code3) at=$&t_read
  meas tran valid_level find v(valid) at=$&t_read
  let code = (bit0 gt vh) + 2 * (bit1 gt vh) + 4 * (bit2 gt vh) + 8 * (bit3 gt vh)
  let tin = tins[k - 1]
  echo "tdc_point $&tin $&code"
  if valid_level lt vh
    let valid_errors = valid_errors + 1
  end
  let k = k + 1
end

* valid must still be low one cycle before the first code
let t_early = 1n + 2 * 4n + 2n
meas tran valid_early find v(valid) at=$&t_early
if valid_early gt vh
  let valid_errors = valid_errors + 1
end
echo "valid_errors = $&valid_errors"

* power over the 81 conversion cycles, drivers and encoder excluded
meas tran supply_current avg i(vdd) from=5n to=329n
let power_mw = -supply_current * vdd_volts * 1e3
echo "power_mw = $&power_mw"
.endc
.end
