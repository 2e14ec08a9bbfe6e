from pathlib import Path

import numpy as np
import pytest

from bench import vco_measure as measure
from bench import waves
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


def charge_ramp(capacitance, vdd=0.7, rise=1e-9, points=2001):
    """A node ramped 0 to vdd at rest at both ends, with the current that C(v) draws."""
    time = np.linspace(0, 1.4e-9, points)
    voltage = np.clip((time - 0.1e-9) / rise, 0, 1) * vdd
    current = capacitance(voltage) * np.gradient(voltage, time)
    return time, voltage, current


# AVERAGE CAPACITANCE

def test_fixed_capacitor_gives_its_value():
    time, voltage, current = charge_ramp(lambda v: np.full_like(v, 2e-15))
    assert measure.average_capacitance(time, voltage, current) == pytest.approx(2e-15, rel=0.01)


def test_capacitance_is_averaged_over_the_swing():
    # C rises from 1 fF to 3 fF across the swing, so the charge-based average is 2 fF, not the end value
    time, voltage, current = charge_ramp(lambda v: 1e-15 + 2e-15 * v / 0.7)
    assert measure.average_capacitance(time, voltage, current) == pytest.approx(2e-15, rel=0.01)


def test_falling_sweep_keeps_the_sign():
    time, voltage, current = charge_ramp(lambda v: np.full_like(v, 2e-15))
    falling = 0.7 - voltage
    assert measure.average_capacitance(time, falling, -current) == pytest.approx(2e-15, rel=0.01)


def test_case_file_of_a_linear_capacitor():
    data = waves.read(CASES / "vco_cav_linear.txt")
    value = measure.average_capacitance(data["time"], data["v(ramp)"], data["i(vsense_split0)"])
    assert value == pytest.approx(2e-15, rel=1e-6)


def test_garbled_case_file_fails():
    with pytest.raises(BenchError):
        waves.read(CASES / "vco_cav_garbled.txt")


@pytest.mark.parametrize("time, voltage, current", [
    ([0, 1, 1], [0, 0.35, 0.7], [1, 1, 1]),
    ([0, 1, 2], [0.35, 0.35, 0.35], [1, 1, 1]),
    ([0, 1, 2], [0, 0.35, 0.7], [1, np.nan, 1]),
    ([0, 1, 2], [0, 0.7], [1, 1, 1]),
    ([0, 1], [0, 0.7], [1, 1]),
])
def test_bad_sweeps_fail(time, voltage, current):
    with pytest.raises(BenchError):
        measure.average_capacitance(time, voltage, current)


# VARACTOR SLOPE

def test_slope_ratio_of_a_halved_slope():
    vprop = np.linspace(0.15, 0.55, 21)
    reference = 4e-15 - 4e-15 * vprop
    split = 4e-15 - 2e-15 * vprop
    assert measure.slope_ratio(vprop, split, reference) == pytest.approx(0.5)
    assert measure.slope_ratio(vprop, reference, split) == pytest.approx(2.0)


def test_peak_slope_finds_the_steep_part():
    vprop = np.array([0.1, 0.2, 0.3, 0.4])
    capacitance = np.array([3.0, 2.9, 2.5, 2.4]) * 1e-15
    assert measure.peak_slope(vprop, capacitance) == pytest.approx(4e-15)


def test_flat_reference_fails():
    vprop = np.linspace(0.15, 0.55, 5)
    with pytest.raises(BenchError):
        measure.slope_ratio(vprop, vprop * 1e-15, np.full(5, 1e-15))


def test_unsorted_vprop_fails():
    with pytest.raises(BenchError):
        measure.peak_slope([0.2, 0.1, 0.3], [1, 2, 3])


# KVCO

def test_kvco_ratio_of_a_known_curve():
    vprop = np.linspace(0.15, 0.55, 9)
    # df/dv = 400 MHz/V + 1000 MHz/V^2 * (v - 0.15): slopes at the segment middles 425 and 775 MHz/V
    frequency = 6e9 + 400e6 * (vprop - 0.15) + 500e6 * (vprop - 0.15) ** 2
    assert measure.kvco_ratio(vprop, frequency) == pytest.approx(775 / 425)


def test_kvco_ratio_with_the_steep_end_first():
    vprop = np.linspace(0.15, 0.55, 9)
    curve = lambda v: 400e6 * (v - 0.15) + 500e6 * (v - 0.15) ** 2
    mirrored = 12e9 - curve(0.7 - vprop)
    assert measure.kvco_ratio(vprop, mirrored) == pytest.approx(775 / 425)


def test_kvco_that_turns_negative_fails():
    vprop = np.linspace(0.15, 0.55, 9)
    frequency = 6e9 + 400e6 * vprop - 900e6 * vprop ** 2
    with pytest.raises(BenchError, match="undefined"):
        measure.kvco_ratio(vprop, frequency)


def test_kvco_of_a_falling_curve_fails():
    vprop = np.linspace(0.15, 0.55, 9)
    with pytest.raises(BenchError):
        measure.kvco_ratio(vprop, 6e9 - 400e6 * vprop)


# WORST AND LEAST

@pytest.mark.parametrize("values", [{"a": 1.2, "b": 2.3}, {"b": 2.3, "a": 1.2}])
def test_worst_and_least_in_either_order(values):
    assert measure.worst(values) == ("b", 2.3)
    assert measure.least(values) == ("a", 1.2)


def test_empty_worst_fails():
    with pytest.raises(BenchError):
        measure.worst({})
    with pytest.raises(BenchError):
        measure.least({})


# BAND OVERLAP

def spans_of(step, span, count=6, coarse=3, top=6.6e9):
    """Bands whose fast ends fall by step and whose spans are span wide."""
    return {(coarse, fine): (top - fine * step, top - fine * step - span) for fine in range(count)}


def test_overlap_of_evenly_spaced_bands():
    overlaps = measure.band_overlap(spans_of(0.1e9, 0.2e9), 5.0e9, 6.5e9)
    assert all(value == pytest.approx(50.0) for value in overlaps.values())


def test_gap_between_bands_is_negative():
    spans = spans_of(0.1e9, 0.2e9)
    spans[(3, 3)] = (spans[(3, 3)][0] - 0.25e9, spans[(3, 3)][1] - 0.25e9)
    overlaps = measure.band_overlap(spans, 5.0e9, 6.5e9)
    assert measure.least(overlaps) == ((3, 2), pytest.approx(-75.0))


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_either_order(order):
    spans = spans_of(0.1e9, 0.2e9)
    # a narrow band 2 overlaps band 1 by two thirds and band 3 by one third
    spans[(3, 2)] = (spans[(3, 2)][0], spans[(3, 2)][1] + 0.05e9)
    ordered = dict(list(spans.items())[::order])
    key, value = measure.least(measure.band_overlap(ordered, 5.0e9, 6.5e9))
    assert key == (3, 2) and value == pytest.approx(100 / 3)


def test_bands_outside_the_window_are_left_out():
    spans = spans_of(0.1e9, 0.2e9, top=8.0e9)
    spans.update(spans_of(0.1e9, 0.2e9, coarse=2, top=6.0e9))
    overlaps = measure.band_overlap(spans, 5.0e9, 6.5e9)
    assert {key[0] for key in overlaps} == {2}


def test_band_with_swapped_ends_fails():
    spans = spans_of(0.1e9, 0.2e9)
    spans[(3, 1)] = spans[(3, 1)][::-1]
    with pytest.raises(BenchError, match="faster"):
        measure.band_overlap(spans, 5.0e9, 6.5e9)


def test_no_band_in_the_window_fails():
    with pytest.raises(BenchError):
        measure.band_overlap(spans_of(0.1e9, 0.2e9, top=9e9), 5.0e9, 6.5e9)


# COVERED RANGE

def test_covered_range_joins_overlapping_bands():
    spans = [(4.0e9, 5.2e9), (5.0e9, 6.0e9), (5.9e9, 7.1e9)]
    assert measure.covered_range(spans, 5.7e9) == (4.0e9, 7.1e9)
    assert measure.covered_range(spans[::-1], 5.7e9) == (4.0e9, 7.1e9)


def test_covered_range_stops_at_a_gap():
    spans = [(4.0e9, 4.9e9), (5.0e9, 6.0e9), (5.9e9, 7.1e9)]
    assert measure.covered_range(spans, 5.7e9) == (5.0e9, 7.1e9)


def test_centre_in_a_gap_fails():
    with pytest.raises(BenchError, match="gap"):
        measure.covered_range([(4.0e9, 5.5e9), (5.9e9, 7.1e9)], 5.7e9)


# DRIFT

@pytest.mark.parametrize("order", [(6.6e9, 6.0e9, 5.5e9), (5.5e9, 6.0e9, 6.6e9), (6.0e9, 6.6e9, 5.5e9)])
def test_drift_span_is_highest_over_lowest_in_any_order(order):
    assert measure.drift_span(order) == pytest.approx(20.0)


@pytest.mark.parametrize("frequencies", [[6e9], [6e9, 0.0], [6e9, np.nan], []])
def test_drift_span_of_bad_readings_fails(frequencies):
    with pytest.raises(BenchError):
        measure.drift_span(frequencies)


@pytest.mark.parametrize("centres, coarse, expected", [
    ({0: 4.0e9, 1: 4.6e9, 2: 5.06e9}, 1, 15.0),
    ({0: 4.0e9, 1: 4.4e9, 2: 5.28e9}, 1, 20.0),
    ({0: 4.0e9, 1: 4.6e9}, 0, 15.0),
    ({6: 6.0e9, 7: 6.6e9}, 7, 10.0),
])
def test_coarse_step_takes_the_larger_neighbour(centres, coarse, expected):
    assert measure.coarse_step(centres, coarse) == pytest.approx(expected)


def test_coarse_step_without_a_neighbour_fails():
    with pytest.raises(BenchError):
        measure.coarse_step({3: 6e9}, 3)
    with pytest.raises(BenchError):
        measure.coarse_step({3: 6e9, 4: 7e9}, 5)


def test_fine_range_and_margin():
    assert measure.fine_range(7.25e9, 5.0e9) == pytest.approx(45.0)
    assert measure.drift_margin(45.0, 15.0, 5.0) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        measure.fine_range(5.0e9, 7.25e9)


@pytest.mark.parametrize("change, expected", [(5.0, 10), (-5.0, 5), (2.0, 9), (-2.0, 7), (0.0, 8), (40.0, 15), (-40.0, 0)])
def test_ramp_fine_follows_the_sign_of_the_change(change, expected):
    # 2.5% fine steps: a 5% faster ring needs two more, a 5% slower one just over two fewer
    assert measure.ramp_fine(8, change, 2.5) == expected


def test_ramp_fine_without_a_step_fails():
    with pytest.raises(BenchError):
        measure.ramp_fine(8, 5.0, 0.0)


def test_integral_count_places_the_target():
    span = (6.3e9, 6.0e9)
    assert measure.integral_count(6.3e9, span) == 0
    assert measure.integral_count(6.0e9, span) == 63
    assert measure.integral_count(6.2e9, span) == 21
    assert measure.integral_count(7e9, span) == 0
    with pytest.raises(BenchError):
        measure.integral_count(6.2e9, (6.0e9, 6.3e9))


def test_carry_step_in_integral_codes():
    # units of 5 MHz in both bands, 120 MHz apart at integral 0: 24 codes
    assert measure.carry_step((6.315e9, 6.0e9), (6.195e9, 5.88e9)) == pytest.approx(24.0)
    # a swapped order gives the step with its sign
    assert measure.carry_step((6.195e9, 5.88e9), (6.315e9, 6.0e9)) == pytest.approx(-24.0)
    with pytest.raises(BenchError):
        measure.carry_step((6.0e9, 6.315e9), (6.195e9, 5.88e9))


def test_loop_gain_of_a_step():
    assert measure.loop_gain(6.0e9, 6.04e9, 0.30, 0.40) == pytest.approx(400e6)
    assert measure.loop_gain(6.04e9, 6.0e9, 0.40, 0.30) == pytest.approx(400e6)
    with pytest.raises(BenchError):
        measure.loop_gain(6.0e9, 6.04e9, 0.30, 0.3005)
    with pytest.raises(BenchError):
        measure.loop_gain(6.0e9, np.nan, 0.30, 0.40)


def test_nearest_is_by_ratio():
    centres = {1: 4.0e9, 2: 6.9e9}
    # 5.3 GHz is nearer 4.0 GHz in hertz than 6.9 GHz, but nearer 6.9 GHz in ratio
    assert measure.nearest(centres, 5.3e9) == 2
    assert measure.nearest(centres, 5.2e9) == 1


# SMALL-SIGNAL C(V)

def test_cv_curve_follows_a_known_capacitance():
    time, voltage, current = charge_ramp(lambda v: 1e-15 + 2e-15 * v / 0.7)
    ramp = time <= 1.1e-9
    points, capacitance = measure.cv_curve(time[ramp], voltage[ramp], current[ramp])
    assert capacitance == pytest.approx(1e-15 + 2e-15 * points / 0.7, rel=0.01)
    assert measure.peak_slope(points, capacitance) == pytest.approx(2e-15 / 0.7, rel=0.02)


def test_cv_curve_of_a_falling_sweep_fails():
    time, voltage, current = charge_ramp(lambda v: np.full_like(v, 2e-15))
    with pytest.raises(BenchError, match="monotonically"):
        measure.cv_curve(time, 0.7 - voltage, -current)


# FIN COUNT

NETLIST = """.subckt other a b
Nx a b a a pmos_rvt l=20n nfin=7
.ends other
.subckt varactor_split node vprop
* comment
Nrvt node vprop node node pmos_rvt l=20n nfin=20
Nlvt node vprop node node pmos_lvt l=20n nfin=12
.ends varactor_split
"""


def test_fins_counts_one_subcircuit():
    assert measure.fins(NETLIST, "varactor_split") == 32
    assert measure.fins(NETLIST, "other") == 7


def test_fins_of_a_missing_cell_fails():
    with pytest.raises(BenchError, match="no devices"):
        measure.fins(NETLIST, "nokit_cell")


def test_device_without_fins_fails():
    with pytest.raises(BenchError, match="fin count"):
        measure.fins(NETLIST.replace("nfin=12", "nfin=twelve"), "varactor_split")
    with pytest.raises(BenchError, match="no fin count"):
        measure.fins(NETLIST.replace(" nfin=12", ""), "varactor_split")


# EDGES

def trapezoid_clock(rise, fall, period=166e-12, vdd=0.7, stop=2e-9, step=0.1e-12):
    time = np.arange(0, stop, step)
    phase = time % period
    high = period / 2
    value = np.interp(phase, [0, rise, high, high + fall, period], [0, vdd, vdd, 0, 0])
    return time, value


def test_edge_times_of_known_ramps():
    # a full-swing ramp of 30 ps crosses 20% to 80% in 18 ps
    rise, fall = measure.edge_times(*trapezoid_clock(30e-12, 50e-12), 0.7)
    assert rise == pytest.approx(18e-12, rel=0.01)
    assert fall == pytest.approx(30e-12, rel=0.01)


def test_swapped_edges_swap_the_times():
    rise, fall = measure.edge_times(*trapezoid_clock(50e-12, 30e-12), 0.7)
    assert (rise, fall) == (pytest.approx(30e-12, rel=0.01), pytest.approx(18e-12, rel=0.01))


def test_flat_clock_has_no_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        measure.edge_times(time, np.full_like(time, 0.7), 0.7)


# BAND SEARCH

def model_ring(calls):
    """A ring whose period grows linearly with coarse, fine and integral load, as the real one roughly does."""
    def frequency(corner, coarse, fine, integ, vprop=0.35, name="ring", temp=None, guess=6e9, settle_closed=False):
        calls.append((coarse, fine, integ, settle_closed))
        return 1.0 / (160e-12 / (1 + 0.14 * coarse) * (1 + 0.022 * fine + 0.00085 * integ))
    return frequency


def test_find_codes_brackets_the_target(monkeypatch):
    from bench import ring
    calls = []
    monkeypatch.setattr(ring, "frequency", model_ring(calls))
    found = ring.find_codes(None, 6.0e9)
    assert found["f_at_integ"] >= 6.0e9 > found["f_at_next"]
    target = found["f_at_integ"] - found["fraction"] * (found["f_at_integ"] - found["f_at_next"])
    assert target == pytest.approx(6.0e9, abs=1e3)
    assert 0 <= found["fraction"] < 1 and found["runs"] == len(calls) <= 20
    # the chosen band puts the target within half a fine step of integral mid code
    assert abs(found["integ"] - 32) <= 14
    # every run of the search has the vstn filter's settle switch closed, as the logic has
    assert all(call[3] for call in calls)


def test_find_codes_fails_outside_every_band(monkeypatch):
    from bench import ring
    monkeypatch.setattr(ring, "frequency", model_ring([]))
    with pytest.raises(BenchError, match="every integral count"):
        ring.find_codes(None, 30e9)


def test_codes_out_of_range_fail():
    from bench import ring
    with pytest.raises(BenchError):
        ring.Codes(8, 0, 0)
    with pytest.raises(BenchError):
        ring.Codes(0, 0, 65)
    assert sum(ring.Codes(5, 9, 3).pins().values()) == 2 + 2 + 3


def bands(coarse, steps, top_hz=6.5e9, unit_hz=5e6):
    """Spans of one coarse code whose carries are the given steps in integral codes."""
    spans, fast = {}, top_hz
    for fine, step in enumerate([0.0] + list(steps)):
        fast -= step * unit_hz
        spans[(coarse, fine + 6)] = (fast, fast - 63 * unit_hz)
    return spans


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_carry_spread_takes_the_worst_coarse_code(order):
    sets = {4: [24.0, 24.0, 21.0], 5: [26.0, 26.5, 26.2]}
    spans = {}
    for coarse in order:
        spans.update(bands(coarse, sets[coarse]))
    assert measure.carry_spread(spans) == (4, pytest.approx(3.0))


def test_carry_spread_needs_two_carries():
    with pytest.raises(BenchError):
        measure.carry_spread(bands(4, [24.0]))


def test_carry_spread_of_swapped_band_ends_fails():
    spans = bands(4, [24.0, 22.0])
    spans[(4, 7)] = spans[(4, 7)][::-1]
    with pytest.raises(BenchError):
        measure.carry_spread(spans)
