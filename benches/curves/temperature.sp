* curve: trimmed vref over 0 to 70 C at the corner's supply
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* checked operating points, one row each
set appendwrite
set wr_singlescale
set wr_vecnames
foreach sweep_temp 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$sweep_temp
  .include benches/op.inc
  optran 1 1 1 100n 10u 0
  let temp_c = $sweep_temp
  wrdata temperature.dat temp_c v(vref)
end
.endc
.end
