import json
import shutil
from pathlib import Path

import pytest

from bench import flow
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


# CORNER SLACK

def test_fast_hold_is_the_worst():
    slacks = flow.corner_slacks(CASES / "flow_slack_fast_worst.rpt")
    assert slacks["slow"]["setup"] == pytest.approx(0.4125)
    assert slacks["fast"]["hold"] == pytest.approx(0.01225)
    assert flow.worst_slack(slacks) == (pytest.approx(0.01225), "fast", "hold")


def test_slow_setup_is_the_worst():
    slacks = flow.corner_slacks(CASES / "flow_slack_slow_worst.rpt")
    assert flow.worst_slack(slacks) == (pytest.approx(-0.0205), "slow", "setup")


def test_corner_order_does_not_matter():
    slacks = flow.corner_slacks(CASES / "flow_slack_slow_worst.rpt")
    reversed_slacks = dict(reversed(list(slacks.items())))
    assert flow.worst_slack(reversed_slacks) == flow.worst_slack(slacks)


def test_time_unit_is_applied():
    in_ps = flow.corner_slacks(CASES / "flow_slack_fast_worst.rpt")
    in_ns = flow.corner_slacks(CASES / "flow_slack_ns_unit.rpt")
    for corner in flow.CORNERS:
        for check in ("setup", "hold"):
            assert in_ns[corner][check] == pytest.approx(in_ps[corner][check])


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_garbled.rpt", "flow_slack_unconstrained.rpt",
                                  "flow_slack_missing.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(BenchError):
        flow.corner_slacks(CASES / name)


def test_report_without_unit_fails(tmp_path):
    text = (CASES / "flow_slack_fast_worst.rpt").read_text().splitlines()[1:]
    path = tmp_path / "slack.rpt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        flow.corner_slacks(path)


# DERATE

def test_derate_both_ways():
    assert flow.derate_percent(CASES / "flow_derate_five.sdc") == pytest.approx(5.0)


def test_missing_early_derate_counts_as_none():
    assert flow.derate_percent(CASES / "flow_derate_late_only.sdc") == pytest.approx(0.0)


def test_smallest_derate_is_kept():
    assert flow.derate_percent(CASES / "flow_derate_mixed.sdc") == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["flow_derate_garbled.sdc", "flow_derate_missing.sdc", "flow_slack_fast_worst.rpt"])
def test_bad_sdc_fails(name):
    with pytest.raises(BenchError):
        flow.derate_percent(CASES / name)


# VIOLATIONS

def test_violations_are_counted():
    counted = flow.violations(CASES / "flow_route_metrics.json", CASES / "flow_final_metrics.json")
    assert counted[flow.ROUTE_DRC] == 3
    assert counted[flow.ANTENNAS] == 1
    assert sum(counted.values()) == 11


@pytest.mark.parametrize("name", ["flow_route_metrics_no_drc.json", "flow_route_metrics_garbled.json",
                                  "flow_route_metrics_missing.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(BenchError):
        flow.violations(CASES / name, CASES / "flow_final_metrics.json")


# FINAL NETLIST

def test_cells_and_flops_of_the_netlist():
    cells = flow.netlist_cells(CASES / "flow_final_netlist.v")
    assert sum(cells.values()) == 9
    assert cells["DFFASRHQNx1_ASAP7_75t_R"] == 3
    assert flow.sequential_count(cells) == 5


def test_flops_are_told_from_other_cells():
    assert flow.sequential_count({"DFFLQNx2_ASAP7_75t_SL": 2, "INVx1_ASAP7_75t_R": 7, "TIEHIx1_ASAP7_75t_R": 3}) == 2
    assert flow.sequential_count({"INVx1_ASAP7_75t_R": 7, "DFFLQNx2_ASAP7_75t_SL": 2}) == 2


def test_cut_netlist_fails(tmp_path):
    text = (CASES / "flow_final_netlist.v").read_text()
    path = tmp_path / "cut.v"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(BenchError):
        flow.netlist_cells(path)


@pytest.mark.parametrize("name", ["flow_final_netlist_garbled.v", "flow_final_netlist_missing.v",
                                  "flow_route_metrics.json"])
def test_bad_netlist_fails(name):
    with pytest.raises(BenchError):
        flow.netlist_cells(CASES / name)


# WHOLE RUN FOLDER

def run_folder(root, slack_case="flow_slack_slow_worst.rpt", final=None):
    for kind, name, case in (("reports", "6_corner_slack.rpt", slack_case),
                             ("logs", "5_2_route.json", "flow_route_metrics.json"),
                             ("results", "6_final.sdc", "flow_derate_five.sdc"),
                             ("results", "6_final.v", "flow_final_netlist.v")):
        folder = root / kind / flow.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / name)
    metrics = json.loads((CASES / "flow_final_metrics.json").read_text())
    metrics.update(final or {})
    (root / "logs" / flow.DESIGN / "6_report.json").write_text(json.dumps(metrics))
    return root


def test_run_folder_figures(tmp_path):
    figures = flow.measure(run_folder(tmp_path))
    assert figures["slack_ns"] == pytest.approx(-0.0205)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.01225)
    assert figures["violations"] == 11
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cells"] == 15029
    assert figures["flops"] == 5


def test_slack_report_must_agree_with_flow_metrics(tmp_path):
    with pytest.raises(BenchError):
        flow.measure(run_folder(tmp_path, final={"finish__timing__setup__ws": 412.5}))


def test_run_folder_without_sdc_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "results" / flow.DESIGN / "6_final.sdc").unlink()
    with pytest.raises(BenchError):
        flow.measure(root)


def test_run_folder_without_netlist_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "results" / flow.DESIGN / "6_final.v").unlink()
    with pytest.raises(BenchError):
        flow.measure(root)


def test_run_folder_without_flops_fails(tmp_path):
    root = run_folder(tmp_path)
    netlist = root / "results" / flow.DESIGN / "6_final.v"
    netlist.write_text(netlist.read_text().replace("DFF", "XOR").replace("DHL", "XNOR"))
    with pytest.raises(BenchError):
        flow.measure(root)


def test_run_folder_without_cell_count_fails(tmp_path):
    root = run_folder(tmp_path)
    report = root / "logs" / flow.DESIGN / "6_report.json"
    metrics = json.loads(report.read_text())
    del metrics["finish__design__instance__count__stdcell"]
    report.write_text(json.dumps(metrics))
    with pytest.raises(BenchError):
        flow.measure(root)
