#!/usr/bin/env python3
"""Types out the trim ladder: a res_xhigh_po string with 32 taps in geometric steps, and its switch tree."""

import sys
from pathlib import Path

VCORE = 0.7475
STEP = 1.0075
CODES = 32
MID_CODE = 16
LEVELS = 5

# 884 units below the lowest tap keep the rounding of every step under 0.05 %
BOTTOM_UNITS = 884
UNIT_LENGTH = 1.0
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"

# The kit's end and head terms make one instance measure as its drawn length less this, in um.
# Every piece of the string is one instance drawn longer by it for every unit it replaces, so that
# a piece of n units equals n unit instances in series. The kit's resistor is a behavioural
# subcircuit that dominates the macro's operating point time, so one instance a segment keeps
# the trim fast; its mismatch scales with its area exactly as n units in series would.
LENGTH_OFFSET = 0.029

# about 1 pF of MIM from top to the mid tap, in um
FEEDFORWARD_SIDE = 22

MIN_SPAN_PCT = 10.0
STEP_TOLERANCE_PCT = 0.1

# The macro decks instantiate the macro as xdut, and the macro the ladder as xladder. The loop
# probe, the block decks and the model fit place the blocks themselves, with the ladder as xladder.
NODESET_PATH = "xdut.xladder"
BLOCK_PATH = "xladder"

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "cells/ladder/ladder.spice"
NODESETS = {ROOT / "benches/ladder_nodeset.inc": NODESET_PATH, ROOT / "benches/ladder_nodeset_blocks.inc": BLOCK_PATH}


class LadderError(ValueError):
    pass


def round_segments(bottom_units=BOTTOM_UNITS, step=STEP, codes=CODES):
    """Units in each tap segment, from the top one (tap 0 to tap 1) down.

    Each segment is rounded against the string already placed below it, so the
    rounding error of a step does not add up along the string."""
    below = bottom_units
    segments = []
    for _ in range(codes - 1):
        units = round((step - 1) * below)
        if units < 1:
            raise LadderError(f"a step of {step} needs more than {bottom_units} units below the lowest tap")
        segments.append(units)
        below += units
    return segments[::-1]


def units_below(segments, bottom_units):
    """Resistance below each tap in units, tap 0 (code 0) first."""
    below = [bottom_units]
    for units in reversed(segments):
        below.append(below[-1] + units)
    return below[::-1]


def top_units(segments, bottom_units, vcore=VCORE):
    """Units above tap 0, so that the mid-scale code gives 1.000 V from vcore."""
    below = units_below(segments, bottom_units)
    return round(below[MID_CODE] / vcore - below[0])


def gains(top, segments, bottom_units):
    """vref / vcore at every code."""
    total = top + sum(segments) + bottom_units
    return [total / below for below in units_below(segments, bottom_units)]


def spans(gain):
    """Trim range above and below the mid-scale code, in percent."""
    middle = gain[MID_CODE]
    return 100 * (gain[-1] / middle - 1), 100 * (1 - gain[0] / middle)


def steps(gain):
    """Output change from each code to the next, in percent."""
    return [100 * (high / low - 1) for low, high in zip(gain, gain[1:])]


def check(gain, step=STEP):
    """Refuse a string whose span is short on either side or whose steps stray from the target."""
    if len(gain) != CODES:
        raise LadderError(f"{len(gain)} codes, expected {CODES}")
    faults = []
    up, down = spans(gain)
    for side, span in (("above", up), ("below", down)):
        if span < MIN_SPAN_PCT:
            faults.append(f"span {side} code {MID_CODE} is {span:.2f} %, under {MIN_SPAN_PCT:g} %")
    target = 100 * (step - 1)
    for code, size in enumerate(steps(gain)):
        if abs(size - target) > STEP_TOLERANCE_PCT:
            faults.append(f"step {code} to {code + 1} is {size:.3f} %, not {target:.2f} +- {STEP_TOLERANCE_PCT:g} %")
    if faults:
        raise LadderError("; ".join(faults))


def design(vcore=VCORE, bottom_units=BOTTOM_UNITS, step=STEP):
    """The rounded string: (top units, tap segment units, bottom units), checked."""
    segments = round_segments(bottom_units, step)
    top = top_units(segments, bottom_units, vcore)
    check(gains(top, segments, bottom_units))
    return top, segments, bottom_units


def chunk_length(units):
    return round(units * (UNIT_LENGTH - LENGTH_OFFSET) + LENGTH_OFFSET, 3)


def tree_node(level, index):
    return "fb" if level == LEVELS else f"tree{level}_{index}"


def string_lines(top, segments, bottom_units):
    lines = [f"xrtop top tap0 vss {RESISTOR} l={chunk_length(top)}"]
    for code, units in enumerate(segments):
        lines.append(f"xr{code} tap{code} tap{code + 1} vss {RESISTOR} l={chunk_length(units)}")
    lines.append(f"xrbottom tap{CODES - 1} vss vss {RESISTOR} l={chunk_length(bottom_units)}")
    return lines


def nodeset_lines(top, segments, bottom_units, path=NODESET_PATH):
    """Tap voltages for 1.000 V at top, as starting values for the operating point."""
    total = top + sum(segments) + bottom_units
    values = [f"v({path}.tap{code})={below / total:.4f}"
              for code, below in enumerate(units_below(segments, bottom_units))]
    return [(".nodeset " if start == 0 else "+ ") + " ".join(values[start:start + 4]) for start in range(0, CODES, 4)]


def ladder_lines(top, segments, bottom_units):
    lines = [".subckt ladder vdd vss top fb t0 t1 t2 t3 t4 ibias en", "* string"]
    lines += string_lines(top, segments, bottom_units)
    lines.append("")

    # A NAND with en rather than an inverter: in power-down the pulls stop and an open pin drifts to
    # mid-rail, where an inverter would draw crowbar current.
    lines.append("* code complements")
    for bit in range(LEVELS):
        lines.append(f"xnand{bit} t{bit} en t{bit}b vdd vss nand2")
    lines.append("")

    # Open pins read as code 16. The pulls run from the buffer's bias, so they are off until the core runs.
    lines.append("* open-pin pulls")
    pins = " ".join(f"t{bit}" for bit in range(LEVELS))
    lines.append(f"xpulls vdd vss ibias {pins} pulls")
    lines.append("")

    # level n picks between the pairs below it on code bit n-1, the even child when the bit is low
    lines.append("* switch tree")
    children = [f"tap{code}" for code in range(CODES)]
    for level in range(1, LEVELS + 1):
        bit = level - 1
        parents = []
        for index in range(len(children) // 2):
            parent = tree_node(level, index)
            low, high = children[2 * index], children[2 * index + 1]
            lines.append(f"xg{level}_{2 * index} {low} {parent} t{bit}b t{bit} vdd vss tgate")
            lines.append(f"xg{level}_{2 * index + 1} {high} {parent} t{bit} t{bit}b vdd vss tgate")
            parents.append(parent)
        children = parents
    lines.append("")

    # The string's and the tree's capacitance alone put a pole near 160 kHz on fb, about 10 degrees
    # at the buffer's crossover. The feedforward cap makes the divider flat to well past 1 MHz.
    # Its metal3 plate (c1) goes to top, so its substrate cap loads the buffer output and not the tap.
    lines.append("* divider compensation")
    lines.append(f"xfeedforward tap{MID_CODE} top sky130_fd_pr__cap_mim_m3_1 w={FEEDFORWARD_SIDE:g} l={FEEDFORWARD_SIDE:g}")
    lines.append(".ends ladder")
    return lines


# Newton steps from zero can put tens of volts across a string piece, where the kit's field term turns
# the body resistance negative and the matrix singular. Gmin stepping recovers, but takes up to a minute
# at ss and 0 C. Starting the taps near their values avoids it. The nodesets go into a deck include
# rather than the subcircuit, because the extracted ladder does not carry a subcircuit's own.
def nodeset(vcore=VCORE, path=NODESET_PATH):
    top, segments, bottom_units = design(vcore)
    head = [
        "* ladder tap nodesets typed out by cells/ladder/ladder_gen.py. Do not edit by hand, rerun the script.",
        f"* tap voltages for 1.000 V at top, on the ladder instance {path}",
    ]
    return "\n".join(head + nodeset_lines(top, segments, bottom_units, path)) + "\n"


def netlist(vcore=VCORE):
    top, segments, bottom_units = design(vcore)
    gain = gains(top, segments, bottom_units)
    up, down = spans(gain)
    size = steps(gain)
    instances = len(segments) + 2
    head = [
        "* trim ladder generated by cells/ladder/ladder_gen.py. Do not edit by hand, rerun the script.",
        f"* vcore {vcore:g} V, unit {RESISTOR} l={UNIT_LENGTH:g} um, top {top} units, "
        f"taps {sum(segments)} units, bottom {bottom_units} units, {instances} resistor instances",
        f"* span {up:.2f} % up and {down:.2f} % down, steps {min(size):.3f} % to {max(size):.3f} %",
        "",
        ".include build/netlist/tgate.spice",
        ".include build/netlist/nand2.spice",
        ".include build/netlist/pulls.spice",
        "",
    ]
    return "\n".join(head + ladder_lines(top, segments, bottom_units)) + "\n"


def main():
    try:
        text = netlist()
        starts = {output: nodeset(path=path) for output, path in NODESETS.items()}
    except LadderError as error:
        sys.exit(f"ladder_gen: {error}")
    OUTPUT.write_text(text)
    for output, lines in starts.items():
        output.write_text(lines)
    for line in text.split("\n")[1:3]:
        print(line[2:])


if __name__ == "__main__":
    main()
