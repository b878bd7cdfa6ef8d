* startup: 100 us supply ramp from zero, output within 1% of its final value; en pulses during start-up
.include benches/fixture.inc
.include benches/core_probe.inc
* flat while the trim runs, then a ramp from zero
.param ramp_from={vdd}
.param ramp_time=100u
vsup vdd 0 dc {vdd} pwl(0 {ramp_from} {ramp_time} {vdd})

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set startup_trimmed = "$&vtrimmed"
let core_settled = v(probe)
set wake_core = "$&core_settled"
set wake_trimmed = $startup_trimmed
set flag_trimmed = $startup_trimmed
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

* vref_ok over the ramp, and its rise after vref has entered its band
set flag_from = 0
set flag_to = 2m
.include benches/flag.inc
set violation_worst = "$&flag_violation_us"
let flag_excess = v(vref_ok) - v(vdd) / 2
meas tran t_flag when flag_excess=0 rise=1
let flag_delay_us = 1e6 * (t_flag - vecmax(time * flag_outside * (time lt t_flag)))

let flag_rise_us = 1e6 * t_flag
print flag_delay_us flag_rise_us

* peak of a 1 us ramp, reported only
alterparam ramp_time=1u
reset
tran 0.1u 400u
meas tran vpeak_1us max v(vref)
let peak_ratio_1us = vpeak_1us / $startup_trimmed
print peak_ratio_1us
set flag_to = 400u
.include benches/flag.inc
let worse = ($violation_worst + flag_violation_us + abs($violation_worst - flag_violation_us)) / 2
set violation_worst = "$&worse"

* en low for each width 150 us into a start-up, then the wake-up from its rise
alterparam ramp_time=100u
alterparam en_at=150u
set wake_worst = 0
set wake_peak_worst = 0
foreach width 0.2u 1u 5u 10u 100u 1m
  alterparam en_width=$width
  reset
  let wake_rise = 150u + $width + 10n
  let wake_stop = wake_rise + 1.2m
  set wake_from = "$&wake_rise"
  set wake_end = "$&wake_stop"
  tran 1u $wake_end 0 2u
  .include benches/wakeup.inc
  echo wake-up after en low for $width during start-up: $&wake_us us, peak $&wake_peak
  let worse = ($wake_worst + wake_us + abs($wake_worst - wake_us)) / 2
  set wake_worst = "$&worse"
  let worse = ($wake_peak_worst + wake_peak + abs($wake_peak_worst - wake_peak)) / 2
  set wake_peak_worst = "$&worse"
  set flag_to = $wake_end
  .include benches/flag.inc
  let worse = ($violation_worst + flag_violation_us + abs($violation_worst - flag_violation_us)) / 2
  set violation_worst = "$&worse"
end
let wakeup_us = $wake_worst
let wakeup_peak_ratio = $wake_peak_worst
let flag_violation_us = $violation_worst
print wakeup_us wakeup_peak_ratio flag_violation_us
.endc
.end
