import pytest

from bench import ngspice
from bench.ngspice import BenchError

CELL = """.subckt wired a vss
Cw_a a vss {wire_ff*cap_scale*1f}
.ends
"""
BODY = """Xload node 0 wired
Vnode node 0 0
.control
op
let wire = @c.xload.cw_a[capacitance]
print wire
.endc
"""


def environment(folder, scale="1"):
    header = folder / "header.spice"
    header.write_text(".param vdd=0.7\n.param res_scale=0.8\n.param cap_scale=1.2\n.param wire_ff=0.15\n")
    netlist = folder / "cells.spice"
    netlist.write_text(CELL)
    found = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
             "SIGNOFF_RES_SCALE": "0.8", "SIGNOFF_CAP_SCALE": "1.2", "SIGNOFF_WIRE_FF": "0.15",
             "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}
    if scale is not None:
        found[ngspice.WIRE_SCALE] = scale
    return found


def wire_capacitance(corner, name):
    log = ngspice.run(corner, name, BODY)
    return ngspice.values(log)["wire"]


def test_default_scale_keeps_the_corner_load(tmp_path):
    corner = ngspice.Corner.from_env(environment(tmp_path))
    assert corner.wire_ff == pytest.approx(0.15) and corner.wire_scale == 1
    assert wire_capacitance(corner, "default") == pytest.approx(0.18e-15, rel=1e-6)


def test_default_deck_has_no_wire_line(tmp_path):
    corner = ngspice.Corner.from_env(environment(tmp_path))
    ngspice.run(corner, "default", BODY)
    head = (tmp_path / "default.sp").read_text().splitlines()[:3]
    assert head == ["* anktune default at slow", f'.include "{corner.header}"', f'.include "{corner.netlist}"']


def test_doubled_scale_doubles_every_wire(tmp_path):
    corner = ngspice.Corner.from_env(environment(tmp_path, "2"))
    assert corner.wire_ff == pytest.approx(0.30)
    assert wire_capacitance(corner, "doubled") == pytest.approx(0.36e-15, rel=1e-6)


def test_scale_survives_a_replaced_netlist(tmp_path):
    corner = ngspice.Corner.from_env(environment(tmp_path, "2"))
    copy = tmp_path / "copy.spice"
    copy.write_text(CELL)
    seeded = ngspice.dataclasses.replace(corner, netlist=copy)
    assert wire_capacitance(seeded, "seeded") == pytest.approx(0.36e-15, rel=1e-6)


@pytest.mark.parametrize("scale", [None, "", "two", "0", "-2", "nan"])
def test_missing_or_garbled_scale_fails(tmp_path, scale):
    with pytest.raises(BenchError):
        ngspice.Corner.from_env(environment(tmp_path, scale))
