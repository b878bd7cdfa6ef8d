* idd: supply current at no load, from a settled transient
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

tran 1u 400u
meas tran vcore_avg avg v(xdut.vcore) from=300u to=400u
meas tran supply avg i(vsup) from=300u to=400u
if vcore_avg lt 0.3
  echo Error: idd: the core is not running
end
let current_ua = -supply * 1e6
print current_ua
.endc
.end
