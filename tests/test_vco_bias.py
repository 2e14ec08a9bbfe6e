from pathlib import Path
from types import SimpleNamespace

import pytest

from bench import ring
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def corner(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss vcm ibias vstn\n.ends bias\n")
    monkeypatch.setattr(ring, "bias_points", {})
    return SimpleNamespace(name="tt", temp=25.0, netlist=netlist, folder=tmp_path)


def test_bias_levels_are_read_from_the_log(monkeypatch, corner):
    monkeypatch.setattr(ring.ngspice, "run", lambda corner, name, body, temp=None: (CASES / "vco_bias_op.log").read_text())
    levels = ring.bias_point(corner)
    assert levels["vstn"] == pytest.approx(0.43631485270)
    assert levels["vcm"] == pytest.approx(0.35154752981)
    assert levels["xbias.pptat"] == pytest.approx(0.43418229543)
    # supplies and the devices' internal nodes are not bias levels
    assert "vdd" not in levels and not any("#" in net for net in levels)


def test_log_without_vstn_fails(monkeypatch, corner):
    monkeypatch.setattr(ring.ngspice, "run",
                        lambda corner, name, body, temp=None: (CASES / "vco_bias_op_no_vstn.log").read_text())
    with pytest.raises(BenchError, match="vstn"):
        ring.bias_point(corner)


def test_netlist_without_the_bias_cell_fails(monkeypatch, corner):
    corner.netlist.write_text(".subckt ring_stage a b\n.ends ring_stage\n")
    with pytest.raises(BenchError, match="bias cell"):
        ring.bias_point(corner)


def test_nodeset_names_each_copy(monkeypatch, corner):
    monkeypatch.setattr(ring.ngspice, "run", lambda corner, name, body, temp=None: (CASES / "vco_bias_op.log").read_text())
    lines = ring.bias_start(corner, {"xbias_rest": ("vcm_rest", "ibias_rest", "vstn_bias_rest"),
                                     "xdut.xbias": ("xdut.vcm", "xdut.ibias", "xdut.vstn")})
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    rest = dict(word.split("=") for word in lines[0].split()[1:])
    assert float(rest["v(vcm_rest)"]) == pytest.approx(0.351548, abs=1e-6)
    assert float(rest["v(vstn_bias_rest)"]) == pytest.approx(0.436315, abs=1e-6)
    assert float(rest["v(xbias_rest.ngate)"]) == pytest.approx(0.402374, abs=1e-6)
    assert "v(xdut.xbias.pptat)=0.434182" in lines[1].split()
    # the port nets are renamed, never left under the bias_point names
    assert not any(word.startswith(("v(vcm)", "v(xbias.")) for line in lines for word in line.split())


def test_nodeset_without_three_port_nets_fails(monkeypatch, corner):
    monkeypatch.setattr(ring.ngspice, "run", lambda corner, name, body, temp=None: (CASES / "vco_bias_op.log").read_text())
    with pytest.raises(BenchError, match="xbias_rest"):
        ring.bias_start(corner, {"xbias_rest": ("vcm_rest", "ibias_rest")})


def test_ring_runs_drive_the_settle_switch_as_asked():
    bias = {"vcm": 0.35, "vstn": 0.43, "ibias": 0.3}
    codes = ring.Codes(4, 7, 32)
    closed = ring.ring_body(codes, 0.35, 2e-9, 1e-12, bias=bias, settle_closed=True)
    opened = ring.ring_body(codes, 0.35, 2e-9, 1e-12, bias=bias)
    assert "Rcode_stn_settle stn_settle vdd 2k" in closed.split("\n")
    assert "Rcode_stn_settle stn_settle vss 2k" in opened.split("\n")
    xring = next(line for line in opened.split("\n") if line.startswith("Xring"))
    assert xring.split()[:6] == ["Xring", "vdd_ring", "vss", "vprop", "vstn", "stn_settle"]
    # the filter node starts at vstn's level either way
    assert "v(xring.vstn_quiet)=0.43" in opened


def test_seed_vcm_runs_its_own_deck_and_leaves_the_corner_cache(monkeypatch, corner):
    from bench import pump
    names = []

    def run(corner, name, body, temp=None):
        names.append(name)
        return (CASES / "vco_bias_op.log").read_text()

    monkeypatch.setattr(ring.ngspice, "run", run)
    assert pump.rest_vcm(corner, 3) == pytest.approx(0.35154752981)
    assert names == ["bias_op_seed3"] and ring.bias_points == {}


def test_seed_vcm_fails_on_a_log_without_vcm(monkeypatch, corner):
    from bench import pump
    text = "\n".join(line for line in (CASES / "vco_bias_op.log").read_text().split("\n")
                     if not line.strip().startswith("vcm "))
    monkeypatch.setattr(ring.ngspice, "run", lambda corner, name, body, temp=None: text)
    with pytest.raises(BenchError, match="vcm"):
        pump.rest_vcm(corner, 3)
