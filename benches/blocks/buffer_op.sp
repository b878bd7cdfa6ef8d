buffer operating point: quiescent currents, offset and headroom
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 iload=0 rtop=2.8meg rbot=7.2meg rtree=1meg

* supply and core stand-ins
vsupply vdd 0 {vdd}
vcore inp 0 {vinp}
ibias ibias 0 {ibias_na*1n}

* ready and en high, as once the core runs
xbuf vdd 0 inp fb out ibias vdd vdd buffer

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p
iload out 0 {iload}

.control
set num_threads=1
op

* every node, to catch a false operating point
print v(out) v(fb) v(xbuf.drain_p) v(xbuf.drain_n) v(xbuf.gate_p) v(xbuf.gate_n) v(xbuf.bias_p) v(xbuf.bias_n) v(xbuf.stack_p) v(xbuf.nref) v(xbuf.tail) v(xbuf.load) v(ibias)

* currents in nA
let idd_na = -i(vsupply)*1e9
let icore_na = @ibias[dc]*1e9
let iout_na = (v(out)/(@rtop[resistance]+@rbot[resistance]) + @iload[dc])*1e9
let iq_na = idd_na - icore_na - iout_na
let ifloat_p_na = @m.xbuf.xmfloat_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let ifloat_n_na = @m.xbuf.xmfloat_n.msky130_fd_pr__nfet_01v8[id]*1e9
let ihold_pa = @m.xbuf.xmhold.msky130_fd_pr__pfet_01v8_lvt[id]*1e12
print idd_na iq_na iout_na ifloat_p_na ifloat_n_na ihold_pa

* Units of an instance array are listed with show, because @ cannot reach a device
* name that holds brackets. Their currents are in the log, not among the figures.
set width=240
show m.xbuf.xmout_p[0].msky130_fd_pr__pfet_01v8_lvt m.xbuf.xmout_p[1].msky130_fd_pr__pfet_01v8_lvt m.xbuf.xmout_p[2].msky130_fd_pr__pfet_01v8_lvt m.xbuf.xmout_p[3].msky130_fd_pr__pfet_01v8_lvt m.xbuf.xmout_p[4].msky130_fd_pr__pfet_01v8_lvt : id
show m.xbuf.xmout_n[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmout_n[1].msky130_fd_pr__nfet_01v8 m.xbuf.xmout_n[2].msky130_fd_pr__nfet_01v8 m.xbuf.xmout_n[3].msky130_fd_pr__nfet_01v8 m.xbuf.xmout_n[4].msky130_fd_pr__nfet_01v8 : id
show m.xbuf.xmtail[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmtail[1].msky130_fd_pr__nfet_01v8 : id
show m.xbuf.xmpair_n[0].msky130_fd_pr__nfet_01v8_lvt m.xbuf.xmpair_n[1].msky130_fd_pr__nfet_01v8_lvt m.xbuf.xmpair_p[0].msky130_fd_pr__nfet_01v8_lvt m.xbuf.xmpair_p[1].msky130_fd_pr__nfet_01v8_lvt : id

* offset and output
let vout = v(out)
let offset_mv = (v(inp) - v(fb))*1000
let vout_ideal = v(inp)*(@rtop[resistance]+@rbot[resistance])/@rbot[resistance]
let gain_error_mv = (vout - vout_ideal)*1000
print vout offset_mv gain_error_mv

* headroom spare above the 0.1 V each device needs, in mV
let spare_tail_mv = (v(xbuf.tail) - 0.1)*1000
let spare_pair_p_mv = (v(xbuf.drain_p) - v(xbuf.tail) - 0.1)*1000
let spare_pair_n_mv = (v(xbuf.drain_n) - v(xbuf.tail) - 0.1)*1000
let spare_cascode_p_mv = (v(xbuf.gate_p) - v(xbuf.drain_p) - 0.1)*1000
let spare_cascode_n_mv = (v(xbuf.load) - v(xbuf.drain_n) - 0.1)*1000
let spare_gate_p_mv = (v(vdd) - v(xbuf.gate_p) - 0.1)*1000
let spare_gate_n_mv = (v(xbuf.gate_n) - 0.1)*1000
print spare_tail_mv spare_pair_p_mv spare_pair_n_mv spare_cascode_p_mv spare_cascode_n_mv spare_gate_p_mv spare_gate_n_mv

* class-AB stacks against vdd, body effect included
let spare_pstack_mv = (v(xbuf.bias_p) - 0.1)*1000
let spare_nstack_mv = (v(vdd) - v(xbuf.bias_n) - 0.1)*1000
print spare_pstack_mv spare_nstack_mv

let vsg_pdiode_high = v(vdd) - v(xbuf.stack_p)
let vsg_pdiode_low = v(xbuf.stack_p) - v(xbuf.bias_p)
let vgs_ndiode_low = v(xbuf.nref)
let vgs_ndiode_high = v(xbuf.bias_n) - v(xbuf.nref)
print vsg_pdiode_high vsg_pdiode_low vgs_ndiode_low vgs_ndiode_high
.endc
.end
