* macro idd: supply current of the drawn macro, extracted, at code 16 and no load
.param code=16

vsup vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 vdd vref_ok amitrimref
cload vref 0 20p

.include benches/codes.inc
.include benches/ladder_nodeset.inc

.control
set num_threads=1
.include benches/op.inc
tran 1u 400u
meas tran supply avg i(vsup) from=300u to=400u
.include benches/regulation.inc
let current_ua = -supply * 1e6
print current_ua
.endc
.end
