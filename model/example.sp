* amitrimref model in place of the transistors: trimmed output over temperature, typical corner
* Run from the project's root after 'make model': ngspice -b model/example.sp
.include model/corners/tt.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
* code 16, the typical corner's trimmed code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
nreference vdd 0 vref t0 t1 t2 t3 t4 amitrimref_fit
cload vref 0 20p

.control
pre_osdi build/model/amitrimref.osdi
op
print v(vref) i(vsupply)
dc temp 0 70 10
print v(vref)
.endc
.end
