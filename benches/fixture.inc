* the macro as the PMU sees it: 20 pF and a sink load on vref
.include cells/amitrimref.spice
.param code=16
.param iload=0

xdut vdd 0 vref t0 t1 t2 t3 t4 amitrimref
.include benches/ladder_nodeset.inc
cload vref 0 20p
iload vref 0 {iload}

.include benches/codes.inc
