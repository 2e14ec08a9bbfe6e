import json
import threading
from types import SimpleNamespace

import pytest

from bench import div, model, noise, pump, vco
from bench.ngspice import BenchError


def test_missing_module_stops_the_bench():
    with pytest.raises(BenchError, match="not available"):
        model.provider("no_such_bench", "sources")


def test_missing_function_stops_the_bench():
    with pytest.raises(BenchError, match="bench.vco.no_such_entries"):
        model.provider("vco", "no_such_entries")


def test_present_function_is_returned():
    assert callable(model.provider("vco", "main"))


def test_pump_and_dividers_run_beside_the_ring(monkeypatch, tmp_path):
    started, calls = threading.Event(), {}

    def ring_entries(corner):
        # the ring waits for the pump, which can only start in a side thread
        calls["ring_thread"] = threading.current_thread().name
        assert started.wait(10), "the pump did not start while the ring ran"
        return {"kvco_static_hz_per_v": {"value": 4.6e8, "coarse": 4, "fine": 8, "integ": 20}}

    def pump_figures(corner):
        calls["pump_thread"] = threading.current_thread().name
        started.set()
        return {"pump": {"c2_f": 1e-13}, "bbpd": {"offset_s": 1e-12}}

    def divider_figures(corner, periods):
        calls["periods"] = periods
        return {"div": {"duty": 0.5, "delay_s": 6e-11}}

    monkeypatch.setattr(vco, "ring_entries", ring_entries)
    monkeypatch.setattr(pump, "block_figures", pump_figures)
    monkeypatch.setattr(div, "block_figures", divider_figures)
    monkeypatch.setattr(noise, "ring_sources", lambda corner, codes: {"codes": codes})
    monkeypatch.setattr(noise, "sources", lambda corner, codes: [])
    monkeypatch.setattr(noise, "loop_capacitance", lambda corner, codes: 1.8e-13)
    monkeypatch.setattr(model.budget, "load", lambda path: json.loads(path.read_text()))
    corner = SimpleNamespace(name="tt", vdd=0.7, temp=25.0, folder=tmp_path)
    blocks = model.measure_blocks(corner)
    assert calls["ring_thread"] != calls["pump_thread"]
    assert calls["periods"] == model.DIVIDER_PERIODS == 2
    assert blocks["pump"]["c2_f"] == 1.8e-13 and blocks["pump"]["c2_cell_f"] == 1e-13
    assert blocks["noise"]["ring"]["codes"] == {"coarse": 4, "fine": 8, "integ": 20}
