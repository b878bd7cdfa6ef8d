* curve: vref at every trim code, 27 C and 1.8 V
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc
alterparam vdd=1.8

* checked operating points, one row each
set appendwrite
set wr_singlescale
set wr_vecnames
foreach sweep_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$sweep_code
  reset
  option temp=27
  .include benches/op.inc
  optran 1 1 1 100n 10u 0
  let code_value = $sweep_code
  wrdata transfer.dat code_value v(vref)
end
.endc
.end
