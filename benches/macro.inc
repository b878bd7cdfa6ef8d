* the macro in every macro deck: xdut, with the top's wiring and the ladder's starting point
.include cells/amitrimref.spice
.include benches/wires.inc

xdut vdd 0 vref t0 t1 t2 t3 t4 amitrimref
.include benches/ladder_nodeset.inc

* ngspice joins a node named after an instance's net to that net
cwire_vcore xdut.vcore 0 {wire_vcore}
cwire_ibias xdut.ibias 0 {wire_ibias}
cwire_ready xdut.ready 0 {wire_ready}
cwire_fb xdut.fb 0 {wire_fb}
