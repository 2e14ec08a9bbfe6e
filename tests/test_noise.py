import math
from pathlib import Path

import numpy as np
import pytest

from bench import noise
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
SPICE = Path(__file__).parent.parent / "spice"
FREQ = np.logspace(4, 9, 16)


# FILES

def test_divider_table():
    freq, divider = noise.read_table(CASES / "noise_divider.txt", "divider")
    assert freq == pytest.approx([1e4, 1e6, 1e8])
    assert divider[1] == pytest.approx(0.50645062)


@pytest.mark.parametrize("name", ["noise_divider_garbled.txt", "noise_divider_missing.txt", "wrdata_two_columns.txt"])
def test_bad_divider_table_fails(name):
    with pytest.raises(BenchError):
        noise.read_table(CASES / name, "divider")


# REFERRAL TO VPROP

def tune_point(divider, vtune, vstn, filter_psd=1e-18):
    return {"freq_hz": FREQ, "divider": np.full(16, divider), "vtune": vtune,
            "vstn": {"vstn bias": np.full(16, vstn), "vstn filter": np.full(16, filter_psd)}}


def test_vtune_sources_are_referred_through_the_divider():
    rest = {"kstn_hz_per_v": 3.0e9, "kvco_hz_per_v": 0.5e9}
    points = [tune_point(0.5, {"R": np.full(16, 1e-16), "vtune divider": np.full(16, 3e-14)}, 2e-16)]
    found = {source["name"]: source for source in noise.tune_sources(rest, points)}
    # a quarter of the vprop noise reaches vtune through a divider of one half
    assert found["R"]["psd"] == pytest.approx(np.full(16, 4e-16))
    assert found["vtune divider"]["psd"] == pytest.approx(np.full(16, 1.2e-13))
    # vstn moves the ring six times as far as vprop does
    assert found["vstn bias"]["psd"] == pytest.approx(np.full(16, 36 * 2e-16))
    assert found["vstn filter"]["psd"] == pytest.approx(np.full(16, 36 * 1e-18))
    assert all(source["kind"] == "tune_voltage" for source in found.values())


def test_referral_averages_noise_and_gain_over_the_phases():
    rest = {"kstn_hz_per_v": 1e9, "kvco_hz_per_v": 1e9}
    points = [tune_point(0.4, {"R": np.full(16, 1e-16)}, 1e-16), tune_point(0.6, {"R": np.full(16, 3e-16)}, 3e-16)]
    found = {source["name"]: source for source in noise.tune_sources(rest, points)}
    assert found["R"]["psd"] == pytest.approx(np.full(16, 2e-16 / ((0.16 + 0.36) / 2)))
    assert found["vstn bias"]["psd"] == pytest.approx(np.full(16, 2e-16))


# GROUPS

def test_stn_groups_split_the_filter_resistor_from_the_bias_cell():
    devices = {"r.xring.rstn": np.full(4, 3e-17), "m.xbias.mptat_n": np.full(4, 1e-17),
               "r.xbias.rptat": np.full(4, 2e-17), "m.xring.nbias0_p": np.full(4, 5e-19)}
    groups = noise.stn_groups(devices)
    assert groups["vstn filter"] == pytest.approx(np.full(4, 3e-17))
    assert groups["vstn bias"] == pytest.approx(np.full(4, 3.05e-17))


def test_stn_groups_count_the_settle_switch_with_the_filter_resistor():
    devices = {"r.xring.rstn": np.full(4, 3e-17), "n.xring.nsettle_n": np.full(4, 4e-19),
               "n.xring.nsettle_p": np.full(4, 2e-19), "n.xring.nsettle_in": np.full(4, 1e-19),
               "n.xbias.nstarve_n": np.full(4, 1e-17)}
    groups = noise.stn_groups(devices)
    assert groups["vstn filter"] == pytest.approx(np.full(4, 3.06e-17))
    assert groups["vstn bias"] == pytest.approx(np.full(4, 1.01e-17))


def test_stn_groups_without_the_filter_resistor_fail():
    with pytest.raises(BenchError):
        noise.stn_groups({"m.xbias.mptat_n": np.full(4, 1e-17)})


KINDS = {"nbase_n": "nmos", "nbase_p": "pmos", "nfoot": "nmos"}


def test_ring_groups_by_stage_and_kind():
    devices = {"n.xring.xstage1.nbase_n": np.full(2, 1.0), "n.xring.xstage1.nfoot": np.full(2, 2.0),
               "n.xring.xstage1.nbase_p": np.full(2, 4.0), "n.xring.xsplit_p2.nrvt": np.full(2, 8.0),
               "r.xring.rtop": np.full(2, 16.0), "n.xbias.nstarve_n": np.full(2, 32.0),
               "rcode_fine0": np.full(2, 64.0)}
    groups = noise.ring_groups(devices, KINDS)
    assert groups["nmos"] == pytest.approx([3.0, 3.0])
    assert groups["pmos"] == pytest.approx([4.0, 4.0])
    assert groups["loads"] == pytest.approx([8.0, 8.0])
    assert set(groups) == {"nmos", "pmos", "loads"}


def test_unknown_stage_device_fails():
    with pytest.raises(BenchError):
        noise.ring_groups({"n.xring.xstage2.nnew": np.ones(2)}, KINDS)


def test_tune_groups():
    devices = {"r.xpump.rprop": np.ones(2), "r.xring.rtop": 2 * np.ones(2), "r.xring.rbottom": 4 * np.ones(2),
               "n.xbias.ncore_pd": 8 * np.ones(2), "n.xpump.nup_out": 16 * np.ones(2),
               "n.xring.xsplit_p1.nlvt": 32 * np.ones(2), "rcode_up": 64 * np.ones(2)}
    groups = noise.tune_groups(devices)
    assert groups == {"R": pytest.approx([1, 1]), "vtune divider": pytest.approx([6, 6]),
                      "vcm": pytest.approx([8, 8]), "pump idle": pytest.approx([16, 16]),
                      "varactor gates": pytest.approx([32, 32]), "other": pytest.approx([64, 64])}


# DECKS

def test_pump_states():
    assert noise.pump_pins("both")["up"] == 1 and noise.pump_pins("both")["upb"] == 0
    assert noise.pump_pins("idle")["dn"] == 0 and noise.pump_pins("idle")["dnb"] == 1
    # trim code 8 sets only its top bit
    assert [noise.pump_pins("idle")[f"icp{k}"] for k in range(4)] == [0, 0, 0, 1]
    with pytest.raises(BenchError):
        noise.pump_pins("up")


def test_stage_holds_every_node_of_its_cell():
    netlist = (SPICE / "out_buffer.sp").read_text()
    nodes = noise.stage_nodes(netlist, noise.out_buffer_chain()[1])
    assert nodes == ["p1", "clk_out", "xout.first", "xout.second", "xout.third"]


def test_frozen_stage_senses_its_output_and_frees_its_stack():
    netlist = (SPICE / "div2.sp").read_text()
    stage = noise.divider_chains()["divide-by-2"][2]
    levels = {node: 0.1 for node in noise.stage_nodes(netlist, stage)}
    deck = noise.frozen_stage_deck(stage, levels, "test")
    assert "Rsense xdiv.dynamic hold_output 1 noisy=0" in deck
    assert " xdiv.middle 0 " not in deck
    assert " xdiv.latch 0 0.1" in deck and " xdiv.clock 0 0.1" in deck


def test_stage_with_wrong_ports_fails():
    netlist = (SPICE / "out_buffer.sp").read_text()
    stage = noise.Stage("out_buffer", "xout", ("vdd", "vss", "p1"), "clk_out", "rise")
    with pytest.raises(BenchError):
        noise.stage_nodes(netlist, stage)


# RING ESTIMATE

def ring_result(f0, h0=2000.0, white=1e-23):
    h = list(h0 * np.sin(2 * np.pi * np.arange(12) / 12))
    return {"f0_hz": f0, "sources": [{"name": "p1 nmos", "phase": list(np.arange(12) / 12), "h_s_per_c": h,
                                      "freq_hz": list(FREQ), "s_i_a2_hz": [list(np.full(16, white))] * 12}]}


def test_estimate_is_scaled_to_six_gigahertz():
    levels, _, _, _ = noise.ring_estimate(ring_result(6e9))
    half, _, _, _ = noise.ring_estimate(ring_result(3e9))
    # at 3 GHz the same ISF and noise give a quarter of the phase noise, scaled up by four to 6 GHz
    expected = 10 * np.log10((6e9) ** 2 / 1e12 * 2000.0 ** 2 / 2 * 1e-23 / 2)
    assert levels[1e6] == pytest.approx(expected, abs=0.01)
    assert half[1e6] == pytest.approx(expected, abs=0.01)


def test_density_at_interpolates_on_log_axes():
    source = {"freq_hz": [1e4, 1e6], "psd": [1e-12, 1e-16]}
    assert noise.density_at(source, 1e5) == pytest.approx(math.sqrt(1e-14))


def test_tune_jitter_of_white_noise_through_the_high_pass():
    # K^2 S / (f^2 + fc^2) integrates to K^2 S / fc * (atan(f2 / fc) - atan(f1 / fc))
    source = {"freq_hz": list(np.logspace(4, 9, 16)), "psd": [1e-14] * 16}
    variance = (500e6) ** 2 * 1e-14 / 9e6 * (math.atan(1e8 / 9e6) - math.atan(1e4 / 9e6))
    expected = math.sqrt(variance) / (2 * math.pi * 6e9)
    found = noise.tune_jitter(source, {"kvco_hz_per_v": 500e6, "f0_hz": 6e9})
    assert found == pytest.approx(expected, rel=1e-3)
    # a ring measured at 3 GHz moves twice as far in phase at 6 GHz
    assert noise.tune_jitter(source, {"kvco_hz_per_v": 500e6, "f0_hz": 3e9}) == pytest.approx(2 * expected, rel=1e-3)


# VPROP CAPACITANCE

def test_vprop_capacitance_is_read_at_the_loop_frequency_and_averaged_over_the_phases():
    freq = np.logspace(4, 9, 16)
    low = {"freq_hz": freq, "vprop_c": np.where(freq < 1e6, 1e-12, 170e-15)}
    high = {"freq_hz": freq, "vprop_c": np.where(freq < 1e6, 1e-12, 190e-15)}
    assert noise.vprop_capacitance([low, high]) == pytest.approx(180e-15, rel=1e-9)
    assert noise.vprop_capacitance([high, low]) == pytest.approx(180e-15, rel=1e-9)


def test_vprop_capacitance_follows_the_frequency():
    freq = np.logspace(4, 9, 16)
    point = {"freq_hz": freq, "vprop_c": 1e-13 * np.log10(freq)}
    assert noise.vprop_capacitance([point]) == pytest.approx(7e-13, rel=1e-9)


@pytest.mark.parametrize("points", [[], [{"freq_hz": np.logspace(4, 6, 7), "vprop_c": np.full(7, 1e-13)}],
                                    [{"freq_hz": np.logspace(4, 9, 16), "vprop_c": np.full(16, -1e-13)}]])
def test_vprop_capacitance_out_of_range_or_missing_fails(points):
    with pytest.raises(BenchError):
        noise.vprop_capacitance(points)


# DECKS

def test_noise_decks_hold_the_settle_switch_open():
    codes = noise.Codes(4, 7, 32)
    cell = noise.ring_cell("_rest", codes)
    assert "Rcode_stn_settle_rest stn_settle_rest vss 2k" in cell
    xring = next(line for line in cell if line.startswith("Xring"))
    assert xring.split()[4:6] == ["vstn_rest", "stn_settle_rest"]
    levels = {"vstn": 0.43, "vprop": 0.35, "p1": 0.1, "p2": 0.6, "p3": 0.35}
    frozen = noise.frozen_ring_deck(codes, levels, "noise_frozen0").split("\n")
    assert "Rcode_stn_settle stn_settle vss 2k" in frozen
    body, _ = noise.frozen_tune_deck(codes, levels, "noise_tune0")
    assert "Rcode_stn_settle stn_settle vss 2k" in body.split("\n")


def test_bias_guess_names_the_cell_nodes_and_the_filter_node():
    bias = {"vcm": 0.35, "ibias": 0.4, "vstn": 0.42, "xbias.pptat": 0.46}
    guess = noise.bias_guess("_stn_up", bias, 0.02)
    assert guess == ["v(ibias_stn_up)=0.4", "v(vcm_stn_up)=0.35", "v(vstn_bias_stn_up)=0.42",
                     "v(xbias_stn_up.pptat)=0.46", "v(xring_stn_up.vstn_quiet)=0.44"]
    cell = noise.ring_cell("_stn_up", noise.Codes(4, 7, 32), vstn_offset=0.02, bias=bias)
    assert cell[-1] == ".nodeset " + " ".join(guess)
    with pytest.raises(BenchError):
        noise.bias_guess("", {"vstn": 0.42, "vdd": 0.7})


# ISF DECK

class Stop(Exception):
    pass


@pytest.mark.parametrize("shares, rings", [(noise.KICK_SHARES, ["_ref", "_kick0", "_kick1"]),
                                           (noise.KICK_SHARES[:1], ["_ref", "_kick0"])])
def test_isf_deck_holds_a_kicked_ring_for_each_size(monkeypatch, tmp_path, shares, rings):
    decks = []

    def run(corner, name, body, temp=None):
        decks.append(body)
        raise Stop

    monkeypatch.setattr(noise.ngspice, "run", run)
    monkeypatch.setattr(noise.ngspice, "include", lambda name: f'.include "{name}"')
    monkeypatch.setattr(noise.ring, "bias_point", lambda corner, temp=None: {"vcm": 0.358, "vstn": 0.44})
    time = np.linspace(0, 3e-9, 30001)
    rest = {"period": 1 / 6e9, "iring": 1e-3,
            "data": {"time": time, "v(p1_rest)": 0.35 + 0.35 * np.sin(2 * np.pi * 6e9 * time)}}
    corner = type("Corner", (), {"vdd": 0.7, "folder": tmp_path})()
    with pytest.raises(Stop):
        noise.isf(corner, noise.Codes(4, 8, 20), rest, shares)
    found = sorted({line.split()[0][len("Vring"):] for line in decks[0].splitlines() if line.startswith("Vring")})
    assert found == sorted(rings)
    charge = rest["iring"] * rest["period"] / 3
    peaks = sorted(max(float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2])
                   for line in decks[0].splitlines() if line.startswith("Ikick_p1_kick"))
    assert peaks == pytest.approx([share * charge / noise.KICK_WIDTH for share in shares])


def test_model_entries_take_the_smaller_kick_once(monkeypatch):
    calls = []
    monkeypatch.setattr(noise, "_measured", {})
    monkeypatch.setattr(noise, "measure", lambda corner, codes, shares: calls.append(shares) or {"ring": codes})
    codes = {"coarse": 4, "fine": 8, "integ": 20}
    assert noise.ring_sources("tt", codes) == noise.Codes(4, 8, 20)
    noise.measured("tt", noise.Codes(4, 8, 20))
    assert calls == [noise.KICK_SHARES[:1]]


def test_ring_merit_of_the_review_example():
    found = noise.ring_merit(-86.7, 0.47e-3, 125.0)
    assert found["ring_fom_1mhz_db"] == pytest.approx(165.542, abs=1e-3)
    assert found["ring_fom_bound_db"] == pytest.approx(163.948, abs=1e-3)
    assert noise.ring_merit(-86.7, 0.94e-3, 25.0)["ring_fom_1mhz_db"] == pytest.approx(165.542 - 3.0103, abs=1e-3)


def shares_case(order=1):
    """Two frozen phases with the stage's PMOS in two stages, its footer and a varactor load, and a bias
    resistor that is left out. The ISF is 1 at the first phase and 2 at the second, on every node."""
    freq = [1e8, 1e9, 1e10]
    devices = [("n.xring.xstage1.nbase_p", 1.0), ("n.xring.xstage2.nbase_p", 1.0), ("n.xring.xstage3.nfoot", 2.0),
               ("n.xring.xsplit_p2.nrvt", 0.5), ("r.xring.rstn", 100.0)][::order]
    points = [{"freq_hz": freq, "devices": {node: {name: np.full(3, level) for name, level in devices}
                                            for node in noise.NODES}} for _ in range(2)]
    shapes = {node: (np.array([0.0, 0.5]), np.array([1.0, 2.0])) for node in noise.NODES}
    return points, shapes


@pytest.mark.parametrize("order", [1, -1])
def test_device_shares_add_stage_copies_and_weigh_by_the_isf(order):
    found = noise.device_shares(*shares_case(order))
    # weights 1 + 4 at each node: nbase_p 2 x 5, nfoot 2 x 5, the load 0.5 x 5, of 22.5 over the three nodes alike
    assert [name for name, _ in found] == ["nbase_p", "nfoot", "n.xring.xsplit_p2.nrvt"]
    assert [share for _, share in found] == pytest.approx([10 / 22.5, 10 / 22.5, 2.5 / 22.5])


def test_device_shares_read_the_noise_where_asked():
    points, shapes = shares_case()
    points[0]["devices"]["p1"]["n.xring.xstage3.nfoot"] = np.array([2.0, 2.0, 200.0])
    assert dict(noise.device_shares(points, shapes)) == dict(noise.device_shares(*shares_case()))
    with pytest.raises(BenchError):
        noise.device_shares(points, shapes, at=1e11)


# GAINS DECK RETRY

GAIN_FREQUENCIES = {"_rest": 6.0e9, "_cm_up": 6.01e9, "_cm_down": 5.99e9, "_stn_up": 6.4e9, "_stn_down": 5.6e9}


@pytest.fixture
def gains_deck(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from bench import ngspice, ring, waves
    state = SimpleNamespace(names=[], bodies=[], errors=[])

    def run(corner, name, body):
        state.names.append(name)
        state.bodies.append(body)
        if state.errors:
            raise BenchError(state.errors.pop(0))
        return "iring_rest = -1.0e-03\n"

    time = np.arange(0, 20 / 6.0e9, 0.05e-12)
    data = {"time": time}
    for suffix, frequency in GAIN_FREQUENCIES.items():
        data[f"v(p1{suffix})"] = 0.35 * (1 - np.cos(2 * math.pi * frequency * time))
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(waves, "read", lambda path: data)
    monkeypatch.setattr(ring, "bias_point", lambda corner, temp=None: {"vcm": 0.36, "vstn": 0.43, "ibias": 0.4})
    state.corner = SimpleNamespace(name="fast", vdd=0.7, temp=-40.0, folder=tmp_path)
    return state


def test_gains_deck_runs_again_with_klu_after_a_failed_operating_point(gains_deck):
    from bench.ring import Codes
    gains_deck.errors = ["deck noise_gains: ngspice: Error: Transient op failed, timestep too small"]
    found = noise.gains(gains_deck.corner, Codes(3, 11, 29))
    assert gains_deck.names == ["noise_gains", "noise_gains_klu"]
    assert "rshunt=1e10 klu" not in gains_deck.bodies[0]
    assert gains_deck.bodies[1].count("rshunt=1e10 klu") == 1
    # 20 MHz over 40 mV and 800 MHz over 40 mV
    assert found["kvco_hz_per_v"] == pytest.approx(0.02e9 / 0.04, rel=1e-3)
    assert found["kstn_hz_per_v"] == pytest.approx(0.8e9 / 0.04, rel=1e-3)
    assert found["f0"] == pytest.approx(6.0e9, rel=1e-4)


def test_gains_deck_needs_no_retry_when_it_converges(gains_deck):
    from bench.ring import Codes
    noise.gains(gains_deck.corner, Codes(3, 11, 29))
    assert gains_deck.names == ["noise_gains"]


@pytest.mark.parametrize("errors", [
    ["deck noise_gains: ngspice: Error: no such vector v(p1_rest)"],
    ["deck noise_gains: ngspice: Error: Transient op failed, timestep too small",
     "deck noise_gains_klu: ngspice: Error: Transient op failed, timestep too small"],
])
def test_gains_deck_other_failures_or_a_second_one_fail(gains_deck, errors):
    from bench.ring import Codes
    gains_deck.errors = list(errors)
    with pytest.raises(BenchError):
        noise.gains(gains_deck.corner, Codes(3, 11, 29))
    assert len(gains_deck.names) == len(errors)


# FROZEN RING DECK RETRY

def test_inside_rails_moves_only_ring_nodes_beyond_the_rails():
    from types import SimpleNamespace
    corner = SimpleNamespace(vdd=0.735)
    levels = {"p1": 0.315, "p2": -0.0143, "p3": 0.75, "vstn": 0.425, "vprop": 0.34}
    held = noise.inside_rails(corner, levels)
    assert held == pytest.approx({"p1": 0.315, "p2": noise.CLIP, "p3": 0.735 - noise.CLIP, "vstn": 0.425,
                                  "vprop": 0.34})


@pytest.fixture
def frozen_decks(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from bench import ngspice, noise_measure
    state = SimpleNamespace(bodies=[], errors={})

    def run(corner, name, body):
        state.bodies.append((name, body))
        if name in state.errors:
            raise BenchError(state.errors.pop(name))
        return ""

    frequency = np.array([1e6, 1e7])
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(noise_measure, "device_kinds", lambda netlist, cell: {})
    monkeypatch.setattr(noise, "levels_at", lambda corner, rest, phase: {
        "p1": 0.3, "p2": -0.014 if phase == 0.5 else 0.1, "p3": 0.7, "vstn": 0.42, "vprop": 0.34})
    monkeypatch.setattr(noise, "spectra", lambda folder, name, outputs: {
        node: (frequency, {}) for node in outputs})
    monkeypatch.setattr(noise, "ring_groups", lambda devices, kinds: {})
    state.corner = SimpleNamespace(name="fast", vdd=0.735, folder=tmp_path, netlist=tmp_path / "cells.spice")
    return state


def held_p2(body):
    return float(next(line.split()[3] for line in body.splitlines() if line.startswith("Vhold_p2 ")))


def test_frozen_deck_without_an_operating_point_runs_again_inside_the_rails(frozen_decks, capsys):
    half = noise.PHASES // 2
    frozen_decks.errors = {f"noise_frozen{half}": "deck: ngspice: Error: Transient op failed, timestep too small"}
    points = noise.frozen_points(frozen_decks.corner, noise.Codes(2, 4, 32), rest=None)
    names = [name for name, _ in frozen_decks.bodies]
    assert names.count(f"noise_frozen{half}") == 2 and len(names) == noise.PHASES + 1
    first, second = [body for name, body in frozen_decks.bodies if name == f"noise_frozen{half}"]
    assert held_p2(first) == pytest.approx(-0.014) and held_p2(second) == pytest.approx(noise.CLIP)
    assert points[half]["levels"]["p2"] == pytest.approx(noise.CLIP)
    assert points[0]["levels"]["p2"] == pytest.approx(0.1)
    assert f"phases [{half}]" in capsys.readouterr().out


def test_frozen_deck_other_failures_or_a_second_one_fail(frozen_decks):
    half = noise.PHASES // 2
    frozen_decks.errors = {"noise_frozen0": "deck noise_frozen0: ngspice: Error: no such vector"}
    with pytest.raises(BenchError):
        noise.frozen_points(frozen_decks.corner, noise.Codes(2, 4, 32), rest=None)

    class Twice(dict):
        def pop(self, name):
            return "deck: ngspice: Error: Transient op failed, timestep too small"
    frozen_decks.errors = Twice({f"noise_frozen{half}": None})
    frozen_decks.bodies.clear()
    with pytest.raises(BenchError):
        noise.frozen_points(frozen_decks.corner, noise.Codes(2, 4, 32), rest=None)
    assert [name for name, _ in frozen_decks.bodies][-2:] == [f"noise_frozen{half}"] * 2
