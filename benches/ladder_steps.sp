ladder steps: output step between neighbouring codes and the spans, on the ladder alone
.param code=16

* The default reltol leaves the high-impedance fb node up to 0.1 % off, more than the error sought.
.option reltol=1e-6 vntol=1e-9

vsupply vdd 0 {vdd}

* top from 1.0 V through a 1 kOhm source, about the buffer's output
vsource source 0 1.0
rsource source top 1k

* code pins from vdd through the 10 kOhm of a driver
vcode0 drive0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 drive1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 drive2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 drive3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 drive4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode0 drive0 t0 10k
rcode1 drive1 t1 10k
rcode2 drive2 t2 10k
rcode3 drive3 t3 10k
rcode4 drive4 t4 10k

xladder vdd 0 top fb t0 t1 t2 t3 t4 ibias vdd ladder

* the buffer's four Mbias units on ibias, and the core's 80 nA sink
xbias0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
isink ibias 0 80n

* buffer input device on fb, its drain and source held at the tail's level
vtail tail 0 0.35
xinput tail fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* Tap voltages for 1.000 V at top, from the ladder script. The kit's behavioural resistor
* admits false operating points of hundreds of volts, which a start near the real one avoids.
.include benches/ladder_nodeset_blocks.inc

.save fb top
.save xladder.tap0 xladder.tap1 xladder.tap2 xladder.tap3 xladder.tap4 xladder.tap5 xladder.tap6 xladder.tap7
.save xladder.tap8 xladder.tap9 xladder.tap10 xladder.tap11 xladder.tap12 xladder.tap13 xladder.tap14 xladder.tap15
.save xladder.tap16 xladder.tap17 xladder.tap18 xladder.tap19 xladder.tap20 xladder.tap21 xladder.tap22 xladder.tap23
.save xladder.tap24 xladder.tap25 xladder.tap26 xladder.tap27 xladder.tap28 xladder.tap29 xladder.tap30 xladder.tap31

.control
let ratio = vector(32)
let taps = vector(32)

* false operating points, wrong codes (a length-one vector would be a scalar)
let counts = vector(2) * 0

let c = 0
while c < 32
  alterparam code = $&c
  reset
  op

  * a real point has every tap and fb between ground and top, and top near its source
  let k = 0
  while k < 32
    let taps[k] = v(xladder.tap$&k)
    let k = k + 1
  end
  if (abs(v(top) - 1) > 0.01) | (vecmax(taps) >= v(top)) | (vecmin(taps) <= 0) | (v(fb) >= v(top)) | (v(fb) <= 0)
    let counts[0] = counts[0] + 1
  end

  * fb must sit on the code's own tap
  let nearest = 0
  let k = 1
  while k < 32
    if abs(taps[k] - v(fb)) < abs(taps[nearest] - v(fb))
      let nearest = k
    end
    let k = k + 1
  end
  if nearest <> c
    let counts[1] = counts[1] + 1
  end

  let ratio[c] = v(fb) / v(top)
  let c = c + 1
end

* the output goes as 1 / ratio
let step = vector(31)
let c = 0
while c < 31
  let step[c] = 100 * (ratio[c] / ratio[c + 1] - 1)
  let c = c + 1
end
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let span_up_pct = 100 * (ratio[16] / ratio[31] - 1)
let span_down_pct = 100 * (1 - ratio[16] / ratio[0])
let op_faults = counts[0]
let wrong_codes = counts[1]

* a false point or a wrong code voids the steps, so the row must fail
if (op_faults > 0) | (wrong_codes > 0)
  echo "the ladder found $&op_faults false operating points and $&wrong_codes wrong codes"
  let step_max_pct = 100
end

echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "span_up_pct = $&span_up_pct"
echo "span_down_pct = $&span_down_pct"
echo "op_faults = $&op_faults"
echo "wrong_codes = $&wrong_codes"
.endc
.end
