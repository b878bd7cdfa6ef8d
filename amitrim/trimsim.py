"""The production trim run on the transistor circuit, in one ngspice session."""

from pathlib import Path

from . import trim
from .spice import ROOT, Session, SpiceError

TOP = ROOT / "cells/amitrimref.spice"


def deck(header, netlist):
    """A trim deck around the whole macro. header and netlist are files to include."""
    bits = "\n".join(f"vcode{bit} code{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
                     f"rcode{bit} code{bit} t{bit} 10k" for bit in range(5))
    return f"""* amitrimref production trim
.include {header}
.include {netlist}
.include {TOP}
.param code=16

vsup vdd 0 {{vdd}}
xdut vdd 0 vref t0 t1 t2 t3 t4 amitrimref
cload vref 0 20p

* code pins through the tester's source resistance
{bits}
.end
"""


class Bench:
    """One circuit and one mismatch draw; every reading is an operating point at a code."""

    def __init__(self, folder, header, netlist):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "trim.sp"
        path.write_text(deck(header, netlist))
        self.session = Session(path, folder / "trim.log", cwd=ROOT)
        self.readings = {}

    def operating_point(self, code):
        self.session.command(f"alterparam code={code}\nreset\nop")
        vcore = self.session.value("v(xdut.vcore)")
        vref = self.session.value("v(vref)")
        # a failed op falls back to a transient one and may leave the core off
        if not 0.3 < vcore < 1.2 or not 0.3 < vref < 1.6:
            raise SpiceError(f"code {code}: vcore {vcore:.4f} V and vref {vref:.4f} V, so the core or buffer is not running")
        return vref, vcore

    def measure(self, code):
        vref, _ = self.operating_point(code)
        self.readings.setdefault(code, vref)
        return vref

    def close(self):
        self.session.close()


def run(folder, header, netlist, log=print):
    bench = Bench(folder, header, netlist)
    try:
        result = trim.search(bench.measure)
        ends = {code: bench.measure(code) for code in (0, 16, 31)}
        # one die throughout: a repeated code must read exactly what it read first
        again = bench.operating_point(trim.FIRST[0])[0]
        if abs(again - result.readings[trim.FIRST[0]]) > 1e-6:
            raise SpiceError(f"code {trim.FIRST[0]} read {result.readings[trim.FIRST[0]]:.7f} V and then {again:.7f} V, "
                             "so the circuit changed within one run")
    finally:
        bench.close()
    for code, volts in sorted(bench.readings.items()):
        log(f"reading_code{code} = {volts:.6f}")
    log(f"step_pct = {100 * (result.step - 1):.4f}")
    log(f"code = {result.code}")
    log(f"vout = {result.vout:.6f}")
    log(f"vout_untrimmed = {ends[16]:.6f}")
    log(f"span_up_pct = {100 * (ends[31] / ends[16] - 1):.3f}")
    log(f"span_down_pct = {100 * (1 - ends[0] / ends[16]):.3f}")
    return result
