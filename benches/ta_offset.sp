* ta_offset: input-referred offset of the two-stage amplifier, one mismatch sample a run
.param tin=0
.include benches/amplifier.spice
.include benches/stimulus/ta_offset.spice

* Each conversion is a short transient of its own at Tin = tin, and the next Tin follows
* from the results so far: a secant step out from 0 until Tout changes sign (within
* +-20 ps), then regula falsi (Illinois) inside the bracket, at most 10 conversions.
* The search state is kept in shell variables, because every transient starts a new plot.
* A missing a2 or b2 edge fails the bench: its measure fails and its point reads "missing".
.control
set num_threads=1
set numdgt=10
save v(vdd) v(a2) v(b2)
set phase = 0
set t_next = 0
set t0 = 0
set y0 = 0
set ta = 0
set ya = 0
set tb = 0
set yb = 0
repeat 10
  alterparam tin = $t_next
  reset
  tran 1p 3.6n 0 20p
  let vh = v(vdd)[0] / 2
  let tin = $t_next
  let t_a2 = -1
  let t_b2 = -1
  meas tran t_a2 when v(a2)=$&vh rise=1 from=1n to=3.5n
  meas tran t_b2 when v(b2)=$&vh rise=1 from=1n to=3.5n
  if (t_a2 lt 0) or (t_b2 lt 0)
    echo "ta_point $&tin missing"
    break
  end
  let y = (t_b2 - t_a2) * 1e12
  echo "ta_point $&tin $&y"

  let phase = $phase
  let t0 = $t0
  let y0 = $y0
  let ta = $ta
  let ya = $ya
  let tb = $tb
  let yb = $yb
  let done = y eq 0
  let next = tin

  * first point, at 0: step 4 ps against the sign of Tout
  if phase eq 0
    let next = 4 * ((y lt 0) - (y gt 0))
    let t0 = tin
    let y0 = y
    let phase = 1
  else
    * not bracketed yet: secant step with 30 % overshoot, at least 2 ps, clamped to 20 ps
    if phase eq 1
      if y * y0 lt 0
        let ta = t0
        let ya = y0
        let tb = tin
        let yb = y
        let next = (ta * yb - tb * ya) / (yb - ya)
        let phase = 2
      else
        let slope = (y - y0) / (tin - t0)
        let towards = (tin gt t0) - (tin lt t0)
        let stride = 2
        if slope gt 0
          let stride = abs(1.3 * y / slope)
        end
        if stride lt 2
          let stride = 2
        end
        let next = tin + towards * stride
        if abs(next) gt 20
          let next = 20 * towards
        end
        if (slope le 0) or (abs(tin) ge 20)
          let done = 1
        end
        let t0 = tin
        let y0 = y
      end
    else
      * bracketed: keep the end of the other sign, halve a stale end's value
      if y * yb lt 0
        let ta = tb
        let ya = yb
      else
        let ya = ya / 2
      end
      let tb = tin
      let yb = y
      let next = (ta * yb - tb * ya) / (yb - ya)
      if abs(next - tin) lt 0.02
        let done = 1
      end
    end
  end
  if done
    break
  end
  set phase = "$&phase"
  set t_next = "$&next"
  set t0 = "$&t0"
  set y0 = "$&y0"
  set ta = "$&ta"
  set ya = "$&ya"
  set tb = "$&tb"
  set yb = "$&yb"
end
.endc
.end
