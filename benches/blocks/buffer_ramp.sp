buffer output after a supply ramp, with an ideal vcore
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 tramp=100u trelease=0 tedge=1n rtop=2.8meg rbot=7.2meg rtree=1meg
.csparam tramp={tramp}

* supply ramp and core stand-ins
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vcore inp 0 {vinp}

* The core's sink is an nMOS drain, so its current falls to zero with its VDS
* instead of pulling the ibias pin below ground early in the ramp.
bbias ibias 0 i = {ibias_na*1n} * (1 - exp(-max(v(ibias), 0)/0.026))

* ready reaches vdd at trelease after rising for tedge, so the default keeps it high from the start
bready ready 0 v = v(vdd) * min(max((time - {trelease})/{tedge} + 1, 0), 1)

xbuf vdd 0 inp fb out ibias ready vdd buffer

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p

.control
set num_threads=1
let tstop = tramp + 1m
let tmax = tstop/2000
tran $&tmax $&tstop uic

* settling timed from the start of the ramp
let tfinal = tstop - 50u
meas tran vfinal avg v(out) from=$&tfinal to=$&tstop
let error = abs(v(out) - vfinal)
meas tran settle_end when error=0.01*vfinal cross=last
let settle_us = settle_end*1e6
meas tran vpeak max v(out)
print vfinal settle_us vpeak
.endc
.end
