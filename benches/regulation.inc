* every point of the last analysis with the core running and the loop in regulation
let check_loop = vecmax(abs(v(xdut.fb) - v(xdut.vcore)))
let check_vcore = vecmin(v(xdut.vcore))
if check_loop gt 0.01 or check_vcore lt 0.3
  echo Error: the loop left regulation or the core stopped during the analysis
end
