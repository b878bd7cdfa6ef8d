from pathlib import Path

import numpy as np
import pytest

from amitrim import model, trim, yields

CASES = Path(__file__).parent / "cases"


def fit(vth0=0.747, slope=1.5e-6, offset=0.0, loop_gain=4000.0, ladder=1.0):
    gains = [ladder * 1.337 * 1.0075 ** (code - 16) for code in range(32)]
    return model.Fit(vth0=vth0, slope=slope, curvature=4e-7, line=4.6e-3, gains=gains, offset=offset,
                     loop_gain=loop_gain, rout=1e5, iq=6e-7, iq_line=1e-8)


def correlated_deviations(count=20, seed=3):
    rng = np.random.default_rng(seed)
    mixing = np.array([[2e-3, 0, 0], [-1.5e-6, 1e-6, 0], [4e-4, 0, 3e-4]])
    return rng.standard_normal((count, 3)) @ mixing.T


# drawing the model samples

def test_draw_recovers_the_sample_covariance():
    deviation = correlated_deviations()
    nominal = np.array([0.75, 1.5e-6, 0.0])
    target = deviation.T @ deviation / (len(deviation) - 1)
    drawn = yields.draw(nominal, deviation, 200_000, np.random.default_rng(7))
    found = np.cov(drawn.T)
    assert np.diag(found) == pytest.approx(np.diag(target), rel=0.02)
    scale = np.sqrt(np.outer(np.diag(target), np.diag(target)))
    assert np.abs(found / scale - target / scale).max() < 0.01
    assert np.all(np.abs(drawn.mean(axis=0) - nominal) < 5 * np.sqrt(np.diag(target) / len(drawn)))


def test_fixed_seed_gives_the_same_draw():
    nominal = fit()
    fits = [fit(vth0=0.747 + 0.004 * side, offset=0.001 * side, ladder=1 + 0.001 * side) for side in (-1, 1, 2)]
    first = yields.draw_fits(nominal, fits, 50, (1, 0))
    again = yields.draw_fits(nominal, fits, 50, (1, 0))
    other = yields.draw_fits(nominal, fits, 50, (1, 1))
    assert [sample.card() for sample in first] == [sample.card() for sample in again]
    assert first[0].vth0 != other[0].vth0


def test_blocks_are_drawn_apart_and_keep_their_own_correlation():
    # every seed moves the core and the buffer together, which a block-wise draw must not carry over
    shifts = np.linspace(-1, 1, 20)
    fits = [fit(vth0=0.747 + 0.005 * shift, slope=1.5e-6 - 2e-6 * shift, offset=0.002 * shift) for shift in shifts]
    samples = yields.draw_fits(fit(), fits, 5000, (1, 0))
    vth0 = np.array([sample.vth0 for sample in samples])
    slope = np.array([sample.slope for sample in samples])
    offset = np.array([sample.offset for sample in samples])
    assert abs(np.corrcoef(vth0, offset)[0, 1]) < 0.06
    assert np.corrcoef(vth0, slope)[0, 1] == pytest.approx(-1, abs=1e-9)
    assert np.std(offset, ddof=1) == pytest.approx(0.002 * np.sqrt(np.sum(shifts ** 2) / 19), rel=0.05)
    assert all(len(sample.gains) == 32 for sample in samples)


def test_a_spread_needs_two_finite_fits_of_the_same_size():
    with pytest.raises(yields.YieldError):
        yields.deviations([0.75, 1e-6], [])
    with pytest.raises(yields.YieldError):
        yields.deviations([0.75, 1e-6], [[0.76, 1e-6]])
    with pytest.raises(yields.YieldError):
        yields.deviations([0.75, 1e-6], [[0.76, 1e-6], [0.74, float("nan")]])
    with pytest.raises(yields.YieldError):
        yields.deviations([0.75, 1e-6], [[0.76, 1e-6], [0.74]])
    with pytest.raises(yields.YieldError):
        yields.draw([0.75], np.zeros((1, 1)), 10, np.random.default_rng(1))


# drift and yield

def test_box_drift_of_a_line():
    temps = np.arange(0, 71)
    rising = 1.0 + 10e-6 * temps
    # 0.7 mV over 70 C on a mean of 1.00035 V
    assert yields.box_drift(temps, rising) == pytest.approx(9.99650, abs=1e-4)
    assert yields.box_drift(temps, rising[::-1]) == pytest.approx(9.99650, abs=1e-4)
    assert yields.box_drift(temps[:36], rising[:36]) == pytest.approx(9.99825, abs=1e-4)


def test_box_drift_of_a_bowl_per_column():
    temps = [0, 35, 70]
    curves = np.array([[1.0007, 0.5], [1.0, 0.5], [1.0007, 0.5007]])
    drift = yields.box_drift(temps, curves)
    assert drift[0] == pytest.approx(9.99534, abs=1e-4)
    assert drift[1] == pytest.approx(19.9907, abs=1e-3)


def test_box_drift_refuses_bad_curves():
    with pytest.raises(yields.YieldError):
        yields.box_drift([0, 70], [1.0, 1.0, 1.0])
    with pytest.raises(yields.YieldError):
        yields.box_drift([0], [1.0])
    with pytest.raises(yields.YieldError):
        yields.box_drift([0, 35, 70], [1.0, float("nan"), 1.0])
    with pytest.raises(yields.YieldError):
        yields.box_drift([0, 70], [-1.0, -1.0])


def test_yield_counts_both_window_edges():
    assert yields.accepted_count([0.990, 1.010, 1.0]) == 3
    assert yields.accepted_count([0.98999, 1.01001]) == 0
    assert yields.accepted_count([0.990, float("nan"), 1.01001, 0.9899]) == 1
    assert yields.accepted_count([]) == 0


def test_sigma_interval_of_twenty_samples():
    # chi-square quantiles of 19 degrees of freedom: 8.907 and 32.852
    low, high = yields.sigma_interval(1.0, 20)
    assert low == pytest.approx(0.7605, rel=0.01)
    assert high == pytest.approx(1.4605, rel=0.01)


def test_agreement_says_which_way():
    row = {"corner": "tt", "untrimmed_sigma_pct_model": 0.9, "untrimmed_sigma_pct_transistors": 0.85,
           "transistor_count": 20, "trimmed_min_v": 0.996, "trimmed_max_v": 1.004,
           "transistor_trimmed_min_v": 0.997, "transistor_trimmed_max_v": 1.003}
    assert yields.agreement(row).startswith("They agree")
    assert yields.agreement(row | {"untrimmed_sigma_pct_model": 1.5}).startswith("They do not agree")
    assert yields.agreement(row | {"transistor_trimmed_max_v": 1.0045}).startswith("They do not agree")


# the search in rounds, with readings from a known ladder in place of ngspice

def test_rounds_trim_each_sample_like_the_search(monkeypatch, tmp_path):
    mid = [0.97, 1.05, 1.0]
    levels = {(index, code): volts * 1.0075 ** (code - 16) for index, volts in enumerate(mid) for code in range(32)}
    rounds = []

    def fake_run(folder, title, cards, vdd, instances, analysis, environment):
        rounds.append(sorted(instances))
        return {f"v({yields.node(*pair)})": np.array([levels[pair]]) for pair in instances}

    monkeypatch.setattr(yields, "run_model", fake_run)
    samples = [fit() for _ in mid]
    results, untrimmed, _ = yields.trim_models(tmp_path, samples, 1.8, {}, log=lambda line: None)
    assert len(rounds) == 2
    assert {code for _, code in rounds[0]} == {8, 16, 24}
    for index, volts in enumerate(mid):
        expected = trim.search(lambda code: levels[index, code])
        assert (results[index].code, results[index].vout) == (expected.code, expected.vout)
        assert untrimmed[index] == volts
    assert [result.code for result in results] == [20, 9, 16]


def test_a_sample_that_the_search_refuses_is_kept_as_a_reject(monkeypatch, tmp_path):
    def fake_run(folder, title, cards, vdd, instances, analysis, environment):
        # the second sample falls with the code
        return {f"v({yields.node(index, code)})": np.array([1.0 + (-1) ** index * 0.001 * (code - 16)])
                for index, code in instances}

    monkeypatch.setattr(yields, "run_model", fake_run)
    results, _, _ = yields.trim_models(tmp_path, [fit(), fit()], 1.8, {}, log=lambda line: None)
    assert results[0] is not None and results[1] is None


# ngspice output

def test_raw_file_is_read():
    plot = yields.read_raw(CASES / "yield_op_raw.txt")[-1]
    assert plot["v(vref_0_8)"][0] == pytest.approx(0.941367475479384)
    assert plot["v(vref_0_24)"][0] == pytest.approx(1.062474500106938)
    assert sorted(plot) == ["v(vdd)", "v(vref_0_24)", "v(vref_0_8)"]


@pytest.mark.parametrize("name", ["yield_garbled_raw.txt", "yield_short_raw.txt", "yield_empty_raw.txt",
                                  "yield_absent_raw.txt"])
def test_bad_raw_file_fails(name):
    with pytest.raises(yields.YieldError):
        yields.read_raw(CASES / name)

