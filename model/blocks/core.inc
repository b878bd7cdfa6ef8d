* refcore alone, loaded on ibias by the four units of the buffer's bias diode
vsupply vdd 0 {vdd}
xcore vdd 0 vcore ibias ready refcore
vbias ibias load 0
xload0 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload1 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload2 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload3 load load vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cwire_vcore vcore 0 10f
.save vcore ibias load i(vsupply) i(vbias)
