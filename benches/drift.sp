* drift: trimmed output over 0 to 70 C at the row's supply, box method
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* MOS resistors at both ends of the range
option temp=70
.include benches/op.inc
.include benches/mr_ratio.inc
let mr1_vds_vdsat_70c = mr1_vds_vdsat
let mr2_vds_vdsat_70c = mr2_vds_vdsat
print mr1_vds_vdsat_70c mr2_vds_vdsat_70c
option temp=0
.include benches/op.inc
.include benches/mr_ratio.inc
let mr1_vds_vdsat_0c = mr1_vds_vdsat
let mr2_vds_vdsat_0c = mr2_vds_vdsat
print mr1_vds_vdsat_0c mr2_vds_vdsat_0c

* temperature steps, each a checked operating point
* A dc sweep of temp solves every point from zero, and the kit's poly resistors then land some
* points in false states, so the sweep is a loop of checked operating points instead.
set drift_max = 0
set drift_min = 10
set drift_sum = 0
foreach drift_temp 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$drift_temp
  .include benches/op.inc
  optran 1 1 1 100n 10u 0
  let drift_now = v(vref)
  let drift_high = ($drift_max + drift_now + abs($drift_max - drift_now)) / 2
  let drift_low = ($drift_min + drift_now - abs($drift_min - drift_now)) / 2
  let drift_total = $drift_sum + drift_now
  set drift_max = "$&drift_high"
  set drift_min = "$&drift_low"
  set drift_sum = "$&drift_total"
end
let vmax = $drift_max
let vmin = $drift_min
let tc_ppm = 1e6 * (vmax - vmin) / ($drift_sum / 15 * 70)
print vmax vmin tc_ppm
.endc
.end
