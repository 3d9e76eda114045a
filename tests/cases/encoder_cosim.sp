* encoder_cosim: thermometer vectors through the cosimulated encoder bridge
.param vdd=1.2
.param encoder_lib="build/cosim/tdc_encoder_cosim.so"
.include cells/tdc_encoder_bridge.spice

vdd vdd 0 {vdd}

* clock rises at 0, 4, 8 ns
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk clk_src clk 1k
cclk clk 0 10f

* released on falling edges at 6 ns and 58 ns, asynchronous assertion at 55 ns
vrst_n rst_n_src 0 pwl(0 0 6n 0 6.05n {vdd} 55n {vdd} 55.05n 0 58n 0 58.05n {vdd})
rrst_n rst_n_src rst_n 1k
crst_n rst_n 0 10f

* vector k is applied at 4k + 1 ns
vtherm1 therm1_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd})
rtherm1 therm1_src therm1 1k
ctherm1 therm1 0 10f
vtherm2 therm2_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 37n {vdd} 37.05n 0 41n 0 41.05n {vdd})
rtherm2 therm2_src therm2 1k
ctherm2 therm2 0 10f
vtherm3 therm3_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 37n {vdd} 37.05n 0 41n 0 41.05n {vdd})
rtherm3 therm3_src therm3 1k
ctherm3 therm3 0 10f
vtherm4 therm4_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 37n {vdd} 37.05n 0 41n 0 41.05n {vdd})
rtherm4 therm4_src therm4 1k
ctherm4 therm4 0 10f
vtherm5 therm5_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd})
rtherm5 therm5_src therm5 1k
ctherm5 therm5 0 10f
vtherm6 therm6_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd})
rtherm6 therm6_src therm6 1k
ctherm6 therm6 0 10f
vtherm7 therm7_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd})
rtherm7 therm7_src therm7 1k
ctherm7 therm7 0 10f
vtherm8 therm8_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd})
rtherm8 therm8_src therm8 1k
ctherm8 therm8 0 10f
vtherm9 therm9_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm9 therm9_src therm9 1k
ctherm9 therm9 0 10f
vtherm10 therm10_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm10 therm10_src therm10 1k
ctherm10 therm10 0 10f
vtherm11 therm11_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm11 therm11_src therm11 1k
ctherm11 therm11 0 10f
vtherm12 therm12_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm12 therm12_src therm12 1k
ctherm12 therm12 0 10f
vtherm13 therm13_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm13 therm13_src therm13 1k
ctherm13 therm13 0 10f
vtherm14 therm14_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
rtherm14 therm14_src therm14 1k
ctherm14 therm14 0 10f
vtherm15 therm15_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0)
rtherm15 therm15_src therm15 1k
ctherm15 therm15 0 10f
vflag_over flag_over_src 0 pwl(0 0 25n 0 25.05n {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 37n {vdd} 37.05n 0)
rflag_over flag_over_src flag_over 1k
cflag_over flag_over 0 10f
vflag_under flag_under_src 0 pwl(0 0 29n 0 29.05n {vdd} 37n {vdd} 37.05n 0)
rflag_under flag_under_src flag_under 1k
cflag_under flag_under 0 10f

xenc clk rst_n
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ flag_over flag_under code3 code2 code1 code0 over under valid vdd 0 tdc_encoder_bridge

.control
set num_threads=1
tran 1p 70n
let vh = v(vdd)[0]/2
let failures = 0

* expected outputs of vector k
compose expect_code values 15 8 15 0 11 6 15 0 15 1 14 8
compose expect_over values 0 0 0 0 0 0 1 0 1 0 0 0
compose expect_under values 0 0 0 0 0 0 0 1 1 0 0 0

* vector k reads out 2 ns after clock edge k + 2, valid from vector 1 on
let k = 1
while k le 11
  let t_read = (4 * k + 10) * 1n
  meas tran bit0 find v(code0) at=$&t_read
  meas tran bit1 find v(code1) at=$&t_read
  meas tran bit2 find v(code2) at=$&t_read
  meas tran bit3 find v(code3) at=$&t_read
  meas tran over_level find v(over) at=$&t_read
  meas tran under_level find v(under) at=$&t_read
  meas tran valid_level find v(valid) at=$&t_read
  let code = (bit0 gt vh) + 2 * (bit1 gt vh) + 4 * (bit2 gt vh) + 8 * (bit3 gt vh)
  let over_bit = over_level gt vh
  let under_bit = under_level gt vh
  let valid_bit = valid_level gt vh
  echo "encoder_point $&k $&code $&over_bit $&under_bit $&valid_bit"
  if code ne expect_code[k]
    let failures = failures + 1
  end
  if over_bit ne expect_over[k]
    let failures = failures + 1
  end
  if under_bit ne expect_under[k]
    let failures = failures + 1
  end
  if valid_bit ne (k ge 1)
    let failures = failures + 1
  end
  let k = k + 1
end

* held at zero through the first release
compose check_times values 5.5e-9 7e-9 10e-9
let i = 0
while i lt 3
  let t_check = check_times[i]
  meas tran bit0 find v(code0) at=$&t_check
  meas tran bit1 find v(code1) at=$&t_check
  meas tran bit2 find v(code2) at=$&t_check
  meas tran bit3 find v(code3) at=$&t_check
  meas tran valid_level find v(valid) at=$&t_check
  let code = (bit0 gt vh) + 2 * (bit1 gt vh) + 4 * (bit2 gt vh) + 8 * (bit3 gt vh)
  if code ne 0 or valid_level gt vh
    let failures = failures + 1
  end
  let i = i + 1
end

* valid rises on the second clock edge after each release
let valid_first = -1
let valid_second = -1
meas tran valid_first when v(valid)=$&vh rise=1
meas tran valid_second when v(valid)=$&vh rise=2
let valid_first_ns = valid_first * 1e9
let valid_second_ns = valid_second * 1e9
echo "valid_first_ns = $&valid_first_ns"
echo "valid_second_ns = $&valid_second_ns"
if valid_first_ns lt 12 or valid_first_ns gt 12.2
  let failures = failures + 1
end
if valid_second_ns lt 64 or valid_second_ns gt 64.2
  let failures = failures + 1
end

* asynchronous reset clears every output at once
meas tran bit3 find v(code3) at=55.3n
meas tran over_level find v(over) at=55.3n
meas tran valid_level find v(valid) at=55.3n
if bit3 gt vh or over_level gt vh or valid_level gt vh
  let failures = failures + 1
end
meas tran bit3 find v(code3) at=62n
if bit3 gt vh
  let failures = failures + 1
end
meas tran bit3 find v(code3) at=66n
if bit3 lt vh
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end
