* refcore alone: vcore over 0 to 70 C by the box method, with the buffer's bias diode on ibias
vsupply supply 0 {vdd}
rsupply supply vdd 10
xcore vdd 0 vcore ibias ready vdd vref_ok refcore

vbias ibias load 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
save vcore ready vbias#branch
dc temp 0 70 1
meas dc vcore_max max v(vcore)
meas dc vcore_min min v(vcore)
meas dc vcore_mean avg v(vcore)
meas dc ready_min min v(ready)
meas dc ibias_least max vbias#branch
let ibias_na = -1e9 * ibias_least
print vcore_min vcore_max ready_min ibias_na

* the zero-current state is a solution too, and its flat vcore would pass
let tc_ppm = 1e6 * (vcore_max - vcore_min) / (vcore_mean * 70)
if vcore_min < 0.5
  echo "the core is not running: vcore falls to $&vcore_min V"
  let tc_ppm = 1e6
end
print tc_ppm
.endc
.end
