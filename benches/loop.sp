* loop: buffer loop gain by a Tian probe at vref, into 20 pF and {iload}
.include benches/loop_probe.inc
vsup vdd 0 {vdd}
iload vref 0 {iload}

.control
.include benches/tian.inc
let dc_gain_db = loop_db[0]
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf / 1e3
print pm_deg ugf_khz dc_gain_db
.endc
.end
