* amitrimref: trimmed 1.000 V nanopower reference

.subckt amitrimref vdd vss vref t0 t1 t2 t3 t4
xcore vdd vss vcore ibias ready refcore
xbuf vdd vss vcore fb vref ibias ready buffer
xladder vdd vss vref fb t0 t1 t2 t3 t4 ibias ladder

* wiring between the blocks, estimated
cwire_vcore vcore vss 10f
cwire_ibias ibias vss 10f
cwire_fb fb vss 5f
.ends amitrimref
