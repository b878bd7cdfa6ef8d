* the macro in every macro deck: xdut, with the top's wiring and the ladder's starting point
.include cells/amitrimref.spice
.include benches/wires.inc

xdut vdd 0 vref t0 t1 t2 t3 t4 en vref_ok amitrimref
.include benches/ladder_nodeset.inc

* ngspice joins a node named after an instance's net to that net
cwire_vcore xdut.vcore 0 {wire_vcore}
cwire_ibias xdut.ibias 0 {wire_ibias}
cwire_ready xdut.ready 0 {wire_ready}
cwire_fb xdut.fb 0 {wire_fb}

* en from logic on vdd through 10 kOhm, low for en_width from en_at with 10 ns edges
.param en_at=1 en_width=1u
ven en_level 0 pwl(0 1 {en_at} 1 {en_at+10n} 0 {en_at+en_width} 0 {en_at+en_width+10n} 1)
ben en_drive 0 v=v(vdd)*v(en_level)
ren en_drive en 10k

* vref_ok into one logic input
cflag vref_ok 0 5f
