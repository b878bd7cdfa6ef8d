* Resistorless threshold-voltage reference core

.include build/netlist/startup.spice
.include build/netlist/bmult.spice
.include build/netlist/tlbias.spice

* The nets that the testbenches read are brought up to this level, where the extracted core
* names them the same way.
.subckt refcore vdd vss vcore ibias ready en vref_ok
xbmult vdd vss vcore pgate ngate ibias m2mid vr1 mr1n1 bmult
xtlbias vdd vss vcore pgate ngate a b s1 s2 vr2 mr2n1 tlbias
xstartup vdd vss vcore pgate ngate ready en vref_ok kick supply_low startup
.ends
