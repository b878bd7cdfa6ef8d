buffer output held by ready with the core running, then released
.include build/netlist/buffer.spice

.param ibias_na=80 vinp=0.72 tevent=20u thold=5u rtop=2.8meg rbot=7.2meg rtree=1meg
.csparam tevent={tevent}
.csparam thold={thold}

* ready low for thold, as for a sag below the supply-low sense; ibias and en stay
vsupply vdd 0 {vdd}
vcore inp 0 {vinp}
ibias ibias 0 {ibias_na*1n}
vready ready 0 pwl(0 {vdd} {tevent} {vdd} {tevent+20n} 0 {tevent+thold} 0 {tevent+thold+20n} {vdd})
xbuf vdd 0 inp fb out ibias ready vdd buffer

* ladder, its switch tree, and the load
rtop out tap {rtop}
rbot tap 0 {rbot}
rtree tap fb {rtree}
cfb fb 0 100f
cload out 0 20p

.control
set num_threads=1
op
let settled = v(out)
set release_settled = "$&settled"
let trelease = tevent + thold
set release_at = "$&trelease"
let tstop = trelease + 600u
set release_stop = "$&tstop"
tran 20n $release_stop 0 200n

* out at the release, its lowest point and its peak after it, against the settled level
meas tran out_released find v(out) at=$release_at
meas tran out_low min v(out) from=$release_at to=$release_stop
meas tran out_high max v(out) from=$release_at to=$release_stop
let low_ratio = out_low / $release_settled
let peak_ratio = out_high / $release_settled

* back within 1 % for good, from the release
let outside = abs(v(out) - $release_settled) gt 0.01 * $release_settled
let late = time * outside * (time gt $release_at)
let settle_us = 1e6 * (vecmax(late) - $release_at)
print out_released low_ratio peak_ratio settle_us
.endc
.end
