* drift: trimmed output over 0 to 70 C at the row's supply, box method
.include benches/fixture.inc
vsup vdd 0 {vdd}

* replicas of the top unit of each MOS resistor stack, set to its node voltages by mr_ratio.inc
vmr1_gate mr1_gate 0 0
vmr1_drain mr1_drain 0 0
vmr1_source mr1_source 0 0
xmr1_replica mr1_drain mr1_gate mr1_source 0 sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.24 nrs=0.24
vmr2_gate mr2_gate 0 0
vmr2_drain mr2_drain 0 0
vmr2_source mr2_source 0 0
xmr2_replica mr2_drain mr2_gate mr2_source 0 sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.24 nrs=0.24

.control
.include benches/trim.inc

* MOS resistors at both ends of the range
set mr_worst = 0
foreach mr_temp 70 0
  option temp=$mr_temp
  .include benches/op.inc
  .include benches/mr_ratio.inc
  echo mr1_vds_vdsat at $mr_temp C: $&mr1_vds_vdsat, mr2_vds_vdsat: $&mr2_vds_vdsat
  let mr_worse = ($mr_worst + mr1_vds_vdsat + abs($mr_worst - mr1_vds_vdsat)) / 2
  let mr_worse = (mr_worse + mr2_vds_vdsat + abs(mr_worse - mr2_vds_vdsat)) / 2
  set mr_worst = "$&mr_worse"
end
let mr_vds_vdsat = $mr_worst
print mr_vds_vdsat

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
