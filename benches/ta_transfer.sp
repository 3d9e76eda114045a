* ta_transfer: two-stage amplifier transfer, Tin = -15 to +15 ps in 1 ps steps
.include benches/amplifier.spice
.include benches/stimulus/ta_transfer.spice

* A missing stage edge prints its point as "missing". Within +-10 ps the post script then
* fails the run; beyond 10 ps it counts the point in wide_undecided_points, because a
* stage-2 latch whose input nears its offset may not decide inside the cycle.
.control
set num_threads=1
set numdgt=10
save v(vdd) v(a1) v(b1) v(a2) v(b2)
* The run stops between the last window and the end of the stimulus: a stop at exactly 129 ns
* with this step failed on its last point (timestep too small) at some corners.
tran 1p 128.61n 0 2.5p
let vh = v(vdd)[0] / 2

* conversion k: ref at 1 + 4k ns, rst 3.05 ns later for 250 ps (the slow corners need most of the cycle),
* so every edge lies between the two
let conversions = 31
let k = 1
while k le conversions
  let tin = k - 16
  let t_from = 1n + k * 4n
  let t_to = t_from + 3.05n
  let t_a1 = -1
  let t_b1 = -1
  let t_a2 = -1
  let t_b2 = -1
  meas tran t_a1 when v(a1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b1 when v(b1)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_a2 when v(a2)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_b2 when v(b2)=$&vh rise=1 from=$&t_from to=$&t_to
  if (t_a1 gt 0) and (t_b1 gt 0) and (t_a2 gt 0) and (t_b2 gt 0)
    let tout1 = (t_b1 - t_a1) * 1e12
    let tout2 = (t_b2 - t_a2) * 1e12
    echo "stage1_point $&tin $&tout1"
    echo "stage2_point $&tout1 $&tout2"
    echo "ta_point $&tin $&tout2"
  else
    echo "ta_point $&tin missing"
  end
  let k = k + 1
end
.endc
.end
