"""Corner headers for the kit's combined models, and one live ngspice session."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# process corner -> passive corner, as the specification pairs them
PASSIVES = {"tt": "typ", "ss": "high", "ff": "low", "sf": "typ", "fs": "typ"}
VDD_RANGE = (1.5, 1.95)


class SpiceError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"the kit's combined models are missing: {path}")
    return path


def _section(path, name):
    """Lines of one .lib section with whole paths, and the sections it calls written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, mismatch=False, passive=None):
    """Model cards for a process corner, with its passive corner (by default the one it is paired with) swapped in."""
    if process not in PASSIVES:
        raise SpiceError(f"unknown corner {process!r}; choose one of {', '.join(PASSIVES)}")
    passive = passive or PASSIVES[process]
    if passive not in ("typ", "low", "high"):
        raise SpiceError(f"unknown resistor and capacitor corner {passive!r}; choose typ, low or high")
    text = "\n".join(_section(kit_library(), process + ("_mm" if mismatch else "")))
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return text


def check_range(name, value, low, high):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpiceError(f"{name}={value!r} is not a number") from None
    if not low <= number <= high:
        raise SpiceError(f"{name}={value} is outside {low:g} to {high:g}")
    return number


def header(process, temp, vdd, seed=None, passive=None):
    """What signoff's own header holds: models, seed, temperature and supply."""
    lines = [models(process, seed is not None, passive), f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


EXTRACTED = {block: f"build/extracted/{block}.spice" for block in ("refcore", "buffer", "ladder")}


def netlist(extracted=False):
    """The three blocks, as signoff hands them to a bench. The leaf netlists come in through the blocks' own includes.
    With extracted, the blocks are the drawn ones that 'make extracted' writes, as the sign-off simulates them."""
    if extracted:
        files = needed = list(EXTRACTED.values())
        hint = "run 'make extracted' (after 'make layout') first"
    else:
        files = ["cells/refcore/refcore.spice", "build/netlist/buffer.spice", "cells/ladder/ladder.spice"]
        needed = files + [f"build/netlist/{sheet}.spice" for sheet in ("tgate", "nand2", "pulls", "startup", "bmult", "tlbias")]
        hint = "run 'make netlist' first"
    missing = [name for name in needed if not (ROOT / name).is_file()]
    if missing:
        raise SpiceError(f"missing {', '.join(missing)}; {hint}")
    return "".join(f".include {ROOT / name}\n" for name in files)


def checkout(folder=ROOT, paths=(), untracked=True):
    """(short commit, whether the tracked files, or these paths, differ from it) of the checkout that holds a
    folder. The commit is None where git can't name it."""
    try:
        head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError:
        return None, False
    if head.returncode != 0:
        return None, False
    status = ["git", "-C", str(folder), "status", "--porcelain"] + ([] if untracked else ["--untracked-files=no"])
    dirty = subprocess.run(status + (["--", *paths] if paths else []), capture_output=True, text=True).stdout.strip()
    return head.stdout.strip(), bool(dirty)


def corner_files(folder, process, passive, temp, vdd, seed=None):
    """A run folder with the corner's header and the extracted blocks, as signoff hands them over."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp, vdd, seed=seed, passive=passive))
    (folder / "cells.spice").write_text(netlist(extracted=True))
    return folder / "header.spice", folder / "cells.spice"


def bench_files():
    """The run folder, header and netlist that signoff hands a command bench."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set; signoff runs this bench") from None


OSDI = ROOT / "build/model/amitrimref.osdi"


def environment(osdi=False):
    """ngspice's start-up file (one thread, the kit's compatibility mode) from any folder.
    Under signoff its own start-up file is kept, since that one loads the compiled model."""
    if "SIGNOFF_DIR" in os.environ and "SPICE_USERINIT_DIR" in os.environ:
        return os.environ | {"OPENBLAS_NUM_THREADS": "1"}
    folder = ROOT / "spice"
    if osdi:
        if not OSDI.is_file():
            raise SpiceError(f"missing {OSDI.relative_to(ROOT)}; run 'make osdi' first (it needs openvaf)")
        folder = ROOT / "build/model/spice"
        folder.mkdir(parents=True, exist_ok=True)
        lines = (ROOT / "spice/.spiceinit").read_text().rstrip("\n").split("\n") + [f"osdi '{OSDI}'"]
        text = "\n".join(lines) + "\n"
        # written whole and only when it changes, since other ngspice runs may be reading it
        path = folder / ".spiceinit"
        if not path.is_file() or path.read_text() != text:
            partial = folder / f".spiceinit.{os.getpid()}"
            partial.write_text(text)
            partial.replace(path)
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|^Undefined parameter|Unable to open input file|Too (few|many) parameters", re.M)


class Session:
    """One ngspice process in pipe mode, so that a search keeps one circuit and one mismatch draw."""

    def __init__(self, deck_path, log_path, cwd=None, osdi=False):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck_path)], cwd=cwd or Path(deck_path).parent,
                                        env=environment(osdi), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("echo loaded")

    def command(self, text):
        """Send lines and return what ngspice printed for them. Any error raises."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SpiceError(f"ngspice stopped during: {text.splitlines()[0]}")
        output = "".join(lines)
        if ERROR.search(output):
            raise SpiceError(f"ngspice failed during '{text.splitlines()[0]}': {ERROR.search(output)[0].strip()}")
        return output

    def settled_op(self, settled):
        """An op that settled() accepts. The kit's behavioural poly resistors admit false operating points, and a
        self-biased core its zero-current state, which plain Newton from zero sometimes finds. Such a point is
        taken again by a transient from zero, as the circuit powers up. Returns settled() of the last point."""
        self.command("op")
        if not settled():
            self.log.write("note: false operating point refused, taken again by a transient from zero\n")
            self.command("optran 0 0 0 1u 2m 0\nop")
        return settled()

    def value(self, expression):
        """The value of one expression, printed by ngspice."""
        output = self.command(f"print {expression}")
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", output, re.M)
        if not found:
            raise SpiceError(f"ngspice printed no value for {expression}: {output.strip()[-200:]}")
        return float(found[-1])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
