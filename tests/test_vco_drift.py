from types import SimpleNamespace

import pytest

from bench import ngspice, ring, vco
from bench.ngspice import BenchError

# coarse code: (fine 0 with integral 0, fine 15 with integral 63)
ENDS = {2: (6.0e9, 4.0e9), 3: (6.9e9, 4.6e9), 4: (8.28e9, 5.52e9)}


def rows(coarse, fine, integ, *frequencies):
    return [{"coarse": coarse, "fine": fine, "integ": integ, "temp_c": temp, "f_hz": f_hz}
            for temp, f_hz in zip((-40.0, 25.0, 125.0), frequencies)]


def test_margin_is_the_range_less_the_step_and_twice_the_drift():
    # coarse 3 spans 50%, its centres are 15% from coarse 2 and 20% from coarse 4, so 5% of drift leaves 20%
    bands = {5.5e9: (3, 7)}
    figures = vco.drift_figures(ENDS, bands, rows(3, 7, 30, 5.5e9, 5.5e9 * 1.05, 5.5e9), {5.5e9: 5.0})
    assert figures["fine_range_pct"] == pytest.approx(50.0)
    assert figures["coarse_step_pct"] == pytest.approx(20.0)
    assert figures["drift_margin_pct"] == pytest.approx(20.0)
    assert figures["drift_pct"] == pytest.approx(5.0)
    assert (figures["drift_margin_coarse"], figures["drift_margin_fine"]) == (3, 7)
    assert (figures["drift_coarse"], figures["drift_fine"], figures["drift_integ"]) == (3, 7, 30)


@pytest.mark.parametrize("drifts", [{5.0e9: 2.0, 6.0e9: 9.0}, {5.0e9: 9.0, 6.0e9: 2.0}])
def test_least_margin_and_worst_drift_in_either_order(drifts):
    bands = {5.0e9: (2, 4), 6.0e9: (3, 7)}
    table = (rows(2, 4, 20, 5.0e9, 5.0e9 * (1 + drifts[5.0e9] / 100), 5.0e9)
             + rows(3, 7, 30, 6.0e9, 6.0e9, 6.0e9 * (1 + drifts[6.0e9] / 100)))
    figures = vco.drift_figures(ENDS, bands, table, drifts)
    worst = max(drifts, key=drifts.get)
    assert figures["drift_pct"] == pytest.approx(9.0)
    assert figures["drift_coarse"] == bands[worst][0]
    # 50% less 15% (coarse 2) or 20% (coarse 3) less 18%
    assert figures["drift_margin_pct"] == pytest.approx(50.0 - (15.0 if worst == 5.0e9 else 20.0) - 18.0)
    assert figures["drift_margin_coarse"] == bands[worst][0]
    assert figures[f"drift_margin_{worst / 1e6:.0f}_pct"] == figures["drift_margin_pct"]


def test_target_without_a_drift_fails():
    with pytest.raises(BenchError, match="no drift"):
        vco.drift_figures(ENDS, {5.0e9: (2, 4), 6.0e9: (3, 7)}, rows(2, 4, 20, 5.0e9, 5.1e9, 5.0e9), {5.0e9: 2.0})


def test_garbled_table_fails():
    with pytest.raises(BenchError):
        vco.drift_figures(ENDS, {5.0e9: (2, 4)}, rows(2, 4, 20, 5.0e9, 0.0, 5.0e9), {5.0e9: 2.0})
    with pytest.raises(BenchError):
        vco.drift_figures({2: (4.0e9, 6.0e9), 3: ENDS[3]}, {5.0e9: (2, 4)}, rows(2, 4, 20, 5.0e9, 5.1e9), {5.0e9: 2.0})


# THE DRIFT BENCH

def model_frequency(codes, temp, drift_per_c):
    period = 160e-12 / (1 + 0.14 * codes.coarse) * (1 + 0.021 * codes.fine + 0.0008 * codes.integ)
    return (1 + drift_per_c * (temp - 25.0)) / period


@pytest.fixture
def bench(monkeypatch):
    state = SimpleNamespace(runs=[], drift_per_c=-0.0003)

    def measure(corner, codes, vprop, name, temp=None, cycles=8, guess=6e9, fitted_start=False):
        temp = corner.temp if temp is None else temp
        state.runs.append((codes, temp))
        return ring.Run(codes, 0.35, model_frequency(codes, temp, state.drift_per_c), 1e-4, 0.5, 10e-12, temp)

    def no_deck(*args, **kwargs):
        raise AssertionError("the drift bench runs ring decks alone")

    monkeypatch.setattr(ring, "measure", measure)
    monkeypatch.setattr(ring, "step_response", no_deck)
    monkeypatch.setattr(vco, "average_capacitances", no_deck)
    monkeypatch.setattr(ngspice.Corner, "from_env", classmethod(lambda cls: SimpleNamespace(name="tt", temp=25.0)))
    return state


def test_drift_bench_prints_the_drift_of_a_known_ring(bench, capsys):
    assert vco.main(["--drift"]) == 0
    printed = ngspice.values(capsys.readouterr().out)
    # the model ring moves by -0.03% a degree, so -40 C and 125 C are 1.0195 and 0.97 of 25 C
    assert printed["drift_pct"] == pytest.approx(100 * (1.0195 / 0.97 - 1), rel=1e-5)
    ends, bands, _ = vco.band_plan(SimpleNamespace(name="tt", temp=25.0))
    coarse = printed["drift_margin_coarse"]
    centres = {code: (fast * slow) ** 0.5 for code, (fast, slow) in ends.items()}
    step = max(100 * (max(centres[coarse], centres[other]) / min(centres[coarse], centres[other]) - 1)
               for other in (coarse - 1, coarse + 1) if other in centres)
    expected = 100 * (ends[coarse][0] / ends[coarse][1] - 1) - step - 2 * printed["drift_pct"]
    assert printed["drift_margin_pct"] == pytest.approx(expected, rel=1e-5)
    for target, (coarse, fine) in bands.items():
        assert printed[f"coarse_{target / 1e6:.0f}"] == coarse and printed[f"fine_{target / 1e6:.0f}"] == fine


def test_drift_bench_makes_no_run_twice(bench):
    vco.main(["--drift"])
    assert len(set(bench.runs)) == len(bench.runs)


@pytest.mark.parametrize("argv", [["--drfit"], ["--drift", "--drift"], ["drift"]])
def test_unknown_option_fails(bench, argv):
    with pytest.raises(BenchError, match="no option but --drift"):
        vco.main(argv)
    assert bench.runs == []
