import json
import shutil

import numpy as np
import pytest

from amitrim import datasheet
from amitrim.datasheet import DatasheetError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def step_response(droop, overshoot):
    """vref at 1 V, a 5 uA load from 100 us to 300 us, a dip of droop that recovers to 10 mV low under load, and an
    overshoot that decays after the release."""
    index = np.arange(5001)
    time = 0.1e-6 * index
    during = (index >= 1000) & (index < 3000)
    after = index >= 3000
    load = np.where(during, 5e-6, 0)
    vref = np.ones_like(time)
    vref[during] = 0.99 - (droop - 0.01) * np.exp(-(index[during] - 1000) / 50)
    vref[after] = 1 + overshoot * np.exp(-(index[after] - 3000) / 50)
    return time, vref, load


def test_load_step_gives_droop_and_overshoot():
    step = datasheet.load_step(*step_response(0.185, 0.148))
    assert step.level == pytest.approx(1.0, abs=1e-12)
    assert step.droop == pytest.approx(0.185, abs=1e-9)
    assert step.overshoot == pytest.approx(0.148, abs=1e-9)
    assert step.final == pytest.approx(1.0, abs=1e-9)


def test_output_that_rises_under_load_gives_a_negative_droop():
    time, vref, load = step_response(0.05, 0.02)
    rising = 2 - vref
    step = datasheet.load_step(time, rising, load)
    assert step.droop == pytest.approx(-0.01, abs=1e-9)
    assert step.overshoot == pytest.approx(0, abs=1e-9)


def test_two_load_pulses_are_refused():
    time, vref, load = step_response(0.1, 0.02)
    load[(time >= 400e-6) & (time < 410e-6)] = 5e-6
    with pytest.raises(DatasheetError, match="one load pulse"):
        datasheet.load_step(time, vref, load)


def test_window_outside_the_record_is_refused():
    time, vref, load = step_response(0.1, 0.02)
    with pytest.raises(DatasheetError, match="outside the record"):
        datasheet.load_step(time, vref, load, window=150e-6)


@pytest.mark.parametrize("values", [[0.99, 1.00, 1.01], [1.01, 1.00, 0.99]])
def test_spread_of_known_values(values):
    result = datasheet.spread(values)
    assert result.mean == pytest.approx(1.0, abs=1e-12)
    assert result.three_sigma_pct == pytest.approx(3.0, abs=1e-9)
    assert (result.low, result.high) == (0.99, 1.01)


def test_spread_needs_two_values():
    with pytest.raises(DatasheetError, match="at least two"):
        datasheet.spread([1.0])


def test_wrdata_with_repeated_headers():
    data = datasheet.read_wrdata(CASES / "datasheet_sweep.dat")
    assert list(data["temp_c"]) == [0, 35, 70]
    assert list(data["v(vref)"]) == [1.0006, 1.0004, 1.0015]


def test_wrdata_row_of_the_wrong_width_is_named(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text((CASES / "datasheet_sweep.dat").read_text() + " 1.8 70\n")
    with pytest.raises(DatasheetError, match=r"short.dat:7: 2 numbers under 3 names"):
        datasheet.read_wrdata(path)


def test_run_rows_are_paired_with_their_values():
    run = datasheet.read_run(CASES / "datasheet_run")
    assert [name for _, name, _ in run.rows] == ["vout_trimmed", None, "phase_margin"]
    assert run.extracted and run.verdict == "OPEN"
    table = datasheet.electrical_table(run)
    assert "| tt, slow, fast, 27 C, 1.8 V | 0.99738 | 1.0003 | 1.0022 | 0.99 to 1.01 | V | extracted |" in table
    assert "| tt, slow, fast, load 0 and 5 uA | 77.785 | 81.367 and 115.28 | 115.33 | at least 45 |" in table
    assert datasheet.unmet(run) == ["Verilog-A model against the transistors, trimmed output at 27 C (not measured)"]


def test_a_block_left_as_schematic_is_not_called_extracted(monkeypatch):
    real = json.loads

    def buffer_from_sheet(text):
        report = real(text)
        report["checks"]["spec"]["notes"] = ["buffer: simulated from the SPICE netlist, with no layout extracted"]
        return report

    monkeypatch.setattr(datasheet.json, "loads", buffer_from_sheet)
    run = datasheet.read_run(CASES / "datasheet_run")
    assert not run.extracted
    assert "| V | schematic |" in datasheet.electrical_table(run)


def test_missing_values_file_names_the_command():
    with pytest.raises(DatasheetError, match=r"values.csv is missing.*signoff run signoff/amitrimref.toml"):
        datasheet.read_run(CASES / "datasheet_no_values")


def test_garbled_table_row_is_named():
    with pytest.raises(DatasheetError, match=r"table.md:5: 6 cells, expected 8"):
        datasheet.read_run(CASES / "datasheet_garbled")


def test_missing_run_folder_names_the_command(tmp_path):
    with pytest.raises(DatasheetError, match="make test"):
        datasheet.read_run(tmp_path / "absent")


def test_values_that_do_not_match_the_table_are_refused(tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    values = tmp_path / "run/spec/values.csv"
    values.write_text(values.read_text().replace("0.997375", "0.98"))
    with pytest.raises(DatasheetError, match="spans 0.99738 to 1.0022, but the values of vout_trimmed"):
        datasheet.read_run(tmp_path / "run")


def test_missing_yield_record_names_make_yield(tmp_path):
    with pytest.raises(DatasheetError, match="'make yield'"):
        datasheet.yield_headline(tmp_path / "yield.md")


def test_configured_rows_of_an_extracted_run_read_as_extracted():
    run = datasheet.read_run(CASES / "datasheet_run")
    assert datasheet.source(run, [{"netlist": "configured"}]) == "extracted"
    with pytest.raises(DatasheetError, match="netlist kind it does not explain: layout"):
        datasheet.source(run, [{"netlist": "layout"}])


POWER = CASES / "datasheet_power"


def test_dips_read_in_the_deck_order():
    found = datasheet.dips(POWER / "spec/brownout/tt/run.log")
    assert [entry[0] for entry in found] == datasheet.DIPS
    assert found[0] == ("0 V, 50 us", True, 99.9, True, 0.25)
    assert found[5] == ("1.4 V, 50 us", False, 6.05, False, None)
    assert found[8] == ("1.2 V, 5 us", False, 3.51, True, None)


def test_a_brownout_log_missing_dips_is_refused():
    with pytest.raises(DatasheetError, match="7 dip lines"):
        datasheet.dips(POWER / "short.log")


def test_bench_runs_by_corner_and_sample():
    runs = datasheet.bench_runs(POWER, "sense", ("trip_v", "hysteresis_mv"))
    assert set(runs) == {("slow", None), ("slow", 1), ("slow", 2)}
    assert runs["slow", 1][0]["trip_v"] == pytest.approx(1.4201)


def test_a_run_that_prints_no_figure_is_refused():
    with pytest.raises(DatasheetError, match="slow_sample_2/run.log prints no release_v"):
        datasheet.bench_runs(POWER, "sense", ("trip_v", "release_v"))


def test_a_bench_with_no_runs_is_refused():
    with pytest.raises(DatasheetError, match="no run of the loop bench"):
        datasheet.bench_runs(POWER, "loop", ("pm_deg",))
