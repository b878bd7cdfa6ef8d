* buffer alone: input offset as the ladder's follower at 1.000 V, fed as the macro feeds it
.param vcore=0.72 rcore=1meg ibias_na=80 rtop=2.8meg rbot=7.2meg rtree=1meg

* core stand-in: vcore behind a weak-inversion diode's impedance, and the bias sink
vsupply vdd 0 {vdd}
vcore core 0 {vcore}
rcore core inp {rcore}
ibias ibias 0 {ibias_na*1n}

* ready and en high, as once the core runs
xbuf vdd 0 inp fb out ibias vdd vdd buffer

* ladder at mid-scale, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p

.control
set num_threads=1
save inp fb out
op
let offset_mv = (v(inp) - v(fb)) * 1000
let vout = v(out)
print vout

* a stalled buffer leaves out far from its follower level, and that is no offset
let expected = v(inp) * (@rtop[resistance] + @rbot[resistance]) / @rbot[resistance]
if abs(vout - expected) > 0.05
  echo "out sits at $&vout V, not near $&expected V"
  let offset_mv = 1000
end
print offset_mv
.endc
.end
