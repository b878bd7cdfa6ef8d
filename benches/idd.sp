* idd: supply current at no load, from a settled transient
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc
.include benches/op.inc

tran 1u 400u
meas tran supply avg i(vsup) from=300u to=400u
.include benches/regulation.inc
let current_ua = -supply * 1e6
print current_ua
.endc
.end
