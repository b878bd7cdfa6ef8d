refcore drift over 0 to 70 C
.include cells/refcore/refcore.spice

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 10
xcore vdd 0 vcore ibias ready vdd vref_ok refcore
vbias ibias load 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
save vcore xcore.vr1 xcore.vr2
dc temp 0 70 1
meas dc vcore_0 find v(vcore) at=0
meas dc vcore_27 find v(vcore) at=27
meas dc vcore_70 find v(vcore) at=70
meas dc vcore_max max v(vcore)
meas dc vcore_min min v(vcore)
let tc_ppm = 1e6 * (vcore_max - vcore_min) / (vcore_27 * 70)
print tc_ppm

* both ends again as operating points, for the resistor stacks
foreach degrees 0 70
  option temp=$degrees
  op
  let ip_na_$degrees = 1e9 * @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id]
  let vr1_mv_$degrees = 1e3 * v(xcore.vr1)
  let vr2_mv_$degrees = 1e3 * v(xcore.vr2)
  print ip_na_$degrees vr1_mv_$degrees vr2_mv_$degrees
end
.endc

.end
