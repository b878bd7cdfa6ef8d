* ladder with its top held, fb into the buffer's input gate, code pins driven through 10 kOhm
* The default reltol leaves the high-impedance fb node up to 0.1 % off, more than the error sought.
.option reltol=1e-6 vntol=1e-9
.param code=16
vsupply vdd 0 {vdd}
vtop top 0 1.0
xladder vdd 0 top fb t0 t1 t2 t3 t4 ibias vdd ladder
.include benches/ladder_nodeset_blocks.inc
.include benches/codes.inc

* one unit of the buffer's bias diode, fed at the core's current for one unit
ifeed ibias 0 20n
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xinput 0 fb 0 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.save top fb i(vtop) i(vsupply)
