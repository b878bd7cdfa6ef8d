* drift: trimmed output over 0 to 70 C at the row's supply, box method
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

dc temp 0 70 2.5
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let tc_ppm = 1e6 * (vmax - vmin) / (mean(v(vref)) * 70)
print vmax vmin tc_ppm
.endc
.end
