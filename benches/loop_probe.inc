* the macro's blocks with a Tian probe between the buffer's output and vref, into 20 pF
* The deck adds its supply vsup and its load iload on vref.
.param code=16
.param iload=0

xcore vdd 0 vcore ibias ready vdd vref_ok refcore
xbuf vdd 0 vcore fb vbuf ibias ready vdd buffer
xladder vdd 0 vref fb t0 t1 t2 t3 t4 ibias vdd ladder
.include benches/ladder_nodeset_blocks.inc
.include benches/wires.inc
cwire_vcore vcore 0 {wire_vcore}
cwire_ibias ibias 0 {wire_ibias}
cwire_ready ready 0 {wire_ready}
cwire_fb fb 0 {wire_fb}
vprobe vbuf vref dc 0 ac 1
iprobe 0 vref dc 0 ac 0
cload vref 0 20p

.include benches/codes.inc
