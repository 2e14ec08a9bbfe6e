from types import SimpleNamespace

import pytest

from bench import noise, ring, vco
from bench.ring import Codes

# the bias cell's level at the corner, off the tuning curve's points
VCM = 0.3584


def frequency(codes, vprop, temp):
    period = 160e-12 / (1 + 0.14 * codes.coarse) * (1 + 0.021 * codes.fine + 0.0008 * codes.integ)
    return (1 - 0.0003 * (temp - 25.0)) * (1 + 0.08 * (vprop - 0.35)) / period


@pytest.fixture
def bench(monkeypatch):
    state = SimpleNamespace(runs=[], noise_codes=None)

    def measure(corner, codes, vprop, name, temp=None, cycles=8, guess=6e9, settle_closed=False, fitted_start=False):
        temp = corner.temp if temp is None else temp
        level = VCM if vprop is None else vprop
        state.runs.append((codes, level, temp))
        return ring.Run(codes, level, frequency(codes, level, temp), 1e-4 * (1 + codes.fine), 0.5, 10e-12, temp)

    def step(corner, codes, low, high, delay, name, temp=None, guess=6e9):
        state.runs.append((codes, "step", corner.temp))
        return frequency(codes, low, 25.0), frequency(codes, low + 0.9 * (high - low), 25.0), low, high

    def measured(corner, codes):
        state.noise_codes = codes
        return {"readings": {"kvco_hz_per_v": 4.5e8}}

    monkeypatch.setattr(ring, "measure", measure)
    monkeypatch.setattr(ring, "step_response", step)
    monkeypatch.setattr(noise, "measured", measured)
    state.corner = SimpleNamespace(name="tt", temp=25.0)
    return state


def test_no_ring_run_is_made_twice(bench):
    vco.ring_entries(bench.corner)
    assert len(set(bench.runs)) == len(bench.runs)


def test_drift_rows_belong_to_the_ramp_targets_alone(bench):
    entries = vco.ring_entries(bench.corner)
    spans = {(band["coarse"], band["fine"]): (band["f_integ0_hz"], band["f_integ63_hz"]) for band in entries["bands"]}
    held = {}
    for target in vco.SEARCH_TARGETS:
        band = vco.search_bands(bench.corner, dict(spans), (target,))[target]
        held[target] = Codes(*band, vco.measure.integral_count(target, spans[band]))
    rows = {(row["coarse"], row["fine"], row["integ"]) for row in entries["drift"]}
    for target, codes in held.items():
        assert ((codes.coarse, codes.fine, codes.integ) in rows) == (target in vco.RAMP_TARGETS)
    assert 5.5e9 not in vco.RAMP_TARGETS and 6.0e9 in vco.RAMP_TARGETS
    assert {row["temp_c"] for row in entries["drift"]} == {-40.0, 25.0, 125.0}


def test_static_gain_is_the_noise_benchs_and_power_the_held_run(bench):
    entries = vco.ring_entries(bench.corner)
    static = entries["kvco_static_hz_per_v"]
    codes = Codes(static["coarse"], static["fine"], static["integ"])
    assert bench.noise_codes == codes
    assert static["value"] == 4.5e8
    assert entries["power_w"] == pytest.approx(1e-4 * (1 + codes.fine))
    assert (codes, VCM, 25.0) in bench.runs
    assert entries["kvco_loop_hz_per_v"]["value"] == pytest.approx(
        (frequency(codes, 0.39, 25.0) - frequency(codes, 0.3, 25.0)) / 0.1)


def test_power_is_run_at_vcm_where_six_gigahertz_has_no_ramp(bench, monkeypatch):
    monkeypatch.setattr(vco, "RAMP_TARGETS", (5.0e9, 6.5e9))
    entries = vco.ring_entries(bench.corner)
    static = entries["kvco_static_hz_per_v"]
    codes = Codes(static["coarse"], static["fine"], static["integ"])
    assert bench.runs.count((codes, VCM, 25.0)) == 1
    assert entries["power_w"] == pytest.approx(1e-4 * (1 + codes.fine))
    assert len(set(bench.runs)) == len(bench.runs)
