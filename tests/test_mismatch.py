import shutil
from pathlib import Path

import pytest

from bench import div_mismatch, mismatch, pump_measure
from bench.crossings import REFERENCE
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"


def header(process="tt", model="7nm_TT.pm", temp=REFERENCE.temp, vdd=REFERENCE.vdd, passives=1.0):
    return "\n".join([f"* {process}", f".include /opt/pdk/asap7/models/ngspice/{model}", ".option seed=1 ",
                      f".temp {temp}", f".param vdd={vdd}", f".param res_scale={passives}",
                      f".param cap_scale={passives}", ".param wire_ff=0.15"]) + "\n"


SLOW = mismatch.CORNERS[1]


def make_run(folder, pump_seeds="mismatch_pump_seeds.csv", divider_seeds="mismatch_divider_seeds.csv", head=None):
    """A run folder as make mismatch leaves it, from the case files, with the same seeds at tt and at slow."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text("abc1234\n")
    (folder / "command").write_text("".join(f"ANKTUNE_SEEDS=9 signoff sim signoff/mismatch.toml pump_mismatch div_mismatch "
                                            f"--corner {name} -j 1 --out build/mismatch/{name}\n" for name in ("tt", "slow")))
    files = {mismatch.PUMP_BENCH: ("mismatch_pump.log", pump_seeds, "seeds.csv"),
             mismatch.DIV_BENCH: ("mismatch_div.log", divider_seeds, "divider_seeds.csv")}
    heads = {"tt": head or header(), "slow": header("slow", "7nm_SS.pm", 125, 0.665, 1.2)}
    for corner, text in heads.items():
        for bench, (log, seeds, name) in files.items():
            place = folder / corner / "spec" / bench / corner
            place.mkdir(parents=True)
            (place / "header.spice").write_text(text)
            shutil.copy(CASES / log, place / "command.log")
            if seeds:
                shutil.copy(CASES / seeds, place / name)
    return folder


def both(folder):
    return [mismatch.collect(folder, corner) for corner in mismatch.CORNERS]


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
               "spur_dbc": {1: -52.5, 2: -60.125}, "vcm_v": {1: 0.3625, 2: 0.34}, "reset_ps": {1: 26.5, 2: 25.25},
               "icp_mismatch_pct": {1: 2.0, 2: 4.5}, "icp_mismatch_vcm_pct": {1: 0.5, 2: 1.25}}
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
    text = mismatch.table(both(make_run(tmp_path)))
    rows = table_rows(text)
    spur = rows["Reference spur, worst seed (dBc)"]
    assert spur[1:6] == ["-50.00", "4", "-53.50", "2.29", "-50.00"]
    assert spur[-1] == "met"
    offset = rows["BBPD offset, 3 x rms from the nominal balance (ps)"]
    # 3 x rms of eight 0.3 ps deviations and one of 0.9 ps from its own deck's nominal; the first eight alone give 0.9
    assert offset[1:6] == ["1.237", "9", "0.100", "0.424", "0.900"]
    assert offset[-1] == "missed"
    pump_mismatch = rows["Pump up/down mismatch, trim code 8, vprop 0.15 to 0.55 V (%)"]
    assert pump_mismatch[1:7] == ["6.00", "9", "2.67", "1.33", "3.00", "1.80"]
    assert pump_mismatch[-1] == "missed"
    at_vcm = rows["Pump up/down mismatch, trim code 8, vprop at the seed's own vcm (%)"]
    assert at_vcm[1:7] == ["2.50", "9", "1.17", "0.53", "1.30", "0.90"]
    # mean 0.35133 V and sample sigma 4.416 mV, so 3 sigma runs from 0.3381 to 0.3646 V
    vcm = rows["vcm at rest, mean less and plus 3 sigma (V)"]
    assert vcm[1:7] == ["0.3381 to 0.3646", "9", "0.3513", "0.0044", "0.3470 to 0.3530", "0.3581"]
    assert vcm[-1] == "met"
    reset = rows["PFD reset pulse in lock, shortest (ps)"]
    assert reset[1:7] == ["27.50", "9", "30.11", "1.36", "29.00", "30.20"]
    assert reset[-1] == "met"
    assert rows["PFD reset pulse in lock, longest (ps)"][1:3] == ["32.00", "4"]
    assert rows["9"][1:] == ["0.3620", "0.3620", "2.50", "2.50", "27.50", "27.50"]
    assert rows["nominal"][1:] == ["0.3581", "0.3581", "0.90", "0.90", "30.20", "30.20"]
    assert "### tt" in text and "### slow" in text and "--corner slow" in text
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
    rows = table_rows(mismatch.table([mismatch.collect(run)]))
    assert rows["Reference spur, worst seed (dBc)"][2] == "1"


@pytest.mark.parametrize("shift, seed_nine, low, high", [
    (0.008, 0.370, "0.3461", "0.3726"),  # high end out alone
    (0.0, 0.336, "0.3334", "0.3635"),  # low end out alone
])
def test_vcm_outside_its_window_at_either_end_is_missed(tmp_path, shift, seed_nine, low, high):
    columns = mismatch.read_pump_seeds(CASES / "mismatch_pump_seeds.csv")
    columns["vcm_v"] = {seed: value + shift for seed, value in columns["vcm_v"].items()} | {9: seed_nine}
    run = make_run(tmp_path / "run", pump_seeds=None)
    place = run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt"
    pump_measure.write_seeds(place / "seeds.csv", columns)
    sigma = mismatch.spread(columns["vcm_v"]).sigma
    log = place / "command.log"
    log.write_text(log.read_text().replace("vcm_seeds_sigma_mv = 4.41588", f"vcm_seeds_sigma_mv = {sigma * 1e3:.6g}"))
    vcm = table_rows(mismatch.table([mismatch.collect(run)]))["vcm at rest, mean less and plus 3 sigma (V)"]
    assert vcm[1] == f"{low} to {high}" and vcm[-1] == "missed"


def test_shortest_reset_pulse_under_its_window_is_missed(tmp_path):
    text = (CASES / "mismatch_pump_seeds.csv").read_text().replace(",0.362,27.5,", ",0.362,24.5,")
    run = make_run(tmp_path / "run", pump_seeds=None)
    written(run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "seeds.csv", text)
    log = run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "command.log"
    log.write_text(log.read_text().replace("pfd_reset_min_ps = 27.5", "pfd_reset_min_ps = 24.5"))
    reset = table_rows(mismatch.table([mismatch.collect(run)]))["PFD reset pulse in lock, shortest (ps)"]
    assert reset[1:3] == ["24.50", "9"] and reset[-1] == "missed"


def test_run_at_another_corner_fails(tmp_path):
    run = make_run(tmp_path, head=header("slow", "7nm_SS.pm", 125, 0.665))
    with pytest.raises(BenchError, match="not at tt"):
        mismatch.collect(run)
    assert mismatch.collect(run, SLOW).corner.name == "slow"


def test_run_without_the_slow_command_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "command").write_text((run / "command").read_text().split("\n")[0] + "\n")
    assert mismatch.collect(run).command.endswith("--out build/mismatch/tt")
    with pytest.raises(BenchError, match="0 commands at slow"):
        mismatch.collect(run, SLOW)


def test_run_without_divider_seeds_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        mismatch.collect(make_run(tmp_path, divider_seeds=None))


def test_printed_figure_against_its_seeds(tmp_path):
    run = make_run(tmp_path)
    log = run / "tt" / "spec" / mismatch.PUMP_BENCH / "tt" / "command.log"
    log.write_text(log.read_text().replace("bbpd_offset_ps = 1.23693", "bbpd_offset_ps = 2.47386"))
    with pytest.raises(BenchError, match="bbpd_offset_ps"):
        mismatch.collect(run)


@pytest.mark.parametrize("printed, name", [("pfd_reset_min_ps = 29", "pfd_reset_min_ps"),
                                           ("vcm_seeds_sigma_mv = 8.83176", "vcm_seeds_sigma_mv"),
                                           ("icp_mismatch_vcm_seeds_pct = 1.3", "icp_mismatch_vcm_seeds_pct")])
def test_printed_seed_figures_against_their_seeds(tmp_path, printed, name):
    run = make_run(tmp_path)
    log = run / "slow" / "spec" / mismatch.PUMP_BENCH / "slow" / "command.log"
    text = "\n".join(printed if line.startswith(f"{name} =") else line for line in log.read_text().split("\n"))
    log.write_text(text)
    with pytest.raises(BenchError, match=name):
        mismatch.collect(run, SLOW)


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
