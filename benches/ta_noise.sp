* ta_noise: input-referred timing jitter of the input pair's first timed gates, an estimate
.include benches/amplifier.spice

* One conversion gives each first gate's falling slew between 70 % and 30 % of vdd. A DC
* sweep of its input from 0 (armed, rst low) finds the input level that puts the gate
* output at mid-rail, and .noise at that level gives the gate's output noise. The jitter
* of each edge is that noise over the slew, and Tin carries both edges.
* The gate outputs are named from the input pair's schematic, so a renamed node stops
* the bench with an ngspice error rather than reading another node.
.param vin_ref=0 vin_fb=0 rst_dc={vdd}
vref ref_src 0 dc {vin_ref} ac 1 pwl(0 0 968.75p 0 1031.25p {vdd} 2968.75p {vdd} 3031.25p 0)
vfb fb_src 0 dc {vin_fb} ac 1 pwl(0 0 968.75p 0 1031.25p {vdd} 2968.75p {vdd} 3031.25p 0)
vrst rst_src 0 dc {rst_dc} pwl(0 {vdd} 468.75p {vdd} 531.25p 0 3468.75p 0 3531.25p {vdd} 3618.75p {vdd} 3681.25p 0)

.options sparse
.control
set num_threads=1
set numdgt=10
save v(vdd) v(xin.xref.setb) v(xin.xfb.setb)
tran 1p 3.4n 0 2p
let v_high = v(vdd)[0] * 0.7
let v_low = v(vdd)[0] * 0.3
let vh = v(vdd)[0] / 2
let t_high = -1
let t_low = -1
meas tran t_high when v(xin.xref.setb)=$&v_high fall=1 from=0.9n to=2.5n
meas tran t_low when v(xin.xref.setb)=$&v_low fall=1 from=0.9n to=2.5n
let slew = (v_high - v_low) / (t_low - t_high)
set slew_ref = "$&slew"
meas tran t_high when v(xin.xfb.setb)=$&v_high fall=1 from=0.9n to=2.5n
meas tran t_low when v(xin.xfb.setb)=$&v_low fall=1 from=0.9n to=2.5n
let slew = (v_high - v_low) / (t_low - t_high)
set slew_fb = "$&slew"
set vh = "$&vh"

* switching points, rst low
alterparam rst_dc = 0
reset
dc vref 0 1.2 2m
let level = -1
meas dc level find v-sweep when v(xin.xref.setb)=$vh fall=1
set level_ref = "$&level"
dc vfb 0 1.2 2m
let level = -1
meas dc level find v-sweep when v(xin.xfb.setb)=$vh fall=1
set level_fb = "$&level"

* output noise of each gate there, 1 MHz to 100 GHz
alterparam vin_ref = $level_ref
alterparam vin_fb = $level_fb
reset
op
let bias_ref = v(xin.xref.setb)
let bias_fb = v(xin.xfb.setb)
echo "first gates biased at $level_ref V and $level_fb V, outputs at $&bias_ref V and $&bias_fb V"
noise v(xin.xref.setb) vref dec 20 1meg 100g
let noise = onoise_total
set noise_ref = "$&noise"
noise v(xin.xfb.setb) vfb dec 20 1meg 100g
let noise = onoise_total
set noise_fb = "$&noise"
let jitter_fs = sqrt(($noise_ref / $slew_ref)^2 + ($noise_fb / $slew_fb)^2) * 1e15
echo "output noise $noise_ref V and $noise_fb V rms, slew $slew_ref and $slew_fb V/s"
echo "jitter_fs = $&jitter_fs"
echo "jitter_fs is an estimate from .noise: switching-point noise over the edge slew, first gates only"
.endc
.end
