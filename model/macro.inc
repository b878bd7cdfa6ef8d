* the model in place of the transistors
.param code=16
vsupply vdd 0 {vdd}
* en tied to the supply, vref_ok left on its own node
nmacro vdd 0 vref t0 t1 t2 t3 t4 vdd vref_ok amitrimref_fit
cload vref 0 20p
.include benches/codes.inc
