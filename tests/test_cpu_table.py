from pathlib import Path

import pytest

from bench import cpu_table

CASES = Path(__file__).parent / "cases"


def test_every_bench_and_fault_run_is_listed_with_its_figure():
    rows = cpu_table.run_minutes(CASES / "cpu_run")
    assert rows == [("run", "loop", "fast", 29.75), ("run", "model", "slow", None),
                    ("run", "pump_dc", "slow_cap_scale_0.8_res_scale_0.8", 0.5), ("run", "vco", "tt", 7.5),
                    ("fault div_undecoded_feedback", "div", "slow", 2.25)]


def test_the_sum_counts_every_figure_once_and_names_the_runs_without_one():
    text = cpu_table.table(cpu_table.run_minutes(CASES / "cpu_run"))
    assert "| run | model | slow | no figure |" in text
    assert text.splitlines()[-1] == "| all | | | 40.0, and 1 runs without a figure |"


def test_the_last_figure_of_a_log_is_the_bench_total():
    assert cpu_table.bench_minutes(CASES / "cpu_run/spec/loop/fast/command.log") == 29.75


def test_a_garbled_figure_fails():
    with pytest.raises(cpu_table.TableError, match="not a number"):
        cpu_table.run_minutes(CASES / "cpu_run_garbled")
    assert cpu_table.main([str(CASES / "cpu_run_garbled")]) == 1


def test_a_folder_without_a_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no spec folder"):
        cpu_table.run_minutes(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError, match="no bench run"):
        cpu_table.run_minutes(tmp_path)
