buffer slew rate on a 200 mV step of vcore
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 vstep=0.2 rtop=2.8meg rbot=7.2meg rtree=1meg

* supply and core stand-ins, vcore steps up at 20 us and back at 220 us
vsupply vdd 0 {vdd}
vcore inp 0 pwl(0 {vinp} 20u {vinp} 20.01u {vinp+vstep} 220u {vinp+vstep} 220.01u {vinp})
ibias ibias 0 {ibias_na*1n}

* ready and en high, as once the core runs
xbuf vdd 0 inp fb out ibias vdd vdd buffer

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p

.control
set num_threads=1
tran 20n 420u

* rate between 20% and 80% of each swing
meas tran vlow avg v(out) from=10u to=20u
meas tran vhigh avg v(out) from=200u to=220u
let vswing = vhigh - vlow
let v20 = vlow + 0.2*vswing
let v80 = vlow + 0.8*vswing
meas tran rise20 when v(out)=$&v20 rise=1 from=20u to=220u
meas tran rise80 when v(out)=$&v80 rise=1 from=20u to=220u
meas tran fall80 when v(out)=$&v80 fall=1 from=220u to=420u
meas tran fall20 when v(out)=$&v20 fall=1 from=220u to=420u
let swing_mv = vswing*1000
let slew_up_mv_us = 0.6*vswing/(rise80 - rise20)/1000
let slew_down_mv_us = 0.6*vswing/(fall20 - fall80)/1000
print swing_mv slew_up_mv_us slew_down_mv_us
.endc
.end
