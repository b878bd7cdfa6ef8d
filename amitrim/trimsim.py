"""The production trim run on the transistor circuit, in one ngspice session."""

from pathlib import Path

from . import trim
from .spice import ROOT, Session, SpiceError

MACRO = ROOT / "benches/macro.inc"
CODES = ROOT / "benches/codes.inc"
REGULATION = 0.05


def deck(header, netlist):
    """A trim deck around the whole macro. header and netlist are files to include."""
    return f"""* amitrimref production trim
.include {header}
.include {netlist}
.include {MACRO}
.param code=16

vsup vdd 0 {{vdd}}
cload vref 0 20p
.include {CODES}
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

    def operating_point(self, setup):
        """Run setup (ngspice commands), then an op that is refused unless the macro regulates."""
        self.session.command(setup)
        if not self.session.settled_op(self.regulating):
            vcore, feedback, vref = self.levels()
            raise SpiceError(f"after '{setup.splitlines()[0]}': vcore {vcore:.4f} V, fb {feedback:.4f} V and "
                             f"vref {vref:.4f} V, so the core is off or the loop is out of regulation")

    def levels(self):
        return tuple(self.session.value(f"v({node})") for node in ("xdut.vcore", "xdut.fb", "vref"))

    def regulating(self):
        # The window on fb - vcore holds a buffer offset of tens of mV; a false point misses by far more.
        vcore, feedback, vref = self.levels()
        return 0.3 < vcore < 1.2 and 0.5 < vref < 1.6 and abs(feedback - vcore) < REGULATION

    def measure(self, code):
        if code not in self.readings:
            self.operating_point(f"alterparam code={code}\nreset")
            self.readings[code] = self.levels()[2]
        return self.readings[code]

    def close(self):
        self.session.close()


def trim_on(bench, log=print):
    """The production trim on an open bench, then the mid-scale and end codes for the spans."""
    result = trim.search(bench.measure)
    ends = {code: bench.measure(code) for code in (0, 16, 31)}
    # one die throughout: a repeated code must read exactly what it read first
    first = trim.FIRST[0]
    bench.operating_point(f"alterparam code={first}\nreset")
    again = bench.levels()[2]
    if abs(again - bench.readings[first]) > 1e-6:
        raise SpiceError(f"code {first} read {bench.readings[first]:.7f} V and then {again:.7f} V, "
                         "so the circuit changed within one run")
    for code, volts in sorted(bench.readings.items()):
        log(f"reading_code{code} = {volts:.6f}")
    log(f"step_pct = {100 * (result.step - 1):.4f}")
    log(f"code = {result.code}")
    log(f"vout = {result.vout:.6f}")
    log(f"rejected = {0 if result.accepted else 1}")
    log(f"vout_untrimmed = {ends[16]:.6f}")
    log(f"span_up_pct = {100 * (ends[31] / ends[16] - 1):.3f}")
    log(f"span_down_pct = {100 * (1 - ends[0] / ends[16]):.3f}")
    return result


def run(folder, header, netlist, log=print):
    bench = Bench(folder, header, netlist)
    try:
        return trim_on(bench, log)
    finally:
        bench.close()
