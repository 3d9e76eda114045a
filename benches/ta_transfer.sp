* ta_transfer: two-stage time amplifier transfer, Tin = -15 to +15 ps, delay lines as load
* the encoder library is named here, because $ROOT is expanded in the deck alone
.param encoder_lib="$ROOT/build/cosim/tdc_encoder_cosim.so"
.include benches/converter.spice
.include benches/stimulus/ta_transfer.spice

.control
set num_threads=1
save v(vdd) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2)
tran 1p 137n 0 2p
let vh = v(vdd)[0]/2

* conversion k starts with ref at 1 + 4k ns; each stage's edges come inside that cycle
let conversions = 31
let tins = vector(31) - 15
let k = 1
while k le conversions
  let t_start = 1n + k * 4n - 0.1n
  meas tran t_a1 when v(xdut.a1)=$&vh rise=1 td=$&t_start
  meas tran t_b1 when v(xdut.b1)=$&vh rise=1 td=$&t_start
  meas tran t_a2 when v(xdut.a2)=$&vh rise=1 td=$&t_start
  meas tran t_b2 when v(xdut.b2)=$&vh rise=1 td=$&t_start
  let tin = tins[k - 1]
  let tout1 = (t_b1 - t_a1) * 1e12
  let tout2 = (t_b2 - t_a2) * 1e12
  echo "stage1_point $&tin $&tout1"
  echo "stage2_point $&tout1 $&tout2"
  echo "ta_point $&tin $&tout2"
  let k = k + 1
end
.endc
.end
