* curve: 0 to 5 uA load step on vref and its release, 10 ns edges, into 20 pF
.include benches/fixture.inc
vsup vdd 0 {vdd}
vload vref sink 0
istep sink 0 pwl(0 0 100u 0 100.01u 5u 300u 5u 300.01u 0)

.control
.include benches/trim.inc
.include benches/op.inc
tran 0.1u 500u
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vref) i(vload)
.endc
.end
