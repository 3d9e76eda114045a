* ta_offset: input-referred offset of the two-stage amplifier, one mismatch sample a run
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/ta_offset.spice

.control
set num_threads=1
save v(vdd) v(xdut.a2) v(xdut.b2)
tran 1p 41n 0 2p
let vh = v(vdd)[0]/2

let conversions = 7
let tins = vector(7) * 3 - 9
let k = 1
while k le conversions
  let t_start = 1n + k * 4n - 0.1n
  meas tran t_a2 when v(xdut.a2)=$&vh rise=1 td=$&t_start
  meas tran t_b2 when v(xdut.b2)=$&vh rise=1 td=$&t_start
  let tin = tins[k - 1]
  let tout2 = (t_b2 - t_a2) * 1e12
  echo "ta_point $&tin $&tout2"
  let k = k + 1
end
.endc
.end
