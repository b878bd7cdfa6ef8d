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


def test_compiled_model_follows_its_equation(tmp_path):
    osdi = tmp_path / "amitrimref.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(model.ROOT / "model/amitrimref.va")], check=True,
                   capture_output=True)
    fit = fitted()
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
nmacro vdd 0 vref t0 t1 t2 t3 t4 amitrimref_fit
iload vref 0 2u
.control
op
print v(vref) i(vsupply)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True,
                          env=spice.environment(), cwd=tmp_path)
    values = dict(line.replace(" ", "").split("=") for line in done.stdout.split("\n") if line.startswith(("v(vref)", "i(vsupply)")))
    assert len(values) == 2, done.stdout + done.stderr
    gain = fit.gains[19]
    vcore = fit.vcore(50.0, 1.5)
    closed = fit.rout / (1 + fit.loop_gain / gain)
    expected = gain * (vcore + fit.offset) / (1 + gain / fit.loop_gain) - 2e-6 * closed
    assert float(values["v(vref)"]) == pytest.approx(expected, abs=1e-7)
    assert -float(values["i(vsupply)"]) == pytest.approx(0.6e-6 + 20e-9 * (1.5 - 1.8), rel=1e-6)


def test_a_missing_extracted_block_names_the_command(monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", {"buffer": "build/extracted/no_such_block.spice"})
    with pytest.raises(spice.SpiceError, match=r"no_such_block.spice; run 'make extracted'"):
        spice.netlist(extracted=True)
