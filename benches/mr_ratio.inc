* vds/vdsat of the top unit of each MOS resistor stack, from the last operating point
* The top unit has the highest source, so the least overdrive and the largest drop. Its node
* voltages are copied onto a replica of the unit in the bench, which reads the same vds and
* vdsat without probing a device inside the core (the extracted core renumbers its devices).
* Both stacks must stay deep in triode (well below 1) for the core's equations to hold.
let mr_gate = v(xdut.vcore)
let mr1_drain = v(xdut.xcore.vr1)
let mr1_source = v(xdut.xcore.mr1n1)
let mr2_drain = v(xdut.xcore.vr2)
let mr2_source = v(xdut.xcore.mr2n1)
alter vmr1_gate dc = mr_gate
alter vmr1_drain dc = mr1_drain
alter vmr1_source dc = mr1_source
alter vmr2_gate dc = mr_gate
alter vmr2_drain dc = mr2_drain
alter vmr2_source dc = mr2_source
op
let mr1_vds_vdsat = @m.xmr1_replica.msky130_fd_pr__nfet_01v8[vds] / @m.xmr1_replica.msky130_fd_pr__nfet_01v8[vdsat]
let mr2_vds_vdsat = @m.xmr2_replica.msky130_fd_pr__nfet_01v8[vds] / @m.xmr2_replica.msky130_fd_pr__nfet_01v8[vdsat]
