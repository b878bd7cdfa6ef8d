* line: trimmed output over 1.5 to 1.95 V at the row's temperature
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* headroom at the lowest supply, at the row's temperature and at 0 C
alter vsup dc=1.5
.include benches/op.inc
.include benches/margins.inc
print margin_pstack_mv margin_nstack_mv margin_tail_mv margin_core_mv
option temp=0
.include benches/op.inc
.include benches/margins.inc
let margin_pstack_0c_mv = margin_pstack_mv
let margin_nstack_0c_mv = margin_nstack_mv
let margin_tail_0c_mv = margin_tail_mv
let margin_core_0c_mv = margin_core_mv
print margin_pstack_0c_mv margin_nstack_0c_mv margin_tail_0c_mv margin_core_0c_mv
optran 1 1 1 100n 10u 0
reset

* supply steps, each a checked operating point
set line_max = 0
set line_min = 10
foreach line_vdd 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95
  alter vsup dc=$line_vdd
  .include benches/op.inc
  optran 1 1 1 100n 10u 0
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
