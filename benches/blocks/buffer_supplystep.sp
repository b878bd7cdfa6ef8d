buffer output through shallow supply dips, with an ideal vcore
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 vlow1=1.1 vlow2=1.4 rtop=2.8meg rbot=7.2meg rtree=1meg

* dips of 50 us with 2 us edges, as in the macro's brown-out bench
vsupply vdd 0 pwl(0 {vdd}
+ 100u {vdd} 102u {vlow1} 152u {vlow1} 154u {vdd}
+ 800u {vdd} 802u {vlow2} 852u {vlow2} 854u {vdd})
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

.control
set num_threads=1
tran 100n 1.5m

* during each dip and after its return, against the level before
meas tran vbefore avg v(out) from=50u to=100u
meas tran low1 min v(out) from=100u to=152u
meas tran high1 max v(out) from=100u to=152u
meas tran peak1 max v(out) from=154u to=800u
meas tran low2 min v(out) from=800u to=852u
meas tran high2 max v(out) from=800u to=852u
meas tran peak2 max v(out) from=854u to=1.5m
meas tran vafter avg v(out) from=1.45m to=1.5m
let peak1_ratio = peak1/vbefore
let peak2_ratio = peak2/vbefore
let low1_ratio = low1/vbefore
let low2_ratio = low2/vbefore
let high1_ratio = high1/vbefore
let high2_ratio = high2/vbefore

* how far gate_p lags the supply on the return
let vsg_out = v(vdd) - v(xbuf.gate_p)
meas tran vsg_before avg vsg_out from=50u to=100u
meas tran vsg_max1 max vsg_out from=154u to=800u
meas tran vsg_max2 max vsg_out from=854u to=1.5m
let vsg_jump1_mv = (vsg_max1 - vsg_before)*1000
let vsg_jump2_mv = (vsg_max2 - vsg_before)*1000

* back within 1% after the second return, zero if it never left
let outside = abs(v(out) - vafter) gt 0.01*vafter
let late = time * (time ge 854u) * outside
let settle2_us = (vecmax(late) - 854u)*1e6
if settle2_us lt 0
  let settle2_us = 0
end
print vbefore peak1_ratio peak2_ratio low1_ratio low2_ratio high1_ratio high2_ratio vsg_jump1_mv vsg_jump2_mv settle2_us
.endc
.end
