* curve: trimmed vref over 1.5 to 1.95 V at the corner's temperature
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* checked operating points, one row each
set appendwrite
set wr_singlescale
set wr_vecnames
foreach sweep_vdd 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95
  alter vsup dc=$sweep_vdd
  .include benches/op.inc
  optran 1 1 1 100n 10u 0
  let supply_v = $sweep_vdd
  wrdata supply.dat supply_v v(vref)
end
.endc
.end
