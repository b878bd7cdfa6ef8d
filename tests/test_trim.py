import math
import subprocess
import sys

import pytest

from amitrim import trim

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def geometric(v16, ratio=1.0075):
    return {code: v16 * ratio ** (code - 16) for code in range(32)}


def test_known_ladder_gives_known_code():
    # 0.97 V at mid-scale needs ln(1/0.97)/ln(1.0075) = 4.08 steps up
    readings = geometric(0.97)
    result = trim.search(readings.__getitem__)
    assert result.code == 20
    assert result.vout == pytest.approx(0.97 * 1.0075 ** 4, abs=1e-9)
    assert result.step == pytest.approx(1.0075, abs=1e-9)
    assert sorted(result.readings) == [8, 19, 20, 21, 24]


def test_high_output_trims_down():
    result = trim.search(geometric(1.05).__getitem__)
    assert result.code == 16 - round(math.log(1.05) / math.log(1.0075))
    assert abs(result.vout - 1) < 0.00375


def test_reversed_code_direction_is_refused():
    readings = {code: 0.97 * 1.0075 ** (16 - code) for code in range(32)}
    with pytest.raises(trim.TrimError, match="rise with the code"):
        trim.search(readings.__getitem__)


def test_pick_prefers_the_upper_neighbour():
    # the step from codes 8 and 24 points at code 20, but the string is bent there
    readings = geometric(0.97)
    readings[20], readings[21] = 0.9960, 0.9990
    assert trim.search(readings.__getitem__).code == 21


def test_pick_prefers_the_lower_neighbour():
    readings = geometric(0.97)
    readings[19], readings[20] = 1.0010, 1.0040
    assert trim.search(readings.__getitem__).code == 19


def test_search_stays_inside_the_codes():
    # 0.85 V at mid-scale reaches only 0.952 V at code 31, so the die is rejected
    readings = geometric(0.85)
    result = trim.search(readings.__getitem__)
    assert result.code == 31
    assert sorted(result.readings) == [8, 24, 30, 31]
    assert result.vout == pytest.approx(0.85 * 1.0075 ** 15, abs=1e-9)
    assert not result.accepted
    assert "outside 0.990 V to 1.010 V" in result.verdict()


def test_high_die_is_rejected_at_code_0():
    result = trim.search(geometric(1.030 * 1.0075 ** 16).__getitem__)
    assert (result.code, round(result.vout, 6)) == (0, 1.030)
    assert not result.accepted


def run_tester(name):
    return subprocess.run([sys.executable, "-m", "amitrim.cli", "trim-tester", "--csv", str(CASES / name)],
                          cwd=CASES.parent.parent, capture_output=True, text=True)


@pytest.mark.parametrize("name, code, volts", [("tester_reject_low.csv", 31, "0.962000"),
                                               ("tester_reject_high.csv", 0, "1.030000"),
                                               ("tester_just_outside.csv", 20, "0.989900")])
def test_rejected_die_exits_non_zero(name, code, volts):
    done = run_tester(name)
    assert done.returncode != 0
    assert f"code = {code}\n" in done.stdout and f"vout = {volts}\n" in done.stdout
    assert f"rejected: the best code {code} reads {volts} V, outside 0.990 V to 1.010 V" in done.stderr


@pytest.mark.parametrize("name, volts", [("tester_edge_low.csv", "0.990000"), ("tester_edge_high.csv", "1.010000")])
def test_die_exactly_at_an_edge_is_trimmed(name, volts):
    done = run_tester(name)
    assert done.returncode == 0, done.stderr
    assert f"trimmed: code 20 reads {volts} V" in done.stdout


def test_tester_file_asks_for_the_codes_it_lacks():
    with pytest.raises(trim.NeedCodes) as need:
        trim.from_tester(CASES / "tester_first_pass.csv")
    assert need.value.codes == [19, 20, 21]


def test_tester_file_gives_the_code():
    result = trim.from_tester(CASES / "tester_complete.csv")
    assert (result.code, result.vout) == (20, 0.99942)
    assert result.accepted
    done = run_tester("tester_complete.csv")
    assert done.returncode == 0 and "trimmed: code 20 reads 0.999420 V" in done.stdout


def test_missing_tester_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="can't read"):
        trim.from_tester(tmp_path / "absent.csv")


def test_garbled_tester_line_is_named():
    with pytest.raises(trim.TrimError, match=r"tester_garbled.csv:3"):
        trim.from_tester(CASES / "tester_garbled.csv")


def test_out_of_range_reading_is_named():
    with pytest.raises(trim.TrimError, match=r"tester_out_of_range.csv:2: 3.3 V is outside"):
        trim.from_tester(CASES / "tester_out_of_range.csv")


def test_readings_that_fall_with_the_code_are_refused():
    with pytest.raises(trim.TrimError, match=r"not monotonic"):
        trim.from_tester(CASES / "tester_not_monotonic.csv")


class FakeBench:
    """Stands in for the ngspice session: readings of one die, and the code last set."""

    def __init__(self, readings):
        self.die = readings
        self.readings = {}
        self.code = None

    def measure(self, code):
        self.readings[code] = self.die[code]
        return self.die[code]

    def operating_point(self, setup):
        self.code = int(setup.split("code=")[1].split()[0])

    def levels(self):
        return 0.7, 0.7, self.die[self.code]


def test_trim_bench_prints_a_reject_as_figures():
    from amitrim import trimsim
    lines = []
    result = trimsim.trim_on(FakeBench(geometric(0.85)), log=lines.append)
    assert not result.accepted
    assert "rejected = 1" in lines and "code = 31" in lines
    assert f"vout = {0.85 * 1.0075 ** 15:.6f}" in lines
    lines.clear()
    trimsim.trim_on(FakeBench(geometric(0.97)), log=lines.append)
    assert "rejected = 0" in lines and "code = 20" in lines
