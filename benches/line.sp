* line: trimmed output over 1.5 to 1.95 V at the row's temperature
.include benches/fixture.inc
vsup vdd 0 {vdd}

.control
.include benches/trim.inc

* headroom at the lowest supply, at both ends of the temperature range and at the row's
alter vsup dc=1.5
set worst_pstack = 10000
set worst_nstack = 10000
set worst_tail = 10000
set worst_core = 10000
foreach margin_temp 0 70 27
  option temp=$margin_temp
  .include benches/op.inc
  .include benches/margins.inc
  echo margins at $margin_temp C and 1.5 V: $&margin_pstack_mv $&margin_nstack_mv $&margin_tail_mv $&margin_core_mv mV
  let margin_low = ($worst_pstack + margin_pstack_mv - abs($worst_pstack - margin_pstack_mv)) / 2
  set worst_pstack = "$&margin_low"
  let margin_low = ($worst_nstack + margin_nstack_mv - abs($worst_nstack - margin_nstack_mv)) / 2
  set worst_nstack = "$&margin_low"
  let margin_low = ($worst_tail + margin_tail_mv - abs($worst_tail - margin_tail_mv)) / 2
  set worst_tail = "$&margin_low"
  let margin_low = ($worst_core + margin_core_mv - abs($worst_core - margin_core_mv)) / 2
  set worst_core = "$&margin_low"
  optran 1 1 1 100n 10u 0
end
let margin_pstack_mv = $worst_pstack
let margin_nstack_mv = $worst_nstack
let margin_tail_mv = $worst_tail
let margin_core_mv = $worst_core
print margin_pstack_mv margin_nstack_mv margin_tail_mv margin_core_mv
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
