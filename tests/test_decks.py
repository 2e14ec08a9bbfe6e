from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench import behavioural_fit, div, ngspice, pump, pump_measure, ring, waves
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
BENCH_DECKS = ("div_count.sp", "pump_dc.sp", "pump_search.sp", "pump_lock.sp", "pump_restart.sp", "pump_divider.sp")
CLOCK = "Bclock in 0 V = 0.35 + 0.35*sin(6.283185307179586*frequency*time)"
LOAD = ["Rtop vprop vtune 10Meg", "Vring_p1 p1 vss 0.35"]


class Captured(Exception):
    pass


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bbpd vdd vss ref div late\nNtail late ref vss vss nmos_lvt l=20n nfin=8\n.ends bbpd\n")
    return ngspice.Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, 0.15, header, netlist, tmp_path)


@pytest.fixture(autouse=True)
def bias_levels(monkeypatch):
    """Levels of the bias cell at tt, as bias_point would find them, so that no deck runs for them."""
    levels = {"vcm": 0.358, "ibias": 0.39, "vstn": 0.436, "xbias.ngate": 0.35, "xbias.pptat": 0.434}
    monkeypatch.setattr(ring, "bias_points", {("tt", 25.0): levels})
    return levels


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
    load = ["Cfirst out 0 1p", "Csecond out 0 2p"]
    text = ngspice.deck_text(corner, CASES / "deck_divider.sp", sections={"LOAD": load})
    assert text.split("* LOAD\n")[1].split("* END LOAD")[0] == "Cfirst out 0 1p\nCsecond out 0 2p\n"
    assert "Xload" not in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param share = 0.5\n", ""), "0 lines of .param share"),
    (lambda text: text.replace(".param share = 0.5\n", ".param share = 0.5\n.param share = 0.4\n"),
     "2 lines of .param share"),
    (lambda text: text.replace(".param share = 0.5\n", ".param share = 0.5 other = 1\n"), "sets more than share"),
    (lambda text: text.replace("set wave = deck_divider.txt\n", ""), "0 lines of set wave"),
    (lambda text: text.replace("echo anktune_deck_complete\n", ""), "does not end its .control block"),
    (lambda text: text.replace("echo anktune_deck_complete\n", "echo anktune_deck_complete\nquit\n"), "does not end"),
    (lambda text: text.replace(".include cells.spice\n", ""), "must include"),
    (lambda text: text.replace(".include cells.spice\n", ".include cells.spice\n" * 2), "must include"),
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
        div.divider_run(corner, 6.5e9, 3, 8, "count", CLOCK)
    params = param_lines(decks["count"])
    assert [params[name] for name in ("frequency", "ratio", "periods", "step")] == ["6500000000.0", "3", "8",
                                                                                    repr(1 / (50 * 6.5e9))]
    assert "set wave = count.txt" in decks["count"]
    section = decks["count"].split("* RING NODE\n")[1].split("* END RING NODE")[0]
    assert section == CLOCK + "\n"


def test_div_delay_run_keeps_its_two_picosecond_ceiling(corner, decks):
    with pytest.raises(Captured):
        div.divider_run(corner, 6.0e9, 2, 8, "delay", CLOCK, duty=True, delay=True)
    assert param_lines(decks["delay"])["step"] == "2e-12"


@pytest.mark.parametrize("frequency, first", [(5.0e9, 4e-12), (2.0e10, 1e-12)])
def test_div_count_run_falls_back_to_smaller_steps_after_a_lost_step(monkeypatch, corner, frequency, first):
    steps = []

    def lost(corner, deck, name, params, settings=None, sections=None, timeout=3600):
        steps.append(params["step"])
        raise ngspice.BenchError(f"deck {name}: ngspice: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(ngspice, "run_deck", lost)
    with pytest.raises(ngspice.BenchError, match="Timestep too small"):
        div.divider_run(corner, frequency, 3, 8, "count", CLOCK)
    assert steps == pytest.approx([first, min(2e-12, first), 1e-12])


def test_div_count_run_at_minus_40_c_starts_at_two_picoseconds(corner, decks):
    cold = ngspice.Corner("fast", "ff", VDD, -40.0, 1.0, 1.0, 0.15, corner.header, corner.netlist, corner.folder)
    with pytest.raises(Captured):
        div.divider_run(cold, 5.0e9, 3, 8, "count", CLOCK)
    assert param_lines(decks["count"])["step"] == "2e-12"


def test_div_count_run_stops_on_any_other_error(monkeypatch, corner):
    steps = []

    def broken(corner, deck, name, params, settings=None, sections=None, timeout=3600):
        steps.append(params["step"])
        raise ngspice.BenchError(f"deck {name}: ngspice: Error: no such vector")

    monkeypatch.setattr(ngspice, "run_deck", broken)
    with pytest.raises(ngspice.BenchError, match="no such vector"):
        div.divider_run(corner, 5.0e9, 3, 8, "count", CLOCK)
    assert steps == pytest.approx([4e-12])


def test_pump_decks_take_the_bench_parameters(corner, decks):
    with pytest.raises(Captured):
        pump.dc_figures(corner)
    with pytest.raises(Captured):
        pump.lock_run(corner, "lock", 2.5e-12, LOAD)
    with pytest.raises(Captured):
        pump.restart(corner)
    with pytest.raises(Captured):
        pump.balance_points(corner, {0: corner})
    assert param_lines(decks["pump_dc"])["level5"] == "0.55"
    # the sixth level is the vcm of the bias cell at rest
    assert param_lines(decks["pump_dc"])["level6"] == "0.358"
    assert param_lines(decks["lock"])["delay"] == "2.5e-12"
    assert param_lines(decks["pump_restart"])["code"] == str(pump.LOOP_CODE)
    for name in ("pump_dc", "lock", "pump_restart"):
        section = decks[name].split("* BIAS START\n")[1].split("* END BIAS START")[0]
        assert section.startswith(".nodeset ") and "v(vcm)=0.358 " in section and "v(xbias.ngate)=0.35 " in section
    section = decks["lock"].split("* RING LOAD\n")[1].split("* END RING LOAD")[0]
    assert section == "\n".join(LOAD) + "\n"
    search = decks["search_0"]
    assert "Xbbpd0 vdd vss ref0 div0 late0 bbpd\n" in search
    assert f"search_lane delay={{{pump.SEARCH_LOW!r}}}" in search
    assert "set lanes = ( 0 )" in search


@pytest.mark.parametrize("deck, name, call", [
    ("div_count.sp", "ratio", lambda corner: div.divider_run(corner, 6.5e9, 3, 8, "count", CLOCK)),
    ("pump_lock.sp", "delay", lambda corner: pump.lock_run(corner, "lock", 2.5e-12, LOAD)),
    ("pump_dc.sp", "level5", lambda corner: pump.dc_figures(corner)),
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


@pytest.mark.parametrize("deck", ["pump_lock.sp", "pump_divider.sp"])
def test_ring_load_decks_by_hand_hold_the_ring_divider_and_varactors_as_ring_vco_has_them(deck):
    text = (ngspice.DECKS / deck).read_text()
    section = text.split("* RING LOAD\n")[1].split("* END RING LOAD")[0].split("\n")
    elements = [line for line in section if line and not line.startswith("*") and not line.startswith("Vring_")]
    ring_text = (ngspice.ROOT / "spice" / "ring_vco.sp").read_text()
    assert elements == behavioural_fit.proportional_load(ring_text)


def test_divider_deck_takes_the_ring_load_and_the_step(corner, decks):
    shape = SimpleNamespace(period=1 / 6e9)
    with pytest.raises(Captured):
        pump.divider_figures(corner, LOAD, shape)
    params = param_lines(decks["pump_divider"])
    assert [params[name] for name in ("level", "step", "step_at")] == ["0.358", repr(pump.DIVIDER_STEP),
                                                                       repr(pump.DIVIDER_STEP_AT)]
    section = decks["pump_divider"].split("* RING LOAD\n")[1].split("* END RING LOAD")[0]
    assert section == "\n".join(LOAD) + "\n"


# DC DECK SCHEDULE

def test_dc_schedule_windows_of_the_first_level_the_rest_level_and_the_scan():
    params, windows, starts = pump.dc_schedule(0.3612)
    found = {(kind, key): (start, stop) for kind, key, start, stop in windows}
    assert found[("idle", 0)] == pytest.approx((18e-9, 20e-9))
    assert found[("both", 0)] == pytest.approx((20.15e-9, 20.35e-9))
    assert found[("up", 0)] == pytest.approx((23e-9, 24e-9))
    assert found[("idle", 1)] == pytest.approx((42.02e-9, 44.02e-9))
    assert found[("idle", 5)] == pytest.approx((138.1e-9, 140.1e-9))
    assert starts["trim_start"] == pytest.approx(145.12e-9)
    assert found[("trim", 0)] == pytest.approx((147.12e-9, 148.12e-9))
    assert starts["calibrate_start"] == pytest.approx(193.12e-9)
    assert params["loop_code"] == pump.LOOP_CODE and params["level3"] == pump.SCAN_LEVEL
    assert params["level6"] == 0.3612 and params["level1"] == 0.15


@pytest.mark.parametrize("echo, message", [
    ("trim_start = 1.4512E-07\n", "did not echo calibrate_start"),
    ("trim_start = 1.4612E-07\ncalibrate_start = 1.9312E-07\n", "puts trim_start at"),
    ("trim_start = 1.4512E-07\ncalibrate_start = 1.92E-07\n", "puts calibrate_start at"),
])
def test_dc_figures_fail_where_the_deck_schedule_differs(corner, monkeypatch, echo, message):
    monkeypatch.setattr(ngspice, "simulate", lambda corner, name, text, timeout=3600: echo + ngspice.DONE + "\n")
    with pytest.raises(BenchError, match=message):
        pump.dc_figures(corner)


def test_dc_figures_go_on_to_the_waves_where_the_schedule_agrees(corner, monkeypatch):
    log = "trim_start = 1.4512E-07\ncalibrate_start = 1.9312E-07\n" + ngspice.DONE + "\n"
    monkeypatch.setattr(ngspice, "simulate", lambda corner, name, text, timeout=3600: log)
    with pytest.raises(BenchError, match="pump_dc.txt does not exist"):
        pump.dc_figures(corner)


def test_doubled_wire_load_follows_the_deck_header(corner):
    import dataclasses
    plain = ngspice.deck_text(corner, "div_count.sp")
    assert ".param wire_ff" not in plain
    doubled = dataclasses.replace(corner, wire_ff=0.30, wire_scale=2.0)
    lines = ngspice.deck_text(doubled, "div_count.sp").split("\n")
    at = lines.index(f'.include "{corner.header}"')
    assert lines[at + 1] == ".param wire_ff=0.3"
    assert lines.index(f'.include "{corner.netlist}"') > at + 1


@pytest.mark.parametrize("gates_ff", [12.0, 30.0])
def test_divider_figures_give_back_a_known_gate_capacitance(corner, monkeypatch, gates_ff):
    ring_text = (ngspice.ROOT / "spice" / "ring_vco.sp").read_text()
    scales = {"res_scale": 1.0, "cap_scale": 1.0}
    top, bottom = (pump_measure.element_value(ring_text, "ring_vco", name, scales) * 1e15
                   for name in ("Ctop", "Cbottom"))
    capacitive = top / (top + bottom + 0.15 + gates_ff)

    def run(corner, deck, name, params, settings=None, sections=None, timeout=3600):
        time = np.arange(0, 8e-9, 0.5e-12)
        vprop = np.where(time >= params["step_at"], params["level"] + params["step"], params["level"])
        vtune = 0.5 * params["level"] + capacitive * (vprop - params["level"])
        lines = ["time v(vprop) v(vtune)"] + [f"{t:.9e} {p:.9e} {v:.9e}" for t, p, v in zip(time, vprop, vtune)]
        (corner.folder / settings["wave"]).write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(ngspice, "run_deck", run)
    figures = pump.divider_figures(corner, LOAD, SimpleNamespace(period=1 / 6e9))
    assert figures["vtune_gates_ff"] == pytest.approx(gates_ff, abs=0.05)
    assert figures["vtune_ratio_excess_pct"] == pytest.approx((capacitive / 0.5 - 1) * 100, abs=0.01)


def dc_wave(path, currents, vcm=0.358):
    """A pump_dc wave whose iprop holds the given value through each averaging window, 0 elsewhere."""
    _, windows, _ = pump.dc_schedule(0.3612)
    stop = max(window[3] for window in windows) + 1e-9
    time = np.arange(0.0, stop, 0.02e-9)
    current = np.zeros_like(time)
    for kind, key, start, end in windows:
        current[(time >= start - 0.01e-9) & (time <= end + 0.01e-9)] = currents(kind, key)
    lines = ["time iprop v(vcm)"] + [f"{t:.6e} {i:.6e} {vcm:.6e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


def test_dc_figures_give_the_mismatch_at_the_rest_level_apart_from_the_fixed_levels(corner, monkeypatch):
    log = "trim_start = 1.4512E-07\ncalibrate_start = 1.9312E-07\n" + ngspice.DONE + "\n"
    monkeypatch.setattr(ngspice, "simulate", lambda corner, name, text, timeout=3600: log)

    # idle 1 uA everywhere; up 10 uA at every level; net 0.2 uA at the fixed levels and -0.5 uA at rest
    def currents(kind, key):
        return {"idle": 1e-6, "up": 11e-6, "both": 1.2e-6 if key != 5 else 0.5e-6}.get(kind, 1e-6 + 1e-6 * key)

    dc_wave(corner.folder / "pump_dc.txt", currents)
    found = pump.dc_figures(corner, rest=0.3612)
    assert found["rest"] == 0.3612
    assert found["rest_up"] == pytest.approx(10e-6, rel=1e-3)
    assert found["rest_net"] == pytest.approx(-0.5e-6, rel=1e-3)
    assert pump_measure.mismatch_pct([found["rest_up"]], [found["rest_net"]]) == pytest.approx(100 * 0.5 / 10.25, rel=1e-3)
    assert found["net"] == pytest.approx([0.2e-6] * 5, rel=1e-3)
    assert found["vcm"] == pytest.approx(0.358)
    # the trim codes are read against the idle current of the scan level, never of the rest level
    assert found["trim"][3] == pytest.approx(3e-6, rel=1e-3)


def test_dc_figures_fail_on_a_wave_that_stops_early(corner, monkeypatch):
    log = "trim_start = 1.4512E-07\ncalibrate_start = 1.9312E-07\n" + ngspice.DONE + "\n"
    monkeypatch.setattr(ngspice, "simulate", lambda corner, name, text, timeout=3600: log)
    dc_wave(corner.folder / "pump_dc.txt", lambda kind, key: 1e-6)
    text = (corner.folder / "pump_dc.txt").read_text().split("\n")
    (corner.folder / "pump_dc.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(BenchError, match="too few points"):
        pump.dc_figures(corner, rest=0.3612)
