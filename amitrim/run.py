"""Run a plain deck at one corner, as signoff would, for work on a single block.

python3 -m amitrim.run --corner ss --temp 0 --vdd 1.5 benches/blocks/refcore_op.sp
"""

import argparse
import re
import subprocess
import sys

from .spice import ROOT, SpiceError, environment, header


def compose(deck_path, process, temp, vdd, seed=None, params=(), passive=None):
    lines = deck_path.read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    extra = "".join(f".param {name}={value}\n" for name, value in params)
    # the deck's own .param defaults come first, so the corner's values must follow them
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return f"{title}\n{header(process, temp, vdd, seed, passive)}{body}\n.param vdd={vdd}\n{extra}.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amitrim.run")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--passives", help="typ, low or high (default: the corner's own)")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    args = parser.parse_args(argv)
    deck = (ROOT / args.deck) if not args.deck.startswith("/") else __import__("pathlib").Path(args.deck)
    params = [item.split("=", 1) for item in args.param]
    label = "".join(f"-{name}={value}" for name, value in params) + (f"-seed{args.seed}" if args.seed else "")
    label += f"-rc{args.passives}" if args.passives else ""
    folder = ROOT / "build/run" / f"{deck.stem}-{args.corner}-{args.temp:g}C-{args.vdd:g}V{label}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = compose(deck, args.corner, args.temp, args.vdd, args.seed, params, args.passives)
    except SpiceError as error:
        sys.exit(f"error: {error}")
    path = folder / "deck.sp"
    path.write_text(text)
    # from the project's root, so that decks include files by root-relative paths as signoff reads them
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=ROOT, env=environment(),
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).split("\n"):
        if re.match(r"\s*\S+\s*=\s*\S", line) or re.search(r"error|warning", line, re.I):
            print(line.rstrip())
    print(f"log: {folder / 'run.log'}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
