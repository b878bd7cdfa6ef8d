import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ladder_gen", ROOT / "cells/ladder/ladder_gen.py")
ladder_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder_gen)


def rounded_gains():
    return ladder_gen.gains(*ladder_gen.design())


def test_spans_of_rounded_string():
    up, down = ladder_gen.spans(rounded_gains())
    assert up >= 10 and down >= 10
    assert up == pytest.approx(11.9, abs=0.1)
    assert down == pytest.approx(11.3, abs=0.1)


def test_plus_minus_ten_percent_string_rejected():
    ratio = (1.100 / 0.900) ** (1 / 31)
    gain = [0.900 * ratio**code for code in range(32)]
    up, down = ladder_gen.spans(gain)
    assert up == pytest.approx(10.20, abs=0.01)
    assert down == pytest.approx(9.84, abs=0.01)
    with pytest.raises(ladder_gen.LadderError, match="span below"):
        ladder_gen.check(gain, step=ratio)
    with pytest.raises(ladder_gen.LadderError, match="span below"):
        ladder_gen.design(step=ratio)


def test_steps_within_tolerance():
    steps = ladder_gen.steps(rounded_gains())
    assert len(steps) == 31
    assert all(abs(step - 0.75) <= 0.1 for step in steps)


@pytest.mark.parametrize("code", [0, 30])
def test_one_wide_segment_rejected(code):
    top, segments, bottom = ladder_gen.design()
    segments = list(segments)
    segments[code] *= 2
    with pytest.raises(ladder_gen.LadderError, match=f"step {code} to {code + 1}"):
        ladder_gen.check(ladder_gen.gains(top, segments, bottom))


def test_short_or_garbled_string_rejected():
    with pytest.raises(ladder_gen.LadderError):
        ladder_gen.round_segments(bottom_units=50)
    with pytest.raises(ladder_gen.LadderError, match="31 codes"):
        ladder_gen.check(rounded_gains()[:31])


def test_mid_code_sets_vcore_gain():
    assert rounded_gains()[16] == pytest.approx(1 / ladder_gen.VCORE, rel=5e-4)
    assert ladder_gen.gains(*ladder_gen.design(vcore=0.70))[16] == pytest.approx(1 / 0.70, rel=5e-4)


def selected_tap(text, code):
    """Walk the switch tree from fb down through the gates that conduct at this code."""
    gates = re.findall(r"^xg\d+_\d+ (\S+) (\S+) t(\d)(b?) t\d+b? vdd vss tgate$", text, re.M)
    node = "fb"
    while not node.startswith("tap"):
        node = [child for child, parent, bit, low, in gates
                if parent == node and ((code >> int(bit)) & 1) == (low != "b")][0]
    return int(node[3:])


def test_code_direction():
    gain = rounded_gains()
    assert all(high > low for low, high in zip(gain, gain[1:]))
    assert max(gain) == gain[31]
    text = ladder_gen.netlist()
    assert [selected_tap(text, code) for code in range(32)] == list(range(32))
    assert re.search(r"^xrbottom tap31 vss vss ", text, re.M)
    assert re.search(r"^xrtop top tap0 vss ", text, re.M)


def test_netlist_counts_and_ports():
    text = ladder_gen.netlist()
    top, segments, bottom = ladder_gen.design()
    assert ".subckt ladder vdd vss top fb t0 t1 t2 t3 t4 ibias en\n" in text
    assert len(re.findall(r"^xg\d+_\d+ .* tgate$", text, re.M)) == 62
    assert len(re.findall(r"^x\S+ .* nand2$", text, re.M)) == 5
    assert len(re.findall(r"^xr\S+ .* sky130_fd_pr__res_xhigh_po_0p35 ", text, re.M)) == len(segments) + 2
    assert len(re.findall(r"^x\S+ .* pulls$", text, re.M)) == 1
    assert re.search(r"^xfeedforward tap16 top sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
    assert " m=" not in text


def test_string_at_ladder_level():
    text = ladder_gen.netlist()
    assert ".subckt ladder " in text and text.count(".subckt") == 1
    body = text[text.index(".subckt ladder "):text.index(".ends ladder")]
    taps = set(re.findall(r"\btap\d+\b", body))
    assert taps == {f"tap{code}" for code in range(32)}
    assert len(re.findall(r"^xr\S+ ", body, re.M)) == 33


def test_no_ideal_elements():
    """LVS refuses ideal elements, so neither the ladder nor its sheets carry wire capacitors."""
    text = ladder_gen.netlist()
    assert not re.search(r"^[CRL]\w* ", text, re.M | re.I)
    assert ".nodeset" not in text
    for name in ("tgate", "nand2", "pulls"):
        sheet = (ROOT / f"cells/ladder/{name}.sch").read_text()
        assert "capa.sym" not in sheet and "res.sym" not in sheet


def sheet_ports(name):
    text = (ROOT / f"cells/ladder/{name}.sch").read_text()
    return re.findall(r"^C \{i?o?pin\.sym\} .* lab=(\w+)\}$", text, re.M)


def test_code_complements_gated_by_en():
    """Each pin's complement is a NAND2 with en, so that in power-down no pin level draws crowbar current."""
    text = ladder_gen.netlist()
    assert ".include build/netlist/nand2.spice\n" in text
    assert "inv" not in text
    assert sheet_ports("nand2") == ["in", "en", "out", "vdd", "vss"]
    gates = re.findall(r"^xnand(\d) (\S+) (\S+) (\S+) vdd vss nand2$", text, re.M)
    assert gates == [(str(bit), f"t{bit}", "en", f"t{bit}b") for bit in range(5)]


def test_nand2_sheet():
    """Two pMOS in parallel and two nMOS in series, en's next to vss, every one at minimum width and L 1."""
    sheet = (ROOT / "cells/ladder/nand2.sch").read_text()
    devices = re.findall(r"^C \{sky130_fd_pr/(\wfet_01v8)\.sym\} .*\{name=(\w+) L=([\d.]+) W=([\d.]+) nf=1 mult=1 ", sheet, re.M)
    assert sorted(kind for kind, *_ in devices) == ["nfet_01v8"] * 2 + ["pfet_01v8"] * 2
    assert all((length, width) == ("1", "0.42") for _, _, length, width in devices)
    assert all(f"{key}=" in line for line in re.findall(r"^C \{sky130_fd_pr/.*$", sheet, re.M)
               for key in ("ad", "as", "pd", "ps", "nrd", "nrs"))
    netlist = ROOT / "build/netlist/nand2.spice"
    if not netlist.is_file():
        pytest.skip("run 'make netlist' first")
    lines = re.findall(r"^X\w+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\wfet)_01v8 ", netlist.read_text(), re.M)
    pmos = sorted((drain, gate, source) for drain, gate, source, body, kind in lines if kind == "pfet")
    nmos = {gate: (drain, source) for drain, gate, source, body, kind in lines if kind == "nfet"}
    assert pmos == [("out", "en", "vdd"), ("out", "in", "vdd")]
    stack = nmos["in"][1]
    assert nmos["in"][0] == "out" and nmos["en"] == (stack, "vss")


def test_pulls_on_every_code_pin():
    text = ladder_gen.netlist()
    assert ".include build/netlist/pulls.spice\n" in text
    ports = sheet_ports("pulls")
    assert ports == ["vdd", "vss", "ibias", "t0", "t1", "t2", "t3", "t4"]
    pins = re.findall(r"^xpulls (.*) pulls$", text, re.M)
    assert pins == [" ".join(ports)]


def nodesets(text):
    return {int(code): float(value)
            for code, value in re.findall(r"v\(xdut\.xladder\.tap(\d+)\)=([\d.]+)", text)}


def test_nodeset_include():
    text = ladder_gen.nodeset()
    assert text.startswith("* ") and "cells/ladder/ladder_gen.py" in text.split("\n")[0]
    assert re.search(r"^\.nodeset ", text, re.M)
    values = nodesets(text)
    assert sorted(values) == list(range(32))
    ordered = [values[code] for code in range(32)]
    assert all(high > low for high, low in zip(ordered, ordered[1:]))
    assert values[16] == pytest.approx(ladder_gen.VCORE, abs=5e-4)
    top, segments, bottom = ladder_gen.design()
    total = top + sum(segments) + bottom
    assert values[31] == pytest.approx(bottom / total, abs=1e-4)
    assert values[0] == pytest.approx(1 - top / total, abs=1e-4)


def test_committed_netlist_is_current():
    assert (ROOT / "cells/ladder/ladder.spice").read_text() == ladder_gen.netlist()
    for output, path in ladder_gen.NODESETS.items():
        assert output.read_text() == ladder_gen.nodeset(path=path)
