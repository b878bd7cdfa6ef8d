* the macro as the PMU sees it: 20 pF and a sink load on vref
.include benches/macro.inc
.param code=16
.param iload=0

cload vref 0 20p
iload vref 0 {iload}

.include benches/codes.inc
