* amitrimref: trimmed 1.000 V nanopower reference

.subckt amitrimref vdd vss vref t0 t1 t2 t3 t4 en vref_ok
xcore vdd vss vcore ibias ready en vref_ok refcore
xbuf vdd vss vcore fb vref ibias ready en buffer
xladder vdd vss vref fb t0 t1 t2 t3 t4 ibias en ladder
.ends amitrimref
