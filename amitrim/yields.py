"""Trim yield on the model, with each block's spread fitted to the block simulations' mismatch runs."""

import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import model, spice, trim, trimsim
from .spice import ROOT, SpiceError

WORK = ROOT / "build/yield"
DOC = ROOT / "doc/yield.md"
TABLE = ROOT / "doc/yield.csv"

# the specification's corners and the supply that each one's drift is read at
SUPPLIES = {"tt": 1.8, "slow": 1.5, "fast": 1.95}
TRIM_TEMP = 27
TRIM_VDD = 1.8
DRIFT_TEMPS = np.arange(0, 71, 1)
DRIFT_LIMIT = 100
UNTRIMMED = 16

# parameters drawn together, each block apart from the others
BLOCKS = {
    "core": ("vth0", "slope", "curvature", "line"),
    "buffer": ("offset", "loop_gain"),
    "ladder": tuple(f"gain{code}" for code in trim.CODES),
}
DRAW_SEED = 1
MAX_ROUNDS = 3

COLUMNS = ("corner,samples,yield_pct,code_min,code_max,code_mean,code_sigma,trimmed_min_v,trimmed_max_v,drift_mean_ppm,"
           "drift_p99_ppm,drift_max_ppm,drift_over_100_pct,untrimmed_sigma_pct_model,untrimmed_sigma_pct_transistors,"
           "transistor_trimmed_min_v,transistor_trimmed_max_v").split(",")


class YieldError(ValueError):
    pass


# drawing the model samples

def block_values(fit, block):
    if block == "ladder":
        return np.array(fit.gains, dtype=float)
    return np.array([getattr(fit, name) for name in BLOCKS[block]], dtype=float)


def deviations(nominal, fits):
    """Rows of fit minus nominal, one per mismatch fit."""
    nominal = np.asarray(nominal, dtype=float)
    rows = [np.asarray(fit, dtype=float) for fit in fits]
    if len(rows) < 2:
        raise YieldError(f"the spread needs at least two mismatch fits, got {len(rows)}")
    if any(row.shape != nominal.shape for row in rows):
        raise YieldError(f"a mismatch fit has {[row.shape for row in rows]} values against {nominal.shape} nominal")
    table = np.array(rows) - nominal
    if not np.all(np.isfinite(table)) or not np.all(np.isfinite(nominal)):
        raise YieldError("a fitted parameter is not a finite number")
    return table


def draw(nominal, deviation, count, rng):
    """count Gaussian samples about nominal with the covariance deviation^T deviation / (n - 1)."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 2 or len(deviation) < 2:
        raise YieldError("the deviations must be a table of at least two rows")
    weights = rng.standard_normal((count, len(deviation)))
    return np.asarray(nominal, dtype=float) + weights @ deviation / math.sqrt(len(deviation) - 1)


def draw_fits(nominal, fits, count, seed):
    """Model samples as Fit objects. Each block is drawn with its own normals, so blocks are uncorrelated
    even where the same seed moved several of them."""
    rng = np.random.default_rng(seed)
    drawn = {}
    for block in BLOCKS:
        center = block_values(nominal, block)
        drawn[block] = draw(center, deviations(center, [block_values(fit, block) for fit in fits]), count, rng)
    samples = []
    for index in range(count):
        core = dict(zip(BLOCKS["core"], drawn["core"][index]))
        buffer = dict(zip(BLOCKS["buffer"], drawn["buffer"][index]))
        samples.append(dataclasses.replace(nominal, **core, **buffer, gains=list(drawn["ladder"][index]), extra={}))
    return samples


# figures

def box_drift(temps, volts):
    """Box-method drift in ppm/C along the first axis: (max - min) / (mean x temperature span)."""
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(temps) < 2 or volts.shape[0] != len(temps):
        raise YieldError(f"{volts.shape[0]} readings against {len(temps)} temperatures")
    if not np.all(np.isfinite(volts)):
        raise YieldError("a drift reading is not a finite number")
    mean = volts.mean(axis=0)
    if np.any(mean <= 0):
        raise YieldError("a drift curve has no positive mean")
    return 1e6 * (volts.max(axis=0) - volts.min(axis=0)) / (mean * (temps.max() - temps.min()))


def accepted_count(vouts):
    """Trimmed outputs inside the window, edges included. A refused sample is given as nan and fails."""
    vouts = np.asarray(vouts, dtype=float)
    return int(np.count_nonzero((vouts >= trim.WINDOW[0]) & (vouts <= trim.WINDOW[1])))


def sigma_pct(volts):
    volts = np.asarray(volts, dtype=float)
    return 100 * volts.std(ddof=1) / volts.mean()


def sigma_interval(sigma, count, z=1.959964):
    """95% interval of a true sigma behind a sample sigma of count values."""
    # Wilson-Hilferty cube for the chi-square quantiles, to avoid scipy. It is within about 1% from nine
    # degrees of freedom up but only rough below, which the default 20 seeds stay clear of.
    free = count - 1
    quantile = [free * (1 - 2 / (9 * free) + side * z * math.sqrt(2 / (9 * free))) ** 3 for side in (1, -1)]
    return sigma * math.sqrt(free / quantile[0]), sigma * math.sqrt(free / quantile[1])


# ngspice output

def read_raw(path):
    """Every plot of an ASCII raw file, as a list of {vector name: array of points}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise YieldError(f"can't read {path}: {error.strerror}") from None
    plots = []
    for chunk in re.split(r"^(?=Title:)", text, flags=re.M):
        if not chunk.strip():
            continue
        plots.append(_plot(chunk, path))
    if not plots:
        raise YieldError(f"{path} holds no plot")
    return plots


def _plot(chunk, path):
    head, found, body = chunk.partition("\nValues:\n")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points):\s*(\d+)\s*$", head, re.M))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2], re.M)
    if not found or len(fields) != 2 or "Flags: real" not in head:
        raise YieldError(f"{path}: not a real ASCII raw plot")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if len(names) != count:
        raise YieldError(f"{path}: {len(names)} variables listed, {count} declared")
    numbers = body.split()
    if len(numbers) != points * (count + 1):
        raise YieldError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise YieldError(f"{path}: a value is not a number") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise YieldError(f"{path}: the points are not numbered 0 to {points - 1}")
    return {name.lower(): values[:, index + 1] for index, name in enumerate(names)}


# the model in ngspice

def node(sample, code):
    return f"vref_{sample}_{code}"


def model_deck(title, cards, vdd, instances, analysis, raw):
    lines = [f"* amitrimref model samples: {title}", f".param vdd={vdd}", f".option temp={TRIM_TEMP}",
             f".include {cards}", "vsupply vdd 0 {vdd}"]
    for sample, code in instances:
        pins = " ".join("vdd" if code >> pin & 1 else "0" for pin in range(model.CODE_PINS))
        # en on the supply; every vref_ok drives the same level onto one node
        lines.append(f"n{sample}_{code} vdd 0 {node(sample, code)} {pins} vdd vref_ok amitrimref_s{sample}")
    lines += [".control", analysis, "set filetype=ascii", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(folder, title, cards, vdd, instances, analysis, environment):
    """One ngspice run over many instances. Returns the plot, with a vector per instance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "out.raw"
    raw.unlink(missing_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(model_deck(title, cards, vdd, instances, analysis, raw))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    problem = spice.ERROR.search(output)
    if done.returncode != 0 or problem or not raw.is_file():
        reason = problem[0].strip() if problem else f"exit {done.returncode}" if done.returncode else "no raw file"
        raise SpiceError(f"model run '{title}' failed ({reason}); see {folder / 'run.log'}")
    try:
        plot = read_raw(raw)[-1]
    except YieldError as error:
        raise SpiceError(f"model run '{title}': {error}") from None
    missing = [f"v({node(*pair)})" for pair in instances if f"v({node(*pair)})" not in plot]
    if missing:
        raise SpiceError(f"model run '{title}' wrote no {missing[0]} ({len(missing)} missing)")
    return plot


def trim_models(folder, samples, vdd, environment, log):
    """The production search on every sample, one operating point per round for the codes still needed.
    Returns (results, untrimmed readings); a sample that the search refuses has None as its result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cards = folder / "cards.spice"
    cards.write_text("".join(fit.card(name=f"amitrimref_s{index}") for index, fit in enumerate(samples)))
    readings = [{} for _ in samples]
    results = [None] * len(samples)
    refused = {}

    def measure(index, code):
        if code not in readings[index]:
            raise trim.NeedCodes([code])
        return readings[index][code]

    for round_number in range(1, MAX_ROUNDS + 2):
        needed = set()
        for index in range(len(samples)):
            if results[index] is not None or index in refused:
                continue
            try:
                results[index] = trim.search(lambda code: measure(index, code))
            except trim.NeedCodes as need:
                needed |= {(index, code) for code in need.codes}
            except trim.TrimError as error:
                refused[index] = str(error)
        if round_number == 1:
            needed |= {(index, UNTRIMMED) for index in range(len(samples))}
        if not needed:
            break
        if round_number > MAX_ROUNDS:
            raise SpiceError(f"the search still needs {len(needed)} readings after {MAX_ROUNDS} rounds")
        plot = run_model(folder / f"round{round_number}", f"trim round {round_number}", cards, vdd, sorted(needed),
                         "op", environment)
        for index, code in needed:
            volts = float(plot[f"v({node(index, code)})"][0])
            # a reading this far off is a broken run, which must not pass for a rejected die
            if not trim.VOLTS_RANGE[0] <= volts <= trim.VOLTS_RANGE[1]:
                raise SpiceError(f"model sample {index} reads {volts} V at code {code} in "
                                 f"{folder / f'round{round_number}'}")
            readings[index][code] = volts
        log(f"round {round_number}: {len(needed)} readings")
    for index, reason in sorted(refused.items())[:5]:
        log(f"sample {index} refused by the search: {reason}")
    return results, [reading[UNTRIMMED] for reading in readings], cards


def drift_models(folder, cards, results, vdd, environment):
    """Box drift over 0 to 70 C of every trimmed sample at its code; nan where the search refused one."""
    pairs = [(index, result.code) for index, result in enumerate(results) if result is not None]
    drift = np.full(len(results), np.nan)
    if not pairs:
        return drift
    low, high = DRIFT_TEMPS[0], DRIFT_TEMPS[-1]
    step = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
    plot = run_model(Path(folder) / "drift", f"drift at {vdd} V", cards, vdd, pairs, f"dc temp {low} {high} {step}",
                     environment)
    temps = plot["temp-sweep"]
    if len(temps) != len(DRIFT_TEMPS) or not np.allclose(temps, DRIFT_TEMPS):
        raise SpiceError(f"the drift run swept {len(temps)} temperatures, not {len(DRIFT_TEMPS)}")
    curves = np.column_stack([plot[f"v({node(*pair)})"] for pair in pairs])
    drift[[index for index, _ in pairs]] = box_drift(temps, curves)
    return drift


# block fits and transistor trims, one run folder each

def run_folder(corner, name, seed):
    folder = WORK / corner / name
    spice.corner_files(folder, *model.CORNERS[corner], TRIM_TEMP, TRIM_VDD, seed=seed)
    return folder


def block_fit(corner, seed):
    folder = run_folder(corner, f"fit-seed{seed}" if seed else "fit-nominal", seed)
    try:
        result = model.fit(folder, folder / "header.spice", folder / "cells.spice")
    except (SpiceError, trim.TrimError) as error:
        raise SpiceError(f"{corner}, block fit {f'at seed {seed}' if seed else 'without mismatch'}: {error} "
                         f"(in {folder})") from None
    (folder / "fit.spice").write_text(result.card())
    return result


def transistor_trim(corner, seed):
    folder = run_folder(corner, f"trim-seed{seed}", seed)
    try:
        bench = trimsim.Bench(folder, folder / "header.spice", folder / "cells.spice")
        try:
            result = trimsim.trim_on(bench, log=lambda line: None)
            # trim_on reads the mid-scale code for the spans
            untrimmed = bench.readings[16]
        finally:
            bench.close()
    except (SpiceError, trim.TrimError) as error:
        raise SpiceError(f"{corner}, transistor trim at seed {seed}: {error} (in {folder})") from None
    return result, untrimmed


# one corner's figures

def summary(corner, results, untrimmed, drift, transistors):
    trimmed = [result for result in results if result is not None]
    vouts = [result.vout if result is not None else math.nan for result in results]
    codes = np.array([result.code for result in trimmed], dtype=float)
    volts = np.array([result.vout for result in trimmed])
    drift = drift[np.isfinite(drift)]
    if not len(trimmed) or not len(drift):
        raise YieldError(f"{corner}: the search trimmed no sample")
    transistor_vouts = [result.vout for result, _ in transistors]
    transistor_untrimmed = [level for _, level in transistors]
    return {
        "corner": corner,
        "samples": len(results),
        "yield_pct": 100 * accepted_count(vouts) / len(results),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "code_mean": codes.mean(),
        "code_sigma": codes.std(ddof=1),
        "trimmed_min_v": volts.min(),
        "trimmed_max_v": volts.max(),
        "drift_mean_ppm": drift.mean(),
        "drift_p99_ppm": np.percentile(drift, 99),
        "drift_max_ppm": drift.max(),
        "drift_over_100_pct": 100 * np.count_nonzero(drift > DRIFT_LIMIT) / len(drift),
        "untrimmed_sigma_pct_model": sigma_pct(untrimmed),
        "untrimmed_sigma_pct_transistors": sigma_pct(transistor_untrimmed),
        "transistor_trimmed_min_v": min(transistor_vouts),
        "transistor_trimmed_max_v": max(transistor_vouts),
        # for the document only
        "refused": len(results) - len(trimmed),
        "untrimmed_mean_model": float(np.mean(untrimmed)),
        "untrimmed_mean_transistors": float(np.mean(transistor_untrimmed)),
        "transistor_codes": sorted(result.code for result, _ in transistors),
        "transistor_accepted": sum(result.accepted for result, _ in transistors),
        "transistor_count": len(transistors),
    }


def agreement(row):
    """One sentence on whether the model samples and the transistor samples agree."""
    low, high = sigma_interval(row["untrimmed_sigma_pct_transistors"], row["transistor_count"])
    model_sigma = row["untrimmed_sigma_pct_model"]
    inside = low <= model_sigma <= high
    covered = (row["trimmed_min_v"] <= row["transistor_trimmed_min_v"]
               and row["transistor_trimmed_max_v"] <= row["trimmed_max_v"])
    sigma_words = (f"the model's untrimmed sigma of {model_sigma:.3f}% lies {'inside' if inside else 'outside'} the "
                   f"95% interval of the transistors' ({low:.3f}% to {high:.3f}%)")
    range_words = (f"the transistors' trimmed outputs {'lie' if covered else 'do not all lie'} within the model's "
                   "trimmed range")
    verdict = "They agree" if inside and covered else "They do not agree"
    return f"{verdict} at {row['corner']}: {sigma_words}, and {range_words}."


# records

def run_name():
    commit, dirty = spice.checkout(paths=(".", ":!doc"))
    return commit or "unknown", "with uncommitted changes" if dirty else "clean"


def write_table(rows, path=TABLE):
    lines = ["# generated by amitrim/yields.py (make yield) from the model; do not edit", ",".join(COLUMNS)]
    for row in rows:
        cells = []
        for column in COLUMNS:
            value = row[column]
            cells.append(value if isinstance(value, str) else f"{value:.6g}")
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def write_document(rows, settings, path=DOC):
    commit, state, seeds, count, wall = settings
    headline = "\n".join(
        f"| {row['corner']} | {row['samples']} | {row['yield_pct']:.2f}% | {row['code_min']} to {row['code_max']} | "
        f"{row['code_mean']:.2f} | {row['code_sigma']:.2f} | "
        f"{row['trimmed_min_v']:.4f} V to {row['trimmed_max_v']:.4f} V |" for row in rows)
    drift = "\n".join(
        f"| {row['corner']} | {SUPPLIES[row['corner']]} V | {row['drift_mean_ppm']:.1f} | {row['drift_p99_ppm']:.1f} | "
        f"{row['drift_max_ppm']:.1f} | {row['drift_over_100_pct']:.2f}% |" for row in rows)
    compare = "\n".join(
        f"| {row['corner']} | {row['untrimmed_mean_model']:.4f} V | {row['untrimmed_mean_transistors']:.4f} V | "
        f"{row['untrimmed_sigma_pct_model']:.3f}% | {row['untrimmed_sigma_pct_transistors']:.3f}% | "
        f"{row['transistor_trimmed_min_v']:.4f} V to {row['transistor_trimmed_max_v']:.4f} V | "
        f"{row['transistor_accepted']} of {row['transistor_count']} |" for row in rows)
    verdicts = "\n".join(f"- {agreement(row)}" for row in rows)
    refused = [f"{row['refused']} samples at {row['corner']}" for row in rows if row["refused"]]
    refused_words = (f"The search refused {', '.join(refused)} because the readings did not rise with the code, and "
                     "these count as rejects." if refused else "The search found a code for every sample.")
    corners = ", ".join(row["corner"] for row in rows)
    text = f"""Generated by amitrim/yields.py (`make yield`) from the model. Do not edit by hand.

# Trim yield

These yield figures come from the Verilog-A model, not from the transistors. Its mismatch sigmas are fitted to
the block simulations' own mismatch runs, and the {seeds} transistor samples of the sign-off serve only as a check.

| Corner | Samples | Trimmed yield | Code | Code mean | Code sigma | Trimmed output |
|---|---|---|---|---|---|---|
{headline}

A sample is trimmed by the production search at 27 C and 1.8 V and passes when its output is within 0.990 V to
1.010 V, edges included. {refused_words}

## How the samples are made

At each corner we run the block simulations that `make model` fits from (refcore alone over temperature and
supply, the ladder at all 32 codes, and the buffer closing its loop through the ladder) once without mismatch and
once at each of the mismatch seeds 1 to {seeds}. These are the seeds that the sign-off's mismatch rows draw. The
deviations of each block's parameters from the nominal fit give that block a Gaussian with their sample
covariance: vth0, slope, curvature and line for the core, offset and loop gain for the buffer, and the 32 gains
for the ladder. Because every block runs in its own deck, the draws of one seed in different blocks are not
related, so we draw the blocks independently. A shift of the mismatch fits' mean from the nominal fit is counted as
spread. The output resistance and the supply current are kept at their nominal fit, since neither enters a trim
or drift reading without load.

Each sample is its own instance of the compiled model (build/model/amitrimref.osdi) with its own model card in
one ngspice deck, its code pins tied to vdd or vss. Each round of the search is one operating point of every
instance that a sample still asks for (codes 8, 24 and 16 first, then the guess and its two neighbours). The trimmed
samples are then swept over 0 C to 70 C in 1 C steps at the corner's supply, and the drift is
(max - min) / (mean x 70 C).

Run: commit {commit} ({state}), {datetime.date.today()}, {count} samples at each corner ({corners}), seeds 1 to
{seeds}, numpy generator seeded with ({DRAW_SEED}, index of the corner), {wall / 60:.1f} minutes of wall time.

## Drift after trim

The drift is read at the corner's own supply, while the sign-off's drift rows hold 1.8 V. The stretch row allows
at most 100 ppm/C on each mismatch sample.

| Corner | Supply | Mean (ppm/C) | 99th percentile (ppm/C) | Max (ppm/C) | Over 100 ppm/C |
|---|---|---|---|---|---|
{drift}

## Against the transistors

The production trim was also run on the whole transistor macro, with the extracted blocks, at the same {seeds}
seeds. These are the samples of the sign-off's mismatch rows. Sigma is the sample standard deviation against the
mean, at code 16, 27 C and 1.8 V.

| Corner | Untrimmed mean, model | Untrimmed mean, transistors | Untrimmed sigma, model | Untrimmed sigma, transistors | Trimmed, transistors | Transistors in the window |
|---|---|---|---|---|---|---|
{compare}

{verdicts}

The interval is the 95% confidence interval of a sigma measured on {seeds} samples. With so few transistor samples
it is wide, so agreement here shows that the fitted spreads are of the right size, not that their tails are right.
Note that both sides use the same seeds at every corner, and the model's spread is itself estimated from {seeds}
block fits, so the corners are not independent checks of each other.

Only the trim at 27 C and 1.8 V was run on the transistors here. Their drift over the mismatch samples is the
sign-off's stretch row, which this record does not run.
"""
    Path(path).write_text(text)


# the whole run

def failure(done, pending):
    """Stop the run at the first failed job: queued jobs are cancelled and running ones left to finish."""
    failed = [future.exception() for future in done if future.exception()]
    if not failed:
        return
    for future in pending:
        future.cancel()
    if not isinstance(failed[0], (SpiceError, YieldError, trim.TrimError, OSError)):
        raise failed[0]
    sys.exit(f"error: {failed[0]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.yields")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--samples", type=int, default=4000, help="model samples at each corner")
    parser.add_argument("--seeds", type=int, default=20, help="mismatch seeds 1 to N")
    parser.add_argument("--corner", action="append", choices=list(model.CORNERS), help="default: every corner")
    args = parser.parse_args(argv)
    corners = args.corner or list(model.CORNERS)
    if args.jobs < 1 or args.samples < 2 or args.seeds < 3:
        parser.error("need -j of at least 1, at least 2 samples and at least 3 seeds")
    started = time.monotonic()
    # the run is named as it starts, since the tree may change while it runs
    commit, state = run_name()

    try:
        environment = spice.environment(osdi=True)
        spice.netlist(extracted=True)
    except SpiceError as error:
        sys.exit(f"error: {error}")

    def progress(text):
        print(f"[{time.monotonic() - started:6.0f} s] {text}", flush=True)

    with ThreadPoolExecutor(args.jobs) as pool:
        # block fits and transistor trims
        jobs = {}
        for corner in corners:
            for seed in [None, *range(1, args.seeds + 1)]:
                jobs[corner, "fit", seed] = pool.submit(block_fit, corner, seed)
            for seed in range(1, args.seeds + 1):
                jobs[corner, "trim", seed] = pool.submit(transistor_trim, corner, seed)
        pending = set(jobs.values())
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            failure(done, pending)
            progress(f"{len(jobs) - len(pending)} of {len(jobs)} block fits and transistor trims done")

        # model samples, one corner per job
        def corner_models(corner):
            nominal = jobs[corner, "fit", None].result()
            fits = [jobs[corner, "fit", seed].result() for seed in range(1, args.seeds + 1)]
            samples = draw_fits(nominal, fits, args.samples, (DRAW_SEED, list(model.CORNERS).index(corner)))
            folder = WORK / corner / "model"
            results, untrimmed, cards = trim_models(folder, samples, TRIM_VDD, environment,
                                                    lambda text: progress(f"{corner}: {text}"))
            drift = drift_models(folder, cards, results, SUPPLIES[corner], environment)
            transistors = [jobs[corner, "trim", seed].result() for seed in range(1, args.seeds + 1)]
            return summary(corner, results, untrimmed, drift, transistors)

        models = [pool.submit(corner_models, corner) for corner in corners]
        done, pending = wait(models, return_when=FIRST_EXCEPTION)
        failure(done, pending)
        rows = [future.result() for future in models]

    write_table(rows)
    write_document(rows, (commit, state, args.seeds, args.samples, time.monotonic() - started))
    for row in rows:
        progress(f"{row['corner']}: yield {row['yield_pct']:.2f}%, codes {row['code_min']} to {row['code_max']}, "
                 f"drift p99 {row['drift_p99_ppm']:.1f} ppm/C, untrimmed sigma {row['untrimmed_sigma_pct_model']:.3f}% "
                 f"(transistors {row['untrimmed_sigma_pct_transistors']:.3f}%)")
    progress(f"wrote {DOC.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
