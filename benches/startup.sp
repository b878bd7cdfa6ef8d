* startup: 100 us supply ramp from zero, output within 1% of its final value
.include benches/fixture.inc
* flat while the trim runs, then a ramp from zero
.param ramp_from={vdd}
.param ramp_time=100u
vsup vdd 0 dc {vdd} pwl(0 {ramp_from} {ramp_time} {vdd})

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set startup_trimmed = "$&vtrimmed"
alterparam ramp_from=0
reset

* the transient starts from the ramp's zero volts, so every node starts at zero current
tran 1u 2m
meas tran v_end avg v(vref) from=1.9m to=2m
let late = time * (abs(v(vref) - v_end) gt 0.01 * v_end)
let settle_us = vecmax(late) * 1e6
meas tran t_rise when v(vref)=0.9*v_end cross=1
let rise_us = t_rise * 1e6
let vfinal = v_end
meas tran vpeak max v(vref)
let peak_ratio = vpeak / $startup_trimmed
print settle_us rise_us vfinal peak_ratio

* peak of a 1 us ramp, reported only
alterparam ramp_time=1u
reset
tran 0.1u 400u
meas tran vpeak_1us max v(vref)
let peak_ratio_1us = vpeak_1us / $startup_trimmed
print peak_ratio_1us
.endc
.end
