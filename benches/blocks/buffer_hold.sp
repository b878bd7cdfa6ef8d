buffer output pMOS held off by ready during a supply ramp, before the core runs
.include build/netlist/buffer.spice

.param tramp=100u rtop=2.8meg rbot=7.2meg rtree=1meg
.csparam tramp={tramp}

* supply ramp with the core still off (no ibias, vcore and ready at 0 V) and en on the supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vcore inp 0 0

xbuf vdd 0 inp fb out ibias 0 vdd buffer

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p

.control
set num_threads=1
let tstop = tramp*1.5
let tmax = tramp/2000
tran $&tmax $&tstop uic

* gate_p lag behind vdd, and how far out rises
let lag = v(vdd) - v(xbuf.gate_p)
meas tran t600 when v(vdd)=0.6 rise=1
meas tran lag_600mv find lag when v(vdd)=0.6 rise=1
meas tran lag_1v find lag when v(vdd)=1.0 rise=1
meas tran lag_max max lag from=$&t600 to=$&tstop
meas tran out_max max v(out)
let lag_600mv_mv = lag_600mv*1000
let lag_1v_mv = lag_1v*1000
let lag_max_mv = lag_max*1000
let out_max_mv = out_max*1000
print lag_600mv_mv lag_1v_mv lag_max_mv out_max_mv
.endc
.end
