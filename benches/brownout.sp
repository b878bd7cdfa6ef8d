* brownout: supply dips to 0 V ... 1.4 V and forced partial states, recovery and peak against the trimmed level
.include benches/fixture.inc

* Each dip has 2 us edges and lasts 50 us, then four short ones last 5 us, and the next one
* starts 1.3 ms later. The short dips cover the band where the core runs on and the buffer
* drops out. The transient begins from a forced partial state of the core, set by .ic on vcore
* and the mirror gate.
.param dip_start=1.2m
.param ic_vcore=0.3
.param ic_pgate={vdd}
vsup vdd 0 dc {vdd} pwl(0 {vdd}
+ 1.2m {vdd} 1.202m 0 1.252m 0 1.254m {vdd}
+ 2.5m {vdd} 2.502m 0.3 2.552m 0.3 2.554m {vdd}
+ 3.8m {vdd} 3.802m 0.5 3.852m 0.5 3.854m {vdd}
+ 5.1m {vdd} 5.102m 0.8 5.152m 0.8 5.154m {vdd}
+ 6.4m {vdd} 6.402m 1.1 6.452m 1.1 6.454m {vdd}
+ 7.7m {vdd} 7.702m 1.4 7.752m 1.4 7.754m {vdd}
+ 9.0m {vdd} 9.002m 0.3 9.007m 0.3 9.009m {vdd}
+ 10.3m {vdd} 10.302m 0.9 10.307m 0.9 10.309m {vdd}
+ 11.6m {vdd} 11.602m 1.2 11.607m 1.2 11.609m {vdd}
+ 12.9m {vdd} 12.902m 1.4 12.907m 1.4 12.909m {vdd})
.ic v(xdut.vcore)={ic_vcore} v(xdut.xcore.pgate)={ic_pgate}

.control
.include benches/trim.inc
.include benches/op.inc
let vtrimmed = v(vref)
set brownout_trimmed = "$&vtrimmed"

* recovery after the release of each forced state and after the return from each dip
set recovery_worst = 0
set peak_worst = 0
let pgate_low = $trim_corner_vdd - 0.6
set brownout_pgate_low = "$&pgate_low"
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
    tran 1u 14.2m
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
end
let recovery_us = $recovery_worst
let peak_ratio = $peak_worst
print recovery_us peak_ratio
.endc
.end
