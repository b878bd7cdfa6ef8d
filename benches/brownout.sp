* brownout: supply dips to 0 V ... 1.4 V, a sag, ripple, forced partial states and en pulses, against the trimmed level
.include benches/fixture.inc
.include benches/core_probe.inc

* Each dip has 2 us edges and lasts 50 us, then four short ones last 5 us, and the next one
* starts 1.3 ms later. The short dips cover the band where the core runs on and the buffer
* drops out. Then a sag to 1.44 V with 10 us edges for 300 us, and 400 us of 30 mV peak to peak
* at 100 kHz on a 1.5 V supply. The transient begins from a forced partial state of the core,
* set by .ic on vcore and the mirror gate.
.param dip_start=1.2m
.param ic_vcore=0.3
.param ic_pgate={vdd}
.param trip_ramp=0
.param ramp_from={vdd}
vsup supply 0 dc {vdd} pwl(0 {ramp_from} 100u {vdd}
+ 1.2m {vdd} 1.202m {vdd - dips * vdd} 1.252m {vdd - dips * vdd} 1.254m {vdd}
+ 2.5m {vdd} 2.502m {vdd - dips * (vdd - 0.3)} 2.552m {vdd - dips * (vdd - 0.3)} 2.554m {vdd}
+ 3.8m {vdd} 3.802m {vdd - dips * (vdd - 0.5)} 3.852m {vdd - dips * (vdd - 0.5)} 3.854m {vdd}
+ 5.1m {vdd} 5.102m {vdd - dips * (vdd - 0.8)} 5.152m {vdd - dips * (vdd - 0.8)} 5.154m {vdd}
+ 6.4m {vdd} 6.402m {vdd - dips * (vdd - 1.1)} 6.452m {vdd - dips * (vdd - 1.1)} 6.454m {vdd}
+ 7.7m {vdd} 7.702m {vdd - dips * (vdd - 1.4)} 7.752m {vdd - dips * (vdd - 1.4)} 7.754m {vdd}
+ 9.0m {vdd} 9.002m {vdd - dips * (vdd - 0.3)} 9.007m {vdd - dips * (vdd - 0.3)} 9.009m {vdd}
+ 10.3m {vdd} 10.302m {vdd - dips * (vdd - 0.9)} 10.307m {vdd - dips * (vdd - 0.9)} 10.309m {vdd}
+ 11.6m {vdd} 11.602m {vdd - dips * (vdd - 1.2)} 11.607m {vdd - dips * (vdd - 1.2)} 11.609m {vdd}
+ 12.9m {vdd} 12.902m {vdd - dips * (vdd - 1.4)} 12.907m {vdd - dips * (vdd - 1.4)} 12.909m {vdd}
+ 14.2m {vdd} 14.21m {vdd - dips * (vdd - 1.44)} 14.51m {vdd - dips * (vdd - 1.44)} 14.52m {vdd}
+ 15.8m {vdd} 15.9m {vdd - dips * (vdd - 1.5)} 16.5m {vdd - dips * (vdd - 1.5)} 16.6m {vdd})
* The ripple, and for the trip alone a ramp of 1 V/ms from the corner's supply down to 1.0 V. With
* dips=0 the sequence is flat, for the trip's ramp and for the en pulses on a steady supply.
.param dips=1
bsupply vdd supply v={dips * 15m} * sin(6.2832e5 * time) * u(time - 16.0m) * u(16.4m - time)
+ - {trip_ramp * (vdd - 1.0)} * min(max((time - 100u) * {1000 / (vdd - 1.0)}, 0), 1)
.ic v(xdut.vcore)={ic_vcore} v(xdut.xcore.pgate)={ic_pgate}

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set brownout_trimmed = "$&vtrimmed"
let core_settled = v(probe)
set wake_core = "$&core_settled"
set wake_trimmed = $brownout_trimmed
set flag_trimmed = $brownout_trimmed
let op_vcore = v(xdut.vcore)
let op_pgate = v(xdut.xcore.pgate)
set brownout_vcore = "$&op_vcore"
set brownout_pgate = "$&op_pgate"
let pgate_low = $trim_corner_vdd - 0.6
set brownout_pgate_low = "$&pgate_low"

* the corner's trip on a ramp from the settled state, where .ic holds the op's own levels
alterparam ic_vcore=$brownout_vcore
alterparam ic_pgate=$brownout_pgate
alterparam trip_ramp=1
alterparam dips=0
reset
let trip_stop = 100u + ($trim_corner_vdd - 1.0) / 1000
tran 1u $&trip_stop
let low_excess = v(xdut.xcore.supply_low) - v(vdd) / 2
meas tran t_trip when low_excess=0 rise=1
meas tran ramp_trip_v find v(vdd) at=t_trip
set brownout_trip = "$&ramp_trip_v"
echo trip on a 1 V/ms ramp: $brownout_trip V
alterparam trip_ramp=0
alterparam dips=1

* recovery after the release of each forced state and after the return from each dip
set recovery_worst = 0
set peak_worst = 0
set violation_worst = 0
set fall_worst = 0
foreach brownout_case 1 2 3
  if $brownout_case eq 1
    alterparam ic_vcore=0.3
    alterparam ic_pgate=$trim_corner_vdd
  end
  if $brownout_case eq 2
    alterparam ic_vcore=0.7
  end
  if $brownout_case eq 3
    alterparam ic_vcore=0.3
    alterparam ic_pgate=$brownout_pgate_low
  end
  reset
  if $brownout_case eq 1
    tran 1u 17.9m
    set brownout_returns = ( 0 1.254m 2.554m 3.854m 5.154m 6.454m 7.754m 9.009m 10.309m 11.609m 12.909m )
  else
    tran 1u 1.2m
    set brownout_returns = ( 0 )
  end
  let band = 0.01 * $brownout_trimmed
  let outside = abs(v(vref) - $brownout_trimmed) gt band
  foreach back $brownout_returns
    let late = time * (time ge $back) * (time lt $back + 1.2m) * outside
    let recovery = (vecmax(late) - $back) * 1e6
    if recovery lt 0
      let recovery = 0
    end
    let window = (time ge $back) * (time lt $back + 1.2m)
    let high = vecmax(v(vref) * window) / $brownout_trimmed
    echo recovery case $brownout_case from $back s: $&recovery us, peak $&high
    let worse = ($recovery_worst + recovery + abs($recovery_worst - recovery)) / 2
    set recovery_worst = "$&worse"
    let worse = ($peak_worst + high + abs($peak_worst - high)) / 2
    set peak_worst = "$&worse"
  end
  let peak = vecmax(v(vref)) / $brownout_trimmed
  echo peak case $brownout_case: $&peak

  * vref_ok over each dip, the sag and the ripple of case 1. A supply edge moves vref before the
  * supply reaches the trip, so no flag taken from the supply can fall first: over a dip below the
  * trip, once the flag has been driven low (with the supply at 1.0 V or more), it must stay low
  * while vref is outside 1 %. The time from the supply passing the trip to the flag's fall is
  * printed, and so is vref's excursion over a dip above the trip, with the flag's state. A fast dip
  * drags vcore down with it and so lowers the sense's trip for a while, so a dip that reaches less
  * than 50 mV under the ramp's trip is counted with those above it.
  if $brownout_case eq 1
    compose dip_start values 1.2m 2.5m 3.8m 5.1m 6.4m 7.7m 9.0m 10.3m 11.6m 12.9m 14.2m 15.8m
    compose dip_end values 1.254m 2.554m 3.854m 5.154m 6.454m 7.754m 9.009m 10.309m 11.609m 12.909m 14.52m 16.6m
    compose dip_floor values 0 0.3 0.5 0.8 1.1 1.4 0.3 0.9 1.2 1.4 1.44 1.485
    set flag_trimmed = $brownout_trimmed
    set flag_from = 0
    set flag_to = 17.9m
    .include benches/flag.inc
    let k = 0
    while k lt length(dip_start)
      let from = dip_start[k]
      let to = dip_end[k] + 1.2m
      let window = (time ge from) * (time le to)
      let floor_v = dip_floor[k]
      let down = vecmin(time + 1 - window * (v(vref_ok) lt v(vdd) / 2) * (v(vdd) ge 1.0))
      let stay = 1e6 * vecmax(integ(window * (time ge down) * flag_high * flag_outside))
      let excursion = 100 * vecmax(window * abs(v(vref) - $brownout_trimmed)) / $brownout_trimmed
      if floor_v lt $brownout_trip - 0.05
        let worse = ($violation_worst + stay + abs($violation_worst - stay)) / 2
        set violation_worst = "$&worse"
        let passed = vecmin(time + 1 - window * (v(vdd) lt $brownout_trip))
        let fall = 1e6 * (down - passed)
        echo dip to $&floor_v V, below the trip: vref moves $&excursion %, flag down $&fall us after the trip, then $&stay us high outside 1 %
      else
        let flag_low = (down lt to)
        echo dip to $&floor_v V, above the trip or within 50 mV of it: vref moves $&excursion %, flag low $&flag_low
      end
      let k = k + 1
    end
  end
end

* en low for each width, 1.3 ms after a 100 us supply ramp from zero has settled the macro, then the
* wake-up from its rise. Starting from the ramp's zero volts leaves no operating point to choose.
alterparam ic_vcore=0
alterparam ic_pgate=0
alterparam ramp_from=0
alterparam en_at=1.3m
alterparam dips=0
set wake_worst = 0
set wake_peak_worst = 0
foreach width 0.2u 1u 5u 10u 100u 1m 10m
  alterparam en_width=$width
  reset
  let wake_rise = 1.3m + $width + 10n
  let wake_stop = wake_rise + 1.2m
  set wake_from = "$&wake_rise"
  set wake_end = "$&wake_stop"
  tran 1u $wake_end 0 2u
  .include benches/wakeup.inc
  let en_excess = v(en) - v(vdd) / 2
  let flag_excess = v(vref_ok) - v(vdd) / 2
  meas tran t_en_fall when en_excess=0 td=1.2m fall=1
  meas tran t_flag_fall when flag_excess=0 td=1.2m fall=1
  let fall = 1e6 * (t_flag_fall - t_en_fall)
  set flag_from = 0
  set flag_to = $wake_end
  .include benches/flag.inc
  echo en low for $width: wake-up $&wake_us us, peak $&wake_peak, flag down $&fall us after en, $&flag_violation_us us high outside 1 %
  let worse = ($wake_worst + wake_us + abs($wake_worst - wake_us)) / 2
  set wake_worst = "$&worse"
  let worse = ($wake_peak_worst + wake_peak + abs($wake_peak_worst - wake_peak)) / 2
  set wake_peak_worst = "$&worse"
  let worse = ($fall_worst + fall + abs($fall_worst - fall)) / 2
  set fall_worst = "$&worse"
  let worse = ($violation_worst + flag_violation_us + abs($violation_worst - flag_violation_us)) / 2
  set violation_worst = "$&worse"
end

let trip_v = $brownout_trip
let recovery_us = $recovery_worst
let peak_ratio = $peak_worst
let wakeup_us = $wake_worst
let wakeup_peak_ratio = $wake_peak_worst
let flag_fall_us = $fall_worst
let flag_violation_us = $violation_worst
print trip_v recovery_us peak_ratio wakeup_us wakeup_peak_ratio flag_fall_us flag_violation_us
.endc
.end
