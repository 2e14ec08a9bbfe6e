import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError


def test_run_known_answer():
    result = logic_bench.parse("cold", (CASES / "logic_bench_run.txt").read_text(), 0)
    assert result["failures"] == 1
    assert result["cal_fail_cases"] == 0
    assert result["trim_error_pct"] == pytest.approx(21.739)
    assert [passed for _, passed in result["checks"]] == [True, True, False, True]
    assert result["notes"] == ["lock 33.60 us, band 3/7, trim 7 (ideal 5.75), step 24.640"]


def test_a_count_that_disagrees_with_the_checks_fails():
    text = (CASES / "logic_bench_run.txt").read_text().replace("failures = 1", "failures = 0")
    with pytest.raises(BenchError, match="FAIL lines"):
        logic_bench.parse("cold", text, 0)


def test_a_stopped_crashed_or_garbled_run_fails():
    with pytest.raises(BenchError, match="stopped early"):
        logic_bench.parse("cold", (CASES / "logic_bench_stopped.txt").read_text(), 0)
    with pytest.raises(BenchError, match="exit code"):
        logic_bench.parse("cold", (CASES / "logic_bench_run.txt").read_text(), 1)
    with pytest.raises(BenchError, match="cannot read"):
        logic_bench.parse("fail_band", (CASES / "logic_bench_garbled.txt").read_text(), 0)
    with pytest.raises(BenchError, match="stopped early"):
        logic_bench.parse("sign", (CASES / "logic_bench_run.txt").read_text(), 0)
    text = (CASES / "logic_bench_run.txt").read_text()
    with pytest.raises(BenchError, match="twice"):
        logic_bench.parse("cold", text.replace("case cold done", "failures = 1\ncase cold done"), 0)
    with pytest.raises(BenchError, match="missing"):
        logic_bench.parse("cold", text.replace("trim_error_pct = 21.739\n", ""), 0)


def test_summary_adds_counts_and_takes_the_worst_cold_trim_in_either_order():
    low = {"case": "cold", "failures": 0, "cal_fail_cases": 0, "trim_error_pct": 2.15}
    high = {"case": "cold", "failures": 1, "cal_fail_cases": 0, "trim_error_pct": 6.85}
    other = {"case": "fail_trim", "failures": 0, "cal_fail_cases": 1, "trim_error_pct": 50.0}
    for runs in ([low, high, other], [other, high, low]):
        total = logic_bench.summary(runs)
        assert total == {"failures": 1, "cal_fail_cases": 1, "trim_error_pct": 6.85}
    with pytest.raises(BenchError, match="no cold start"):
        logic_bench.summary([other])


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PARAMS", tmp_path / "model_params_{corner}.txt")
    with pytest.raises(BenchError, match="does not exist"):
        logic_bench.run_case(tmp_path / "absent_binary", tmp_path, "cold", "absent", 2)


def test_every_listed_case_is_one_the_bench_runs():
    bench = (ROOT / "tb" / "logic_bench.sv").read_text()
    dispatch = bench[bench.index("case (case_name)"):bench.index("endcase", bench.index("case (case_name)"))]
    labels = set(re.findall(r'^\s*((?:"\w+"(?:,\s*)?)+):', dispatch, re.M))
    known = {name for group in labels for name in re.findall(r'"(\w+)"', group)}
    listed = {case for case, _, _, _ in logic_bench.CASES}
    assert {"reference_stop", "carries_unequal", "fdiv_lost_after_search"} <= listed
    assert listed - known == set()
