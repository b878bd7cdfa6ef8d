buffer output in power-down, and the two half cases that must leave the pull off
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 tevent=50u tready=50n tstop=1m rtop=2.8meg rbot=7.2meg rtree=1meg
.csparam tevent={tevent}
.csparam tstop={tstop}

* Four copies on their own supplies, all settled at 1.000 V before tevent:
* a powers down (en falls, ready follows, ibias stops within 1 us as the core's mirrors shut),
* b sees a dip that stops the core (ready falls, ibias stops, en stays high),
* s sees a sag below the supply-low sense that the core runs through (ready falls, en and ibias stay),
* c has en low with ready high, which the core never produces.
vcore inp 0 {vinp}
vsupply_a vdd_a 0 {vdd}
vsupply_b vdd_b 0 {vdd}
vsupply_s vdd_s 0 {vdd}
vsupply_c vdd_c 0 {vdd}

ven_a en_a 0 pwl(0 {vdd} {tevent} {vdd} {tevent+1n} 0)
vready_a ready_a 0 pwl(0 {vdd} {tevent+tready} {vdd} {tevent+tready+20n} 0)
bbias_a ibias_a 0 i = {ibias_na*1n} * (1 - exp(-max(v(ibias_a), 0)/0.026))
+ * min(max(({tevent} + 1u - time)/1u, 0), 1)
xa vdd_a 0 inp fb_a out_a ibias_a ready_a en_a buffer

vready_b ready_b 0 pwl(0 {vdd} {tevent} {vdd} {tevent+20n} 0)
bbias_b ibias_b 0 i = {ibias_na*1n} * (1 - exp(-max(v(ibias_b), 0)/0.026))
+ * min(max(({tevent} + 1u - time)/1u, 0), 1)
xb vdd_b 0 inp fb_b out_b ibias_b ready_b vdd_b buffer

vready_s ready_s 0 pwl(0 {vdd} {tevent} {vdd} {tevent+20n} 0)
ibias_s ibias_s 0 {ibias_na*1n}
xs vdd_s 0 inp fb_s out_s ibias_s ready_s vdd_s buffer

ven_c en_c 0 pwl(0 {vdd} {tevent} {vdd} {tevent+1n} 0)
ibias_c ibias_c 0 {ibias_na*1n}
xc vdd_c 0 inp fb_c out_c ibias_c vdd_c en_c buffer

* each copy's ladder, switch tree and load
rtop_a out_a tap_a {rtop}
rbot_a tap_a 0 {rbot}
rtree_a tap_a fb_a {rtree}
cfb_a fb_a 0 100f
cload_a out_a 0 20p
rtop_b out_b tap_b {rtop}
rbot_b tap_b 0 {rbot}
rtree_b tap_b fb_b {rtree}
cfb_b fb_b 0 100f
cload_b out_b 0 20p
rtop_s out_s tap_s {rtop}
rbot_s tap_s 0 {rbot}
rtree_s tap_s fb_s {rtree}
cfb_s fb_s 0 100f
cload_s out_s 0 20p
rtop_c out_c tap_c {rtop}
rbot_c tap_c 0 {rbot}
rtree_c tap_c fb_c {rtree}
cfb_c fb_c 0 100f
cload_c out_c 0 20p

.control
set num_threads=1
save out_a out_b out_s out_c vdd_a vdd_s vsupply_a#branch xa.gate_p xb.pull xs.pull xs.gate_p xs.gate_n xc.pull
op
let settled = v(out_a)
print settled v(out_b) v(out_s) v(out_c)
tran 10n $&tstop 0 100n

* a: from en falling to out below 10 mV, and what the buffer draws once it is off
meas tran vbefore avg v(out_a) from=10u to=$&tevent
meas tran t10mv when v(out_a)=0.01 fall=1
let pd_fall_us = (t10mv - tevent)*1e6
let tlate = tstop - 50u
meas tran idd_off avg vsupply_a#branch from=$&tlate to=$&tstop
let idd_off_pa = -idd_off*1e12
let vsg_out = v(vdd_a) - v(xa.gate_p)
meas tran vsg_held_a max vsg_out from=$&tlate to=$&tstop
let vsg_held_a_mv = vsg_held_a*1000
print vbefore pd_fall_us idd_off_pa vsg_held_a_mv

* b and s against the ladder's own decay (10 MOhm on 20 pF leaves exp(-1) after 200 us).
* A ratio near zero means that something in the buffer pulled out down.
let t200 = tevent + 200u
meas tran out_b_200 find v(out_b) at=$&t200
meas tran pull_b_max max v(xb.pull) from=$&tevent to=$&tstop
let dip_decay_ratio = out_b_200/(vbefore*exp(-1))
let pull_gate_b_mv = pull_b_max*1000
print out_b_200 dip_decay_ratio pull_gate_b_mv

* s: how soon the hold takes gate_p within 50 mV of vdd against the first stage's sinks,
* and gate_n, which shows whether the output nMOS is off while gate_p is held
let vsg_s = v(vdd_s) - v(xs.gate_p)
meas tran thold_s when vsg_s=0.05 cross=last from=$&tevent to=$&tstop
meas tran vsg_held_s max vsg_s from=$&tlate to=$&tstop
let hold_s_us = (thold_s - tevent)*1e6
let vsg_held_s_mv = vsg_held_s*1000
meas tran pull_s_max max v(xs.pull) from=$&tevent to=$&tstop
meas tran gate_n_s find v(xs.gate_n) at=$&t200
meas tran out_s_200 find v(out_s) at=$&t200
let sag_decay_ratio = out_s_200/(vbefore*exp(-1))
let pull_gate_s_mv = pull_s_max*1000
print hold_s_us vsg_held_s_mv pull_gate_s_mv gate_n_s out_s_200 sag_decay_ratio

* c: out stays regulated and the pull's gate stays at vss
meas tran out_c_min min v(out_c) from=$&tevent to=$&tstop
meas tran pull_c_max max v(xc.pull) from=$&tevent to=$&tstop
let enoff_droop_mv = (vbefore - out_c_min)*1000
let pull_gate_c_mv = pull_c_max*1000
print enoff_droop_mv pull_gate_c_mv
.endc
.end
