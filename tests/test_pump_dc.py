import pytest

from bench import ngspice, pump, pump_dc
from bench.ngspice import BenchError


def test_needs_the_signoff_corner(monkeypatch):
    for name in list(__import__("os").environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(BenchError, match="run this bench through signoff"):
        pump_dc.main()


def test_prints_the_dc_figures_of_the_pump_bench(monkeypatch, capsys):
    # trim currents of 1 to 16 uA and 100 kOhm put the loop code's Icp x R at (LOOP_CODE + 1) x 100 mV
    dc = {"vcm": 0.352, "trim": [(k + 1) * 1e-6 for k in range(16)], "up": [10e-6, 10e-6], "net": [0.3e-6, -0.1e-6],
          "cal": 1e-6}
    monkeypatch.setattr(ngspice.Corner, "from_env", classmethod(lambda cls: None))
    monkeypatch.setattr(pump, "dc_figures", lambda corner: dc)
    monkeypatch.setattr(pump, "filter_values", lambda corner: (100e3, 1e-12))
    pump_dc.main()
    printed = ngspice.values(capsys.readouterr().out)
    assert printed["vcm_v"] == pytest.approx(0.352, rel=1e-5)
    assert printed["icp_r_mv"] == pytest.approx((pump.LOOP_CODE + 1) * 100, rel=1e-5)
    # (up - down) over their mean at the first level: 0.3 over 9.85 uA
    assert printed["icp_mismatch_pct"] == pytest.approx(100 * 0.3 / 9.85, rel=1e-5)
