import concurrent.futures
import threading
import time
import types

import numpy as np
import pytest

from bench import loop
from bench.ngspice import BenchError

# A linear ring in the whole deck: 6.2 GHz at count 0, 4.7 MHz a unit, so the target lies at 42.553 units
F_ZERO, UNIT = 6.2e9, 4.7e6
BAND = {"coarse": 3, "fine": 8, "integ": 36}
NUMERICS = ("trap", 1.5e-12)


class Ring:
    """Stand-in for deck_frequency that records which decks ran and how many ran at once."""

    def __init__(self, lost=(), kvco=550e6, hold=0.1):
        self.lost, self.kvco, self.hold = set(lost), kvco, hold
        self.names, self.finished, self.events = [], [], []
        self.running = self.most = 0
        self.lock = threading.Lock()

    def __call__(self, corner, coarse, fine, units, name, numerics, push=0.0):
        with self.lock:
            self.names.append(name)
            self.events.append(("start", name))
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.hold)
        with self.lock:
            self.running -= 1
            self.finished.append(name)
            self.events.append(("end", name))
        if name in self.lost:
            raise loop.StepLost(f"deck {name}: Timestep too small")
        vprop = 0.36 + push * 1e6
        return F_ZERO - units * UNIT + self.kvco * (vprop - 0.36), vprop


@pytest.fixture
def pool():
    with concurrent.futures.ThreadPoolExecutor(loop.WORKERS) as executor:
        yield executor


def test_integral_count_brackets_the_target_with_pairs_side_by_side(monkeypatch, pool):
    ring = Ring()
    monkeypatch.setattr(loop, "deck_frequency", ring)
    units, fraction, known, rest = loop.integral_count(None, BAND, NUMERICS, "", pool)
    assert units == 42 and fraction == pytest.approx(0.5532, abs=1e-4)
    assert known[units] >= loop.TARGET >= known[units + 1] and rest == pytest.approx(0.36)
    assert ring.names[:2] == ["loop_units36", "loop_units37"] or ring.names[:2] == ["loop_units37", "loop_units36"]
    assert ring.most == 2


def test_integral_count_from_above_the_target(monkeypatch, pool):
    monkeypatch.setattr(loop, "deck_frequency", Ring())
    units, fraction, _, _ = loop.integral_count(None, BAND | {"integ": 50}, NUMERICS, "_1", pool)
    assert units == 42 and fraction == pytest.approx(0.5532, abs=1e-4)


def test_lost_step_in_either_count_waits_for_the_other(monkeypatch, pool):
    for lost, other in (("loop_units36", "loop_units37"), ("loop_units37", "loop_units36")):
        ring = Ring(lost=[lost])
        monkeypatch.setattr(loop, "deck_frequency", ring)
        with pytest.raises(loop.StepLost):
            loop.integral_count(None, BAND, NUMERICS, "", pool)
        assert other in ring.finished


def first_edge_wave(corner, fdiv_edge, ref_edge):
    time_axis = np.linspace(0, 12e-9, 12001)
    return {"time": time_axis, "v(fdiv)": np.where(time_axis > fdiv_edge, corner.vdd, 0.0),
            "v(ref_clk)": np.where(time_axis > ref_edge, corner.vdd, 0.0)}


def stubbed_bench(monkeypatch, ring, runs):
    """The bench with deck_frequency, the filter and loop_run stood in for; runs lists the loop_run names."""
    corner = types.SimpleNamespace(vdd=0.7)
    monkeypatch.setattr(loop, "deck_frequency", ring)
    monkeypatch.setattr(loop.pump, "filter_values", lambda corner: (50e3, 20e-12))

    def loop_run(corner, preset, ref_delay, stop, name, numerics, starts=loop.START_LEVELS):
        runs.append((name, ref_delay, stop))
        if name in ring.lost:
            raise loop.StepLost(f"deck {name}: Timestep too small")
        return first_edge_wave(corner, 5e-9, 10.02e-9), {}, 0, 0.3

    monkeypatch.setattr(loop, "loop_run", loop_run)
    return corner


def test_pushed_decks_run_beside_the_first_edge_and_loop_runs(monkeypatch, pool):
    ring, runs = Ring(kvco=550e6), []
    corner = stubbed_bench(monkeypatch, ring, runs)
    result = loop.locked_run(corner, BAND, NUMERICS, "", pool)
    assert [name for name, _, _ in runs] == ["loop_first_edge", "loop_run"]
    # the reference goes 50 ps ahead of the first fdiv edge, less the buffer's 20 ps
    assert runs[1][1] == pytest.approx(5e-9 - 50e-12 - 20e-12, abs=2e-12)
    fit = loop.ring_fit(corner, BAND, result)
    assert fit["fit_kvco_hz_per_v"] == pytest.approx(550e6, rel=1e-6)
    assert fit["fit_units"] == 42 and fit["fit_f0_hz"] == pytest.approx(F_ZERO - 42 * UNIT)
    # one pushed deck at a time, low first
    pushed = [name for name in ring.names if name.startswith("loop_kvco")]
    assert pushed == ["loop_kvco_low", "loop_kvco_high"]
    assert ring.events.index(("end", "loop_kvco_low")) < ring.events.index(("start", "loop_kvco_high"))


def test_lost_loop_run_waits_for_the_pushed_decks(monkeypatch, pool):
    for lost in ("loop_first_edge_1", "loop_run_1"):
        ring, runs = Ring(hold=0.2), []
        ring.lost = {lost}
        corner = stubbed_bench(monkeypatch, ring, runs)
        with pytest.raises(loop.StepLost):
            loop.locked_run(corner, BAND, NUMERICS, "_1", pool)
        assert {"loop_kvco_low_1", "loop_kvco_high_1"} <= set(ring.finished)


def test_lost_pushed_deck_fails_the_fit_and_not_the_setting(monkeypatch, pool):
    ring, runs = Ring(lost=["loop_kvco_high"]), []
    corner = stubbed_bench(monkeypatch, ring, runs)
    result = loop.locked_run(corner, BAND, NUMERICS, "", pool)
    with pytest.raises(BenchError, match="loop_kvco_high"):
        loop.ring_fit(corner, BAND, result)
