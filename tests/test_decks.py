from pathlib import Path

import pytest

from bench import div, ngspice, waves
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
BENCH_DECKS = ("div_count.sp",)


class Captured(Exception):
    pass


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bbpd vdd vss ref div late\nNtail late ref vss vss nmos_lvt l=20n nfin=8\n.ends bbpd\n")
    return ngspice.Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, 0.15, header, netlist, tmp_path)


@pytest.fixture
def decks(monkeypatch):
    """Deck texts by run name, as the benches hand them to ngspice; every run stops there."""
    texts = {}

    def simulate(corner, name, text, timeout=3600):
        texts[name] = text
        raise Captured(name)

    monkeypatch.setattr(ngspice, "simulate", simulate)
    return texts


def copy_decks(tmp_path, monkeypatch, edit):
    """The bench's decks in a folder of their own, with edit(name, text) applied, in place of bench/."""
    folder = tmp_path / "decks"
    folder.mkdir(parents=True)
    for path in ngspice.DECKS.glob("*.sp"):
        (folder / path.name).write_text(edit(path.name, path.read_text()))
    monkeypatch.setattr(ngspice, "DECKS", folder)


def param_lines(text):
    return {line.split()[1]: line.split("=", 1)[1].strip() for line in text.split("\n") if line.startswith(".param ")}


# SETTING UP A DECK

def test_includes_point_at_the_corner_and_beside_the_deck(corner):
    text = ngspice.deck_text(corner, CASES / "deck_divider.sp")
    assert f'.include "{corner.header}"' in text
    assert f'.include "{corner.netlist}"' in text
    assert f'.include "{(CASES / "deck_divider_load.sp").resolve()}"' in text
    assert ".include header.spice" not in text


def test_parameters_and_settings_replace_the_defaults_in_full_precision(corner):
    text = ngspice.deck_text(corner, CASES / "deck_divider.sp", {"share": 1 / 3}, {"wave": "other.txt"})
    assert param_lines(text)["share"] == repr(1 / 3)
    assert "set wave = other.txt" in text
    assert "set wave = deck_divider.txt" not in text


def test_literal_keeps_counts_whole_and_refuses_what_is_no_number():
    assert ngspice.literal(8) == "8"
    assert float(ngspice.literal(6.5e9)) == 6.5e9
    for value in ("8", True, float("nan"), float("inf"), None):
        with pytest.raises(BenchError):
            ngspice.literal(value)


def test_a_section_is_replaced_between_its_markers(corner):
    text = ngspice.deck_text(corner, CASES / "deck_divider.sp", sections={"LOAD": ["Cfirst out 0 1p", "Csecond out 0 2p"]})
    assert text.split("* LOAD\n")[1].split("* END LOAD")[0] == "Cfirst out 0 1p\nCsecond out 0 2p\n"
    assert "Xload" not in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param share = 0.5\n", ""), "0 lines of .param share"),
    (lambda text: text.replace(".param share = 0.5\n", ".param share = 0.5\n.param share = 0.4\n"), "2 lines of .param share"),
    (lambda text: text.replace(".param share = 0.5\n", ".param share = 0.5 other = 1\n"), "sets more than share"),
    (lambda text: text.replace("set wave = deck_divider.txt\n", ""), "0 lines of set wave"),
    (lambda text: text.replace("echo anktune_deck_complete\n", ""), "does not end its .control block"),
    (lambda text: text.replace("echo anktune_deck_complete\n", "echo anktune_deck_complete\nquit\n"), "does not end"),
    (lambda text: text.replace(".include cells.spice\n", ""), "must include"),
    (lambda text: text.replace(".include cells.spice\n", ".include cells.spice\n.include cells.spice\n"), "must include"),
    (lambda text: text.replace(".include deck_divider_load.sp", ".include nowhere.sp"), "not beside it"),
    (lambda text: text.replace(".endc\n", ""), "exactly one .control block"),
    (lambda text: text.split("\n", 1)[1], "title line"),
])
def test_a_deck_that_lacks_a_part_fails(corner, tmp_path, edit, message):
    deck = tmp_path / "deck_divider.sp"
    deck.write_text(edit((CASES / "deck_divider.sp").read_text()))
    (tmp_path / "deck_divider_load.sp").write_text((CASES / "deck_divider_load.sp").read_text())
    with pytest.raises(BenchError, match=message):
        ngspice.deck_text(corner, deck, {"share": 0.25}, {"wave": "run.txt"})


def test_a_missing_section_or_deck_fails(corner):
    with pytest.raises(BenchError, match="no single section SEEDS"):
        ngspice.deck_text(corner, CASES / "deck_divider.sp", sections={"SEEDS": []})
    with pytest.raises(BenchError, match="does not exist"):
        ngspice.deck_text(corner, "nokit_deck.sp")


# RUNNING A DECK

def test_a_deck_runs_with_its_parameter(corner):
    default = ngspice.values(ngspice.run_deck(corner, CASES / "deck_divider.sp", "divider_half", timeout=120))
    quarter = ngspice.run_deck(corner, CASES / "deck_divider.sp", "divider_quarter", {"share": 0.25},
                               {"wave": "quarter.txt"}, timeout=120)
    assert default["level"] == pytest.approx(VDD / 2, rel=1e-6)
    assert ngspice.values(quarter)["level"] == pytest.approx(VDD / 4, rel=1e-6)
    assert waves.read(corner.folder / "quarter.txt")["v(out)"][-1] == pytest.approx(VDD / 4, rel=1e-6)
    assert (corner.folder / "divider_quarter.sp").exists() and (corner.folder / "divider_quarter.log").exists()


def test_a_deck_that_stops_early_fails(corner, tmp_path):
    deck = tmp_path / "stops.sp"
    text = (CASES / "deck_divider.sp").read_text()
    deck.write_text(text.replace("wrdata $wave v(out)\n", "wrdata $wave v(out)\nquit\n"))
    (tmp_path / "deck_divider_load.sp").write_text((CASES / "deck_divider_load.sp").read_text())
    with pytest.raises(BenchError, match="stopped before its end"):
        ngspice.run_deck(corner, deck, "stops", timeout=120)


# THE BENCHES' DECKS

@pytest.mark.parametrize("name", BENCH_DECKS)
def test_every_bench_deck_says_how_to_run_it_by_hand(name):
    lines = (ngspice.DECKS / name).read_text().split("\n")
    assert lines[0].startswith("* anktune ")
    assert lines[1].startswith("* By hand:") and "header.spice" in lines[1] and "cells.spice" in lines[1]


def test_div_count_deck_takes_the_bench_parameters(corner, decks):
    with pytest.raises(Captured):
        div.divider_run(corner, 6.5e9, 3, 8, "count")
    params = param_lines(decks["count"])
    assert (params["frequency"], params["ratio"], params["periods"], params["step"]) == ("6500000000.0", "3", "8", "2e-12")
    assert "set wave = count.txt" in decks["count"]


@pytest.mark.parametrize("deck, name, call", [
    ("div_count.sp", "ratio", lambda corner: div.divider_run(corner, 6.5e9, 3, 8, "count")),
])
def test_a_bench_fails_on_a_deck_without_a_parameter_or_the_completion_echo(corner, tmp_path, monkeypatch, decks,
                                                                             deck, name, call):
    copy_decks(tmp_path, monkeypatch, lambda file, text: text.replace(f".param {name} =", f".param {name}_gone =")
               if file == deck else text)
    with pytest.raises(BenchError, match=f"0 lines of .param {name}"):
        call(corner)
    copy_decks(tmp_path / "again", monkeypatch, lambda file, text: text.replace("echo anktune_deck_complete\n", "")
               if file == deck else text)
    with pytest.raises(BenchError, match="does not end its .control block"):
        call(corner)
