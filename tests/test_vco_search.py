import pytest

from bench import vco
from bench.ngspice import BenchError

COARSE = {code: 4.0e9 + 0.5e9 * code for code in range(8)}
FINE = {code: 7.0e9 - 0.2e9 * code for code in range(16)}


def probe(table, tested=None):
    def at(code):
        if tested is not None:
            tested.append(code)
        return table[code]
    return at


@pytest.mark.parametrize("target, chosen", [(5.2e9, 2), (5.3e9, 3)])
def test_coarse_search_tests_from_the_top_bit_and_ends_on_the_nearer_code(target, chosen):
    order = []
    found, ends, tested = vco.logic_search(target, probe(COARSE, order), 3, True)
    assert order == [4, 2, 3]
    assert (found, ends, tested) == (chosen, [chosen], [2, 3, 4])


@pytest.mark.parametrize("target, chosen", [(6.16e9, 4), (6.04e9, 5)])
def test_fine_search_keeps_a_bit_while_the_ring_is_faster(target, chosen):
    order = []
    found, ends, _ = vco.logic_search(target, probe(FINE, order), 4, False)
    assert order == [8, 4, 6, 5]
    assert (found, ends) == (chosen, [chosen])


def test_searching_fine_codes_as_coarse_ones_ends_elsewhere():
    # a swapped sense of the fine code walks away from the target
    found, _, _ = vco.logic_search(6.16e9, probe(FINE), 4, True)
    assert found == 15


def test_search_without_a_passing_test_ends_on_code_zero():
    found, ends, tested = vco.logic_search(3.0e9, probe(COARSE), 3, True)
    assert (found, ends) == (0, [0])
    assert 0 not in tested


def test_test_near_the_target_is_followed_both_ways():
    # code 4 runs 0.1% above the target, so its count can pass, and both branches below it are measured
    target = COARSE[4] / 1.001
    found, ends, tested = vco.logic_search(target, probe(COARSE), 3, True)
    assert (found, ends) == (4, [4])
    assert tested == [2, 3, 4, 5, 6]


@pytest.mark.parametrize("target, chosen", [(5.25e9, 2), (5.26e9, 3)])
def test_choice_between_codes_almost_as_near_ends_on_either(target, chosen):
    found, ends, _ = vco.logic_search(target, probe(COARSE), 3, True)
    assert (found, ends) == (chosen, [2, 3])


def test_test_far_from_the_target_is_followed_one_way():
    table = dict(COARSE)
    target = table[4] / 1.01
    _, ends, tested = vco.logic_search(target, probe(table), 3, True)
    assert ends == [4] and tested == [2, 3, 4]


@pytest.mark.parametrize("value", [float("nan"), 0.0, -6e9])
def test_search_test_without_a_frequency_fails(value):
    table = dict(COARSE)
    table[4] = value
    with pytest.raises(BenchError, match="code 4"):
        vco.logic_search(5.2e9, probe(table), 3, True)


def test_span_guess_follows_the_period_along_the_fine_codes():
    spans = {(3, 8): (5.0e9, 4.8e9)}
    assert vco.span_guess(spans, 3, 12, 1.0) == pytest.approx(5.0e9 * (1 + 0.024 * 8) / (1 + 0.024 * 12))
    assert vco.span_guess(spans, 3, 4, 1.0) > 5.0e9


def test_span_guess_steps_the_coarse_code_at_fine_eight():
    spans = {(4, 8): (6.0e9, 5.7e9), (2, 3): (9.0e9, 8.0e9)}
    assert vco.span_guess(spans, 6, 8, 1.0) == pytest.approx(6.0e9 * 1.24)
    assert vco.span_guess(spans, 3, 8, 1.0) == pytest.approx(6.0e9 * 0.88)
    assert vco.span_guess({}, 3, 8, 5.5e9) == 5.5e9
