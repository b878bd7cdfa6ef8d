* worst vds/vdsat of the devices in each MOS resistor stack, from the last operating point
* Both stacks must stay deep in triode (well below 1) for the core's equations to hold.
let mr1_vds_vdsat = 0
let mr2_vds_vdsat = 0
foreach mr_device a b c d e
  let mr_ratio = @m.xdut.xcore.xbmult.xmr1{$mr_device}.msky130_fd_pr__nfet_01v8[vds] / @m.xdut.xcore.xbmult.xmr1{$mr_device}.msky130_fd_pr__nfet_01v8[vdsat]
  let mr1_vds_vdsat = (mr1_vds_vdsat + mr_ratio + abs(mr1_vds_vdsat - mr_ratio)) / 2
  let mr_ratio = @m.xdut.xcore.xtlbias.xmr2{$mr_device}.msky130_fd_pr__nfet_01v8[vds] / @m.xdut.xcore.xtlbias.xmr2{$mr_device}.msky130_fd_pr__nfet_01v8[vdsat]
  let mr2_vds_vdsat = (mr2_vds_vdsat + mr_ratio + abs(mr2_vds_vdsat - mr_ratio)) / 2
end
