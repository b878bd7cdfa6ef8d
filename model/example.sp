* amitrimref model in place of the transistors: trimmed output over temperature, typical corner
* Run from the project's root after 'make model': ngspice -b model/example.sp
.include model/corners/tt.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
* code 17, the typical corner's trimmed code
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
ven en 0 {vdd}
nreference vdd 0 vref t0 t1 t2 t3 t4 en vref_ok amitrimref_fit
cload vref 0 20p
* the power-good input that reads vref_ok
rok vref_ok 0 1meg

.control
pre_osdi build/model/amitrimref.osdi
op
print v(vref) v(vref_ok) i(vsupply)
dc temp 0 70 10
print v(vref)

* power-down
alter ven dc=0
op
print v(vref) v(vref_ok) i(vsupply)
.endc
.end
