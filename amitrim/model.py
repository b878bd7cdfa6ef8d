"""The Verilog-A model's parameters from block simulations, and the model against the transistor trim."""

import argparse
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
            currents.append(-session.value("i(vsupply)"))
        session.command(f"alter vsupply dc={VNOM}")
        core_op(session)
        ibias = -session.value("i(vbias)")
        idd = -session.value("i(vsupply)")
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
    """Offset and loop gain from the error at two codes, the output resistance from a load step."""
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
        idd = -session.value("i(vsupply)")
        session.command(f"alter iload dc={ILOAD}")
        if not session.settled_op(lambda: abs(session.value("v(inp) - v(fb)")) < trimsim.REGULATION):
            raise SpiceError(f"buffer with {ILOAD * 1e6:g} uA of load is out of regulation")
        loaded = session.value("v(vref)")
    loop_gain, offset = buffer_terms(points[8], points[24])
    vref, error = points[16]
    return dict(offset=offset, loop_gain=loop_gain, rclosed=(vref - loaded) / ILOAD, vref16=vref, idd=idd - ibias)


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
                        "buffer_vref16_v": buffer["vref16"]})
    return result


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

    def close(self):
        self.session.close()


def agreement(transistors, measure):
    """The model read at the code that the transistor trim chose, and the model's own trim beside it.
    Near a half step the two searches can part by a code, which is a whole step of error, not the model's."""
    at_code = measure(transistors.code)
    return at_code - transistors.vout, at_code, trim.search(measure)


def compare(folder, header, netlist, log=print):
    """Fit, the transistor trim, and the model at the transistor code and at its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    result = fit(folder, header, netlist)
    fitted = time.monotonic()
    # the transistor trim's own lines would repeat names that this bench prints
    transistors = trimsim.run(folder / "trim", header, netlist, log=lambda line: None)
    model = ModelBench(folder, header, result.card())
    try:
        error, at_code, own = agreement(transistors, model.measure)
    finally:
        model.close()
    log(f"code = {transistors.code}")
    log(f"model_code = {own.code}")
    log(f"vout_transistor = {transistors.vout:.6f}")
    log(f"vout_model = {at_code:.6f}")
    log(f"vout_model_own_code = {own.vout:.6f}")
    log(f"error_signed_mv = {1e3 * error:.4f}")
    log(f"error_mv = {1e3 * abs(error):.4f}")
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
