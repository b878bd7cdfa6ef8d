"""make datasheet: doc/datasheet.md and its plots, from the last whole sign-off run and curves of the extracted blocks."""

import argparse
import csv
import datetime
import json
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .run import compose
from .spice import ROOT, SpiceError

try:
    import matplotlib
except ImportError:
    sys.exit("make datasheet: matplotlib is not installed; run 'python3 -m pip install -r requirements.txt'")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = ROOT / "build/signoff/amitrimref"
CURVES = ROOT / "benches/curves"
WORK = ROOT / "build/datasheet"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff/amitrimref.limits.toml"
YIELD = DOC / "yield.md"

GENERATOR = "amitrim/datasheet.py (make datasheet)"
MAX_JOBS = 3
TIMEOUT = 1800
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
# signoff labels a row "configured" when its blocks come from the configuration's netlists, layouts included
SOURCES = {"schematic": "schematic", "configured": "configured netlists"}
# rows of the model bench, which compares the model with the transistors or reads one block's simulation
MODEL_ROWS = {"model_agreement": "model against the extracted blocks", "model_offset": "buffer block simulation",
              "trim_step": "ladder block simulation", "model_supply": "model against the extracted blocks"}


class DatasheetError(RuntimeError):
    pass


# measurements

def settled(time, signal, start, stop):
    """Mean of a signal from start up to, but not including, stop. The window must lie inside the record."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise DatasheetError(f"window {start:g} s to {stop:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise DatasheetError(f"no point between {start:g} s and {stop:g} s")
    return float(signal[inside].mean())


def load_edges(time, load):
    """Times at which a load current rises through half its peak, then falls through it."""
    half = 0.5 * load.max()
    if half <= 0:
        raise DatasheetError("the load current never rises")
    above = load > half
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise DatasheetError(f"expected one load pulse, found {len(rises)} rising and {len(falls)} falling edges")
    return float(time[rises[0] + 1]), float(time[falls[0] + 1])


@dataclass
class LoadStep:
    level: float
    droop: float
    overshoot: float
    final: float


def load_step(time, vref, load, window=20e-6):
    """Droop below the level before the step, and overshoot above the final level after the release."""
    time, vref, load = (np.asarray(array, dtype=float) for array in (time, vref, load))
    on, off = load_edges(time, load)
    level = settled(time, vref, on - window, on)
    final = settled(time, vref, time[-1] - window, time[-1])
    during = (time >= on) & (time < off)
    after = time >= off
    return LoadStep(level, level - float(vref[during].min()), float(vref[after].max()) - final, final)


@dataclass
class Spread:
    count: int
    mean: float
    three_sigma_pct: float
    low: float
    high: float


def spread(values):
    """Mean, 3 sigma (sample deviation) against the mean, and the extremes of a set of readings."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DatasheetError(f"a spread needs at least two values, got {len(values)}")
    mean = float(values.mean())
    return Spread(len(values), mean, 300 * float(values.std(ddof=1)) / mean, float(values.min()), float(values.max()))


# inputs

def figures(text):
    """Every 'name = number' line of a log; a name printed twice with two values is refused."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found and found[name] != float(value):
            raise DatasheetError(f"{name} is printed twice, as {found[name]:g} and {value}")
        found[name] = float(value)
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. Repeated headers (appendwrite) are
    skipped, and a header that changes or a row of the wrong width is refused."""
    names, rows = None, []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if names is not None and words != names:
                raise DatasheetError(f"{path}:{number}: header {' '.join(words)} differs from {' '.join(names)}") from None
            names = words
            continue
        if names is None or len(row) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(row)} numbers under {len(names or [])} names")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    return {name: column for name, column in zip(names, np.array(rows).T)}


def need(path, what):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so there is no {what}; it is written by a whole sign-off run "
                             "('make test', or 'signoff run signoff/amitrimref.toml')")
    return path


def read_table(path):
    """Rows of the run's spec/table.md as dicts under its own header."""
    rows, head = [], None
    for number, line in enumerate(need(path, "table of rows").read_text().split("\n"), 1):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or not line.rstrip().endswith("|"):
            raise DatasheetError(f"{path}:{number}: not a table line: {line[:60]}")
        if head is None:
            if cells != TABLE_HEAD:
                raise DatasheetError(f"{path}:{number}: header {' | '.join(cells)}, expected {' | '.join(TABLE_HEAD)}")
            head = cells
        elif set("".join(cells)) <= set("-: "):
            continue
        elif len(cells) != len(head):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected {len(head)}")
        else:
            rows.append(dict(zip(head, cells)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    """Rows of the run's spec/values.csv, each value a number."""
    rows = []
    with open(need(path, "list of values"), newline="") as handle:
        reader = csv.reader(handle)
        head = next(reader, None)
        if head != VALUES_HEAD:
            raise DatasheetError(f"{path}:1: header {head}, expected {','.join(VALUES_HEAD)}")
        for number, cells in enumerate(reader, 2):
            if len(cells) != len(head):
                raise DatasheetError(f"{path}:{number}: {len(cells)} fields, expected {len(head)}")
            row = dict(zip(head, cells))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def close(first, second):
    """Equal to the five digits that table.md prints."""
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second)) + 1e-15


def match_rows(table, values, path):
    """Pair each table row with its values. values.csv lists the measured rows in the table's order, and a row
    that was not measured has an empty Worst cell; each pairing must reproduce the row's Least and Greatest."""
    names = list(dict.fromkeys(row["row"] for row in values))
    rows = []
    for row in table:
        if not row["Worst"]:
            rows.append((row, None, []))
            continue
        if not names:
            raise DatasheetError(f"{path}: table row '{row['Row']}' has no values left in values.csv")
        name = names.pop(0)
        found = [value for value in values if value["row"] == name]
        try:
            least, greatest = float(row["Least"]), float(row["Greatest"])
        except ValueError:
            raise DatasheetError(f"{path}: row '{row['Row']}' has Least {row['Least']!r}, Greatest {row['Greatest']!r}") from None
        numbers = [value["value"] for value in found]
        if not (close(min(numbers), least) and close(max(numbers), greatest)):
            raise DatasheetError(f"{path}: row '{row['Row']}' spans {least:g} to {greatest:g}, but the values of "
                                 f"{name} span {min(numbers):g} to {max(numbers):g}")
        rows.append((row, name, found))
    if names:
        raise DatasheetError(f"{path}: values.csv holds rows that the table lacks: {', '.join(names)}")
    return rows


@dataclass
class Run:
    folder: Path
    label: str
    detail: str
    verdict: str
    rows: list
    extracted: bool


def checkout(folder):
    """Commit of the checkout that holds a folder, and whether its tracked files differ from it."""
    commit, dirty = spice.checkout(folder, untracked=False)
    if commit is None:
        raise DatasheetError(f"git can't name the commit of {folder}")
    return commit, dirty


def describe_run(folder, report):
    """A short name and a full description of a run. The report records no time, so its own file time is the
    end of the run. Where it records no commit, the commit is the one checked out beside the run folder now."""
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    commit = report.get("commit")
    if commit:
        state = "as the report records it"
    else:
        commit, dirty = checkout(folder)
        state = "with uncommitted changes" if dirty else "a clean checkout"
    label = f"sign-off run of {stamp:%Y-%m-%d %H:%M} UTC"
    detail = f"{label} (signoff/{report['name']}.toml, commit {commit}, {state})"
    return label, detail


def read_run(folder):
    if not folder.is_dir():
        raise DatasheetError(f"there is no sign-off run in {folder}; a whole run ('make test', or "
                             "'signoff run signoff/amitrimref.toml') writes it")
    table = read_table(folder / "spec/table.md")
    values = read_values(folder / "spec/values.csv")
    try:
        report = json.loads(need(folder / "report.json", "verdict").read_text())
        verdict, notes = report["verdict"], report["checks"]["spec"]["notes"]
        inputs = report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{folder / 'report.json'} can't be read: {error}") from None
    schematic = set()
    for note in notes:
        found = re.match(r"(.+): simulated from the SPICE netlist", note)
        if found:
            schematic |= {name.strip() for name in found[1].split(",")}
    extracted = any(name.endswith(".gds") for name in inputs) and not schematic & {"refcore", "buffer", "ladder"}
    rows = match_rows(table, values, folder / "spec")
    return Run(folder, *describe_run(folder, report), verdict, rows, extracted)


def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def trim_samples(folder):
    """Untrimmed and trimmed output of every mismatch sample of the run's trim bench, by corner."""
    base = folder / "spec/trim"
    found = {}
    for sample in sorted(base.glob("*_sample_*")):
        match = re.fullmatch(r"(?P<corner>[^_]+)_.*_sample_(?P<number>\d+)", sample.name)
        log = sample / "command.log"
        if not match or not log.is_file():
            raise DatasheetError(f"{sample} is not a trim sample with a command.log")
        printed = figures(log.read_text())
        missing = [name for name in ("vout_untrimmed", "vout") if name not in printed]
        if missing:
            raise DatasheetError(f"{log} prints no {' or '.join(missing)}")
        found.setdefault(match["corner"], []).append((int(match["number"]), printed["vout_untrimmed"], printed["vout"]))
    if not found:
        raise DatasheetError(f"{base} holds no mismatch sample of the trim bench")
    return {name: sorted(found[name]) for name in sorted(found, key=corner_order)}


def startup_peaks(folder):
    """peak_ratio_1us of each corner, as the run's startup bench printed it."""
    runs = bench_runs(folder, "startup", ("peak_ratio_1us",))
    return {corner: printed["peak_ratio_1us"] for (corner, sample), (printed, _) in runs.items()}


def bench_runs(folder, bench, names):
    """What each run of one bench printed, by (corner, sample), sample None for the corner's own run."""
    runs = {}
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        printed = figures(log.read_text())
        missing = [name for name in names if name not in printed]
        if missing:
            raise DatasheetError(f"{log} prints no {', '.join(missing)}")
        sample = re.search(r"_sample_(\d+)", log.parent.name)
        runs[log.parent.name.split("_")[0], int(sample[1]) if sample else None] = (printed, log)
    if not runs:
        raise DatasheetError(f"{folder / 'spec' / bench} holds no run of the {bench} bench")
    return runs


# the brownout deck's dips, supply sag and ripple, in the order that it prints them
DIPS = ["0 V, 50 us", "0.3 V, 50 us", "0.5 V, 50 us", "0.8 V, 50 us", "1.1 V, 50 us", "1.4 V, 50 us",
        "0.3 V, 5 us", "0.9 V, 5 us", "1.2 V, 5 us", "1.4 V, 5 us", "1.44 V, 300 us",
        "1.5 V with 30 mV of ripple at 100 kHz"]
DIP = re.compile(r"^dip to ([\d.]+) V,? (below the trip|above the trip or within 50 mV of it): vref moves "
                 r"([-+\d.eE]+) %,? (?:flag low (\d)|flag down ([-+\d.eE]+) us after the trip,? then ([-+\d.eE]+) us "
                 r"high outside 1 %)\s*$", re.M)


def dips(log):
    """Each dip of a brownout log: (label, below the trip, vref's excursion in %, whether the flag was low, its fall
    after the trip in us or None)."""
    text = log.read_text()
    found = DIP.findall(text)
    if len(found) != len(DIPS):
        raise DatasheetError(f"{log} prints {len(found)} dip lines, not the deck's {len(DIPS)}")
    result = []
    for label, (_, side, excursion, low, fall, _) in zip(DIPS, found):
        below = side == "below the trip"
        result.append((label, below, float(excursion), True if below else low == "1", float(fall) if below else None))
    return result


def yield_headline(path):
    """The first table of the recorded trim yield, or failing that its first paragraph with a figure."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; 'make yield' records the trim yield")
    blocks = [block.strip() for block in re.split(r"\n\s*\n", path.read_text())]
    tables = [block for block in blocks if block.startswith("|")]
    if tables:
        return tables[0]
    figures_found = [block for block in blocks if not block.startswith("#") and re.search(r"\d", block)]
    if not figures_found:
        raise DatasheetError(f"{path} holds no table and no figure to quote")
    return figures_found[0]


# curves of the extracted blocks

def corners():
    """The specification's corners, as the locked limits give them."""
    try:
        listed = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read the corners from {LIMITS}: {error}") from None
    found = {}
    for corner in listed:
        passive = corner.get("res", "typ")
        if corner.get("cap", "typ") != passive:
            raise DatasheetError(f"corner {corner['name']} pairs res {passive} with cap {corner.get('cap')}")
        found[corner["name"]] = {"process": corner["process"], "passive": passive,
                                 "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    return found


@dataclass
class Job:
    name: str
    deck: Path
    corner: str
    temp: float
    vdd: float
    params: tuple = ()
    prints: tuple = ("trim_code",)


def jobs(known):
    """Every run that the datasheet needs, longest first."""
    for name in CORNERS:
        if name not in known:
            raise DatasheetError(f"{LIMITS} has no corner {name}")
    listed = []
    for curve in ("transfer", "temperature", "supply", "startup"):
        for name in CORNERS:
            corner = known[name]
            listed.append(Job(f"{curve}-{name}", CURVES / f"{curve}.sp", name, corner["temp"], corner["vdd"]))
    for load in ("0", "5e-6"):
        listed.append(Job(f"loop-tt-iload{load}", CURVES / "loop.sp", "tt", known["tt"]["temp"], known["tt"]["vdd"],
                          (("iload", load),)))
    listed.append(Job("loadstep-slow", CURVES / "loadstep.sp", "slow", 0, known["slow"]["vdd"]))
    listed.append(Job("idd-fast", ROOT / "benches/idd.sp", "fast", known["fast"]["temp"], known["fast"]["vdd"],
                      prints=("trim_code", "current_ua")))
    return listed


def start_file():
    """ngspice's start-up file for the curve runs. Each run works in its own folder, so the project's root goes
    on the source path to let decks include files by root-relative paths, as signoff reads them."""
    folder = WORK / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "spice/.spiceinit").read_text().rstrip("\n").split("\n")
    (folder / ".spiceinit").write_text("\n".join(lines + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    return folder


def simulate(job, known, netlist, init):
    folder = WORK / job.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corner = known[job.corner]
    text = compose(job.deck, corner["process"], job.temp, job.vdd, params=job.params, passive=corner["passive"])
    title, rest = text.split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n{netlist}{rest}")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=spice.environment() | {"SPICE_USERINIT_DIR": str(init)}, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{job.name}: ngspice ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = spice.ERROR.search(log)
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {done.returncode}"
        raise SpiceError(f"{job.name}: {reason} (log {folder.relative_to(ROOT)}/run.log)")
    printed = figures(log)
    missing = [name for name in job.prints if name not in printed]
    if missing:
        raise SpiceError(f"{job.name} printed no {', '.join(missing)} (log {folder.relative_to(ROOT)}/run.log)")
    return folder, printed


def run_curves(count):
    known = corners()
    netlist = spice.netlist(extracted=True)
    init = start_file()
    listed = jobs(known)
    with ThreadPoolExecutor(count) as pool:
        started = {job.name: pool.submit(simulate, job, known, netlist, init) for job in listed}
    results, failures = {}, []
    for name, future in started.items():
        try:
            results[name] = future.result()
        except (SpiceError, DatasheetError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise DatasheetError("curve runs failed:\n  " + "\n  ".join(failures))
    return known, results


# plots

def figure(rows=1, height=3.4):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)


def save(fig, name, source):
    """Write a small PNG whose footer names the generator and the run behind it."""
    fig.text(0.01, 0.01, f"Generated by {GENERATOR}. {source}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    fig.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": source})
    plt.close(fig)
    return path


def corner_label(name, corner, *shown):
    words = {"vdd": f"{corner['vdd']:g} V", "temp": f"{corner['temp']:g} C"}
    return f"{name} ({corner['process']}, " + ", ".join(words[item] for item in shown) + ")"


def plot_sweep(results, known, curve, column, axis, shown, source):
    fig, axes = figure()
    plot = axes[0, 0]
    for name in CORNERS:
        data = read_wrdata(results[f"{curve}-{name}"][0] / f"{curve}.dat")
        plot.plot(data[column], data["v(vref)"], marker=".", color=COLOURS[name],
                  label=corner_label(name, known[name], *shown))
    plot.set_xlabel(axis)
    plot.set_ylabel("vref (V)")
    plot.legend()
    return save(fig, f"datasheet_{curve}.png", source)


def plot_transfer(results, known, source):
    fig, axes = figure()
    plot = axes[0, 0]
    plot.axhspan(0.990, 1.010, color="0.9", label="trim window")
    for name in CORNERS:
        folder, printed = results[f"transfer-{name}"]
        data = read_wrdata(folder / "transfer.dat")
        code = int(printed["trim_code"])
        plot.plot(data["code_value"], data["v(vref)"], marker=".", color=COLOURS[name],
                  label=f"{name} ({known[name]['process']}), trimmed to code {code}")
        chosen = data["code_value"] == code
        plot.plot(data["code_value"][chosen], data["v(vref)"][chosen], "o", mfc="none", ms=9, color=COLOURS[name])
    plot.set_xlabel("trim code")
    plot.set_ylabel("vref at 27 C, 1.8 V (V)")
    plot.legend()
    return save(fig, "datasheet_transfer.png", source)


def plot_startup(results, known, source):
    fig, axes = figure(2, 4.2)
    for name in CORNERS:
        data = read_wrdata(results[f"startup-{name}"][0] / "startup.dat")
        time = 1e6 * data["time"]
        label = corner_label(name, known[name], "vdd", "temp")
        axes[0, 0].plot(time, data["v(vdd)"], color=COLOURS[name], label=label)
        axes[1, 0].plot(time, data["v(vref)"], color=COLOURS[name], label=label)
    axes[0, 0].set_ylabel("vdd (V)")
    axes[1, 0].set_ylabel("vref (V)")
    axes[1, 0].set_xlabel("time (us)")
    axes[1, 0].set_xlim(0, 1000)
    axes[0, 0].legend()
    return save(fig, "datasheet_startup.png", source)


def plot_loadstep(data, step, corner, source):
    fig, axes = figure(2, 4.2)
    time = 1e6 * data["time"]
    axes[0, 0].plot(time, 1e6 * data["i(vload)"], color="0.3")
    axes[0, 0].set_ylabel("load (uA)")
    axes[1, 0].plot(time, data["v(vref)"], color=COLOURS["slow"],
                    label=f"slow ({corner['process']}, {corner['vdd']:g} V, 0 C)")
    axes[1, 0].axhline(step.level - step.droop, color="0.5", ls=":", label=f"droop {1e3 * step.droop:.0f} mV")
    axes[1, 0].axhline(step.final + step.overshoot, color="0.5", ls="--",
                       label=f"overshoot {1e3 * step.overshoot:.0f} mV")
    axes[1, 0].set_ylabel("vref (V)")
    axes[1, 0].set_xlabel("time (us)")
    axes[1, 0].legend()
    return save(fig, "datasheet_loadstep.png", source)


def plot_loop(results, source):
    fig, axes = figure(2, 4.2)
    for load, style in (("0", "-"), ("5e-6", "--")):
        data = read_wrdata(results[f"loop-tt-iload{load}"][0] / "loop.dat")
        label = f"iload {1e6 * float(load):g} uA"
        axes[0, 0].semilogx(data["frequency"], data["loop_db"], ls=style, color=COLOURS["tt"], label=label)
        axes[1, 0].semilogx(data["frequency"], data["loop_phase"], ls=style, color=COLOURS["tt"], label=label)
    axes[0, 0].axhline(0, color="0.5", lw=0.8)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("loop phase (deg)")
    axes[1, 0].set_xlabel("frequency (Hz)")
    axes[0, 0].legend()
    return save(fig, "datasheet_loop.png", source)


def plot_samples(samples, source):
    fig, axes = figure()
    plot = axes[0, 0]
    plot.axhspan(0.990, 1.010, color="0.9", label="trim window")
    for place, name in enumerate(samples):
        untrimmed = [entry[1] for entry in samples[name]]
        trimmed = [entry[2] for entry in samples[name]]
        jitter = np.linspace(-0.12, 0.12, len(untrimmed))
        plot.plot(place - 0.2 + jitter, untrimmed, "o", ms=3, color="0.55", label="untrimmed (code 16)" if place == 0 else None)
        plot.plot(place + 0.2 + jitter, trimmed, "o", ms=3, color=COLOURS.get(name, "k"), label="trimmed" if place == 0 else None)
    plot.set_xticks(range(len(samples)), [f"{name} ({len(samples[name])} samples)" for name in samples])
    plot.grid(False, axis="x")
    plot.set_ylabel("vout at 27 C, 1.8 V (V)")
    plot.legend()
    return save(fig, "datasheet_mismatch.png", source)


# the document

def number(value):
    return f"{value:#.5g}"


def parse_where(where):
    """Corner, parameters and sample of a values.csv place such as 'tt temp=27 vdd=1.8 sample 3'."""
    words = where.split()
    if not words:
        raise DatasheetError("values.csv has a row with no place")
    params, sample = {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            raise DatasheetError(f"values.csv place '{where}' has an unknown part '{word}'")
    return words[0], params, sample


def conditions(found):
    places = [parse_where(value["where"]) for value in found]
    names = sorted(dict.fromkeys(place[0] for place in places), key=corner_order)
    text = ", ".join(names)
    units = {"temp": " C", "vdd": " V"}
    for key in dict.fromkeys(key for place in places for key in place[1]):
        settings = list(dict.fromkeys(place[1][key] for place in places if key in place[1]))
        if key == "iload":
            shown = [f"{1e6 * float(setting):g}" for setting in settings]
            text += f", load {' and '.join(shown)} uA"
        else:
            text += ", " + " and ".join(f"{setting}{units.get(key, '')}" if key in units else f"{key} {setting}"
                                        for setting in settings)
    samples = {place[0] for place in places if place[2] is not None}
    if samples:
        count = sum(1 for place in places if place[2] is not None) // len(samples)
        text += f", {count} mismatch samples each"
    return text


def typical(found):
    """The tt value, one for each load where the row names several, or the mean of the tt samples."""
    places = [(parse_where(value["where"]), value["value"]) for value in found]
    nominal = [value for (corner, _, sample), value in places if corner == "tt" and sample is None]
    if nominal:
        return " and ".join(number(value) for value in nominal)
    drawn = [value for (corner, _, _), value in places if corner == "tt"]
    return f"{number(sum(drawn) / len(drawn))} (mean)" if drawn else ""


def limit(row):
    text = row["Limit"]
    low = re.search(r"at least ([-+0-9.eE]+)", text)
    high = re.search(r"at most ([-+0-9.eE]+)", text)
    if low and high:
        text = f"{low[1]} to {high[1]}"
    elif text == "no limit":
        text = "none"
    return text + (" (stretch)" if "stretch" in row["Status"] else "")


def source(run, found):
    kinds = {value["netlist"] for value in found}
    unknown = kinds - set(SOURCES)
    if unknown:
        raise DatasheetError(f"values.csv names a netlist kind it does not explain: {', '.join(sorted(unknown))}")
    words = {"extracted" if run.extracted else SOURCES[kind] for kind in kinds}
    return " and ".join(sorted(words))


def electrical_table(run):
    lines = ["| Figure | Conditions | Minimum | Typical | Maximum | Limit | Unit | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row, name, found in run.rows:
        if name is None:
            lines.append(f"| {row['Row']} | | | {row['Status']} | | {limit(row)} | {row['Unit']} | |")
            continue
        numbers = [value["value"] for value in found]
        origin = MODEL_ROWS.get(name) or source(run, found)
        lines.append(f"| {row['Row']} | {conditions(found)} | {number(min(numbers))} | {typical(found)} | "
                     f"{number(max(numbers))} | {limit(row)} | {row['Unit']} | {origin} |")
    return "\n".join(lines)


def unmet(run):
    return [f"{row['Row']} ({row['Status']})" for row, _, _ in run.rows
            if not row["Status"].startswith(("met", "measured"))]


def row_values(run, name):
    for _, found_name, found in run.rows:
        if found_name == name:
            return found
    raise DatasheetError(f"the run has no values of row {name}")


def curve_label(started):
    commit, dirty = checkout(ROOT)
    label = f"curve runs of {started:%Y-%m-%d %H:%M} UTC"
    return label, f"{label} (commit {commit}{', with uncommitted changes' if dirty else ', a clean checkout'})"


def corner_table(known):
    lines = ["| Corner | Devices | Resistors and capacitors | Supply (V) | Temperature (C) |", "|---|---|---|---|---|"]
    for name in sorted(known, key=corner_order):
        corner = known[name]
        lines.append(f"| {name} | {corner['process']} | {corner['passive']} | {corner['vdd']:g} | {corner['temp']:g} |")
    return "\n".join(lines)


def sample_table(samples):
    lines = ["| Corner | Samples | Untrimmed mean (V) | Untrimmed 3 sigma (%) | Untrimmed range (V) | Trimmed range (V) |",
             "|---|---|---|---|---|---|"]
    for name, entries in samples.items():
        untrimmed = spread([entry[1] for entry in entries])
        trimmed = spread([entry[2] for entry in entries])
        lines.append(f"| {name} | {untrimmed.count} | {untrimmed.mean:.4f} | {untrimmed.three_sigma_pct:.2f} | "
                     f"{untrimmed.low:.4f} to {untrimmed.high:.4f} | {trimmed.low:.4f} to {trimmed.high:.4f} |")
    return "\n".join(lines)


def power_section(folder, label):
    """Power-down, the supply-low sense and vref_ok, from the run's sense, openpins, brownout, startup and loadstep
    benches."""
    sense = bench_runs(folder, "sense", ("trip_v", "release_v", "hysteresis_mv", "dropout_v", "core_dropout_v",
                                         "fall_us", "flag_delay_us"))
    down = bench_runs(folder, "openpins", ("powerdown_open_na", "powerdown_driven_na"))
    brown = bench_runs(folder, "brownout", ("trip_v", "flag_fall_us"))
    start = bench_runs(folder, "startup", ("flag_delay_us", "flag_rise_us"))
    load = bench_runs(folder, "loadstep", ("droop_mv", "flag_up"))
    names = sorted({corner for corner, sample in sense if sample is None}, key=corner_order)
    if not names:
        raise DatasheetError(f"{folder / 'spec/sense'} holds no run at a corner's own conditions")

    rows = ["| Corner | Trip (V) | Trip over the samples (V) | Release (V) | Hysteresis (mV) | vcore's dropout (V) "
            "| vref_ok falls after the trip (us) |", "|---|---|---|---|---|---|---|"]
    for name in names:
        own = sense[name, None][0]
        samples = [printed["trip_v"] for (corner, sample), (printed, _) in sense.items()
                   if corner == name and sample is not None]
        spread_text = "not run"
        if len(samples) >= 2:
            trips = spread(samples)
            spread_text = (f"{trips.low:.3f} to {trips.high:.3f} over {trips.count}, sigma "
                           f"{1e3 * float(np.std(samples, ddof=1)):.1f} mV")
        rows.append(f"| {name} | {own['trip_v']:.3f} | {spread_text} | {own['release_v']:.3f} | "
                    f"{own['hysteresis_mv']:.1f} | {own['core_dropout_v']:.3f} | {own['fall_us']:.2f} |")

    flag = ["| Corner | Power-down current, pins driven (nA) | Pins open (nA) | vref_ok after vref enters its 1 % band, "
            "100 us ramp (us) | The same, slow supply ramp (us) | vref_ok at its lowest during a 5 uA load step |",
            "|---|---|---|---|---|---|"]
    for name in names:
        pins = next((printed for (corner, sample), (printed, _) in down.items() if corner == name), None)
        ramp = next((printed for (corner, sample), (printed, _) in start.items() if corner == name), None)
        step = next((printed for (corner, sample), (printed, _) in load.items() if corner == name), None)
        cells = [f"{pins['powerdown_driven_na']:.2f}" if pins else "not run",
                 f"{pins['powerdown_open_na']:.2f}" if pins else "not run",
                 f"{ramp['flag_delay_us']:.0f}" if ramp else "not run",
                 f"{sense[name, None][0]['flag_delay_us']:.0f}",
                 f"{step['flag_up']:.3f} of vdd" if step else "not run"]
        flag.append(f"| {name} | " + " | ".join(cells) + " |")

    dip_corners = sorted({corner for corner, sample in brown if sample is None}, key=corner_order)
    table = {name: dips(brown[name, None][1]) for name in dip_corners}
    lines = ["| Supply event | " + " | ".join(dip_corners) + " |", "|---|" + "---|" * len(dip_corners)]
    for index, event in enumerate(DIPS):
        cells = []
        for name in dip_corners:
            _, below, excursion, low, fall = table[name][index]
            # the deck marks a flag that never came down within its window with a time past the window
            if below and fall > 1.2e3:
                state = "below the trip, vref_ok stays high"
            else:
                state = (f"below the trip, vref_ok down {fall:.1f} us after it" if below else
                         "vref_ok dips low" if low else "vref_ok stays high")
            cells.append(f"{excursion:.1f} %, {state}")
        lines.append(f"| {event} | " + " | ".join(cells) + " |")
    trips = ", ".join(f"{brown[name, None][0]['trip_v']:.3f} V at {name}" for name in dip_corners)

    return f"""## Power-down and vref_ok

en must be driven, from logic on vdd (tie it to vdd for a reference that is always on), because it has no pull of its own: a pull from the core's mirrors would vanish in power-down, and one gated from a rail draws microamps. With en low the core's mirrors go to their rails, the start-up is held ready to fire, ready falls, the buffer holds its output pMOS off and a pull takes vref to vss, and each code pin's NAND2 with en keeps an open pin from drawing current. When en rises the injector starts the core as on a supply ramp.

vref_ok is a power-good flag. It is low in power-down, during start-up and while the supply is below the supply-low sense's trip, and it rises a fixed delay after the core's ready, longer than the buffer takes to settle once its hold lets go. The integrator must treat vref_ok low as a brown-out. The flag comes from the core, so it cannot see a load step, a supply step or a dip that stays above the trip; vref's excursions in those cases are given below instead.

Every figure in this section comes from the {label}, extracted, and is read from the logs of its benches.

### Supply-low sense

The sense is an lvt pfet from vdd with its gate at vcore, against a sink of three copies of the core's current, so it trips where vdd falls below vcore plus that pfet's VSG. Once tripped a fourth sink unit joins, which gives the hysteresis. The trip and release are read on a ramp of 0.5 V/ms after the trim, and vcore's dropout is the lowest supply at which vcore stays within 1 % of its level. The slow corner's samples are the mismatch runs of the sense_release row.

{chr(10).join(rows)}

### Power-down and the flag's timing

{chr(10).join(flag)}

### vref on supply dips, a sag and ripple

The brownout deck's events, each from the corner's own supply (each dip falls and returns in 2 us), with vref's largest excursion from its trimmed level within 1.2 ms of the event and the flag's state. Its own ramp put the trip at {trips}. A fast dip drags vcore down with it and so lowers the trip for a while, and a dip that reaches less than 50 mV under the ramp's trip is listed with those above it. Below 1.0 V of supply no logic on vdd reads a level, so a deep dip's flag is counted as driven low only once it is below half the supply with 1.0 V or more of supply, which for a dip to under 1.0 V is on the supply's return. A short dip that only just passes the trip can end before the sense has tripped, and then the flag stays high.

{chr(10).join(lines)}

A faster return fails the row of the peak after a dip: at the fast corner a 5 us dip to 0.9 V whose supply returns in 1 us peaks above 1.05 of the trimmed level.

"""


def document(run, known, results, samples, peaks, headline, step, curves, power):
    idd_tt = row_values(run, "supply_current")[0]["value"]
    idd_fast = results["idd-fast"][1]["current_ua"]
    worst_peak = max(peaks, key=peaks.get)
    codes = "\n".join(f"| {name} | {int(results[f'transfer-{name}'][1]['trim_code'])} |" for name in CORNERS)
    unmet_rows = unmet(run)
    verdict = f"The run ended SIGNOFF {run.verdict}. " + (
        "Every row with a limit was met." if not unmet_rows else
        "Rows without a passing figure: " + ", ".join(unmet_rows) + ".")
    slow = known["slow"]
    fast = known["fast"]
    sign_off = f"extracted, {run.label}"
    ours = f"extracted, {curves[0]}"
    quoted = "\n".join(f"> {line}" if line else ">" for line in headline.split("\n"))
    return f"""Generated by `make datasheet` (amitrim/datasheet.py) from the {run.detail} and the datasheet's own {curves[1]}. Do not edit by hand.

# amitrimref datasheet

amitrimref is a trimmed 1.000 V nanopower voltage reference for the power-management unit of a battery chip, on SKY130 with 1.8 V devices. It runs from 1.5 V to 1.95 V over 0 C to 70 C and draws {idd_tt:.2f} uA at the typical corner, so it can stay on in sleep and feed the PMU's LDO error amplifier and brown-out comparator. Its core is a resistorless threshold-voltage reference of subthreshold MOSFETs that settles near 0.75 V. A class-AB buffer lifts that to 1.000 V through a 32-tap res_xhigh_po ladder, and one production trim at 27 C and 1.8 V picks the tap, which removes the process shift of the core and the offset of the buffer.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.5 V to 1.95 V |
| vss | ground | substrate and return |
| vref | output | 1.000 V after trim, sources 0 to 5 uA into 20 pF |
| t4 to t0 | input | static trim code at CMOS levels of vdd (31 gives the highest output, and an open pin reads as the mid-scale code 16) |
| en | input | high for on, low for power-down, at CMOS levels of vdd; it has no pull and must be driven |
| vref_ok | output | power-good flag at CMOS levels of vdd, high once the reference has started and settled |

## Electrical characteristics

Every figure in this section comes from the {run.detail}. {verdict} Each row is taken after the production trim at 27 C and 1.8 V. Minimum and maximum are over every corner, load and mismatch sample that the row names, and typical is the tt value (the mean of the tt samples for a mismatch row). Where a row names no temperature or supply, each corner's own applies. "Extracted" means that the core, the buffer and the ladder are each simulated from their drawn layout with its extracted wiring capacitance, and the wires between them carry the capacitance of the top's extraction.

{corner_table(known)}

{electrical_table(run)}

### Mismatch

The trim bench of the same run trimmed every mismatch sample at 27 C and 1.8 V. Untrimmed means code 16, and 3 sigma uses the sample standard deviation against the mean.

{sample_table(samples)}

### Trim yield

`make yield` runs the trim search over many mismatch samples of the model and records the result in doc/yield.md. Its headline figures are quoted here as recorded:

{quoted}

## Curves

We take these curves with our own ngspice runs on the extracted blocks, as the sign-off simulates them, at the specification's corners, in the {curves[1]}. Every run first trims at 27 C and 1.8 V and then moves to the conditions shown. The decks are in benches/curves, and each run keeps its deck, log and data in build/datasheet. The trim picked these codes:

| Corner | Trim code |
|---|---|
{codes}

![vref against temperature](datasheet_temperature.png)

*Figure 1. Trimmed vref over 0 C to 70 C at each corner's own supply. Extracted, {curves[0]}.*

![vref against supply](datasheet_supply.png)

*Figure 2. Trimmed vref over 1.5 V to 1.95 V at each corner's own temperature. Extracted, {curves[0]}.*

![vref against trim code](datasheet_transfer.png)

*Figure 3. Trim transfer at 27 C and 1.8 V. The circles mark the code that the trim picked. Extracted, {curves[0]}.*

![start-up](datasheet_startup.png)

*Figure 4. vdd and vref during and after a 100 us supply ramp from zero. Extracted, {curves[0]}.*

![load step](datasheet_loadstep.png)

*Figure 5. A 0 to 5 uA load step on vref with 10 ns edges into 20 pF, and its release, at the slow corner and 0 C. Extracted, {curves[0]}.*

![loop gain](datasheet_loop.png)

*Figure 6. Loop gain and phase of the buffer by a Tian probe at vref into 20 pF, at tt with no load and 5 uA. Extracted, {curves[0]}.*

![mismatch samples](datasheet_mismatch.png)

*Figure 7. Untrimmed and trimmed output of every mismatch sample, read from the trim logs. Extracted, {run.label}.*

## Integration

No row limits the figures below, but an integrator needs them. The droop is measured from the settled level before the step, and the overshoot from the settled level after the release.

| Figure | Value | Conditions | From |
|---|---|---|---|
| Droop on a 0 to 5 uA load step (10 ns edges, 20 pF) | {1e3 * step.droop:.1f} mV | slow ({slow['process']}, {slow['passive']} passives), 0 C, {slow['vdd']:g} V | {ours} |
| Overshoot when the 5 uA load is released | {1e3 * step.overshoot:.1f} mV | slow ({slow['process']}, {slow['passive']} passives), 0 C, {slow['vdd']:g} V | {ours} |
| Supply current, trimmed, no load (idd bench) | {idd_fast:.3f} uA | fast ({fast['process']}, {fast['passive']} passives), {fast['temp']:g} C, {fast['vdd']:g} V | {ours} |
| Peak vref during a 1 us supply ramp from zero, against the trimmed level | {peaks[worst_peak]:.3f} | worst of {', '.join(sorted(peaks, key=corner_order))}, at {worst_peak} | {sign_off} |

The code pins must be driven from logic on vdd with edges under 1 us. A code that changes slowly lets both halves of the switch tree conduct for a while, and in the first circuit vref then rose by 38 mV for 24 us.

{power}
## Layout

![macro layout](amitrimref_layout.png)

*Figure 8. The drawn macro (the core at the left, the buffer in the middle, the ladder at the right), rendered from build/layout/amitrimref.gds by layout/render.py and not by `make datasheet`.*
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.datasheet")
    parser.add_argument("--run", default=str(RUN), help="folder of a whole sign-off run (default %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    try:
        # every input first, so that a missing one stops us before the simulations
        run = read_run(Path(args.run).resolve())
        samples = trim_samples(run.folder)
        peaks = startup_peaks(run.folder)
        power = power_section(run.folder, run.label)
        headline = yield_headline(YIELD)
        if not (DOC / "amitrimref_layout.png").is_file():
            raise DatasheetError(f"{DOC / 'amitrimref_layout.png'} is missing; layout/render.py draws it from the GDS")

        started = datetime.datetime.now(datetime.timezone.utc)
        known, results = run_curves(args.jobs)
        curves = curve_label(started)

        data = read_wrdata(results["loadstep-slow"][0] / "loadstep.dat")
        step = load_step(data["time"], data["v(vref)"], data["i(vload)"])
        ours = f"Extracted, {curves[0]}."
        pictures = [plot_sweep(results, known, "temperature", "temp_c", "temperature (C)", ("vdd",), ours),
                    plot_sweep(results, known, "supply", "supply_v", "supply (V)", ("temp",), ours),
                    plot_transfer(results, known, ours),
                    plot_startup(results, known, ours),
                    plot_loadstep(data, step, known["slow"], ours),
                    plot_loop(results, ours),
                    plot_samples(samples, f"Extracted, {run.label}.")]
        (DOC / "datasheet.md").write_text(document(run, known, results, samples, peaks, headline, step, curves, power))
    except (DatasheetError, SpiceError) as error:
        sys.exit(f"error: {error}")
    for path in pictures:
        size = path.stat().st_size // 1024
        print(f"{path}: {size} kB" + (" (over 60 kB)" if size > 60 else ""))
    print(f"{DOC / 'datasheet.md'}: written")


if __name__ == "__main__":
    main()
