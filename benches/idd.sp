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

* codes 15 and 16, either side of the t4 edge
* Each reading has its own measure name, because a failed meas would keep an earlier value.
alterparam code=15
reset
.include benches/op.inc
tran 1u 400u
meas tran supply_code15 avg i(vsup) from=300u to=400u
.include benches/regulation.inc
let current_code15_ua = -supply_code15 * 1e6
print current_code15_ua

alterparam code=16
reset
.include benches/op.inc
tran 1u 400u
meas tran supply_code16 avg i(vsup) from=300u to=400u
.include benches/regulation.inc
let current_code16_ua = -supply_code16 * 1e6
print current_code16_ua
.endc
.end
