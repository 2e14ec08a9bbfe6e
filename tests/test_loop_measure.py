import numpy as np
import pytest

from bench import loop_measure as lm
from bench.ngspice import BenchError

PERIOD = 4e-9


def test_phase_error_sign_and_size():
    ref = np.arange(10) * PERIOD
    late = ref + 30e-12
    _, errors = lm.phase_errors(ref, late, PERIOD)
    assert errors == pytest.approx(np.full(10, 30e-12))
    _, errors = lm.phase_errors(ref, ref - 12e-12, PERIOD)
    assert errors == pytest.approx(np.full(10, -12e-12))


def test_final_error_takes_the_last_cycles_in_either_order():
    rising = np.concatenate([np.full(20, 50e-12), np.linspace(9e-12, 1e-12, 10)])
    assert lm.final_error(rising) == pytest.approx(9e-12)
    assert lm.final_error(np.concatenate([np.full(20, 50e-12), np.linspace(1e-12, 9e-12, 10)])) == pytest.approx(9e-12)
    assert lm.final_error(-rising) == pytest.approx(9e-12)


def test_slip_and_short_record_fail():
    ref = np.arange(10) * PERIOD
    with pytest.raises(BenchError):
        lm.phase_errors(ref, np.append(ref[:5], ref[4] + 20e-12), PERIOD)
    with pytest.raises(BenchError):
        lm.final_error([1e-12] * 5)


def test_counts_catch_one_short_period():
    ring = np.arange(0, 24 * 12 + 1) / 6e9
    div = ring[::24].copy()
    errors, counts = lm.count_errors(ring, div, 24)
    assert errors == 0 and set(counts) == {24}
    bad = div.copy()
    bad[5] = ring[5 * 24 - 1]
    errors, _ = lm.count_errors(ring, bad, 24)
    assert errors == 2
    assert lm.count_errors(ring, ring[::12], 24)[0] == len(ring[::12]) - 1


def coincident(delay, ratio=24, periods=12, skip=None):
    """Oscillator edges at 6 GHz and divided edges that follow every ratio-th one by delay, with +-2 ps of jitter."""
    period = 1 / 6e9
    ring = np.arange(0, ratio * (periods + 1)) * period
    launch = np.arange(1, periods + 1) * ratio
    if skip is not None:
        launch[skip:] += 1
    jitter = np.where(np.arange(launch.size) % 2, 2e-12, -2e-12)
    return ring, ring[launch] + delay + jitter


@pytest.mark.parametrize("delay", [0.5e-12, 166.0e-12, 40e-12])
def test_counts_hold_where_divided_edges_meet_oscillator_edges(delay):
    ring, div = coincident(delay)
    errors, counts = lm.count_errors(ring, div, 24)
    assert errors == 0 and set(counts) == {24}


@pytest.mark.parametrize("delay", [0.5e-12, 166.0e-12])
def test_a_skipped_cycle_is_caught_where_edges_meet(delay):
    ring, div = coincident(delay, skip=6)
    errors, counts = lm.count_errors(ring, div, 24)
    assert errors == 1 and counts[5] == 25


def test_a_divided_edge_off_the_launching_phase_counts_as_an_error():
    ring, div = coincident(40e-12)
    div[4] += 80e-12
    errors, _ = lm.count_errors(ring, div, 24)
    assert errors == 2


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -10e-3)
    assert lm.supply_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(7e-3)
    with pytest.raises(BenchError):
        lm.supply_power(time, current, 0.7, 2e-9, 20e-9)


def test_transistors_are_counted_through_the_levels():
    text = """* two levels
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=2
Nmn y a vss vss nmos_rvt l=20n nfin=2
Cw y vss 1f
.ends inv
.subckt pair a y vdd vss
Xone a m vdd vss inv
Xtwo m y vdd vss
+ inv
Mextra y a vss vss nmos_rvt l=20n nfin=1
.ends pair
"""
    assert lm.transistors(text, "inv") == 2
    assert lm.transistors(text, "pair") == 5
    with pytest.raises(BenchError):
        lm.transistors(text, "missing")
    with pytest.raises(BenchError):
        lm.transistors(text.replace("Xone a m vdd vss inv", "Xone a m vdd vss nand"), "pair")


# AGREEMENT WITH THE MODEL

def decay(first, cycles=60, rate=0.85, wobble=0.0):
    k = np.arange(cycles)
    return first * rate ** k + wobble * (-1) ** k


def test_settling_counts_the_cycles_until_the_error_stays_small():
    errors = decay(50e-12, rate=0.5)
    # 50 / 2^k stays within 5 ps from k = 4 on, so the window holds cycles 0 to 4
    assert lm.settling_cycles(errors, 0.1) == 4 + 1


def test_agreement_of_identical_runs_is_zero():
    errors = decay(50e-12)
    assert lm.agreement_pct(errors, errors) == 0.0


def test_agreement_of_a_known_difference_in_both_signs():
    deck = decay(50e-12)
    model = deck.copy()
    model[3] += 6e-12
    assert lm.agreement_pct(deck, model) == pytest.approx(12.0)
    model[3] -= 12e-12
    assert lm.agreement_pct(deck, model) == pytest.approx(12.0)


def test_agreement_shows_a_model_twice_as_fast():
    deck = decay(50e-12, rate=0.85)
    model = decay(50e-12, rate=0.85 ** 2)
    # largest gap of 50 (r^k - r^2k) is at r^k = 1/2, a quarter of the first error
    assert lm.agreement_pct(deck, model) == pytest.approx(25.0, abs=1.0)


def test_agreement_ignores_the_limit_cycle_after_settling():
    deck = decay(50e-12, cycles=80, wobble=2e-12)
    model = deck.copy()
    model[50:] += 8e-12
    assert lm.agreement_pct(deck, model) == 0.0
    model[10] -= 4e-12
    assert lm.agreement_pct(deck, model) == pytest.approx(100 * 4 / 52)


def test_agreement_refuses_a_short_or_garbled_model():
    deck = decay(50e-12)
    with pytest.raises(BenchError):
        lm.agreement_pct(deck, deck[:5])
    garbled = deck.copy()
    garbled[2] = np.nan
    with pytest.raises(BenchError):
        lm.agreement_pct(deck, garbled)
    with pytest.raises(BenchError):
        lm.agreement_pct(np.zeros(10), deck)


# OPEN-LOOP START OF THE MODEL

def open_then_closed(open_cycles, first=50e-12, steps=(5.3e-12, 7.0e-12, 6.9e-12)):
    errors = [first]
    for k in range(open_cycles):
        errors.append(errors[-1] + steps[k % len(steps)])
    for k in range(30):
        errors.append(errors[-1] * 0.8)
    return np.array(errors)


def test_closure_found_after_a_known_open_start():
    errors = open_then_closed(9)
    assert lm.closure_index(errors) == 9
    assert lm.closure_index(open_then_closed(5)) == 5


def test_closure_with_the_ring_drifting_either_way():
    assert lm.closure_index(open_then_closed(7, first=-50e-12, steps=(6e-12, 4e-12))) == 7
    assert lm.closure_index(open_then_closed(7, first=50e-12, steps=(-6e-12, -4e-12))) == 7


def test_closure_waits_for_a_dither_step_not_yet_seen():
    # the sigma-delta's low step comes after the first three open steps, as in the slow corner's run
    steps = (6.6e-12, 6.6e-12, 6.6e-12, 6.6e-12, 5.0e-12, 5.1e-12, 6.6e-12, 6.6e-12, 6.6e-12)
    errors = open_then_closed(9, first=55.6e-12, steps=steps)
    assert lm.closure_index(errors, dither=3.07e-12) == 9
    assert lm.closure_index(errors) == 4
    falling = open_then_closed(9, first=-55.6e-12, steps=tuple(-step for step in steps))
    assert lm.closure_index(falling, dither=3.07e-12) == 9


def test_closure_refuses_a_loop_that_never_closes_or_garbled_errors():
    open_only = 50e-12 + np.cumsum(np.tile([5.3e-12, 7.0e-12], 20))
    with pytest.raises(BenchError):
        lm.closure_index(open_only)
    with pytest.raises(BenchError):
        lm.closure_index(np.array([1e-12, 2e-12, np.nan, 4e-12, 5e-12, 6e-12]))
    with pytest.raises(BenchError):
        lm.closure_index(open_then_closed(9), dither=-1e-12)
