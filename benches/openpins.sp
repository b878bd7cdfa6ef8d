* openpins: output and supply current with every code pin open
.include benches/macro.inc
.param code=16
.param rpin=10k

cload vref 0 20p
vsup vdd 0 {vdd}

* code pins from .param code through rpin, the tester's 10 kOhm while driven
* Open pins keep their drivers behind 1e15 Ohm, which leaks under 2 fA against the pulls' 2 nA.
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode0 code0 t0 {rpin}
rcode1 code1 t1 {rpin}
rcode2 code2 t2 {rpin}
rcode3 code3 t3 {rpin}
rcode4 code4 t4 {rpin}

* floating pads, each leaking through 1 GOhm to 0.9 V
vpad pad 0 0.9
rleak0 pad t0 1G
rleak1 pad t1 1G
rleak2 pad t2 1G
rleak3 pad t3 1G
rleak4 pad t4 1G

.control
* Keep the driven reading in the const plot, because every analysis opens a plot of its own
* and a string variable would round it to six digits.
let vref_driven = 0

* pins driven to code 16
.include benches/op.inc
let const.vref_driven = v(vref)

* pins open
alterparam rpin=1e15
reset
.include benches/op.inc
let vref_open = v(vref)
let error_mv = 1000 * abs(vref_open - vref_driven)
let t4_open_v = v(t4)
let t0_open_v = v(t0)
print vref_driven vref_open error_mv t4_open_v t0_open_v

tran 1u 400u
meas tran supply avg i(vsup) from=300u to=400u
.include benches/regulation.inc
let current_ua = -supply * 1e6
print current_ua

* supply current 1 ms after en falls, with the pins open and then driven to code 16
alterparam en_at=100u
alterparam en_width=2m
reset
.include benches/op.inc
tran 1u 1.2m 0 5u
meas tran down_open avg i(vsup) from=1.1m to=1.2m
let powerdown_open_na = -down_open * 1e9
set openpins_down_open = "$&powerdown_open_na"
alterparam rpin=10k
reset
.include benches/op.inc
tran 1u 1.2m 0 5u
meas tran down_driven avg i(vsup) from=1.1m to=1.2m
let powerdown_open_na = $openpins_down_open
let powerdown_driven_na = -down_driven * 1e9
let powerdown_na = (powerdown_open_na + powerdown_driven_na + abs(powerdown_open_na - powerdown_driven_na)) / 2
print powerdown_open_na powerdown_driven_na powerdown_na
.endc
.end
