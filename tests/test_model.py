import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amitrim import model, spice, trim

CASES = Path(__file__).parent / "cases"


# the model against the transistor trim near a half step

def test_half_step_die_is_judged_at_the_transistor_code():
    transistors = trim.from_tester(CASES / "model_half_step.csv")
    readings, _ = trim.read_tester(CASES / "model_half_step.csv")
    error, at_code, own = model.agreement(transistors, lambda code: readings[code] - 0.001)
    assert transistors.code == 16
    assert error == pytest.approx(-0.001, abs=1e-9)
    assert at_code == pytest.approx(0.9953, abs=1e-9)
    # the model's own search parts from the transistors by a whole code, 6.5 mV away
    assert own.code == 17
    assert own.vout - transistors.vout == pytest.approx(0.006472, abs=1e-6)


def test_half_step_die_with_a_high_model_keeps_the_code():
    transistors = trim.from_tester(CASES / "model_half_step.csv")
    readings, _ = trim.read_tester(CASES / "model_half_step.csv")
    error, _, own = model.agreement(transistors, lambda code: readings[code] + 0.001)
    assert error == pytest.approx(0.001, abs=1e-9)
    assert own.code == 16


# fits with known answers

def test_core_terms_recover_a_known_curve():
    temps = [0, 10, 20, 27, 40, 55, 70]
    kelvin = np.array(temps) + 273.15
    levels = 0.70 + 150e-6 * kelvin + 400e-9 * (kelvin - model.TNOM) ** 2
    vth0, slope, curvature, residual = model.core_terms(temps, levels)
    assert vth0 == pytest.approx(0.70, abs=1e-7)
    assert slope == pytest.approx(150e-6, rel=1e-5)
    assert curvature == pytest.approx(400e-9, rel=1e-5)
    assert residual < 1e-9


def test_core_terms_sign_of_a_falling_core():
    temps = [0, 20, 40, 70]
    levels = [0.75 - 2e-4 * temp for temp in temps]
    vth0, slope, curvature, _ = model.core_terms(temps, levels)
    assert slope == pytest.approx(-2e-4, rel=1e-6)
    assert vth0 == pytest.approx(0.75 + 2e-4 * 273.15, abs=1e-6)
    assert curvature == pytest.approx(0, abs=1e-12)


def test_core_terms_refuse_too_few_points():
    with pytest.raises(spice.SpiceError):
        model.core_terms([0, 27, 70], [0.7, 0.7, 0.7])
    with pytest.raises(spice.SpiceError):
        model.core_terms([0, 27, 27, 70], [0.7, 0.7, 0.7, 0.7])


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_terms_known_gain_and_offset(order):
    loop_gain, offset = 5000.0, 0.6e-3
    points = [(vref, vref / loop_gain - offset) for vref in (0.94, 1.06)][::order]
    fitted_gain, fitted_offset = model.buffer_terms(*points)
    assert fitted_gain == pytest.approx(loop_gain, rel=1e-6)
    assert fitted_offset == pytest.approx(offset, abs=1e-9)


def test_buffer_terms_refuse_an_error_that_falls():
    with pytest.raises(spice.SpiceError):
        model.buffer_terms((0.94, 1e-4), (1.06, 0.5e-4))
    with pytest.raises(spice.SpiceError):
        model.buffer_terms((1.0, 1e-4), (1.0, 2e-4))


# the compiled model against its own equation

def fitted(**changes):
    values = dict(vth0=0.70, slope=150e-6, curvature=400e-9, line=4e-3, gains=[1.2 * 1.0075 ** code for code in range(32)],
                  offset=0.5e-3, loop_gain=3000.0, rout=2e6, iq=0.6e-6, iq_line=20e-9)
    return model.Fit(**(values | changes))


def run_compiled(tmp_path, fit, en):
    """The compiled model at code 19, 50 C and 1.5 V with 2 uA of load, en at the given level."""
    osdi = tmp_path / "amitrimref.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(model.ROOT / "model/amitrimref.va")], check=True,
                   capture_output=True)
    (tmp_path / "card.spice").write_text(fit.card())
    # code 19 on the pins, t0 the least significant bit
    (tmp_path / "deck.sp").write_text(f"""* model check
.control
pre_osdi {osdi}
.endc
.include {tmp_path / 'card.spice'}
.temp 50
vsupply vdd 0 1.5
vt0 t0 0 1.5
vt1 t1 0 1.5
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 1.5
ven en 0 {en}
nmacro vdd 0 vref t0 t1 t2 t3 t4 en vref_ok amitrimref_fit
iload vref 0 2u
.control
op
print v(vref) v(vref_ok) i(vsupply)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True,
                          env=spice.environment(), cwd=tmp_path)
    names = ("v(vref)", "v(vref_ok)", "i(vsupply)")
    values = {name: float(value) for name, value in
              (line.replace(" ", "").split("=") for line in done.stdout.split("\n") if line.startswith(names))}
    assert len(values) == 3, done.stdout + done.stderr
    return values


@pytest.mark.parametrize("en", [1.5, 0.8])
def test_compiled_model_follows_its_equation(tmp_path, en):
    fit = fitted()
    values = run_compiled(tmp_path, fit, en=en)
    gain = fit.gains[19]
    vcore = fit.vcore(50.0, 1.5)
    closed = fit.rout / (1 + fit.loop_gain / gain)
    expected = gain * (vcore + fit.offset) / (1 + gain / fit.loop_gain) - 2e-6 * closed
    assert values["v(vref)"] == pytest.approx(expected, abs=1e-7)
    assert values["v(vref_ok)"] == pytest.approx(1.5, abs=1e-9)
    assert -values["i(vsupply)"] == pytest.approx(0.6e-6 + 20e-9 * (1.5 - 1.8), rel=1e-6)


@pytest.mark.parametrize("en", [0, 0.7])
def test_compiled_model_powered_down(tmp_path, en):
    """en below half of vdd: vref is driven to vss through the closed-loop resistance, vref_ok low, leakage alone."""
    fit = fitted()
    values = run_compiled(tmp_path, fit, en=en)
    closed = fit.rout / (1 + fit.loop_gain / fit.gains[19])
    assert values["v(vref)"] == pytest.approx(-2e-6 * closed, abs=1e-9)
    assert values["v(vref_ok)"] == pytest.approx(0, abs=1e-9)
    assert -values["i(vsupply)"] == pytest.approx(1e-9, rel=1e-6)


def test_a_missing_extracted_block_names_the_command(monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", {"buffer": "build/extracted/no_such_block.spice"})
    with pytest.raises(spice.SpiceError, match=r"no_such_block.spice; run 'make extracted'"):
        spice.netlist(extracted=True)


# supply current from a settled transient

def resistor(tmp_path):
    (tmp_path / "resistor.sp").write_text("* 3 MOhm on 1.8 V\nvsupply vdd 0 1.8\nrload vdd 0 3meg\ncload vdd 0 1p\n.end\n")
    return spice.Session(tmp_path / "resistor.sp", tmp_path / "resistor.log")


def test_settled_current_of_a_resistor(tmp_path):
    with resistor(tmp_path) as session:
        session.command("op")
        current, level = model.settled(session, ["i(vsupply)", "v(vdd)"], lambda: True)
    assert -current == pytest.approx(0.6e-6, rel=1e-6)
    assert level == pytest.approx(1.8, abs=1e-9)


def test_settled_refuses_a_circuit_that_left_its_point(tmp_path):
    with resistor(tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="left its operating point"):
            model.settled(session, ["i(vsupply)"], lambda: False)


@pytest.mark.parametrize("expression", ["i(vmissing)", "v(vdd"])
def test_settled_refuses_a_missing_or_garbled_vector(tmp_path, expression):
    with resistor(tmp_path) as session:
        with pytest.raises(spice.SpiceError):
            model.settled(session, [expression], lambda: True)


def test_supply_error_is_signed_against_the_transistors():
    assert model.supply_error(0.72e-6, 0.70e-6) == pytest.approx(100 * 0.02 / 0.70, rel=1e-9)
    assert model.supply_error(0.68e-6, 0.70e-6) == pytest.approx(-100 * 0.02 / 0.70, rel=1e-9)


@pytest.mark.parametrize("model_supply, transistors", [(0.7e-6, 0.0), (0.7e-6, -0.7e-6), (0.0, 0.7e-6),
                                                       (math.nan, 0.7e-6), (0.7e-6, math.nan)])
def test_supply_error_refuses_a_current_that_is_not_drawn(model_supply, transistors):
    with pytest.raises(spice.SpiceError):
        model.supply_error(model_supply, transistors)


# the buffer's block deck against the macro

BIAS = {"bias_p": 1.1948, "bias_n": 0.9762, "gate_p": 1.4846, "gate_n": 0.4556}


def test_state_miss_names_the_furthest_node():
    node, miss = model.state_miss(BIAS, BIAS | {"gate_p": 1.4776, "gate_n": 0.4550})
    assert node == "gate_p"
    assert miss == pytest.approx(7e-3, abs=1e-9)


@pytest.mark.parametrize("block, macro", [(BIAS, {}), (BIAS, {"bias_p": 1.1948}), (BIAS, BIAS | {"load": 1.47}),
                                          ({}, {})])
def test_state_miss_refuses_other_nodes(block, macro):
    with pytest.raises(spice.SpiceError):
        model.state_miss(block, macro)


class FakeBench:
    def __init__(self, *args):
        pass

    def close(self):
        pass


class FakeModel:
    """The model bench at 1.0075 a code from 0.9 V at code 8, drawing 0.71 uA."""

    def __init__(self, *args):
        pass

    def measure(self, code):
        return 0.9 * 1.0075 ** (code - 8)

    def supply(self, code):
        return 0.71e-6

    def close(self):
        pass


def fake_compare(monkeypatch, tmp_path, macro_state):
    transistors = trim.Trim(code=22, vout=0.9 * 1.0075 ** 14, step=1.0075, guess=22)
    monkeypatch.setattr(model, "fit", lambda *args: fitted(state=dict(BIAS)))
    monkeypatch.setattr(model.trimsim, "Bench", FakeBench)
    monkeypatch.setattr(model.trimsim, "trim_on", lambda bench, log: transistors)
    monkeypatch.setattr(model, "macro_supply", lambda bench, code: (0.70e-6, macro_state))
    monkeypatch.setattr(model, "ModelBench", FakeModel)
    lines = []
    model.compare(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", log=lines.append)
    return dict(line.split(" = ") for line in lines)


def test_compare_prints_both_supply_currents(monkeypatch, tmp_path):
    figures = fake_compare(monkeypatch, tmp_path, BIAS | {"bias_n": 0.9772})
    assert figures["supply_ua"] == "0.7000"
    assert figures["model_supply_ua"] == "0.7100"
    assert figures["supply_error_pct"] == "1.429"
    assert figures["buffer_state_mv"] == "-1.000"
    assert figures["code"] == "22"


def test_compare_refuses_a_buffer_deck_in_another_state(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="gate_p -6.0 mV from the macro's"):
        fake_compare(monkeypatch, tmp_path, BIAS | {"gate_p": 1.4906})
