refcore start-up from 100 us and 100 ms supply ramps
.include cells/refcore/refcore.spice

.param vdd=1.8
.param tramp=100u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
xcore vdd 0 vcore ibias ready vdd vref_ok refcore
vbias ibias load 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
save vdd vcore xcore.kick vsupply#branch @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstartup.xmsi.msky130_fd_pr__nfet_01v8[id]

* fast ramp, 1 ms in all
tran 0.2u 1m
let ip = @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran vcore_fast find v(vcore) at=1m
let band = abs(v(vcore) - vcore_fast) - 0.01 * vcore_fast
meas tran settle_fast when band=0 fall=last
let settle_fast_us = 1e6 * settle_fast
meas tran vcore_peak_fast max v(vcore)
let idd = -i(vsupply)
meas tran idd_peak max idd
let idd_peak_fast_ua = 1e6 * idd_peak
meas tran ip_fast find ip at=1m
let ip_fast_na = 1e9 * ip_fast
meas tran kick_fast find v(xcore.kick) at=1m
meas tran inject_fast find @m.xcore.xstartup.xmsi.msky130_fd_pr__nfet_01v8[id] at=1m
let inject_fast_pa = 1e12 * inject_fast
print settle_fast_us idd_peak_fast_ua ip_fast_na inject_fast_pa

* slow ramp, 150 ms in all
alterparam tramp=100m
reset
* reset drops the save list, so it is given again
save vdd vcore xcore.kick vsupply#branch @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xstartup.xmsi.msky130_fd_pr__nfet_01v8[id]
tran 20u 150m
let ip = @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran vcore_slow find v(vcore) at=150m
let band = abs(v(vcore) - vcore_slow) - 0.01 * vcore_slow
meas tran settle_slow when band=0 fall=last
let settle_slow_ms = 1e3 * settle_slow
meas tran ip_slow find ip at=150m
let ip_slow_na = 1e9 * ip_slow
let half = ip - 0.5 * ip_slow
meas tran start_time when half=0 rise=1
meas tran start_vdd_v find v(vdd) at=start_time
meas tran inject_slow find @m.xcore.xstartup.xmsi.msky130_fd_pr__nfet_01v8[id] at=150m
let inject_slow_pa = 1e12 * inject_slow
print settle_slow_ms ip_slow_na inject_slow_pa
.endc

.end
