import math
from pathlib import Path

import numpy as np
import pytest

from bench import ngspice, pump_measure
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
CELLS = ("pfd", "charge_pump", "bbpd")


def netlist():
    return (CASES / "pump_netlist.sp").read_text()


# RIPPLE AND SPUR

def test_fundamental_of_a_known_sine():
    period = 4e-9
    time = np.linspace(0, 5 * period, 5001)
    value = 0.35 + 2e-3 * np.sin(2 * np.pi * time / period + 0.3) + 5e-4 * np.sin(4 * np.pi * time / period)
    assert pump_measure.fundamental(time, value, period, 3) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_ignores_a_settling_drift():
    period = 4e-9
    time = np.linspace(0, 6 * period, 6001)
    value = 0.35 + 1e-3 * np.sin(2 * np.pi * time / period) + 2e-3 * time / period
    assert pump_measure.fundamental(time, value, period, 4) == pytest.approx(1e-3, rel=0.02)


def test_fundamental_takes_a_repeated_time_point_and_refuses_a_falling_one():
    period = 4e-9
    time = np.linspace(0, 4 * period, 4001)
    value = 0.35 + 2e-3 * np.sin(2 * np.pi * time / period)
    repeated_time = np.insert(time, 1000, time[1000])
    repeated_value = np.insert(value, 1000, 0.9)
    assert pump_measure.fundamental(repeated_time, repeated_value, period, 3) == pytest.approx(2e-3, rel=1e-3)
    falling = time.copy()
    falling[1000] = falling[998]
    with pytest.raises(BenchError):
        pump_measure.fundamental(falling, value, period, 3)


def test_fundamental_needs_whole_periods_in_the_record():
    time = np.linspace(0, 8e-9, 100)
    with pytest.raises(BenchError):
        pump_measure.fundamental(time, np.zeros_like(time), 4e-9, 3)


def test_spur_of_a_known_tone():
    # 400 MHz/V and 1 mV give beta = 1.6e-3, so each sideband is 20 log10(8e-4) = -61.94 dBc
    assert pump_measure.spur_dbc(400e6, 1e-3, 250e6) == pytest.approx(-61.938, abs=0.01)


def test_spur_shows_a_factor_of_two_in_kvco():
    low = pump_measure.spur_dbc(400e6, 1e-3, 250e6)
    high = pump_measure.spur_dbc(800e6, 1e-3, 250e6)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_spur_from_a_sine_end_to_end():
    period = 4e-9
    time = np.linspace(0, 4 * period, 4001)
    value = 0.35 + 5e-3 * np.cos(2 * np.pi * time / period)
    amplitude = pump_measure.fundamental(time, value, period, 3)
    assert pump_measure.spur_dbc(500e6, amplitude, 250e6) == pytest.approx(20 * math.log10(5e-3 * 2 / 2), abs=0.02)


def test_zero_ripple_gives_no_spur():
    with pytest.raises(BenchError):
        pump_measure.spur_dbc(400e6, 0.0, 250e6)


# WORST OF SEEDS

def test_worst_picks_the_largest_in_both_orders():
    assert pump_measure.worst({1: -50.0, 2: -40.0}) == (2, -40.0)
    assert pump_measure.worst({2: -40.0, 1: -50.0}) == (2, -40.0)


def test_worst_picks_the_smallest_in_both_orders():
    assert pump_measure.worst({1: 3.0, 2: 7.0}, larger=False) == (1, 3.0)
    assert pump_measure.worst({2: 7.0, 1: 3.0}, larger=False) == (1, 3.0)


def test_worst_refuses_a_missing_figure():
    with pytest.raises(BenchError):
        pump_measure.worst({1: -50.0, 2: float("nan")})
    with pytest.raises(BenchError):
        pump_measure.worst({})


# MISMATCH DRAWING

def test_mismatch_reaches_every_transistor_of_the_cells_alone():
    text, shifts = pump_measure.draw_mismatch(netlist(), CELLS, 3)
    assert [name for name, _ in shifts["pfd"]] == ["Nup_a", "Nup_b"]
    assert [name for name, _ in shifts["charge_pump"]] == ["Nsource"]
    assert len(shifts["bbpd"]) == 1
    assert text.count("delvtrand=") == 4
    other = text[text.index(".subckt other"):text.index(".ends other")]
    assert "delvtrand" not in other


def test_mismatch_sigma_follows_fins():
    assert pump_measure.sigma(" l=20n nfin=4") == pytest.approx(0.015)
    assert pump_measure.sigma(" l=20n nfin=2 nf=2") == pytest.approx(0.015)
    assert pump_measure.sigma(" l=20n nfin=1") == pytest.approx(0.030)


def test_mismatch_draws_have_the_stated_spread():
    text = ".subckt bbpd a b\n" + "\n".join(f"N{k} a b a a nmos_rvt l=20n nfin=4" for k in range(4000)) + "\n.ends\n"
    _, shifts = pump_measure.draw_mismatch(text, ("bbpd",), 5)
    values = np.array([shift for _, shift in shifts["bbpd"]])
    assert values.std() == pytest.approx(0.015, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_mismatch_is_fixed_by_the_seed():
    first, _ = pump_measure.draw_mismatch(netlist(), CELLS, 3)
    again, _ = pump_measure.draw_mismatch(netlist(), CELLS, 3)
    other, _ = pump_measure.draw_mismatch(netlist(), CELLS, 4)
    assert first == again
    assert first != other


def test_garbled_netlist_fails():
    with pytest.raises(BenchError):
        pump_measure.draw_mismatch((CASES / "pump_netlist_garbled.sp").read_text(), CELLS, 1)


def test_netlist_without_a_cell_fails():
    text = netlist().replace(".subckt bbpd", ".subckt bbpd_renamed")
    with pytest.raises(BenchError):
        pump_measure.draw_mismatch(text, CELLS, 1)


def test_device_without_fins_fails():
    text = netlist().replace("Nsource out bias vss vss nmos_rvt l=40n nfin=8", "Nsource out bias vss vss nmos_rvt l=40n")
    with pytest.raises(BenchError):
        pump_measure.draw_mismatch(text, CELLS, 1)


def test_empty_netlist_fails():
    with pytest.raises(BenchError):
        pump_measure.draw_mismatch("", CELLS, 1)


# BALANCE SEARCH

def run_search(threshold, low=-15e-12, high=25e-12):
    search = pump_measure.Bisection(low, high, 0.05e-12)
    runs = 0
    while not search.done:
        search.update(search.probe() >= threshold)
        runs += 1
    return search.value, runs


def test_search_finds_a_known_flip_point():
    for threshold in (4.2e-12, -3.7e-12):
        value, runs = run_search(threshold)
        assert value == pytest.approx(threshold, abs=0.05e-12)
        assert runs <= 12


def test_search_refuses_a_bracket_without_a_flip():
    with pytest.raises(BenchError):
        run_search(40e-12)
    with pytest.raises(BenchError):
        run_search(-40e-12)


def test_search_takes_a_hung_decision_as_the_flip_point():
    search = pump_measure.Bisection(-15e-12, 25e-12, 0.05e-12)
    search.update(False)
    search.update(True)
    search.update(True)
    search.undecided()
    assert search.done
    assert search.value == pytest.approx(-5e-12)


def test_search_refuses_a_reversed_decision():
    search = pump_measure.Bisection(-15e-12, 25e-12, 0.05e-12)
    search.update(True)
    with pytest.raises(BenchError):
        search.update(False)


# PUMP FIGURES

def test_trim_figures_of_a_linear_trim():
    currents = 5e-6 * (7 + np.arange(16))
    ratio, step = pump_measure.trim_figures(currents)
    assert ratio == pytest.approx(22 / 7)
    assert step == pytest.approx(100 / 7)


def test_trim_figures_catch_a_dead_code_and_a_short_list():
    currents = 5e-6 * (7 + np.arange(16))
    currents[3] = 0
    with pytest.raises(BenchError):
        pump_measure.trim_figures(currents)
    with pytest.raises(BenchError):
        pump_measure.trim_figures(currents[:15])


def test_mismatch_percent_in_both_signs():
    assert pump_measure.mismatch_pct([70e-6, 60e-6], [1.4e-6, -3.0e-6]) == pytest.approx(100 * 3.0 / 61.5)
    assert pump_measure.mismatch_pct([60e-6, 70e-6], [-3.0e-6, 1.4e-6]) == pytest.approx(100 * 3.0 / 61.5)


def test_reset_overlap_of_known_pulses():
    time = np.arange(0, 12e-9, 1e-12)
    up = np.where((time % 4e-9 > 1.00e-9) & (time % 4e-9 < 1.08e-9), 0.7, 0.0)
    dn = np.where((time % 4e-9 > 1.04e-9) & (time % 4e-9 < 1.08e-9), 0.7, 0.0)
    assert pump_measure.overlap(time, up, dn, 0.35) == pytest.approx(40e-12, abs=2e-12)
    assert pump_measure.overlap(time, dn, up, 0.35) == pytest.approx(40e-12, abs=2e-12)


def test_no_overlap_fails():
    time = np.arange(0, 4e-9, 1e-12)
    up = np.where(time < 1e-9, 0.7, 0.0)
    with pytest.raises(BenchError):
        pump_measure.overlap(time, up, 0.7 - up, 0.35)


# EDGE DELAY

def test_edge_delay_of_known_edges_in_both_orders():
    ref = np.array([1e-9, 5e-9, 9e-9])
    div = ref + 12e-12
    assert pump_measure.edge_delay(ref, div, 4e-9) == pytest.approx(12e-12)
    assert pump_measure.edge_delay(div, ref, 4e-9) == pytest.approx(-12e-12)


def test_edge_delay_refuses_edges_far_apart_or_missing():
    with pytest.raises(BenchError):
        pump_measure.edge_delay([1e-9], [2.5e-9], 4e-9)
    with pytest.raises(BenchError):
        pump_measure.edge_delay([], [1e-9], 4e-9)


# PFD-PUMP BALANCE

def test_zero_crossing_of_a_known_line_in_both_orders():
    # 0.6 mV a picosecond, zero at -13 ps
    points = [(d * 1e-12, 0.6e-3 * (d + 13)) for d in (0.0, 10.0, -12.5)]
    assert pump_measure.zero_crossing(points) == pytest.approx(-13e-12, abs=1e-16)
    assert pump_measure.zero_crossing(points[::-1]) == pytest.approx(-13e-12, abs=1e-16)


def test_zero_crossing_refuses_a_falling_line():
    with pytest.raises(BenchError):
        pump_measure.zero_crossing([(0.0, 1e-3), (10e-12, -5e-3)])


def test_zero_crossing_refuses_garbled_points():
    with pytest.raises(BenchError):
        pump_measure.zero_crossing([(0.0, 1e-3)])
    with pytest.raises(BenchError):
        pump_measure.zero_crossing([(0.0, 1e-3), (0.0, 2e-3)])
    with pytest.raises(BenchError):
        pump_measure.zero_crossing([(0.0, 1e-3), (1e-12, float("nan"))])


# PUMP RESTART

def restart_wave(tau, start=2e-9, final=70e-6):
    time = np.arange(0, 150e-9, 5e-12)
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, current


def test_restart_of_a_known_exponential():
    time, current = restart_wave(10e-9)
    assert pump_measure.restart_time(time, current, 2e-9, 10e-9) == pytest.approx(10e-9 * math.log(10), rel=1e-3)


def test_restart_shows_a_factor_of_two():
    slow = pump_measure.restart_time(*restart_wave(12e-9), 2e-9, 10e-9)
    fast = pump_measure.restart_time(*restart_wave(6e-9), 2e-9, 10e-9)
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_restart_takes_the_last_rise_through_ninety_percent():
    time, current = restart_wave(2e-9)
    dip = (time > 20e-9) & (time < 30e-9)
    current = np.where(dip, 0.5 * current, current)
    assert pump_measure.restart_time(time, current, 2e-9, 10e-9) == pytest.approx(28e-9, abs=10e-12)


def test_worst_restart_in_both_orders():
    times = {"iup": pump_measure.restart_time(*restart_wave(3e-9), 2e-9, 10e-9),
             "idn": pump_measure.restart_time(*restart_wave(12e-9), 2e-9, 10e-9)}
    assert pump_measure.worst(times)[0] == "idn"
    assert pump_measure.worst(dict(reversed(list(times.items()))))[0] == "idn"


def test_restart_refuses_a_current_still_moving_or_dead():
    time, current = restart_wave(60e-9)
    with pytest.raises(BenchError):
        pump_measure.restart_time(time, current, 2e-9, 10e-9)
    with pytest.raises(BenchError):
        pump_measure.restart_time(time, np.zeros_like(time), 2e-9, 10e-9)
    with pytest.raises(BenchError):
        pump_measure.restart_time(time[:10], current[:10], 2e-9, 10e-9)


# LOOP FILTER VALUES

def test_filter_values_from_a_netlist():
    text = (CASES / "pump_filter.sp").read_text()
    scales = {"res_scale": 1.2, "cap_scale": 0.8}
    assert pump_measure.element_value(text, "charge_pump", "Rprop", scales) == pytest.approx(40.8e3)
    assert pump_measure.element_value(text, "charge_pump", "C2", scales) == pytest.approx(80e-15)
    assert pump_measure.element_value(text, "charge_pump", "Cdump", scales) == pytest.approx(50e-15)
    assert pump_measure.element_value(text, "other", "Rprop", scales) == pytest.approx(1e6)


def test_filter_values_refuse_a_garbled_or_missing_element():
    text = (CASES / "pump_filter_garbled.sp").read_text()
    with pytest.raises(BenchError):
        pump_measure.element_value(text, "charge_pump", "Rprop", {"res_scale": 1.0})
    with pytest.raises(BenchError):
        pump_measure.element_value(text, "charge_pump", "C2", {"cap_scale": 1.0})
    with pytest.raises(BenchError):
        pump_measure.element_value(text, "charge_pump", "C3", {"cap_scale": 1.0})


# FIGURES FOR THE LOOP MODEL

def test_block_figure_functions_import_without_running(monkeypatch):
    import importlib
    import subprocess

    def refuse(*args, **kwargs):
        raise AssertionError("a simulation ran at import time")

    monkeypatch.setattr(subprocess, "run", refuse)
    for name in ("bench.pump", "bench.div"):
        module = importlib.reload(importlib.import_module(name))
        assert callable(module.block_figures)


# SETTINGS AND TABLES OF THE MISMATCH RUN

def test_count_setting_known_answers():
    assert ngspice.count_setting("ANKTUNE_SEEDS", 8, {}) == 8
    assert ngspice.count_setting("ANKTUNE_SEEDS", 8, {"ANKTUNE_SEEDS": ""}) == 8
    assert ngspice.count_setting("ANKTUNE_SEEDS", 8, {"ANKTUNE_SEEDS": " 64 "}) == 64


@pytest.mark.parametrize("text", ["0", "-8", "1.5", "64 seeds", "eight"])
def test_garbled_count_setting_fails(text):
    with pytest.raises(BenchError, match="ANKTUNE_SEEDS"):
        ngspice.count_setting("ANKTUNE_SEEDS", 8, {"ANKTUNE_SEEDS": text})


def test_flag_setting():
    assert not ngspice.flag_setting("ANKTUNE_SEED_CURRENTS", {})
    assert not ngspice.flag_setting("ANKTUNE_SEED_CURRENTS", {"ANKTUNE_SEED_CURRENTS": "0"})
    assert ngspice.flag_setting("ANKTUNE_SEED_CURRENTS", {"ANKTUNE_SEED_CURRENTS": "1"})
    with pytest.raises(BenchError, match="0 or 1"):
        ngspice.flag_setting("ANKTUNE_SEED_CURRENTS", {"ANKTUNE_SEED_CURRENTS": "yes"})


def test_three_rms_of_known_deviations():
    assert pump_measure.three_rms([0.3, -0.3, 0.3, -0.3]) == pytest.approx(0.9)
    # from the nominal, not from their own mean: a constant offset counts in full
    assert pump_measure.three_rms([1.0, 1.0]) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        pump_measure.three_rms([])
    with pytest.raises(BenchError):
        pump_measure.three_rms([0.1, float("nan")])


def test_seeds_of_unequal_columns_are_not_written(tmp_path):
    with pytest.raises(BenchError, match="other seeds"):
        pump_measure.write_seeds(tmp_path / "seeds.csv", {"spur_dbc": {1: -50.0, 2: -51.0}, "ripple_mv": {1: 1.0}})


def test_seeds_written_in_seed_order(tmp_path):
    pump_measure.write_seeds(tmp_path / "seeds.csv", {"spur_dbc": {2: -51.5, 1: -50.25}, "ripple_mv": {1: 1.5, 2: 2.0}})
    assert (tmp_path / "seeds.csv").read_text() == "seed,spur_dbc,ripple_mv\n1,-50.25,1.5\n2,-51.5,2\n"


def test_seeds_with_a_missing_value_are_not_written(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        pump_measure.write_seeds(tmp_path / "seeds.csv", {"spur_dbc": {1: -50.0, 2: float("nan")}})
    assert not (tmp_path / "seeds.csv").exists()


# VTUNE DIVIDER RATIOS

def divider_record(resistive, capacitive, step, ripple=0.004, period=1 / 6e9, step_at=5e-9):
    """vprop stepping by step at step_at, and vtune following at the capacitive ratio with a ring ripple."""
    time = np.arange(0, 8e-9, 0.25e-12)
    vprop = 0.35 + np.where(time >= step_at, step, 0.0)
    vtune = resistive * 0.35 + capacitive * (vprop - 0.35) + ripple * np.sin(2 * np.pi * 3 * time / period)
    return time, vprop, vtune


@pytest.mark.parametrize("step", [0.01, -0.02])
def test_divider_ratios_of_a_known_divider_in_both_directions(step):
    time, vprop, vtune = divider_record(0.5, 0.52, step)
    resistive, capacitive = pump_measure.divider_ratios(time, vprop, vtune, 5e-9, 1 / 6e9, 8)
    assert resistive == pytest.approx(0.5, abs=1e-9)
    assert capacitive == pytest.approx(0.52, abs=2e-4)


def test_divider_ratios_tell_a_capacitive_ratio_below_from_one_above():
    time, vprop, vtune = divider_record(0.5, 0.48, 0.01)
    assert pump_measure.divider_ratios(time, vprop, vtune, 5e-9, 1 / 6e9, 8)[1] == pytest.approx(0.48, abs=2e-4)


def test_divider_ratios_refuse_no_step_short_records_and_garbled_columns():
    time, vprop, vtune = divider_record(0.5, 0.52, 0.0)
    with pytest.raises(BenchError, match="too little"):
        pump_measure.divider_ratios(time, vprop, vtune, 5e-9, 1 / 6e9, 8)
    time, vprop, vtune = divider_record(0.5, 0.52, 0.01)
    with pytest.raises(BenchError, match="both windows"):
        pump_measure.divider_ratios(time, vprop, vtune, 5e-9, 1 / 6e9, 40)
    with pytest.raises(BenchError, match="equal columns"):
        pump_measure.divider_ratios(time, vprop[:-1], vtune, 5e-9, 1 / 6e9, 8)
    broken = vtune.copy()
    broken[10] = np.inf
    with pytest.raises(BenchError, match="finite"):
        pump_measure.divider_ratios(time, vprop, broken, 5e-9, 1 / 6e9, 8)
    with pytest.raises(BenchError, match="no window"):
        pump_measure.divider_ratios(time, vprop, vtune, 5e-9, 0.0, 8)


# SPREAD OVER THE SEEDS

def test_seed_spread_of_known_values():
    found = pump_measure.seed_spread({1: 0.350, 2: 0.362, 3: 0.341, 4: 0.355})
    assert found.mean == pytest.approx(0.352)
    assert found.sigma == pytest.approx(0.008832, abs=1e-6)
    assert (found.low_seed, found.low, found.high_seed, found.high) == (3, 0.341, 2, 0.362)


def test_seed_spread_finds_both_ends_in_either_order():
    forward = pump_measure.seed_spread({1: 24.5, 2: 27.0})
    backward = pump_measure.seed_spread({1: 27.0, 2: 24.5})
    assert (forward.low_seed, forward.high_seed) == (1, 2)
    assert (backward.low_seed, backward.high_seed) == (2, 1)
    assert forward.sigma == backward.sigma == pytest.approx(2.5 / 2 ** 0.5)


@pytest.mark.parametrize("values, message", [
    ({1: 0.35}, "two or more"),
    ({}, "two or more"),
    ({1: 0.35, 2: float("nan")}, "not a number"),
])
def test_seed_spread_fails_on_too_few_or_garbled_values(values, message):
    with pytest.raises(BenchError, match=message):
        pump_measure.seed_spread(values)
