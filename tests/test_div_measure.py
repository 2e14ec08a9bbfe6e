from pathlib import Path

import numpy as np
import pytest

from bench import div_measure
from bench.ngspice import BenchError
from bench.waves import crossings

CASES = Path(__file__).parent / "cases"
LEVEL = 0.35


def square(time, period, high, delay=0.0):
    """0.7 V square wave, high for `high` of each period from delay on, with 2 ps edges."""
    phase = np.mod(time - delay, period)
    value = np.where(phase < high, 0.7, 0.0)
    return np.where(time < delay, 0.0, value)


def divider_trace(ratio_highs, clock_period=100e-12, delay=1e-9, step=1e-12):
    """Clock and a divided signal whose periods hold the given (count, high count) pairs."""
    total = delay + sum(count for count, _ in ratio_highs) * clock_period + 5 * clock_period
    time = np.arange(0, total, step)
    clock = square(time, clock_period, clock_period / 2)
    divided = np.zeros_like(time)
    start = delay + 20e-12
    for count, high in ratio_highs:
        divided[(time >= start) & (time < start + high * clock_period)] = 0.7
        start += count * clock_period
    return time, clock, divided


def counts_of(time, clock, divided, start=0.5e-9, periods=8):
    return div_measure.divided_periods(crossings(time, clock, LEVEL), crossings(time, divided, LEVEL), start, periods)


def test_known_ratio_counts_right():
    time, clock, divided = divider_trace([(24, 12)] * 10)
    counts = counts_of(time, clock, divided)
    assert counts == [24] * 8
    assert div_measure.count_errors(counts, 24) == 0
    assert div_measure.count_errors(counts, 12) == 8


def test_miscount_is_caught():
    time, clock, divided = divider_trace([(24, 12)] * 3 + [(23, 12), (25, 12)] + [(24, 12)] * 5)
    counts = counts_of(time, clock, divided)
    assert counts[3:5] == [23, 25]
    assert div_measure.count_errors(counts, 24) == 2


def test_missing_periods_count_as_errors():
    time, clock, divided = divider_trace([(24, 12)] * 4)
    counts = counts_of(time, clock, divided)
    assert counts[:3] == [24] * 3
    assert counts[3:] == [None] * 5
    assert div_measure.count_errors(counts, 24) == 5


def test_edges_before_start_are_ignored():
    time, clock, divided = divider_trace([(10, 5)] + [(26, 13)] * 9)
    assert counts_of(time, clock, divided, start=0.5e-9)[0] == 10
    assert counts_of(time, clock, divided, start=1.5e-9) == [26] * 8


def test_duty_follows_the_rising_edge():
    time, clock, divided = divider_trace([(24, 10)] * 10)
    duties = div_measure.period_duties(time, divided, LEVEL, 0.5e-9, 8)
    assert duties == pytest.approx([10 / 24] * 8, abs=2e-3)
    inverted = div_measure.period_duties(time, 0.7 - divided, LEVEL, 0.5e-9, 8)
    assert inverted == pytest.approx([14 / 24] * 8, abs=2e-3)


def test_duty_error_takes_the_worst_either_side():
    assert div_measure.duty_error_pct([0.45, 0.52]) == pytest.approx(5.0)
    assert div_measure.duty_error_pct([0.52, 0.45]) == pytest.approx(5.0)
    assert div_measure.duty_error_pct([0.49, 0.56]) == pytest.approx(6.0)
    assert div_measure.duty_error_pct([0.56, 0.49]) == pytest.approx(6.0)


def test_bad_inputs_fail():
    with pytest.raises(BenchError):
        div_measure.count_errors([], 24)
    with pytest.raises(BenchError):
        div_measure.duty_error_pct([])
    with pytest.raises(BenchError):
        div_measure.duty_error_pct([0.5, 1.0])
    time, clock, divided = divider_trace([(24, 12)] * 3)
    with pytest.raises(BenchError):
        div_measure.period_duties(time, divided, LEVEL, 0.5e-9, 8)
    with pytest.raises(BenchError):
        div_measure.divided_periods([1e-9], [2e-9, 3e-9], 0, 1)


def test_divider_file_round_trip(tmp_path):
    time, clock, divided = divider_trace([(20, 10)] * 10, step=2e-12)
    path = tmp_path / "divider.txt"
    rows = "\n".join(f" {t:.6e} {c:.6e} {d:.6e}" for t, c, d in zip(time, clock, divided))
    path.write_text(" time v(in) v(fdiv)\n" + rows + "\n")
    time, clock, divided = div_measure.read_divider(path, "v(in)", "v(fdiv)")
    assert div_measure.count_errors(counts_of(time, clock, divided), 20) == 0
    with pytest.raises(BenchError, match="no column"):
        div_measure.read_divider(path, "v(in)", "v(out)")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        div_measure.read_divider(tmp_path / "absent.txt", "v(in)", "v(fdiv)")
    with pytest.raises(BenchError):
        div_measure.read_divider(CASES / "div_garbled.txt", "v(in)", "v(fdiv)")


def test_bisection_closes_on_the_limit_from_below():
    limit = 11.3e9
    search = div_measure.Bisection(6.5e9, 20e9)
    for _ in range(6):
        frequency = search.next()
        search.record(frequency, frequency <= limit)
    assert limit - 13.5e9 / 64 <= search.highest_pass <= limit
    assert len(search.tried) == 6


def test_bisection_with_every_step_failing_keeps_the_low_end():
    search = div_measure.Bisection(6.5e9, 20e9)
    for _ in range(4):
        search.record(search.next(), False)
    assert search.highest_pass == 6.5e9


def test_bisection_rejects_bad_bounds_and_points():
    with pytest.raises(BenchError):
        div_measure.Bisection(20e9, 6.5e9)
    with pytest.raises(BenchError):
        div_measure.Bisection(0, 6.5e9)
    search = div_measure.Bisection(6.5e9, 20e9)
    with pytest.raises(BenchError):
        search.record(25e9, True)


# DELAY THROUGH THE DIVIDERS

def chain_edges(first_to_middle, middle_to_last, period=1 / 6e9, ratio=24):
    first = np.arange(200) * period
    middle = first[::2] + first_to_middle
    last = middle[::ratio // 2] + middle_to_last
    return first, middle, last


def test_chain_delay_of_known_steps():
    first, middle, last = chain_edges(60e-12, 40e-12)
    assert div_measure.chain_delay(first, middle, last, (150e-12, 150e-12)) == pytest.approx(100e-12)


def test_chain_delay_tells_the_two_steps_apart_in_both_orders():
    one = div_measure.chain_delay(*chain_edges(80e-12, 20e-12), (150e-12, 150e-12))
    other = div_measure.chain_delay(*chain_edges(20e-12, 80e-12), (150e-12, 150e-12))
    assert one == pytest.approx(100e-12) and other == pytest.approx(100e-12)
    assert div_measure.chain_delay(*chain_edges(60e-12, 80e-12), (150e-12, 150e-12)) == pytest.approx(140e-12)


def test_chain_delay_refuses_a_step_it_cannot_pair():
    with pytest.raises(BenchError):
        div_measure.chain_delay(*chain_edges(60e-12, 200e-12), (150e-12, 150e-12))
    with pytest.raises(BenchError):
        div_measure.chain_delay([], [1e-9], [2e-9], (150e-12, 150e-12))


# COUNTS OF THE MISMATCH RUN

def test_counts_of_the_mismatch_run_written_in_order(tmp_path):
    from bench import div_mismatch
    results = {(1, 0): {"errors": 1, "counts": [20, None]}, (0, 0): {"errors": 0, "counts": [20, 20]}}
    div_mismatch.write_counts(tmp_path / "divider_seeds.csv", results)
    assert (tmp_path / "divider_seeds.csv").read_text() == "seed,ratio,modulus,errors,counts\n0,0,20,0,20 20\n1,0,20,1,20 none\n"
    with pytest.raises(BenchError, match="no periods"):
        div_mismatch.write_counts(tmp_path / "empty.csv", {(0, 1): {"errors": 0, "counts": []}})
