* wake-up after en rises at wake_from: the core's current within 10 % of its settled value,
* fb within 5 mV of vcore and vref within 1 % of its trimmed level, each from then on.
* Needs wake_trimmed (vref) and wake_core (v(probe)) from the checked operating point,
* and wake_end, the end of the window. Leaves wake_us and wake_peak.
let wake_window = (time ge $wake_from) * (time le $wake_end)
let wake_core_off = abs(v(probe) / $wake_core - 1) gt 0.1
let wake_loop_off = abs(v(xdut.fb) - v(xdut.vcore)) gt 5m
let wake_vref_off = abs(v(vref) - $wake_trimmed) gt 0.01 * $wake_trimmed
let wake_off = wake_window * ((wake_core_off + wake_loop_off + wake_vref_off) gt 0)
let wake_us = 1e6 * (vecmax(time * wake_off) - $wake_from)
if wake_us lt 0
  let wake_us = 0
end
let wake_peak = vecmax(v(vref) * wake_window) / $wake_trimmed
* a run that is still off at the window's end has not woken up
let wake_last = wake_off[length(wake_off) - 1]
if wake_last gt 0
  let wake_us = 1e6 * ($wake_end - $wake_from) + 1e6
end
