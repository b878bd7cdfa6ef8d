refcore operating point
.include cells/refcore/refcore.spice

.param vdd=1.8

* supply through a small source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 10
xcore vdd 0 vcore ibias ready vdd vref_ok refcore

* buffer bias diode on ibias
vbias ibias load 0
xload load load vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
op

* levels
let vcore_v = v(vcore)
let ip_na = 1e9 * @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id]
let ibias_na = -1e9 * i(vbias)
let idd_na = -1e9 * i(vsupply)
print vcore_v ip_na ibias_na idd_na

* the zero-current state is also a solution, so check that the core runs
let running = ip_na gt 5 and vcore_v gt 0.5
print running

* MOS resistor stacks (their vds/vdsat is read in the drift testbench)
let vr1_mv = 1e3 * v(xcore.vr1)
let vr2_mv = 1e3 * v(xcore.vr2)
print vr1_mv vr2_mv

* mirror outputs and the devices that must stay saturated
let vsd_mp1 = v(vdd) - v(xcore.ngate)
let vsd_mp4 = v(vdd) - v(xcore.a)
let vsd_mp6 = v(vdd) - v(xcore.b)
let vsd_mp7 = v(vdd) - v(vcore)
let vds_ms1 = v(xcore.s1)
let vds_ms2 = v(xcore.s2)
let vds_mb = v(ibias)
let vds_m5 = v(xcore.a) - v(xcore.s2)
let vds_m2_upper = v(xcore.pgate) - v(xcore.m2mid)
print vsd_mp1 vsd_mp4 vsd_mp6 vsd_mp7 vds_ms1 vds_ms2 vds_mb vds_m5 vds_m2_upper
let headroom_min_v = vsd_mp1
foreach name vsd_mp4 vsd_mp6 vsd_mp7 vds_ms1 vds_ms2 vds_mb vds_m5 vds_m2_upper
  let headroom_min_v = (headroom_min_v + $name - abs(headroom_min_v - $name)) / 2
end
print headroom_min_v

* gm/Id near 1/(n VT) means weak inversion
let gmid_m1 = @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xbmult.xm1.msky130_fd_pr__nfet_01v8[id]
let gmid_m4 = @m.xcore.xtlbias.xm4.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xtlbias.xm4.msky130_fd_pr__nfet_01v8[id]
let gmid_m6 = @m.xcore.xtlbias.xm6.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xtlbias.xm6.msky130_fd_pr__nfet_01v8[id]
let gmid_m7 = @m.xcore.xtlbias.xm7.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xtlbias.xm7.msky130_fd_pr__nfet_01v8[id]
let gmid_mp7 = @m.xcore.xtlbias.xmp7.msky130_fd_pr__pfet_01v8[gm] / @m.xcore.xtlbias.xmp7.msky130_fd_pr__pfet_01v8[id]
print gmid_m1 gmid_m4 gmid_m6 gmid_m7 gmid_mp7

* startup after release
let kick_v = v(xcore.kick)
let inject_pa = 1e12 * @m.xcore.xstartup.xmsi.msky130_fd_pr__nfet_01v8[id]
let pullup_pa = 1e12 * @m.xcore.xstartup.xmsu4.msky130_fd_pr__pfet_01v8[id]
print kick_v inject_pa pullup_pa
.endc

.end
