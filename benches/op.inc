* operating point with the core running and the loop in regulation
* The kit's behavioural poly resistors admit false operating points far from any physical state,
* and plain Newton from zero sometimes lands in one. Such a point is refused and the op is taken
* again by a transient from zero (ngspice's optran), the way the macro really powers up.
* The optran setting stays on for the analysis that follows, which solves its own operating point.
* A loop of checked points turns it back to ngspice's default (optran 1 1 1 100n 10u 0) at each step.
if $?check_core = 0
  set check_core = xdut.vcore
  set check_fb = xdut.fb
end
op
let check_miss = abs(v($check_fb) - v($check_core))
if v($check_core) lt 0.3 or check_miss gt 0.01 or v(vref) lt 0.5
  echo note: false operating point refused, taken again by a transient from zero
  optran 0 0 0 1u 2m 0
  op
  let check_miss = abs(v($check_fb) - v($check_core))
  if v($check_core) lt 0.3 or check_miss gt 0.01 or v(vref) lt 0.5
    echo Error: no operating point with the core running and the loop in regulation
  end
end
