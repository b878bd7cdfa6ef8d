* a copy of the core's pMOS mirror on pgate into 1 MOhm, so that v(probe) reads the core's current
* A voltage, because the branch current of a source rings from step to step under trap integration.
xcore_probe probe xdut.xcore.pgate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
rprobe probe 0 1meg
