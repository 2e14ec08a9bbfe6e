from types import SimpleNamespace

import pytest

from bench import div
from bench.ngspice import BenchError

CLOCK = "Vclock in 0 sin(0.35 0.35 6e9)"


def test_divider_entries_average_the_periods_asked_for(monkeypatch):
    asked = []

    def run(corner, frequency, ratio, periods, name, clock, duty=False, delay=False):
        asked.append(periods)
        return {"errors": 0, "counts": [24] * periods, "duties": [0.50, 0.52] * (periods // 2), "delay": 6e-11}

    monkeypatch.setattr(div, "divider_run", run)
    assert div.block_figures(SimpleNamespace(), 2, CLOCK)["div"]["duty"] == pytest.approx(0.51)
    assert div.block_figures(SimpleNamespace(), clock=CLOCK)["div"]["duty"] == pytest.approx(0.51)
    assert asked == [2, div.COUNT_PERIODS]


def test_divider_entries_fail_on_a_miscount(monkeypatch):
    monkeypatch.setattr(div, "divider_run", lambda *args, **options: {"errors": 1, "counts": [24, 23]})
    with pytest.raises(BenchError, match="miscount"):
        div.block_figures(SimpleNamespace(), 2, CLOCK)
