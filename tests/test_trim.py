import math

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
    readings = geometric(0.85)
    result = trim.search(readings.__getitem__)
    assert result.code == 31
    assert sorted(result.readings) == [8, 24, 30, 31]


def test_tester_file_asks_for_the_codes_it_lacks():
    with pytest.raises(trim.NeedCodes) as need:
        trim.from_tester(CASES / "tester_first_pass.csv")
    assert need.value.codes == [19, 20, 21]


def test_tester_file_gives_the_code():
    result = trim.from_tester(CASES / "tester_complete.csv")
    assert (result.code, result.vout) == (20, 0.99942)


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
