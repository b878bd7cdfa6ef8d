"""make sim, make trim and make trim-tester."""

import argparse
import sys

from . import spice, trim, trimsim
from .spice import ROOT, SpiceError

SPEC_TEMP = (0.0, 70.0)


def _header(folder, process, temp, vdd, passive=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(process, temp, vdd, passive=passive))
    (folder / "cells.spice").write_text(spice.netlist())
    return folder / "header.spice", folder / "cells.spice"


def simulate(args):
    temp = spice.check_range("TEMP", args.temp, *SPEC_TEMP)
    vdd = spice.check_range("VDD", args.vdd, *spice.VDD_RANGE)
    passive = args.passives or spice.PASSIVES[args.corner]
    folder = ROOT / "build/sim" / f"{args.corner}-rc{passive}-{temp:g}C-{vdd:g}V"
    header, cells = _header(folder, args.corner, 27, 1.8, passive)
    print(f"trim at {args.corner}, 27 C, 1.8 V (passives {passive})")
    bench = trimsim.Bench(folder, header, cells)
    try:
        result = trimsim.trim_on(bench, log=lambda line: None)
        print(f"code = {result.code}")
        if not result.accepted:
            print(f"warning: {result.verdict()}")
        bench.operating_point(f"alterparam vdd={vdd}\nalterparam code={result.code}\nreset\noption temp={temp}")
        vref = bench.session.value("v(vref)")
        vcore = bench.session.value("v(xdut.vcore)")
        current = -bench.session.value("i(vsup)")
    finally:
        bench.close()
    print(f"at {args.corner}, {temp:g} C, {vdd:g} V:")
    print(f"vref = {vref:.6f} V")
    print(f"vcore = {vcore:.6f} V")
    print(f"supply_current = {current * 1e6:.4f} uA (operating point, no load)")


def finish(result):
    """A rejected die ends the command with a non-zero exit, after its figures are printed."""
    if not result.accepted:
        sys.exit(result.verdict())
    print(result.verdict())


def production(args):
    passive = args.passives or spice.PASSIVES[args.corner]
    folder = ROOT / "build/trim" / f"{args.corner}-rc{passive}"
    header, cells = _header(folder, args.corner, 27, 1.8, passive)
    print(f"trim at {args.corner}, 27 C, 1.8 V (passives {passive})")
    finish(trimsim.run(folder, header, cells))


def tester(args):
    try:
        result = trim.from_tester(args.csv)
    except trim.NeedCodes as need:
        sys.exit(f"{args.csv}: {need}; measure them and add them to the file")
    for code, volts in result.readings.items():
        print(f"reading_code{code} = {volts:.6f}")
    print(f"step_pct = {100 * (result.step - 1):.4f}")
    print(f"code = {result.code}")
    print(f"vout = {result.vout:.6f}")
    finish(result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("sim", help="trim at 27 C and 1.8 V, then read the macro at the asked conditions")
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--temp", default="27")
    sim.add_argument("--vdd", default="1.8")
    sim.add_argument("--passives", help="typ, low or high (default: the corner's own)")
    run = commands.add_parser("trim", help="the production trim on the transistor circuit")
    run.add_argument("--corner", default="tt")
    run.add_argument("--passives", help="typ, low or high (default: the corner's own)")
    readings = commands.add_parser("trim-tester", help="the production trim from tester readings")
    readings.add_argument("--csv", required=True)
    args = parser.parse_args(argv)
    if getattr(args, "corner", "tt") not in spice.PASSIVES:
        sys.exit(f"error: unknown corner {args.corner!r}; choose one of {', '.join(spice.PASSIVES)}")
    try:
        {"sim": simulate, "trim": production, "trim-tester": tester}[args.command](args)
    except (SpiceError, trim.TrimError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
