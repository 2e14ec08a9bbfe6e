from pathlib import Path

import pytest

from bench import crossings
from bench.crossings import BUDGETS, CROSSINGS, REFERENCE
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def written(path, text):
    path.write_text(text)
    return path


def budget(figure):
    return next(one for one in BUDGETS if one.figure == figure)


def crossing(name):
    return next(one for one in (REFERENCE, *CROSSINGS) if one.name == name)


def header(at):
    return "\n".join([f"* {at.name}", f".include /opt/pdk/asap7/models/ngspice/{MODEL_FILES[at.process]}",
                      ".option seed=1 ", f".temp {at.temp}", f".param vdd={at.vdd}",
                      f".param res_scale={at.passives}", f".param cap_scale={at.passives}",
                      ".param wire_ff=0.15"]) + "\n"


def make_runs(folder, signoff_log="crossings_signoff.log", icp_r=None, temp=None):
    """A runs folder as make crossings leaves it, every crossing from the same case logs."""
    icp_r = icp_r or {}
    (folder / "commit").write_text("abc1234\n")
    for at in (REFERENCE, *CROSSINGS):
        (folder / f"{at.name}.log").write_text((CASES / signoff_log).read_text())
        for bench in crossings.BENCHES:
            place = folder / at.name / "spec" / bench / f"{at.name}_point"
            place.mkdir(parents=True)
            text = header(at)
            if temp and at.name in temp:
                text = text.replace(f".temp {at.temp}", f".temp {temp[at.name]}")
            (place / "header.spice").write_text(text)
            log = (CASES / f"crossings_{bench}.log").read_text()
            if at.name in icp_r:
                log = log.replace("icp_r_mv = 100", f"icp_r_mv = {icp_r[at.name]}")
            (place / "command.log").write_text(log)
    return folder


# BENCH FIGURES

def test_figures_of_a_bench_log():
    figures = crossings.read_figures(CASES / "crossings_pump.log")
    assert figures == {"spur_dbc": -50, "vcm_v": 0.35, "pfd_reset_ps": 30, "icp_mismatch_pct": 2.5,
                       "bbpd_offset_ps": 0.5, "icp_r_mv": 100}


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="vcm_v is not a number"):
        crossings.read_figures(CASES / "crossings_pump_garbled.log")


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        crossings.read_figures(tmp_path / "command.log")


def test_figure_printed_twice_with_other_values_fails(tmp_path):
    with pytest.raises(BenchError, match="twice"):
        crossings.read_figures(written(tmp_path / "command.log", "vcm_v = 0.35\nvcm_v = 0.32\n"))


# CONDITIONS OF A RUN

def test_conditions_of_a_header():
    found = crossings.read_conditions(CASES / "crossings_header.spice")
    assert found == {"process": "ss", "temp": -40, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2, "wire_ff": 0.15}
    crossings.check_conditions(crossing("slow_cold"), found, "case")


def test_header_at_another_crossing_fails():
    found = crossings.read_conditions(CASES / "crossings_header.spice")
    with pytest.raises(BenchError, match="res_scale 1.2 against 0.8"):
        crossings.check_conditions(crossing("slow_fast_passives"), found, "case")
    with pytest.raises(BenchError, match="temp -40.0 against 40"):
        crossings.check_conditions(crossings.Crossing("warm", "", "ss", 0.665, 40, 1.2, ""), found, "case")


def test_header_without_passives_fails(tmp_path):
    header = (CASES / "crossings_header.spice").read_text().replace(".param cap_scale=1.2\n", "")
    with pytest.raises(BenchError, match="cap_scale"):
        crossings.read_conditions(written(tmp_path / "header.spice", header))


# SIGNOFF VERDICTS

def test_rows_of_the_benches_from_the_limits():
    rows = crossings.spec_rows()
    assert [row.name for row in rows] == ["range_low", "range_high", "band_overlap", "kvco_ratio", "varactor_slope",
                                         "duty_error", "divider_count", "divider_headroom", "reference_spur"]
    assert [row.name for row in rows if row.stretch] == ["varactor_slope", "duty_error"]
    assert rows[0].label == "Lowest covered output frequency (GHz)"


def test_limits_without_bench_rows_fail(tmp_path):
    limits = '[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 35\n'
    with pytest.raises(BenchError, match="no row"):
        crossings.spec_rows(written(tmp_path / "limits.toml", limits))


def test_verdicts_of_signoff_lines():
    verdicts = crossings.read_verdicts(CASES / "crossings_signoff.log")
    assert verdicts["range_low"] == crossings.Verdict("met", 2.5, "GHz", "at most 5")
    assert verdicts["reference_spur"] == crossings.Verdict("missed", -30, "dBc", "at most -33")
    assert verdicts["kvco_ratio"].unit == ""
    failed = crossings.read_verdicts(CASES / "crossings_signoff_vco_failed.log")
    assert failed["range_low"].status == "not measured"
    assert failed["divider_count"].status == "met"


def test_garbled_signoff_line_fails():
    with pytest.raises(BenchError, match="can't be read"):
        crossings.read_verdicts(CASES / "crossings_signoff_garbled.log")


# BUDGETS AND CHANGE AGAINST TT

def test_vcm_budget_on_both_sides():
    vcm = budget("vcm_v")
    assert crossings.judge(vcm, 0.336) == "met"
    assert crossings.judge(vcm, 0.364) == "met"
    assert crossings.judge(vcm, 0.334) == "missed"
    assert crossings.judge(vcm, 0.366) == "missed"
    assert crossings.judge(vcm, 0.316) == "missed"


def test_budgets_at_the_known_thin_margins():
    assert crossings.judge(budget("pfd_reset_ps"), 25.7) == "met"
    assert crossings.judge(budget("pfd_reset_ps"), 24.5) == "missed"
    assert crossings.judge(budget("pfd_reset_ps"), 61) == "missed"
    assert crossings.judge(budget("icp_mismatch_pct"), 4.95) == "met"
    assert crossings.judge(budget("icp_mismatch_pct"), 5.17) == "missed"
    assert crossings.judge(budget("bbpd_offset_ps"), 2.10) == "missed"
    assert crossings.judge(budget("drift_margin_pct"), -0.5) == "missed"
    assert crossings.judge(budget("drift_margin_pct"), 16.7) == "met"


def test_budget_of_nan_fails():
    with pytest.raises(BenchError):
        crossings.judge(budget("vcm_v"), float("nan"))


def test_change_against_tt():
    assert crossings.change_pct(83, 100) == pytest.approx(-17.0)
    assert crossings.change_pct(100, 83) == pytest.approx(20.48, abs=0.01)
    assert crossings.change_pct(200, 100) == pytest.approx(100.0)
    with pytest.raises(BenchError):
        crossings.change_pct(83, 0)


# WHOLE TABLE

def test_table_of_runs(tmp_path):
    runs = make_runs(tmp_path, icp_r={"slow_fast_passives": 83, "fast_slow_passives": 112})
    output = tmp_path / "crossings.md"
    assert crossings.main([str(runs), str(output)]) == 0
    text = output.read_text()
    assert "generated by bench/crossings.py" in text and "commit abc1234" in text
    assert "| Lowest covered output frequency (GHz) | at most 5 | 2.5 (met) |" in text
    assert "-30 (missed) |" in text and "1.01 (missed, stretch)" in text
    assert "83 (-17.0% against tt)" in text and "112 (+12.0% against tt)" in text
    assert "| Icp x R at trim code 8 (mV) | none | 100 |" in text
    assert "Every bench ran to its end at every crossing." in text


def test_bench_not_measured_is_listed_and_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "slow_cold.log").write_text((CASES / "crossings_signoff_vco_failed.log").read_text())
    output = tmp_path / "crossings.md"
    assert crossings.main([str(runs), str(output)]) == 1
    text = output.read_text()
    assert "- Slow and cold, vco: the command of bench vco exited with status 1" in text
    assert "| Margin of the drift rule (%) | at least 0 | 16.5 (met) | not measured |" in text


def refused(runs, tmp_path):
    output = tmp_path / "crossings.md"
    assert crossings.main([str(runs), str(output)]) == 1
    assert not output.exists()


def test_run_at_the_wrong_temperature_fails(tmp_path):
    runs = make_runs(tmp_path, temp={"slow_cold": 125})
    refused(runs, tmp_path)


def test_missing_crossing_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "fast_slow_passives.log").unlink()
    refused(runs, tmp_path)


def test_missing_commit_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "commit").unlink()
    assert crossings.main([str(runs), str(tmp_path / "crossings.md")]) == 1
