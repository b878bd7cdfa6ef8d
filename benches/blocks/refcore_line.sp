refcore line over a 1.5 to 1.95 V supply
.include cells/refcore/refcore.spice

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 10
xcore vdd 0 vcore ibias ready vdd vref_ok refcore
vbias ibias load 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
save vdd vcore xcore.ngate xcore.a xcore.b xcore.s1 xcore.s2 ibias
dc vsupply 1.5 1.95 0.01
meas dc vcore_15 find v(vcore) at=1.5
meas dc vcore_18 find v(vcore) at=1.8
meas dc vcore_195 find v(vcore) at=1.95
meas dc vcore_max max v(vcore)
meas dc vcore_min min v(vcore)
let change_pct = 100 * (vcore_max - vcore_min) / vcore_18
print change_pct

* headroom at the low end, every mirror output and the M5 drain
let mp1 = v(vdd) - v(xcore.ngate)
let mp4 = v(vdd) - v(xcore.a)
let mp6 = v(vdd) - v(xcore.b)
let mp7 = v(vdd) - v(vcore)
let m5 = v(xcore.a) - v(xcore.s2)
meas dc vsd_mp1 find mp1 at=1.5
meas dc vsd_mp4 find mp4 at=1.5
meas dc vsd_mp6 find mp6 at=1.5
meas dc vsd_mp7 find mp7 at=1.5
meas dc vds_ms1 find v(xcore.s1) at=1.5
meas dc vds_ms2 find v(xcore.s2) at=1.5
meas dc vds_mb find v(ibias) at=1.5
meas dc vds_m5 find m5 at=1.5
.endc

.end
