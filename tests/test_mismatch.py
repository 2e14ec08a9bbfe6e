import shutil
from pathlib import Path

import pytest

from bench import div_mismatch, mismatch, pump_measure
from bench.crossings import REFERENCE
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


def header(process="tt", model="7nm_TT.pm", temp=REFERENCE.temp, vdd=REFERENCE.vdd):
    return "\n".join([f"* {process}", f".include /opt/pdk/asap7/models/ngspice/{model}", ".option seed=1 ",
                      f".temp {temp}", f".param vdd={vdd}", ".param res_scale=1.0", ".param cap_scale=1.0",
                      ".param wire_ff=0.15"]) + "\n"


def make_run(folder, pump_seeds="mismatch_pump_seeds.csv", divider_seeds="mismatch_divider_seeds.csv", head=None):
    """A run folder as make mismatch leaves it, from the case files."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text("abc1234\n")
    (folder / "command").write_text("ANKTUNE_SEEDS=9 signoff sim signoff/anktune.toml pump_mismatch div_mismatch\n")
    files = {mismatch.PUMP_BENCH: ("mismatch_pump.log", pump_seeds, "seeds.csv"),
             mismatch.DIV_BENCH: ("mismatch_div.log", divider_seeds, "divider_seeds.csv")}
    for bench, (log, seeds, name) in files.items():
        place = folder / "tt" / "spec" / bench / "tt"
        place.mkdir(parents=True)
        (place / "header.spice").write_text(head or header())
        shutil.copy(CASES / log, place / "command.log")
        if seeds:
            shutil.copy(CASES / seeds, place / name)
    return folder


def written(path, text):
    path.write_text(text)
    return path


def table_rows(text):
    """{first cell: cells} of every table row."""
    rows = [line.strip("| ").split(" | ") for line in text.splitlines() if line.startswith("| ")]
    return {cells[0]: cells for cells in rows}


# PER-SEED TABLES

def test_seeds_written_and_read_back(tmp_path):
    columns = {"balance_ps": {2: 2.5, 1: 2.25}, "nominal_balance_ps": {1: 2.0, 2: 2.0}, "ripple_mv": {1: 1.5, 2: 1.25},
               "spur_dbc": {1: -52.5, 2: -60.125}, "icp_mismatch_pct": {1: 2.0, 2: 4.5}}
    pump_measure.write_seeds(tmp_path / "seeds.csv", columns)
    assert mismatch.read_pump_seeds(tmp_path / "seeds.csv") == columns


def test_missing_pump_seeds_fail(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        mismatch.read_pump_seeds(tmp_path / "seeds.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("-53.5", "-53.5x"), "not a number"),
    (lambda text: text.replace("\n9,", "\n10,"), "not 1 to some N"),
    (lambda text: text.replace("\n9,", "\n8,"), "appears twice"),
    (lambda text: text.replace(",1.3,", ",1.3"), "fields"),
    (lambda text: text.replace("ripple_mv", "ripple"), "columns"),
])
def test_garbled_pump_seeds_fail(tmp_path, change, message):
    text = change((CASES / "mismatch_pump_seeds.csv").read_text())
    with pytest.raises(BenchError, match=message):
        mismatch.read_pump_seeds(written(tmp_path / "seeds.csv", text))


def test_divider_counts_written_and_read_back(tmp_path):
    results = {(seed, ratio): {"errors": 0, "counts": [2 * (10 + ratio)] * 3} for seed in (0, 1) for ratio in range(4)}
    results[(1, 2)] = {"errors": 2, "counts": [24, 23, None]}
    div_mismatch.write_counts(tmp_path / "divider_seeds.csv", results)
    found = mismatch.read_divider_seeds(tmp_path / "divider_seeds.csv")
    assert found[(1, 2)] == (24, 2, [24, 23, None])
    assert found[(0, 3)] == (26, 0, [26, 26, 26])


def test_divider_seeds_of_the_case():
    found = mismatch.read_divider_seeds(CASES / "mismatch_divider_seeds.csv")
    assert found[(5, 3)] == (26, 2, [26, 25, None, 26])
    assert sum(errors for _, errors, _ in found.values()) == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("5,3,26,2,", "5,3,26,1,"), "do not match"),
    (lambda text: text.replace("4,2,24,0,24 24 24 24\n", ""), "ratios"),
    (lambda text: text.replace("4,2,24,0,", "4,2,26,0,"), "modulus"),
    (lambda text: text.replace("5,3,26,2,26 25 none 26", "5,3,26,2,26 25 lost 26"), "can't be read"),
])
def test_garbled_divider_seeds_fail(tmp_path, change, message):
    text = change((CASES / "mismatch_divider_seeds.csv").read_text())
    with pytest.raises(BenchError, match=message):
        mismatch.read_divider_seeds(written(tmp_path / "divider_seeds.csv", text))


# SPREAD AND WORST SEED

def test_spread_of_known_values():
    found = mismatch.spread({1: -55.0, 2: -50.0, 3: -57.0})
    assert (found.worst, found.worst_seed) == (-50.0, 2)
    assert found.mean == pytest.approx(-54.0)
    assert found.sigma == pytest.approx(3.6056, abs=1e-4)


def test_spread_picks_the_worst_in_both_orders():
    assert mismatch.spread({1: 2.0, 2: 6.0}).worst_seed == 2
    assert mismatch.spread({1: 6.0, 2: 2.0}).worst_seed == 1
    assert mismatch.spread({1: 2.0, 2: 6.0}, larger=False).worst_seed == 1
    assert mismatch.spread({1: 6.0, 2: 2.0}, larger=False).worst_seed == 2


def test_deviation_is_balance_less_nominal():
    columns = mismatch.read_pump_seeds(CASES / "mismatch_pump_seeds.csv")
    found = mismatch.deviations(columns)
    assert found[9] == pytest.approx(0.9)
    assert found[2] == pytest.approx(-0.3)


# TABLE OF A RUN

def test_table_of_the_case_run(tmp_path):
    text = mismatch.table(mismatch.collect(make_run(tmp_path)))
    rows = table_rows(text)
    spur = rows["Reference spur, worst seed (dBc)"]
    assert spur[1:6] == ["-50.00", "4", "-53.50", "2.29", "-50.00"]
    assert spur[-1] == "met"
    offset = rows["BBPD offset, 3 x rms from the nominal balance (ps)"]
    # 3 x rms of eight 0.3 ps deviations and one of 0.9 ps from its own deck's nominal; the first eight alone give 0.9
    assert offset[1:6] == ["1.237", "9", "0.100", "0.424", "0.900"]
    assert offset[-1] == "missed"
    pump_mismatch = rows["Pump up/down mismatch, trim code 8 (%)"]
    assert pump_mismatch[1:7] == ["6.00", "9", "2.67", "1.33", "3.00", "1.80"]
    assert pump_mismatch[-1] == "missed"
    assert rows["3"][1:5] == ["26", "0", "2", "1"]
    assert rows["0"][1:5] == ["20", "0", "0", "0"]
    assert "abc1234" in text and "ANKTUNE_SEEDS=9" in text
    assert "9.840 GHz" in text and "2 periods of 144" in text


def test_worst_spur_seed_follows_the_values(tmp_path):
    text = (CASES / "mismatch_pump_seeds.csv").read_text()
    swapped = text.replace(",-50,", ",-55x,").replace(",-55,", ",-50,").replace(",-55x,", ",-55,")
    written(tmp_path / "swapped.csv", swapped)
    run = make_run(tmp_path / "run", pump_seeds=None)
    shutil.copy(tmp_path / "swapped.csv", run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "seeds.csv")
    rows = table_rows(mismatch.table(mismatch.collect(run)))
    assert rows["Reference spur, worst seed (dBc)"][2] == "1"


def test_run_at_another_corner_fails(tmp_path):
    run = make_run(tmp_path, head=header("slow", "7nm_SS.pm", 125, 0.665))
    with pytest.raises(BenchError, match="not at tt"):
        mismatch.collect(run)


def test_run_without_divider_seeds_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        mismatch.collect(make_run(tmp_path, divider_seeds=None))


def test_printed_figure_against_its_seeds(tmp_path):
    run = make_run(tmp_path)
    log = run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "command.log"
    log.write_text(log.read_text().replace("bbpd_offset_ps = 1.23693", "bbpd_offset_ps = 2.47386"))
    with pytest.raises(BenchError, match="bbpd_offset_ps"):
        mismatch.collect(run)


def test_missing_figure_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "command.log"
    log.write_text(log.read_text().replace("icp_mismatch_seeds_pct = 6\n", ""))
    with pytest.raises(BenchError, match="icp_mismatch_seeds_pct"):
        mismatch.collect(run)


def test_main_writes_nothing_for_an_empty_folder(tmp_path):
    assert mismatch.main([str(tmp_path), str(tmp_path / "mismatch.md")]) == 1
    assert not (tmp_path / "mismatch.md").exists()
    assert mismatch.main([str(make_run(tmp_path / "run")), str(tmp_path / "mismatch.md")]) == 0
    assert (tmp_path / "mismatch.md").read_text().startswith("# Mismatch over 9 seeds")
