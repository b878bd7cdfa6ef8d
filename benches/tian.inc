* loop gain of the trimmed circuit around loop_probe.inc, as the vector loop_gain
set check_core = vcore
set check_fb = fb
.include benches/trim.inc
.include benches/op.inc

* voltage injection, then current injection, on one trimmed circuit
ac dec 20 0.1 100meg
let tv = -v(vbuf) / v(vref)
set loop_first = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let loop_gain = ({$loop_first}.tv * ti - 1) / ({$loop_first}.tv + ti + 2)
let loop_phase = 180 / pi * cph(loop_gain)
let loop_db = db(loop_gain)
