import math
from types import SimpleNamespace

import pytest

from bench import ring, vco
from bench.ring import Codes
from model import run


def model_frequency(coarse, fine, integ, temp, drift_per_c):
    """A ring whose period grows linearly with the codes and whose frequency moves linearly with temperature."""
    period = 160e-12 / (1 + 0.14 * coarse) * (1 + 0.021 * fine + 0.0008 * integ)
    return (1 + drift_per_c * (temp - 25.0)) / period


@pytest.fixture
def model(monkeypatch):
    """Stands in for ring.measure and counts the runs; drift_per_c sets the model's temperature slope."""
    state = SimpleNamespace(runs=[], drift_per_c=0.0)

    def measure(corner, codes, vprop, name, temp=None, cycles=8, guess=6e9, fitted_start=False):
        temp = corner.temp if temp is None else temp
        state.runs.append((codes, temp))
        frequency = model_frequency(codes.coarse, codes.fine, codes.integ, temp, state.drift_per_c)
        return ring.Run(codes, 0.35, frequency, 1e-4, 0.5, 10e-12, temp)

    monkeypatch.setattr(ring, "measure", measure)
    return state


CORNER = SimpleNamespace(name="tt", temp=25.0)


def test_search_ends_on_the_band_nearest_each_target_in_frequency(model):
    spans = {}
    bands = vco.search_bands(CORNER, spans)
    for target, (coarse, fine) in bands.items():
        mid = run.band_frequency(spans[(coarse, fine)], 32)
        for other in (fine - 1, fine + 1):
            if (coarse, other) in spans:
                assert abs(mid - target) <= abs(run.band_frequency(spans[(coarse, other)], 32) - target)
        assert spans[(coarse, fine)][1] < target < spans[(coarse, fine)][0]


def test_search_measures_the_bands_that_the_logic_tests(model):
    spans = {}
    vco.search_bands(CORNER, spans)
    measured = {codes for codes, _ in model.runs}
    for target in vco.SEARCH_TARGETS:
        coarse, _, tested = vco.logic_search(target, lambda code: run.band_frequency(spans[(code, 8)], 32), 3, True)
        assert all((code, 8) in spans for code in tested)
        _, _, tested = vco.logic_search(target, lambda code: run.band_frequency(spans[(coarse, code)], 32), 4, False)
        assert all(Codes(coarse, code, 0) in measured and Codes(coarse, code, 63) in measured for code in tested)
    assert len(measured) == len(model.runs)


@pytest.mark.parametrize("slope, direction", [(-0.0004, 1), (0.0004, -1)])
def test_ramps_visit_fine_codes_on_the_side_the_drift_needs(model, slope, direction):
    # a ring that slows when hot is faster at -40 C, where the loop needs a higher fine code
    model.drift_per_c = slope
    spans = {}
    bands = vco.search_bands(CORNER, spans)
    rows, drifts, visited = vco.drift_table(CORNER, bands, spans)
    for target, (coarse, fine) in bands.items():
        visited_coarse, codes = visited[target]
        assert visited_coarse == coarse and fine in codes
        cold_side = codes[-1] if direction > 0 else codes[0]
        hot_side = codes[0] if direction > 0 else codes[-1]
        assert direction * (cold_side - fine) >= 2 and direction * (fine - hot_side) >= 2
        assert all((coarse, code) in spans for code in codes)
        ends = sorted((1 + slope * (-65.0), 1 + slope * 100.0))
        assert drifts[target] == pytest.approx(100 * (ends[1] / ends[0] - 1), rel=1e-6)
    temperatures = {row["temp_c"] for row in rows}
    assert temperatures == {-40.0, 25.0, 125.0}
    for row in rows:
        assert row["f_hz"] == pytest.approx(model_frequency(row["coarse"], row["fine"], row["integ"], row["temp_c"], slope))


def test_drift_at_the_corner_end_of_the_range_has_two_temperatures(model):
    model.drift_per_c = -0.0002
    corner = SimpleNamespace(name="slow", temp=125.0)
    spans = {}
    bands = vco.search_bands(corner, spans)
    rows, drifts, _ = vco.drift_table(corner, bands, spans)
    assert {row["temp_c"] for row in rows} == {-40.0, 125.0}
    assert min(drifts.values()) == pytest.approx(100 * (1.013 / 0.98 - 1), rel=1e-6)
