* production trim at 27 C and 1.8 V, as the tester does it
* The step comes from codes 8 and 24, then the nearest code and one either side are read.
* The deck defines .param code, drives the code pins from it, and names its supply node vdd.
op
let trim_supply = v(vdd)
set trim_corner_vdd = "$&trim_supply"
alterparam vdd=1.8

alterparam code=8
reset
option temp=27
.include benches/op.inc
let trim_reading = v(vref)
set trim_v8 = "$&trim_reading"

alterparam code=24
reset
option temp=27
.include benches/op.inc
let trim_reading = v(vref)
set trim_v24 = "$&trim_reading"
if $trim_v24 le $trim_v8
  echo Error: trim: code 24 does not read above code 8
end
let trim_step = exp(ln($trim_v24 / $trim_v8) / 16)
let trim_guess = floor(8 + ln(1 / $trim_v8) / ln(trim_step) + 0.5)
if trim_guess lt 1
  let trim_guess = 1
end
if trim_guess gt 30
  let trim_guess = 30
end
set trim_guess = "$&trim_guess"

* nearest of the guess and its neighbours
set trim_best = -1
set trim_error = 1
foreach trim_offset -1 0 1
  let trim_try = $trim_guess + $trim_offset
  set trim_code = "$&trim_try"
  alterparam code=$trim_code
  reset
  option temp=27
  .include benches/op.inc
  let trim_miss = abs(v(vref) - 1)
  if trim_miss lt $trim_error
    set trim_error = "$&trim_miss"
    set trim_best = $trim_code
  end
end

* back to the corner's supply and temperature, trimmed
alterparam code=$trim_best
alterparam vdd=$trim_corner_vdd
reset
echo trim_code = $trim_best
