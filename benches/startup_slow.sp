* startup_slow: 100 ms battery ramp, where the ramp itself injects almost nothing
.include benches/fixture.inc
* flat while the trim runs, then a ramp from zero
.param ramp_from={vdd}
vsup vdd 0 dc {vdd} pwl(0 {ramp_from} 100m {vdd})

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set startup_trimmed = "$&vtrimmed"
alterparam ramp_from=0
reset
tran 20u 120m
meas tran vend avg v(vref) from=115m to=120m
let error_pct = 100 * (vend - $startup_trimmed) / $startup_trimmed
meas tran vcore_end avg v(xdut.vcore) from=115m to=120m
meas tran vpeak max v(vref)
let peak_ratio = vpeak / $startup_trimmed
print error_pct vcore_end peak_ratio

* vref_ok over the whole ramp
set flag_trimmed = $startup_trimmed
set flag_from = 0
set flag_to = 120m
.include benches/flag.inc
let flag_excess = v(vref_ok) - v(vdd) / 2
meas tran t_flag when flag_excess=0 rise=last
let flag_rise_ms = t_flag * 1e3
print flag_violation_us flag_rise_ms
.endc
.end
