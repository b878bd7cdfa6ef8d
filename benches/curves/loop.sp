* curve: buffer loop gain and phase by a Tian probe at vref, into 20 pF and {iload}
.include benches/loop_probe.inc
vsup vdd 0 {vdd}
iload vref 0 {iload}

.control
.include benches/tian.inc
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_phase
.endc
.end
