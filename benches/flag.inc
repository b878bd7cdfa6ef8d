* time in us in which vref_ok is high while vref is outside 1 % of flag_trimmed, over flag_from to flag_to
* A level is read only while the supply is at least 1.0 V, below which no logic on vdd reads one.
let flag_window = (time ge $flag_from) * (time le $flag_to)
let flag_high = (v(vref_ok) gt v(vdd) / 2) * (v(vdd) ge 1.0)
let flag_outside = abs(v(vref) - $flag_trimmed) gt 0.01 * $flag_trimmed
let flag_violation_us = 1e6 * vecmax(integ(flag_window * flag_high * flag_outside))
