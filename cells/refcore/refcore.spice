* Resistorless threshold-voltage reference core

.include build/netlist/startup.spice
.include build/netlist/bmult.spice
.include build/netlist/tlbias.spice

.subckt refcore vdd vss vcore ibias ready
xbmult vdd vss vcore pgate ngate ibias bmult
xtlbias vdd vss vcore pgate ngate tlbias
xstartup vdd vss vcore pgate ngate ready startup
.ends
