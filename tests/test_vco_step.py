from types import SimpleNamespace

import numpy as np
import pytest

from bench import ring
from bench.ngspice import BenchError
from bench.ring import Codes

START = 7e-9
DELAY = 20e-9


def stepped_ring(before, after, low, high, stop=31e-9, points=200001):
    """A ring node whose frequency and vprop jump at START, with a phase that runs on without a break."""
    time = np.linspace(0, stop, points)
    frequency = np.where(time < START, before, after)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    vprop = np.where(time < START, low, high)
    return {"time": time, "v(p1)": 0.35 + 0.35 * np.sin(phase), "v(vprop)": vprop}


@pytest.fixture
def deck(monkeypatch, tmp_path):
    state = SimpleNamespace(data=None)
    monkeypatch.setattr(ring, "bias_point", lambda corner, temp=None: {"vcm": 0.35, "vstn": 0.44})
    monkeypatch.setattr(ring.ngspice, "run", lambda corner, name, body, temp=None: "")
    monkeypatch.setattr(ring.waves, "read", lambda path: state.data)
    corner = SimpleNamespace(name="tt", temp=25.0, vdd=0.7, folder=tmp_path)
    return state, corner


@pytest.mark.parametrize("before, after", [(6.0e9, 6.05e9), (6.05e9, 6.0e9)])
def test_step_reads_both_frequencies(deck, before, after):
    state, corner = deck
    state.data = stepped_ring(before, after, 0.3, 0.4)
    f_before, f_after, v_before, v_after = ring.step_response(corner, Codes(4, 7, 32), 0.3, 0.4, DELAY, "step")
    assert f_before == pytest.approx(before, rel=2e-4)
    assert f_after == pytest.approx(after, rel=2e-4)
    assert (v_before, v_after) == pytest.approx((0.3, 0.4))


def test_step_without_edges_in_a_window_fails(deck):
    state, corner = deck
    state.data = stepped_ring(6.0e9, 6.05e9, 0.3, 0.4, stop=15e-9, points=50001)
    with pytest.raises(BenchError, match="rising edges"):
        ring.step_response(corner, Codes(4, 7, 32), 0.3, 0.4, DELAY, "step")
