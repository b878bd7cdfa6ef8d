ladder ac: divider response from top to fb at codes 0, 15, 16 and 31
.include cells/ladder/ladder.spice

.param code=16 level=1.0

vsupply vdd 0 {vdd}
vtop top 0 dc {level} ac 1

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
ifeed ibias 0 20n
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* buffer input device on fb, its drain and source held at the tail's level
vtail tail 0 0.35
xinput tail fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
let vcore = 0.72
foreach c 0 15 16 31
  alterparam code = $c
  alterparam level = 1.0
  reset
  op
  if (v(fb) >= v(top)) | (v(fb) <= 0)
    echo "op_fault_$c = 1"
  end

  * top raised or lowered so that the selected tap sits at vcore, as in the closed loop
  let level = vcore * v(top) / v(fb)
  alterparam level = $&level
  reset
  op
  let level = v(top)
  let tap = v(fb)
  echo "top_$c = $&level"
  echo "fb_$c = $&tap"
  ac dec 20 10 10meg

  * magnitude against its own low-frequency value, phase in degrees
  let gain = mag(v(fb))
  let flat = gain / gain[0]
  let phase = 180 / pi * cph(v(fb))
  meas ac phase_25k find phase at=25k
  meas ac phase_100k find phase at=100k
  meas ac flat_1meg find flat at=1meg
  let deviation = 100 * (flat_1meg - 1)
  echo "phase_25k_deg_$c = $&phase_25k"
  echo "phase_100k_deg_$c = $&phase_100k"
  echo "gain_1meg_dev_pct_$c = $&deviation"
end
.endc
.end
