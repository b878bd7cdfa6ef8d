* curve: vdd and vref through a 100 us supply ramp from zero, after the production trim
.include benches/fixture.inc
.param ramp_from={vdd}
vsup vdd 0 dc {vdd} pwl(0 {ramp_from} 100u {vdd})

.control
.include benches/trim.inc
alterparam ramp_from=0
reset
tran 1u 2m
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vref)
.endc
.end
