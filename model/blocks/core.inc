* refcore alone, loaded on ibias by the four units of the buffer's bias diode
vsupply vdd 0 {vdd}
xcore vdd 0 vcore ibias ready vdd vref_ok refcore
vbias ibias load 0
xload0 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload1 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload2 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload3 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.include benches/wires.inc
cwire_vcore vcore 0 {wire_vcore}
cwire_ibias ibias 0 {wire_ibias}
cwire_ready ready 0 {wire_ready}
.save vcore ibias load i(vsupply) i(vbias)
