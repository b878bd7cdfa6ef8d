buffer load step 0 to 5 uA into 20 pF
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 istep=5u rtop=2.8meg rbot=7.2meg rtree=1meg

* supply and core stand-ins
vsupply vdd 0 {vdd}
vcore inp 0 {vinp}
ibias ibias 0 {ibias_na*1n}

* ready and en high, as once the core runs
xbuf vdd 0 inp fb out ibias vdd vdd buffer

* ladder, its switch tree, load capacitor and the step with 10 ns edges
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p
iload out 0 pwl(0 0 20u 0 20.01u {istep} 220u {istep} 220.01u 0)

.control
set num_threads=1
op
print v(out) v(fb) v(xbuf.gate_p) v(xbuf.gate_n) v(xbuf.tail)
tran 20n 420u

* loaded value, droop and settling after the step at 20 us
meas tran vbefore avg v(out) from=10u to=20u
meas tran vfinal avg v(out) from=200u to=220u
meas tran vmin min v(out) from=20u to=220u
let error = abs(v(out) - vfinal)
meas tran settle_end when error=0.01*vfinal cross=last from=20u to=220u
let settle_us = (settle_end - 20u)*1e6
let droop_mv = (vbefore - vmin)*1000

* release at 220 us
meas tran vrelease avg v(out) from=400u to=420u
meas tran vmax max v(out) from=220u to=420u
let error_release = abs(v(out) - vrelease)
meas tran release_end when error_release=0.01*vrelease cross=last from=220u to=420u
let release_us = (release_end - 220u)*1e6
let overshoot_mv = (vmax - vfinal)*1000
print vbefore settle_us droop_mv vfinal release_us overshoot_mv vrelease
.endc
.end
