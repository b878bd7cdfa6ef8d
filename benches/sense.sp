* sense: slow supply ramp through the supply-low sense's trip and back, after the trim
.include benches/fixture.inc

* flat while the trim runs, then 0.5 V/ms down to 1.0 V, 50 us there, back up and 1.5 ms at the corner's supply
.param ramp_on=0
.param bottom=1.0
.param slope=500
.param down={(vdd - bottom) / slope}
vsup vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd} {100u + down} {vdd - ramp_on * (vdd - bottom)}
+ {150u + down} {vdd - ramp_on * (vdd - bottom)} {150u + 2 * down} {vdd} {1.65m + 2 * down} {vdd})

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set sense_trimmed = "$&vtrimmed"
let vcore_start = v(xdut.vcore)
set sense_vcore = "$&vcore_start"

alterparam ramp_on=1
reset
.include benches/op.inc
save vdd vref vref_ok xdut.vcore xdut.xcore.supply_low
let sense_stop = 1.65m + 2 * ($trim_corner_vdd - 1.0) / 500
tran 1u $&sense_stop 0 5u

* trip on the way down and release on the way up, where supply_low crosses mid-rail
let low_excess = v(xdut.xcore.supply_low) - v(vdd) / 2
meas tran t_trip when low_excess=0 rise=1
meas tran t_release when low_excess=0 fall=last
meas tran trip_v find v(vdd) at=t_trip
meas tran release_v find v(vdd) at=t_release
let hysteresis_mv = 1e3 * (release_v - trip_v)

* the lowest supply on the way down with vref, and vcore, still within 1 % of their starting levels
let band = 0.01 * $sense_trimmed
let vref_miss = abs(v(vref) - $sense_trimmed) - band
meas tran t_dropout when vref_miss=0 rise=1
meas tran dropout_v find v(vdd) at=t_dropout
* vcore glitches as the buffer is held at the trip, so its dropout is where it leaves the band for good
let core_miss = abs(v(xdut.vcore) - $sense_vcore) - 0.01 * $sense_vcore
let sense_bottom = 100u + ($trim_corner_vdd - 1.0) / 500
let core_inside = (core_miss le 0) * (time lt sense_bottom)
let t_core = vecmax(time * core_inside)
meas tran core_dropout_v find v(vdd) at=t_core
let trip_margin_mv = 1e3 * (trip_v - core_dropout_v)

* vref_ok: its fall after the trip, time high with vref outside 1 %, and its rise after vref settles
let flag_high = v(vref_ok) gt v(vdd) / 2
let flag_excess = v(vref_ok) - v(vdd) / 2
meas tran t_flag_fall when flag_excess=0 fall=1
let fall_us = 1e6 * (t_flag_fall - t_trip)
let violation = integ(flag_high * (vref_miss gt 0))
let violation_us = 1e6 * vecmax(violation)
meas tran t_flag_rise when flag_excess=0 rise=last
let late = time * (time gt t_release) * (vref_miss gt 0)
let flag_delay_us = 1e6 * (t_flag_rise - vecmax(late))
print trip_v release_v hysteresis_mv dropout_v core_dropout_v trip_margin_mv fall_us violation_us flag_delay_us
.endc
.end
