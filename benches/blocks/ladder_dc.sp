ladder dc: tap ratio, step, span, switch leakage and code-pin pulls at every code
.include cells/ladder/ladder.spice

.param code=16

* The default reltol leaves the high-impedance fb node up to 0.1 % off, more than the error sought.
.option reltol=1e-6 vntol=1e-9

vsupply vdd 0 {vdd}
vtop top 0 1.0

* code pins from vdd through the 10k of a driver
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
.include benches/ladder_nodeset_blocks.inc

* one unit of the buffer's Mbias, fed as the core feeds it
* Its own supply keeps its 20 nA out of idd_na, which then holds the ladder's current alone.
vbias_supply bias_supply 0 {vdd}
ifeed ibias 0 20n
xbias ibias ibias bias_supply bias_supply sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* buffer input device on fb, its drain and source held at the tail's level
vtail tail 0 0.35
xinput tail fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* only what the control block reads, because every lookup scans the saved vectors
.save fb top i(vtop) i(vsupply)
.save t0 t1 t2 t3 t4 drive0 drive1 drive2 drive3 drive4 i(vcode0) i(vcode1) i(vcode2) i(vcode3) i(vcode4)
.save xladder.tap0 xladder.tap1 xladder.tap2 xladder.tap3 xladder.tap4 xladder.tap5 xladder.tap6 xladder.tap7 xladder.tap8 xladder.tap9 xladder.tap10
.save xladder.tap11 xladder.tap12 xladder.tap13 xladder.tap14 xladder.tap15 xladder.tap16 xladder.tap17 xladder.tap18 xladder.tap19 xladder.tap20 xladder.tap21
.save xladder.tap22 xladder.tap23 xladder.tap24 xladder.tap25 xladder.tap26 xladder.tap27 xladder.tap28 xladder.tap29 xladder.tap30 xladder.tap31

.control
let ratio = vector(32)
let leak = vector(32)
let taps = vector(32)
let pin_error = vector(32)

* op faults, wrong codes (a length-one vector would be a scalar, which cannot be indexed)
let counts = vector(2) * 0

let c = 0
while c < 32
  alterparam code = $&c
  reset
  op

  * a false operating point of the behavioural resistors shows as taps outside 0 to 1 V
  let k = 0
  while k < 32
    let taps[k] = v(xladder.tap$&k)
    let k = k + 1
  end
  if (vecmax(taps) >= v(top)) | (vecmin(taps) <= 0) | (v(fb) >= v(top)) | (v(fb) <= 0)
    let counts[0] = counts[0] + 1
  end

  * each pin against its driver, to show that no pull moves a driven pin
  let pin_error[c] = 0
  let k = 0
  while k < 5
    let miss = 1000 * abs(v(t$&k) - v(drive$&k))
    if miss > pin_error[c]
      let pin_error[c] = miss
    end
    let k = k + 1
  end

  let ratio[c] = v(fb) / v(top)
  * fb against its own tap: the leakage of the tree, since the tree carries no other current
  let reference = taps[c]
  let leak[c] = 100 * (v(fb) - reference) / reference

  * the tap nearest to fb on the ladder's own string must be the code's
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

  if c = 16
    let string_mohm = -1e-6 * v(top) / i(vtop)
    let idd_na = -1e9 * i(vsupply)
    echo "string_mohm = $&string_mohm"
    echo "idd_na = $&idd_na"
  end

  * At code 15 every pull works against its driver (t4 low, t0 to t3 high).
  if c = 15
    let idd_code15_na = -1e9 * i(vsupply)
    echo "idd_code15_na = $&idd_code15_na"
    let k = 0
    while k < 5
      let pull_na = 1e9 * abs(i(vcode$&k))
      echo "pull_na_t$&k = $&pull_na"
      let k = k + 1
    end
  end

  let r = ratio[c]
  let e = leak[c]
  echo "ratio_$&c = $&r"
  echo "leak_pct_$&c = $&e"
  let c = c + 1
end

* steps and spans of the output, which goes as 1 / ratio
let step = vector(31)
let c = 0
while c < 31
  let step[c] = 100 * (ratio[c] / ratio[c + 1] - 1)
  let c = c + 1
end
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let span_up_pct = 100 * (ratio[16] / ratio[31] - 1)
let span_down_pct = 100 * (1 - ratio[16] / ratio[0])
let leak_max_pct = vecmax(abs(leak))
let pin_error_mv = vecmax(pin_error)
let gain16 = 1 / ratio[16]

echo "gain16 = $&gain16"
echo "span_up_pct = $&span_up_pct"
echo "span_down_pct = $&span_down_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "leak_max_pct = $&leak_max_pct"
echo "pin_error_mv = $&pin_error_mv"
let op_faults = counts[0]
let wrong_codes = counts[1]
echo "wrong_codes = $&wrong_codes"
echo "op_faults = $&op_faults"
.endc
.end
