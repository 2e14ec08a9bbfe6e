import math
import re
from pathlib import Path

import numpy as np
import pytest

from bench import behavioural_fit as bf
from bench import waves
from bench.ngspice import ROOT, BenchError

CASES = Path(__file__).parent / "cases"
LINEAR = CASES / "behavioural_points_linear.txt"

# the linear case holds f0 = 6.012 GHz at 30 units and vprop = 0.35 V, kvco 420 MHz/V, unit 5.2 MHz
F0, KVCO, UNIT, VCM, U0 = 6.012e9, 420e6, 5.2e6, 0.35, 30


# FIT

def test_linear_points_give_their_figures():
    fit = bf.fit(bf.read_points(LINEAR), VCM, U0)
    assert fit.f0 == pytest.approx(F0, rel=1e-9)
    assert fit.kvco == pytest.approx(KVCO, rel=1e-6)
    assert fit.unit == pytest.approx(UNIT, rel=1e-6)
    assert fit.residual < 1.0
    assert fit.frequency(32, 0.37) == pytest.approx(F0 + KVCO * 0.02 - UNIT * 2, rel=1e-9)


def test_fit_about_another_count_moves_f0_only():
    fit = bf.fit(bf.read_points(LINEAR), VCM, 31)
    assert fit.f0 == pytest.approx(F0 - UNIT, rel=1e-9)
    assert fit.unit == pytest.approx(UNIT, rel=1e-6)


def test_lock_count_on_either_side_of_the_target():
    fit = bf.fit(bf.read_points(LINEAR), VCM, U0)
    assert fit.lock_units(6.0e9) == pytest.approx(30 + 12e6 / UNIT)
    assert fit.lock_units(6.03e9) == pytest.approx(30 - 18e6 / UNIT)


def test_reversed_tuning_sign_fails():
    points = bf.read_points(LINEAR)
    falling = [(units, vprop, F0 - KVCO * (vprop - VCM) - UNIT * (units - U0)) for units, vprop, _ in points]
    with pytest.raises(BenchError, match="falls with vprop"):
        bf.fit(falling, VCM, U0)


def test_reversed_unit_sign_fails():
    points = bf.read_points(LINEAR)
    rising = [(units, vprop, F0 + KVCO * (vprop - VCM) + UNIT * (units - U0)) for units, vprop, _ in points]
    with pytest.raises(BenchError, match="rises with the integral count"):
        bf.fit(rising, VCM, U0)


def test_too_few_points_fail():
    points = bf.read_points(LINEAR)
    with pytest.raises(BenchError, match="two or more vprop"):
        bf.fit([point for point in points if point[1] == VCM], VCM, U0)
    with pytest.raises(BenchError, match="two or more integral counts"):
        bf.fit([point for point in points if point[0] == U0], VCM, U0)
    with pytest.raises(BenchError):
        bf.fit([], VCM, U0)


def test_garbled_points_fail():
    with pytest.raises(BenchError, match=":4: not a fit point"):
        bf.read_points(CASES / "behavioural_points_garbled.txt")
    with pytest.raises(BenchError, match="does not exist"):
        bf.read_points(CASES / "behavioural_points_missing.txt")
    with pytest.raises(BenchError):
        bf.fit([(30, 0.35, float("nan")), (31, 0.35, 6e9), (30, 0.4, 6.02e9)], VCM, U0)
    with pytest.raises(BenchError):
        bf.fit([(30, 0.35), (31, 0.35), (30, 0.4)], VCM, U0)


def test_points_survive_a_round_trip(tmp_path):
    points = bf.read_points(LINEAR)
    bf.write_points(tmp_path / "points.txt", points)
    assert np.array(bf.read_points(tmp_path / "points.txt")) == pytest.approx(np.array(points))


# CLOCK SHAPE

def model_clock(frequency, k, low=0.0, high=0.7, periods=6, points=6000):
    time = np.linspace(0, periods / frequency, points)
    value = low + (high - low) / 2 * (1 + np.tanh(k * np.sin(2 * math.pi * frequency * time)) / math.tanh(k))
    return time, value


@pytest.mark.parametrize("frequency, edge", [(6e9, 24e-12), (6e9, 12e-12), (250e6, 20e-12)])
def test_sharpness_gives_the_edge_asked_for(frequency, edge):
    k = bf.sharpness(frequency, edge)
    time, value = model_clock(frequency, k, points=20000 if frequency < 1e9 else 6000)
    _, _, measured = bf.clock_shape(time, value, frequency)
    assert measured == pytest.approx(edge, rel=0.01)


def test_sharper_edge_needs_larger_k():
    assert bf.sharpness(6e9, 12e-12) > 1.5 * bf.sharpness(6e9, 24e-12)


def test_clock_shape_reads_levels_and_edges():
    k = bf.sharpness(6e9, 24e-12)
    time, value = model_clock(6e9, k, low=-0.04, high=0.73)
    low, high, edge = bf.clock_shape(time, value, 6e9)
    assert (low, high) == pytest.approx((-0.04, 0.73), abs=1e-3)
    assert edge == pytest.approx(24e-12, rel=0.01)


def test_impossible_edges_and_short_records_fail():
    with pytest.raises(BenchError, match="slower than a sine"):
        bf.sharpness(6e9, 40e-12)
    with pytest.raises(BenchError):
        bf.sharpness(6e9, -1e-12)
    time, value = model_clock(6e9, 2.0, periods=2, points=400)
    with pytest.raises(BenchError, match="shorter than three periods"):
        bf.clock_shape(time, value, 6e9)
    with pytest.raises(BenchError, match="does not swing"):
        bf.clock_shape(np.linspace(0, 1e-9, 100), np.full(100, 0.3), 6e9)


# NETLIST

def behavioural_text(ratio=24):
    fit = bf.Fit(F0, KVCO, UNIT, VCM, U0, 0.0)
    load = bf.proportional_load((ROOT / "spice" / "ring_vco.sp").read_text())
    return bf.netlist(fit, 0.7, ratio, 6e9, 0.5, load, (0.0, 0.7, 24e-12), 20e-12, 18)


def test_units_sum_reads_every_integral_net_once():
    text = behavioural_text()
    block = re.search(r"^Bunits\b.*?(?=^\S*$|^\*)", text, re.M | re.S).group(0)
    nets = re.findall(r"v\(integ(\d+)\)", block)
    assert sorted(map(int, nets)) == list(range(64))
    assert re.search(r"\)\s*/\s*0\.7\s*$", block)


def test_divider_ratio_and_signs_appear():
    text = behavioural_text()
    divided = next(line for line in text.split("\n") if line.startswith("Bdivided"))
    assert re.search(r"- 18\)/24\)", divided)
    assert "/26)" in behavioural_text(26)
    excess = next(line for line in text.split("\n") if line.startswith("Bexcess"))
    assert re.search(r"^Bexcess excess 0 V = 12 \+ 420\*\(v\(vtune\)/0.5 - 0.35\) - 5.2\*\(v\(units\) - 30\)$", excess)


def test_varactors_hang_on_the_three_ring_phases():
    text = behavioural_text()
    for node in ("p1", "p2", "p3"):
        assert re.search(rf"^X\w+ {node} vtune varactor_split$", text, re.M)
        assert re.search(rf"^B{node} {node} 0 V = ", text, re.M)
    assert re.search(r"^R\w+ vprop vtune ", text, re.M)


def test_ring_without_split_varactors_fails():
    text = (ROOT / "spice" / "ring_vco.sp").read_text()
    with pytest.raises(BenchError, match="split varactors"):
        bf.proportional_load(re.sub(r"^Xsplit_p3 .*$", "", text, flags=re.M))
    with pytest.raises(BenchError, match="divider"):
        bf.proportional_load(re.sub(r"^[RC]top .*$", "", text, flags=re.M))


def test_bad_ratio_or_first_edge_fails():
    fit = bf.Fit(F0, KVCO, UNIT, VCM, U0, 0.0)
    load = bf.proportional_load((ROOT / "spice" / "ring_vco.sp").read_text())
    with pytest.raises(BenchError):
        bf.netlist(fit, 0.7, 1, 6e9, 0.5, load, (0.0, 0.7, 24e-12), 20e-12, 0.5)
    with pytest.raises(BenchError):
        bf.netlist(fit, 0.7, 24, 6e9, 0.5, load, (0.0, 0.7, 24e-12), 20e-12, 30)
