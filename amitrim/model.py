"""The Verilog-A model's parameters from block simulations, and the model against the transistor trim."""

import argparse
import itertools
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice, trim, trimsim
from .spice import ROOT, Session, SpiceError

BLOCKS = ROOT / "model/blocks"
MACRO = ROOT / "model/macro.inc"
CARDS = ROOT / "model/corners"

# the specification's corners: process, passives
CORNERS = {"tt": ("tt", "typ"), "slow": ("ss", "high"), "fast": ("ff", "low")}

FIT_TEMPS = (0, 10, 20, 27, 30, 40, 50, 60, 70)
FIT_SUPPLIES = (1.5, 1.65, 1.8, 1.95)
TNOM = 300.15
VNOM = 1.8
ILOAD = 5e-6
CODE_PINS = 5

# The buffer's bias nodes set its quiescent current. The output gates move by about 3 mV from code 8 to 24,
# so a block deck at code 16 that sits 5 mV from the macro at its trimmed code has settled somewhere else.
STATE_NODES = ("bias_p", "bias_n", "gate_p", "gate_n")
STATE_TOLERANCE = 5e-3

_measures = itertools.count()


@dataclass
class Fit:
    vth0: float
    slope: float
    curvature: float
    line: float
    gains: list
    offset: float
    loop_gain: float
    rout: float
    iq: float
    iq_line: float
    extra: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)

    def card(self, name="amitrimref_fit", title=None):
        """A .model card for the compiled model."""
        values = {"vth0": self.vth0, "slope": self.slope, "curvature": self.curvature, "line": self.line,
                  "tnom": TNOM, "vnom": VNOM}
        values |= {f"gain{code}": gain for code, gain in enumerate(self.gains)}
        values |= {"offset": self.offset, "loop_gain": self.loop_gain, "rout": self.rout, "iq": self.iq,
                   "iq_line": self.iq_line}
        lines = [f"* {title}"] if title else []
        lines.append(f".model {name} amitrimref")
        lines += [f"+ {key}={value:.9g}" for key, value in values.items()]
        return "\n".join(lines) + "\n"

    def vcore(self, temp_c, vdd=VNOM):
        kelvin = temp_c + 273.15
        return self.vth0 + self.slope * kelvin + self.curvature * (kelvin - TNOM) ** 2 + self.line * (vdd - VNOM)

    def figures(self):
        """What the model bench prints of the fit, in the units of its names."""
        temps = np.linspace(0, 70, 71)
        core = self.vcore(temps)
        return {
            "vth0_v": self.vth0,
            "core_v": self.vcore(27.0),
            "core_slope_uv_per_k": 1e6 * self.slope,
            "core_curvature_nv_per_k2": 1e9 * self.curvature,
            "core_drift_ppm": 1e6 * (core.max() - core.min()) / (core.mean() * 70),
            "core_line_mv_per_v": 1e3 * self.line,
            "gain16": self.gains[16],
            "step_min_pct": 100 * min(a / b - 1 for a, b in zip(self.gains[1:], self.gains)),
            "step_max_pct": 100 * max(a / b - 1 for a, b in zip(self.gains[1:], self.gains)),
            "offset_mv": 1e3 * self.offset,
            "loop_gain_db": 20 * np.log10(self.loop_gain),
            "rout_kohm": 1e-3 * self.rout,
            "iq_ua": 1e6 * self.iq,
        } | self.extra


def deck(folder, name, header, netlist, body, title):
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"* {title}\n.include {header}\n.include {netlist}\n.include {body}\n.end\n")
    return path


def code_pins(session, code, vdd):
    for pin in range(CODE_PINS):
        session.command(f"alter vcode{pin} dc={vdd if code >> pin & 1 else 0}")


def settled(session, expressions, running):
    """Averages of expressions over the last 100 us of a 400 us transient, checked by running() over the whole run.
    An operating point that ngspice reached by its transient op reports branch currents that the circuit does not
    draw (1.14 uA for the 0.57 uA of the buffer deck at fast), so every supply current is read here."""
    session.command("tran 1u 400u")
    if not running():
        raise SpiceError("the circuit left its operating point during the settling transient")
    values = []
    for expression in expressions:
        name = f"settled{next(_measures)}"
        session.command(f"meas tran {name} avg {expression} from=300u to=400u")
        values.append(session.value(name))
    return values


def core_running(session):
    return session.value("vecmin(v(vcore))") > 0.3


def core_op(session):
    if not session.settled_op(lambda: session.value("v(vcore)") > 0.3):
        raise SpiceError(f"the core does not run: vcore {session.value('v(vcore)'):.4f} V")
    return session.value("v(vcore)")


def core_terms(temps_c, levels):
    """vth0, slope and curvature of vcore = vth0 + slope T + curvature (T - tnom)^2, and the worst residual."""
    kelvin = np.asarray(temps_c, dtype=float) + 273.15
    if len(kelvin) < 4 or len(set(kelvin)) != len(kelvin) or len(levels) != len(kelvin):
        raise SpiceError("the core fit needs at least four distinct temperatures, one level each")
    terms = np.polyfit(kelvin, levels, 2)
    curvature, slope, constant = terms
    residual = float(max(abs(np.polyval(terms, kelvin) - levels)))
    # polyfit gives powers of T; the model takes its curvature about tnom
    return constant - curvature * TNOM ** 2, slope + 2 * curvature * TNOM, curvature, residual


def buffer_terms(low, high):
    """Loop gain and offset from two points (vref, inp - fb) at different codes, since inp - fb = vref / A - offset."""
    (vref_low, error_low), (vref_high, error_high) = sorted([low, high])
    if vref_high - vref_low < 1e-3 or not error_high > error_low:
        raise SpiceError(f"the buffer's error does not grow with its output: {low} and {high}")
    loop_gain = (vref_high - vref_low) / (error_high - error_low)
    return loop_gain, vref_low / loop_gain - error_low


def fit_core(folder, header, netlist):
    """vcore against temperature and supply, with its bias and supply currents."""
    path = deck(folder, "core", header, netlist, BLOCKS / "core.inc", "refcore alone for the model")
    with Session(path, Path(folder) / "core.log", cwd=ROOT) as session:
        levels = []
        for temp in FIT_TEMPS:
            session.command(f"option temp={temp}")
            levels.append(core_op(session))
        session.command("option temp=27")
        supplies = []
        currents = []
        for vdd in FIT_SUPPLIES:
            session.command(f"alter vsupply dc={vdd}")
            supplies.append(core_op(session))
            currents.append(-settled(session, ["i(vsupply)"], lambda: core_running(session))[0])
        session.command(f"alter vsupply dc={VNOM}")
        core_op(session)
        idd, ibias = (-current for current in settled(session, ["i(vsupply)", "i(vbias)"],
                                                      lambda: core_running(session)))
    vth0, slope, curvature, residual = core_terms(FIT_TEMPS, levels)
    line = np.polyfit(FIT_SUPPLIES, supplies, 1)[0]
    iq_line = np.polyfit(FIT_SUPPLIES, currents, 1)[0]
    return dict(vth0=vth0, slope=slope, curvature=curvature, line=line, ibias=ibias, idd=idd, iq_line=iq_line,
                vcore27=levels[FIT_TEMPS.index(27)], residual=residual)


def fit_ladder(folder, header, netlist, vdd=VNOM):
    """vref / fb at every code, with top held at 1 V."""
    path = deck(folder, "ladder", header, netlist, BLOCKS / "ladder.inc", "ladder alone for the model")
    gains = []
    with Session(path, Path(folder) / "ladder.log", cwd=ROOT) as session:
        session.command("option temp=27")
        for code in trim.CODES:
            code_pins(session, code, vdd)
            session.settled_op(lambda: 0 < session.value("v(fb)") < session.value("v(top)"))
            top, feedback = session.value("v(top)"), session.value("v(fb)")
            if not 0 < feedback < top:
                raise SpiceError(f"ladder at code {code}: fb {feedback:.6f} V against top {top:.6f} V")
            gains.append(top / feedback)
        idd = -session.value("i(vsupply)")
    for code in range(1, len(gains)):
        if gains[code] <= gains[code - 1]:
            raise SpiceError(f"ladder: the gain at code {code} is not above code {code - 1}")
    return dict(gains=gains, idd=idd)


def fit_buffer(folder, header, netlist, vinp, ibias, vdd=VNOM):
    """Offset and loop gain from the error at two codes, the output resistance from a load step, and the supply
    current and bias nodes at code 16. ibias is the current that the core sinks, as in the macro."""
    path = deck(folder, "buffer", header, netlist, BLOCKS / "buffer.inc", "buffer into the ladder for the model")
    with Session(path, Path(folder) / "buffer.log", cwd=ROOT) as session:
        session.command(f"option temp=27\nalter vinp dc={vinp}\nalter ibias dc={ibias}")
        points = {}
        for code in (8, 24, 16):
            code_pins(session, code, vdd)
            session.settled_op(lambda: abs(session.value("v(inp) - v(fb)")) < trimsim.REGULATION)
            vref, error = session.value("v(vref)"), session.value("v(inp) - v(fb)")
            if not 0.5 < vref < 1.6 or abs(error) > trimsim.REGULATION:
                raise SpiceError(f"buffer at code {code}: vref {vref:.4f} V, inp - fb {1e3 * error:.3f} mV, out of regulation")
            points[code] = (vref, error)
        nodes = [f"v(xbuf.{node})" for node in STATE_NODES]
        current, *levels = settled(session, ["i(vsupply)"] + nodes,
                                   lambda: session.value("vecmax(abs(v(inp) - v(fb)))") < trimsim.REGULATION)
        session.command(f"alter iload dc={ILOAD}")
        if not session.settled_op(lambda: abs(session.value("v(inp) - v(fb)")) < trimsim.REGULATION):
            raise SpiceError(f"buffer with {ILOAD * 1e6:g} uA of load is out of regulation")
        loaded = session.value("v(vref)")
    loop_gain, offset = buffer_terms(points[8], points[24])
    vref, error = points[16]
    return dict(offset=offset, loop_gain=loop_gain, rclosed=(vref - loaded) / ILOAD, vref16=vref,
                idd=-current - ibias, state=dict(zip(STATE_NODES, levels)))


def fit(folder, header, netlist):
    folder = Path(folder)
    core = fit_core(folder, header, netlist)
    ladder = fit_ladder(folder, header, netlist)
    buffer = fit_buffer(folder, header, netlist, core["vcore27"], core["ibias"])
    gains = ladder["gains"]
    result = Fit(vth0=core["vth0"], slope=core["slope"], curvature=core["curvature"], line=core["line"], gains=gains,
                 offset=buffer["offset"], loop_gain=buffer["loop_gain"],
                 rout=buffer["rclosed"] * (1 + buffer["loop_gain"] / gains[16]),
                 iq=core["idd"] + buffer["idd"], iq_line=core["iq_line"],
                 extra={"core_fit_residual_uv": 1e6 * core["residual"], "ibias_na": 1e9 * core["ibias"],
                        "buffer_vref16_v": buffer["vref16"]},
                 state=buffer["state"])
    return result


def macro_supply(bench, code):
    """The transistor macro's supply current at a code, from a settled transient, with its buffer's bias nodes."""
    bench.operating_point(f"alterparam code={code}\nreset")
    session = bench.session

    def regulating():
        miss = session.value("vecmax(abs(v(xdut.fb) - v(xdut.vcore)))")
        return miss < trimsim.REGULATION and session.value("vecmin(v(xdut.vcore))") > 0.3

    nodes = [f"v(xdut.xbuf.{node})" for node in STATE_NODES]
    current, *levels = settled(session, ["i(vsup)"] + nodes, regulating)
    return -current, dict(zip(STATE_NODES, levels))


def state_miss(block, macro):
    """The bias node furthest from the macro's, and by how much: (node, volts)."""
    if set(block) != set(macro) or not block:
        raise SpiceError(f"the buffer's state has nodes {sorted(block)} in its block deck and {sorted(macro)} "
                         "in the macro")
    node = max(block, key=lambda name: abs(block[name] - macro[name]))
    return node, block[node] - macro[node]


def supply_error(model, transistors):
    """The model's supply current against the transistors', in percent, signed."""
    if not transistors > 0 or not model > 0:
        raise SpiceError(f"supply current of {transistors:.4g} A in the transistors and {model:.4g} A in the model")
    return 100 * (model - transistors) / transistors


class ModelBench:
    """The compiled model on its own, read at a code, 27 C and 1.8 V."""

    def __init__(self, folder, header, card):
        folder = Path(folder)
        (folder / "model_card.spice").write_text(card)
        path = folder / "macro.sp"
        path.write_text(f"* amitrimref model at a code\n.include {header}\n.include {folder / 'model_card.spice'}\n"
                        f".include {MACRO}\n.end\n")
        self.session = Session(path, folder / "macro.log", cwd=ROOT, osdi=True)
        self.session.command("option temp=27")

    def measure(self, code):
        code_pins(self.session, code, VNOM)
        self.session.command("op")
        return self.session.value("v(vref)")

    def supply(self, code):
        code_pins(self.session, code, VNOM)
        self.session.command("op")
        return -self.session.value("i(vsupply)")

    def close(self):
        self.session.close()


def agreement(transistors, measure):
    """The model read at the code that the transistor trim chose, and the model's own trim beside it.
    Near a half step the two searches can part by a code, which is a whole step of error, not the model's."""
    at_code = measure(transistors.code)
    return at_code - transistors.vout, at_code, trim.search(measure)


def compare(folder, header, netlist, log=print):
    """Fit, the transistor trim, and the model at the transistor code and at its own, with both supply currents.
    A fit whose buffer deck settled away from the macro's bias is refused."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    result = fit(folder, header, netlist)
    fitted = time.monotonic()
    bench = trimsim.Bench(folder / "trim", header, netlist)
    try:
        # the transistor trim's own lines would repeat names that this bench prints
        transistors = trimsim.trim_on(bench, log=lambda line: None)
        supply, state = macro_supply(bench, transistors.code)
    finally:
        bench.close()
    node, miss = state_miss(result.state, state)
    if abs(miss) > STATE_TOLERANCE:
        raise SpiceError(f"the buffer's block deck settled with {node} {1e3 * miss:+.1f} mV from the macro's "
                         f"({result.state[node]:.4f} V against {state[node]:.4f} V), so its fit is refused")
    model = ModelBench(folder, header, result.card())
    try:
        error, at_code, own = agreement(transistors, model.measure)
        model_supply = model.supply(transistors.code)
    finally:
        model.close()
    log(f"code = {transistors.code}")
    log(f"model_code = {own.code}")
    log(f"vout_transistor = {transistors.vout:.6f}")
    log(f"vout_model = {at_code:.6f}")
    log(f"vout_model_own_code = {own.vout:.6f}")
    log(f"error_signed_mv = {1e3 * error:.4f}")
    log(f"error_mv = {1e3 * abs(error):.4f}")
    log(f"supply_ua = {1e6 * supply:.4f}")
    log(f"model_supply_ua = {1e6 * model_supply:.4f}")
    log(f"supply_error_pct = {supply_error(model_supply, supply):.3f}")
    log(f"buffer_state_mv = {1e3 * miss:.3f}")
    for name, value in result.figures().items():
        log(f"{name} = {value:.6g}")
    log(f"fit_seconds = {fitted - started:.1f}")
    return result, transistors, at_code, own


def make_model(corners, log=print):
    """make model: the fit at each corner, written as model cards, and each card against the transistor trim."""
    commit, dirty = spice.checkout(paths=("cells", "model", "layout", "benches", "amitrim"))
    source = f"commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "")

    # a missing extracted block stops the command before any corner runs
    spice.netlist(extracted=True)
    CARDS.mkdir(parents=True, exist_ok=True)
    for name in corners:
        process, passive = CORNERS[name]
        folder = ROOT / "build/model" / name
        header, cells = spice.corner_files(folder, process, passive, 27, VNOM)
        log(f"{name}: {process}, {passive} resistors and capacitors, 27 C, {VNOM} V, extracted blocks")
        result, transistors, at_code, own = compare(folder, header, cells, log=lambda line: log(f"  {line}"))
        title = (f"amitrimref model at {name} ({process}, {passive} passives), fitted by 'make model' "
                 f"(amitrim/model.py) from block simulations of the extracted blocks, {source}; generated file")
        (CARDS / f"{name}.spice").write_text(result.card(title=title))
        log(f"  wrote {(CARDS / f'{name}.spice').relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.model")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    args = parser.parse_args(argv)
    try:
        make_model(args.corner or list(CORNERS))
    except (SpiceError, trim.TrimError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
