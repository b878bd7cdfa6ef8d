* loop: buffer loop gain by a Tian probe at vref, into 20 pF and {iload}
* The blocks are placed here as in the macro's top, with the probe between the buffer's output and vref.
.include cells/amitrimref.spice
.param code=16
.param iload=0

vsup vdd 0 {vdd}
xcore vdd 0 vcore ibias ready refcore
xbuf vdd 0 vcore fb vbuf ibias ready buffer
xladder vdd 0 vref fb t0 t1 t2 t3 t4 ibias ladder
cwire_vcore vcore 0 10f
cwire_ibias ibias 0 10f
cwire_fb fb 0 5f
vprobe vbuf vref dc 0 ac 1
iprobe 0 vref dc 0 ac 0
cload vref 0 20p
iload vref 0 {iload}

.include benches/codes.inc

.control
set check_core = vcore
set check_fb = fb
.include benches/trim.inc
.include benches/op.inc

* voltage injection, then current injection, on one trimmed circuit
ac dec 20 0.1 100meg
let tv = -v(vbuf) / v(vref)
set loop_first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop_gain = ({$loop_first}.tv * ti - 1) / ({$loop_first}.tv + ti + 2)
let loop_phase = 180 / pi * cph(loop_gain)
let loop_db = db(loop_gain)
let dc_gain_db = loop_db[0]
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf / 1e3
print pm_deg ugf_khz dc_gain_db
.endc
.end
