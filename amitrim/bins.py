"""Which model bin of the kit's nfet_01v8 each core device falls in."""

import os
import re
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def kit_bins(model="sky130_fd_pr__nfet_01v8"):
    """[(lmin, lmax, wmin, wmax)] in um, in the order the kit lists them."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_fet.spice")
    text = path.read_text()
    start = re.search(rf"(?m)^\.subckt\s+{model}\s", text)
    if not start:
        raise ValueError(f"{path} has no subcircuit {model}")
    body = text[start.end():text.index(".ends", start.end())]
    bins = []
    for card in re.finditer(r"(?s)\.model\s+\S+\s+nmos(.*?)(?=\.model|\Z)", body):
        values = {key.lower(): float(value) * 1e6 for key, value in
                  re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", card[1])}
        bins.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not bins:
        raise ValueError(f"no model bins found for {model} in {path}")
    return bins


def bin_of(width, length, bins):
    """Index of the bin that holds W and L (um); ngspice takes min <= size < max."""
    for index, (lmin, lmax, wmin, wmax) in enumerate(bins):
        if lmin <= length < lmax and wmin <= width < wmax:
            return index
    raise ValueError(f"W={width} L={length} has no model bin")


def devices(path, model="sky130_fd_pr__nfet_01v8"):
    """{instance name: (W, L)} of one model's devices in a netlist (xschem's or hand-written)."""
    text = Path(path).read_text().replace("\n+", " ")
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0][0] in "xXmM" or model not in words:
            continue
        sizes = {key.lower(): value for key, value in re.findall(r"\b([WwLl])\s*=\s*'?([0-9.]+)'?", line)}
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{path}: {words[0]} has no plain W and L")
        found[words[0]] = (float(sizes["w"]), float(sizes["l"]))
    return found


CORE_DEVICES = ("XMR1", "XMR2", "XM4")


def is_core_device(name):
    upper = name.upper()
    return upper == "XM4" or upper.startswith(CORE_DEVICES[:2])


def core_bins(paths):
    """{device: bin} for the MOS resistor stacks and M4, read from the core's leaf netlists."""
    bins = kit_bins()
    found = {}
    for path in paths:
        for name, (width, length) in devices(path).items():
            if is_core_device(name):
                found[name] = bin_of(width, length, bins)
    return found


def check_core(paths):
    """Refuse a core whose resistors and M4 do not share one model bin, since their thresholds must match."""
    found = core_bins(paths)
    missing = [prefix for prefix in CORE_DEVICES if not any(name.upper().startswith(prefix) for name in found)]
    if missing:
        raise ValueError(f"no {', '.join(missing)} device in {', '.join(map(str, paths))}")
    if len(set(found.values())) != 1:
        raise ValueError("MR1, MR2 and M4 fall in different model bins: " +
                         ", ".join(f"{name} in bin {index}" for name, index in sorted(found.items())))
    return found
