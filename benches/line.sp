* line: trimmed output over 1.5 to 1.95 V at the row's temperature
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* headroom at the lowest supply, each against the 0.1 V a device needs
alter vsup dc=1.5
.include benches/op.inc
let margin_pstack_mv = 1e3 * (v(xdut.xbuf.bias_p) - 0.1)
let margin_nstack_mv = 1e3 * (v(vdd) - v(xdut.xbuf.bias_n) - 0.1)
let margin_tail_mv = 1e3 * (v(xdut.xbuf.tail) - 0.1)
let core_vsd = v(vdd) - v(xdut.xcore.ngate)
foreach node xdut.xcore.xtlbias.a xdut.xcore.xtlbias.b xdut.vcore
  let core_vsd = (core_vsd + v(vdd) - v($node) - abs(core_vsd - v(vdd) + v($node))) / 2
end
foreach drop v(xdut.xcore.xtlbias.s1) v(xdut.xcore.xtlbias.s2) v(xdut.ibias) v(xdut.xcore.xtlbias.a)-v(xdut.xcore.xtlbias.s2) v(xdut.xcore.pgate)-v(xdut.xcore.xbmult.m2mid)
  let core_vsd = (core_vsd + ($drop) - abs(core_vsd - ($drop))) / 2
end
let margin_core_mv = 1e3 * (core_vsd - 0.1)
print margin_pstack_mv margin_nstack_mv margin_tail_mv margin_core_mv

* supply steps, each a checked operating point
set line_max = 0
set line_min = 10
foreach line_vdd 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95
  alter vsup dc=$line_vdd
  .include benches/op.inc
  let line_now = v(vref)
  let line_high = ($line_max + line_now + abs($line_max - line_now)) / 2
  let line_low = ($line_min + line_now - abs($line_min - line_now)) / 2
  set line_max = "$&line_high"
  set line_min = "$&line_low"
  if $line_vdd eq 1.8
    set line_nominal = "$&line_now"
  end
end
let vnominal = $line_nominal
let change_pct = 100 * ($line_max - $line_min) / vnominal
print vnominal change_pct
.endc
.end
