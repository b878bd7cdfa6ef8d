* buffer closing its loop through the ladder, as in the macro, with the core's level and bias current
.option reltol=1e-6 vntol=1e-9
.param code=16
vsupply vdd 0 {vdd}
vinp inp 0 0.75
ibias ibias 0 80n
xbuf vdd 0 inp fb vref ibias vdd vdd buffer
xladder vdd 0 vref fb t0 t1 t2 t3 t4 ibias vdd ladder
.include benches/ladder_nodeset_blocks.inc
.include benches/wires.inc
cwire_fb fb 0 {wire_fb}
cload vref 0 20p
iload vref 0 0
.include benches/codes.inc
.save inp fb vref i(vsupply) xbuf.bias_p xbuf.bias_n xbuf.gate_p xbuf.gate_n
