"""Each block's shortest deck, and the trimmed macro, at the crossings of the specification's ranges.

python3 -m amitrim.crossings [-j 4]   (make crossings) writes doc/crossings.md
"""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice, trimsim
from .spice import ROOT, SpiceError

# name, process, resistor and capacitor corner, temperature, supply
CROSSINGS = [
    ("slow and cold", "ss", "high", 0, 1.5),
    ("fast and hot at low supply", "ff", "low", 70, 1.5),
    ("slow at high supply", "ss", "high", 0, 1.95),
    ("slow devices, low passives", "ss", "low", 0, 1.5),
    ("fast devices, high passives", "ff", "high", 70, 1.95),
    ("sf", "sf", "typ", 27, 1.8),
    ("fs", "fs", "typ", 27, 1.8),
]

# deck, figure, how it is judged (low, high; None where a side is open), what the bound stands for
CHECKS = [
    ("refcore_op", "running", (1, 1), "core runs"),
    ("refcore_op", "vcore_v", None, ""),
    ("refcore_op", "ip_na", None, ""),
    ("refcore_op", "headroom_min_v", (0.1, None), "every mirror and sink keeps 0.1 V"),
    ("buffer_op", "offset_mv", None, ""),
    ("buffer_op", "iq_na", None, ""),
    ("buffer_op", "spare_pstack_mv", (0, None), "class-AB stack headroom"),
    ("buffer_op", "spare_nstack_mv", (0, None), "class-AB stack headroom"),
    ("buffer_op", "spare_tail_mv", (0, None), "tail headroom"),
    ("buffer_loop", "dc_gain_db", None, ""),
    ("buffer_loop", "pm_deg", (45, None), "phase margin row"),
    ("ladder_dc", "wrong_codes", (0, 0), "every code selects its tap"),
    ("ladder_dc", "pin_error_mv", (None, 1), "pulls leave a driven pin alone"),
    ("ladder_dc", "span_up_pct", (10, None), "trim span row"),
    ("ladder_dc", "span_down_pct", (10, None), "trim span row"),
    ("macro", "code", None, ""),
    ("macro", "vout", (0.990, 1.010), "trimmed output row"),
    ("macro", "vref", None, ""),
    ("macro", "supply_ua", None, ""),
    ("brownout", "trip_v", None, ""),
    ("brownout", "peak_ratio", (None, 1.05), "brownout_peak row"),
    ("brownout", "recovery_us", (None, 1000), "brownout_recovery row"),
    ("brownout", "wakeup_us", (None, 1000), "wakeup row"),
    ("brownout", "wakeup_peak_ratio", (None, 1.05), "wakeup_peak row"),
    ("brownout", "flag_violation_us", (None, 0), "vref_ok_violation row"),
    ("brownout", "flag_fall_us", (None, 5), "vref_ok_fall row"),
]
# whole-macro decks of the sign-off, run on the drawn blocks as extracted
MACRO_DECKS = ["brownout"]
DECKS = sorted({deck for deck, *_ in CHECKS} - {"macro"} - set(MACRO_DECKS))
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.M | re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(done, what):
    """The figures that a finished ngspice run printed; a non-zero exit or an error line fails it."""
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|error:)", output, re.M):
        raise SpiceError(f"{what} failed: " + next((line for line in output.split("\n") if "rror" in line),
                                                  output[-200:]))
    return {name: float(value) for name, value in FIGURE.findall(output)}


def block(deck, process, passive, temp, vdd):
    """Figures that a block deck prints, run as amitrim.run runs it."""
    done = subprocess.run([sys.executable, "-m", "amitrim.run", "--corner", process, "--passives", passive,
                           "--temp", str(temp), "--vdd", str(vdd), f"benches/blocks/{deck}.sp"],
                          cwd=ROOT, capture_output=True, text=True)
    return figures(done, f"{deck} at {process}, {passive}, {temp} C, {vdd} V")


def expand(path):
    """A deck's text with the project's own includes written out, also inside .control, as signoff reads it."""
    def inline(found):
        name = ROOT / found[1]
        if not name.is_file():
            raise SpiceError(f"{path} includes {found[1]}, which is not in the project")
        return expand(name)
    return INCLUDE.sub(inline, path.read_text())


def macro_deck(deck, process, passive, temp, vdd):
    """Figures of one of the sign-off's macro decks at a crossing, on the extracted blocks."""
    folder = ROOT / "build/crossings" / f"{deck}-{process}-{passive}-{temp:g}C-{vdd:g}V"
    header, cells = spice.corner_files(folder, process, passive, temp, vdd)
    title, body = expand(ROOT / f"benches/{deck}.sp").split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    path = folder / "deck.sp"
    path.write_text(f"{title}\n.include {header}\n.include {cells}\n{body}\n.param vdd={vdd}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, env=spice.environment(), capture_output=True,
                          text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return figures(done, f"{deck} at {process}, {passive}, {temp} C, {vdd} V")


def macro(process, passive, temp, vdd):
    """The production trim at 27 C and 1.8 V, then the macro at the crossing's temperature and supply."""
    folder = ROOT / "build/crossings" / f"macro-{process}-{passive}-{temp:g}C-{vdd:g}V"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(process, 27, 1.8, passive=passive))
    (folder / "cells.spice").write_text(spice.netlist())
    bench = trimsim.Bench(folder, folder / "header.spice", folder / "cells.spice")
    try:
        result = trimsim.trim_on(bench, log=lambda line: None)
        bench.operating_point(f"alterparam vdd={vdd}\nalterparam code={result.code}\nreset\noption temp={temp}")
        return {"code": result.code, "vout": result.vout, "vref": bench.session.value("v(vref)"),
                "supply_ua": -1e6 * bench.session.value("i(vsup)")}
    finally:
        bench.close()


def judge(value, bounds):
    if bounds is None:
        return ""
    low, high = bounds
    return "ok" if (low is None or value >= low) and (high is None or value <= high) else "MISSED"


def table(results):
    head = "| Block | Figure | " + " | ".join(name for name, *_ in CROSSINGS) + " |"
    lines = [head, "|" + "---|" * (len(CROSSINGS) + 2)]
    misses = []
    for deck, figure, bounds, meaning in CHECKS:
        cells = []
        for crossing in CROSSINGS:
            found = results[crossing[0]].get(deck)
            if isinstance(found, Exception):
                cells.append("failed")
                misses.append(f"{deck} at {crossing[0]}: {found}")
                continue
            if figure not in found:
                cells.append("not printed")
                misses.append(f"{deck} at {crossing[0]} printed no {figure}")
                continue
            verdict = judge(found[figure], bounds)
            if verdict == "MISSED":
                misses.append(f"{figure} = {found[figure]:.4g} at {crossing[0]} ({meaning})")
            cells.append(f"{found[figure]:.4g}" + (" MISSED" if verdict == "MISSED" else ""))
        lines.append(f"| {deck} | {figure} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.crossings")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(ROOT / "doc/crossings.md"))
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()

    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, process, passive, temp, vdd in CROSSINGS:
            for deck in DECKS:
                jobs[name, deck] = pool.submit(block, deck, process, passive, temp, vdd)
            jobs[name, "macro"] = pool.submit(macro, process, passive, temp, vdd)
            for deck in MACRO_DECKS:
                jobs[name, deck] = pool.submit(macro_deck, deck, process, passive, temp, vdd)
    results = {name: {} for name, *_ in CROSSINGS}
    for (name, deck), job in jobs.items():
        try:
            results[name][deck] = job.result()
        except (SpiceError, OSError) as error:
            results[name][deck] = error

    text, misses = table(results)
    conditions = "\n".join(f"| {name} | {process} | {passive} | {temp} | {vdd} |"
                           for name, process, passive, temp, vdd in CROSSINGS)
    run = f"commit {commit}{' with uncommitted changes' if dirty else ''}, {datetime.date.today()}"
    document = f"""# Crossings

Generated by `make crossings` (amitrim/crossings.py) from the run at {run}. Do not edit by hand.

Every block's shortest deck in benches/blocks, and the whole macro after its production trim at 27 C and
1.8 V, were run once at each crossing of the specification's ranges below, outside CI. The block decks
and the macro's trim run on the schematic of each block (the core, buffer and ladder as transistors with
estimated wire loads). The brownout deck of the sign-off runs on the drawn blocks as extracted, with the
top's wiring, as the sign-off simulates it. A figure marked MISSED is outside the bound that the corner
rows hold it to.

| Crossing | Devices | Resistors and capacitors | Temperature (C) | Supply (V) |
|---|---|---|---|---|
{conditions}

{text}

"""
    document += ("Every bounded figure was met at every crossing.\n" if not misses else
                 "Missed or failed:\n\n" + "\n".join(f"- {miss}" for miss in misses) + "\n")
    with open(args.output, "w") as handle:
        handle.write(document)
    print(document)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
