ladder power-down: supply current with the pulls off and the code pins leaking to a level, en low and high
.include cells/ladder/ladder.spice

.param enable=0 level=0.5

vsupply vdd 0 {vdd}
ven en 0 {enable*vdd}

* In power-down the buffer's bias diode takes ibias to vdd, which stops the pulls, and its pull holds
* vref, the ladder's top, at vss.
xladder vdd 0 top fb t0 t1 t2 t3 t4 vdd en ladder
vtop top 0 0

* every code pin open, leaking through 1 GOhm to a fraction of the supply
vleak leak 0 {level*vdd}
rleak0 t0 leak 1g
rleak1 t1 leak 1g
rleak2 t2 leak 1g
rleak3 t3 leak 1g
rleak4 t4 leak 1g

* buffer input device on fb, its drain and source held at the tail's level
vtail tail 0 0.35
xinput tail fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.save i(vsupply) t0 t1 t2 t3 t4 fb xladder.tap0 xladder.tap16 xladder.tap31

.control
* cases: en low with the pins at vss, mid-rail and vdd, then en high at mid-rail, where the gates crowbar
let enables = vector(4) * 0
let levels = vector(4) * 0
let enables[3] = 1
let levels[1] = 0.5
let levels[2] = 1
let levels[3] = 0.5

let c = 0
while c < 4
  let enable = enables[c]
  let level = levels[c]
  alterparam enable = $&enable
  alterparam level = $&level
  reset
  op

  * The string carries no current with top at vss, so a tap far from zero is a false operating point.
  let taps = abs(v(xladder.tap0)) + abs(v(xladder.tap16)) + abs(v(xladder.tap31))
  if taps > 0.1
    echo "op_fault_$&c = 1"
  end

  let idd = -1e9 * i(vsupply)
  let pin = v(t0)
  let pin4 = v(t4)
  echo "en_$&c = $&enable"
  echo "level_$&c = $&level"
  echo "idd_na_$&c = $&idd"
  echo "t0_v_$&c = $&pin"
  echo "t4_v_$&c = $&pin4"
  let c = c + 1
end
.endc
.end
