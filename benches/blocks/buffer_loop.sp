buffer loop gain by a Tian probe at the output
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 iload=0 rtop=2.8meg rbot=7.2meg rtree=1meg

* supply and core stand-ins
vsupply vdd 0 {vdd}
vcore inp 0 {vinp}
ibias ibias 0 {ibias_na*1n}

* ready and en high, as once the core runs
xbuf vdd 0 inp fb drive ibias vdd vdd buffer

* Tian probe between the buffer pin and the loaded output
vprobe drive out dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p
iload out 0 {iload}

.control
set num_threads=1
op
print v(out) v(fb) v(xbuf.gate_p) v(xbuf.gate_n) v(xbuf.bias_p) v(xbuf.bias_n) v(xbuf.tail)

* voltage injection, then current injection
ac dec 20 1m 100meg
let vdrive = v(drive)
let iinj = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 100meg
let loop = -1/(1 - 1/(2*(ac1.iinj*v(drive) - ac1.vdrive*i(vprobe)) + ac1.vdrive + i(vprobe)))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
meas ac phase_180 when loop_deg=-180 fall=1
meas ac gain_at_180 find loop_db at=phase_180
let dc_gain_db = loop_db[0]
let ugf_khz = ugf/1000
let pm_deg = 180 + phase_at_ugf
let gm_db = -gain_at_180
print dc_gain_db ugf_khz pm_deg gm_db
.endc
.end
