* loadstep: 0 to 5 uA with 10 ns edges into 20 pF, settling to 1% of the final value
.include benches/fixture.inc
vsup vdd 0 {vdd}
istep vref 0 pwl(0 0 100u 0 100.01u 5u)

.control
.include benches/trim.inc
.include benches/op.inc

tran 0.1u 500u
meas tran vbefore avg v(vref) from=80u to=100u
meas tran v_end avg v(vref) from=480u to=500u
meas tran vlow min v(vref) from=100u to=500u
let droop_mv = (vbefore - vlow) * 1e3
let late = time * (time gt 100u) * (abs(v(vref) - v_end) gt 0.01 * v_end)
let settle_us = (vecmax(late) - 100u) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let vfinal = v_end
print droop_mv settle_us vfinal

* vref_ok is a power-good flag and stays up through a load step
let flag_up = vecmin(v(vref_ok) / v(vdd))
print flag_up
.endc
.end
