* headroom of the last operating point, each against the 0.1 V a device needs, in mV
let margin_pstack_mv = 1e3 * (v(xdut.xbuf.bias_p) - 0.1)
let margin_nstack_mv = 1e3 * (v(vdd) - v(xdut.xbuf.bias_n) - 0.1)
let margin_tail_mv = 1e3 * (v(xdut.xbuf.tail) - 0.1)
let core_vsd = v(vdd) - v(xdut.xcore.ngate)
foreach node xdut.xcore.a xdut.xcore.b xdut.vcore
  let core_vsd = (core_vsd + v(vdd) - v($node) - abs(core_vsd - v(vdd) + v($node))) / 2
end
foreach drop v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.ibias) v(xdut.xcore.a)-v(xdut.xcore.s2) v(xdut.xcore.pgate)-v(xdut.xcore.m2mid)
  let core_vsd = (core_vsd + ($drop) - abs(core_vsd - ($drop))) / 2
end
let margin_core_mv = 1e3 * (core_vsd - 0.1)
