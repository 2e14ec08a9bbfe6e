import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import noise_measure as measure, waves
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 166e-12
BOLTZMANN = 1.380649e-23


def ring_edges(count=40, start=50e-12, period=PERIOD):
    """Six edge lists of a three-node ring: each node rises and falls once a period, a sixth apart."""
    base = start + period * np.arange(count)
    return [base + k * period / 6 for k in range(6)]


def kicked_edges(reference, kick_times, shifts, settle_error=0.0):
    """The reference edges moved by the sum of the shifts of the kicks before them. settle_error is added
    to the edges within half a period of each kick, where the kicked ring has not settled."""
    kicked = []
    for edges in reference:
        moved = edges.copy()
        for time, shift in zip(kick_times, shifts):
            moved[edges > time] += shift
            near = (edges > time) & (edges < time + PERIOD / 2)
            moved[near] += settle_error
        kicked.append(moved)
    return kicked


# KICK SCHEDULE AND PULSES

def test_schedule_puts_each_node_at_every_phase():
    kicks = measure.kick_schedule(1e-9, PERIOD, 4, ("p1", "p2", "p3"), 2)
    assert len(kicks) == 12
    assert [kick.node for kick in kicks[:4]] == ["p1", "p2", "p3", "p1"]
    assert [kick.phase for kick in kicks if kick.node == "p2"] == [0, 0.25, 0.5, 0.75]
    # kick 4 is the second of p2: two spacings of two periods after the first, plus a quarter period
    assert kicks[4].time - kicks[1].time == pytest.approx(3 * 2 * PERIOD + 0.25 * PERIOD)


def test_pulse_carries_its_charge():
    points = measure.kick_pwl([1e-9, 2e-9], 5e-17, 2e-15)
    time, current = np.array(points).T
    assert np.trapezoid(current, time) == pytest.approx(2 * 5e-17, rel=1e-9)


def test_pulses_that_overlap_fail():
    with pytest.raises(BenchError):
        measure.kick_pwl([1e-9, 1e-9 + 1e-15], 5e-17, 2e-15)


# ISF READING

def test_known_shifts_are_recovered_with_their_sign():
    reference = ring_edges()
    kicks = [start for start in 300e-12 + 2 * PERIOD * np.arange(6) + 0.3 * PERIOD]
    shifts = np.array([120e-15, -80e-15, 5e-15, 0.0, 300e-15, -20e-15])
    times, offsets = measure.edge_offsets(reference, kicked_edges(reference, kicks, shifts))
    found, spreads = measure.kick_shifts(times, offsets, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-19)
    assert np.all(spreads < 1e-18)


def test_edges_before_settling_are_left_out():
    reference = ring_edges()
    kicks = [start for start in 300e-12 + 2 * PERIOD * np.arange(4)]
    shifts = np.array([100e-15, -50e-15, 40e-15, 10e-15])
    kicked = kicked_edges(reference, kicks, shifts, settle_error=200e-15)
    times, offsets = measure.edge_offsets(reference, kicked)
    found, _ = measure.kick_shifts(times, offsets, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-19)


def test_edge_that_the_next_kick_lands_on_is_left_out():
    # the edge at 2.98 periods crosses while the kick at 3.0 periods lands, and moves with it
    reference = [np.array([-0.6, -0.3, 0.0, 1.0, 1.5, 2.0, 2.5, 2.98, 4.0, 4.5, 5.0]) * PERIOD]
    kicks = [0.5 * PERIOD, 3.0 * PERIOD]
    moved = np.where(reference[0] > 0.5 * PERIOD, 30e-15, 0) + np.where(reference[0] > 2.97 * PERIOD, 70e-15, 0)
    times, offsets = measure.edge_offsets(reference, [reference[0] + moved])
    found, _ = measure.kick_shifts(times, offsets, kicks, PERIOD)
    assert found == pytest.approx([30e-15, 70e-15], abs=1e-19)


def glitched_edge(direction=1.0):
    """A node swinging 0 to 0.7 V that turns back for 1 mV just after crossing mid-rail on its edge at 100 ps,
    as a kick on its driver makes it do, and crosses 0.35 V again at 103 ps."""
    time = np.array([0, 80, 100, 101, 102, 103, 104, 120, 200, 220, 300]) * 1e-12
    value = np.array([0, 0, 0.35, 0.3505, 0.3495, 0.35, 0.3505, 0.7, 0.7, 0, 0])
    return time, value if direction > 0 else 0.7 - value


def test_glitched_edge_counts_once_at_its_last_crossing():
    time, value = glitched_edge()
    assert len(waves.crossings(time, value, 0.35, "rise")) == 2
    rises = measure.debounced_crossings(time, value, 0.35, 0.07, "rise")
    assert rises == pytest.approx([103e-12], abs=1e-16)
    falls = measure.debounced_crossings(time, value, 0.35, 0.07, "fall")
    assert falls == pytest.approx([210e-12], abs=1e-16)


def test_glitched_falling_edge_counts_once():
    time, value = glitched_edge(-1.0)
    assert measure.debounced_crossings(time, value, 0.35, 0.07, "fall") == pytest.approx([103e-12], abs=1e-16)
    assert measure.debounced_crossings(time, value, 0.35, 0.07, "rise") == pytest.approx([210e-12], abs=1e-16)


def test_crossing_of_a_coarsely_sampled_edge_is_read_on_a_cubic():
    # a tanh edge of 10 ps sampled every 3 ps crosses 0.5 V at 50 ps + 10 ps * atanh(0.5 / 0.35 - 1)
    tau = 10e-12
    time = np.arange(0, 200e-12, 3e-12) + 0.7e-12
    value = 0.35 * (1 + np.tanh((time - 50e-12) / tau))
    expected = 50e-12 + tau * math.atanh(0.5 / 0.35 - 1)
    found = measure.debounced_crossings(time, value, 0.5, 0.07, "rise")
    assert found == pytest.approx([expected], abs=2e-15)
    # the straight line is 11.5 fs off here
    assert abs(waves.crossings(time, value, 0.5, "rise")[0] - expected) > 8e-15
    falling = measure.debounced_crossings(time, 0.7 - value, 0.2, 0.07, "fall")
    assert falling == pytest.approx([expected], abs=2e-15)


def test_debounced_crossings_need_a_band_and_an_edge():
    time, value = glitched_edge()
    with pytest.raises(BenchError):
        measure.debounced_crossings(time, value, 0.35, 0.0, "rise")
    with pytest.raises(BenchError):
        measure.debounced_crossings(time, value, 0.35, 0.07, "up")
    with pytest.raises(BenchError):
        measure.debounced_crossings(time, value[:-1], 0.35, 0.07, "rise")


def test_extra_edge_pair_in_a_kicked_run_fails():
    # a glitch adds one rise and one fall to the kicked run, so later edges pair with the next cycle's
    reference = ring_edges()
    kicks = list(300e-12 + 2 * PERIOD * np.arange(6))
    kicked = kicked_edges(reference, kicks, np.full(6, 40e-15))
    for k in (0, 1):
        kicked[k] = np.sort(np.append(kicked[k], kicks[2] + 0.01 * PERIOD))[:-1]
    times, offsets = measure.edge_offsets(reference, kicked)
    with pytest.raises(BenchError, match="lost or gained"):
        measure.kick_shifts(times, offsets, kicks, PERIOD)


def test_swapped_runs_flip_the_sign():
    reference = ring_edges()
    kicks = [300e-12 + PERIOD * 0.1]
    kicked = kicked_edges(reference, kicks, [100e-15])
    times, offsets = measure.edge_offsets(kicked, reference)
    found, _ = measure.kick_shifts(times, offsets, kicks, PERIOD)
    assert found[0] == pytest.approx(-100e-15, abs=1e-19)


def test_lost_cycle_fails():
    reference = ring_edges()
    kicked = [edges[:-3] for edges in reference]
    with pytest.raises(BenchError):
        measure.edge_offsets(reference, kicked)


def test_kicks_closer_than_settling_fail():
    times, offsets = measure.edge_offsets(ring_edges(), ring_edges())
    with pytest.raises(BenchError):
        measure.kick_shifts(times, offsets, [300e-12, 300e-12 + 0.5 * PERIOD], PERIOD)


def test_phase_after_the_last_rising_edge():
    edges = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    phases = measure.phases_after(edges, [0.25 * PERIOD, 2.9 * PERIOD])
    assert phases == pytest.approx([0.25, 0.9])


def test_phase_outside_the_record_fails():
    with pytest.raises(BenchError):
        measure.phases_after(np.array([0.0, 1.0]) * PERIOD, [1.5 * PERIOD])


def test_linearity_in_both_orders():
    small = np.array([1000.0, -2000.0, 500.0])
    large = np.array([1010.0, -1900.0, 500.0])
    assert measure.linearity(small, large) == pytest.approx(100 / 2000)
    assert measure.linearity(large, small) == pytest.approx(100 / 1900)


# RAW FILES
# The raw file is written by ngspice from the committed deck in tests/cases at test time, and the garbled and
# truncated copies are cut from it here, so that no waveform file is committed

@pytest.fixture(scope="module")
def two_resistors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_raw")
    deck = (CASES / "noise_two_resistors.sp").read_text()
    (folder / "noise_two_resistors.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "noise_two_resistors.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=60)
    raw = folder / "noise_two_resistors.raw"
    assert run.returncode == 0 and raw.exists(), run.stderr
    text = raw.read_text()
    # one digit of a value replaced by a letter
    value = "3.053528647115497e-09"
    assert value in text
    (folder / "noise_two_resistors_garbled.raw").write_text(text.replace(value, "3.0535286471x5497e-09", 1))
    # cut off after the third point, as a run that stopped writing
    lines = text.splitlines(keepends=True)
    (folder / "noise_two_resistors_truncated.raw").write_text("".join(lines[:47]))
    return folder


def test_raw_file_of_two_resistors(two_resistors):
    vectors = measure.read_raw(two_resistors / "noise_two_resistors.raw")
    devices = measure.device_noise(vectors)
    assert set(devices) == {"r1", "r2"}
    parallel = 1e3 * 3e3 / 4e3
    thermal = 4 * BOLTZMANN * 300.15
    # each resistor's current noise into the parallel pair: 4kT/R times 750 Ohm squared, in V^2/Hz
    assert devices["r1"] == pytest.approx(np.full(4, thermal / 1e3 * parallel ** 2), rel=1e-3)
    assert devices["r2"] == pytest.approx(np.full(4, thermal / 3e3 * parallel ** 2), rel=1e-3)
    assert devices["r1"] + devices["r2"] == pytest.approx(vectors["onoise_spectrum"] ** 2, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_two_resistors_garbled.raw", "noise_two_resistors_truncated.raw"])
def test_damaged_raw_file_fails(two_resistors, name):
    with pytest.raises(BenchError):
        measure.read_raw(two_resistors / name)


@pytest.mark.parametrize("name", ["noise_missing.raw", "wrdata_two_columns.txt"])
def test_bad_raw_file_fails(name):
    with pytest.raises(BenchError):
        measure.read_raw(CASES / name)


def test_negative_noise_fails():
    with pytest.raises(BenchError):
        measure.device_noise({"frequency": np.ones(2), "onoise_r1": np.array([1e-9, -1e-9])})


def test_device_paths():
    assert measure.device_path("n.xring.xstage1.nbase_n") == ("n", ["xring", "xstage1"], "nbase_n")
    assert measure.device_path("rcode_fine0") == ("r", [], "rcode_fine0")
    with pytest.raises(BenchError):
        measure.device_path("n.nbase")


NETLIST = """.subckt cell vdd vss in out
Nn out in foot vss nmos_rvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=3
Nfoot foot bias vss vss nmos_rvt l=20n nfin=4
Cw_foot foot vss 1f
.ends cell
"""


def test_cell_nodes_and_kinds():
    assert measure.cell_nodes(NETLIST, "cell") == (["vdd", "vss", "in", "out"], ["foot", "bias"])
    assert measure.device_kinds(NETLIST, "cell") == {"nn": "nmos", "np": "pmos", "nfoot": "nmos"}
    with pytest.raises(BenchError):
        measure.device_kinds(NETLIST, "other")


# EDGES

def ramp(start, length, vdd=0.7, direction="rise", stop=100e-12, points=20001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, vdd * (share if direction == "rise" else 1 - share)


def test_edge_of_a_ramp():
    time, value = ramp(20e-12, 10e-12)
    edge = measure.edge_at(time, value, 0.35, 0.7, "rise", after=0)
    assert edge.time == pytest.approx(25e-12, abs=1e-15)
    assert edge.slew == pytest.approx(0.7 / 10e-12, rel=1e-3)
    # from 10% of the swing to the crossing: 4 ps of the 10 ps ramp
    assert edge.window == pytest.approx(4e-12, abs=1e-15)


def test_falling_edge_is_not_a_rising_one():
    time, value = ramp(20e-12, 10e-12, direction="fall")
    with pytest.raises(BenchError):
        measure.edge_at(time, value, 0.35, 0.7, "rise", after=0)
    assert measure.edge_at(time, value, 0.35, 0.7, "fall", after=0).time == pytest.approx(25e-12, abs=1e-15)


def test_chain_walks_back_from_its_last_edge():
    time = np.linspace(0, 200e-12, 40001)
    # the first stage falls twice; the chain takes the fall just ahead of the second stage's rise
    first = 0.7 - 0.7 * (np.clip((time - 10e-12) / 4e-12, 0, 1) - np.clip((time - 60e-12) / 4e-12, 0, 1)
                         + np.clip((time - 100e-12) / 4e-12, 0, 1))
    second = 0.7 * np.clip((time - 110e-12) / 6e-12, 0, 1)
    edges = measure.chain_edges(time, {"a": first, "b": second}, [("a", "fall"), ("b", "rise")], 0.7, 0, 50e-12)
    assert edges[0].time == pytest.approx(102e-12, abs=1e-15)
    assert edges[1].time == pytest.approx(113e-12, abs=1e-15)
    with pytest.raises(BenchError):
        measure.chain_edges(time, {"a": first, "b": second}, [("a", "fall"), ("b", "rise")], 0.7, 0, 5e-12)


def test_edge_time_of_white_noise():
    freq = np.logspace(4, 9, 16)
    white = 1e-23
    psd = measure.edge_time_psd(freq, np.full(16, white), 5e-12, 100e-6, 250e6)
    assert psd == pytest.approx(np.full(16, white * 5e-12 / (100e-6 ** 2 * 250e6)), rel=1e-3)


def test_edge_time_of_flicker_noise():
    freq = np.logspace(4, 9, 16)
    psd = measure.edge_time_psd(freq, 1e-23 + 1e-17 / freq, 5e-12, 100e-6, 250e6)
    expected = (1e-23 * 5e-12 / 250e6 + 1e-17 / freq * 25e-24) / 1e-8
    assert psd == pytest.approx(expected, rel=0.02)


def test_edge_without_current_fails():
    with pytest.raises(BenchError):
        measure.edge_time_psd(np.logspace(4, 9, 16), np.full(16, 1e-23), 5e-12, 0, 250e6)


def test_both_high_span():
    time = np.linspace(0, 200e-12, 20001)
    up = 0.7 * ((time > 50e-12) & (time < 150e-12))
    down = 0.7 * ((time > 100e-12) & (time < 180e-12))
    assert measure.both_high(time, up, down, 0.35) == pytest.approx(50e-12, abs=2e-14)
    assert measure.both_high(time, down, up, 0.35) == pytest.approx(50e-12, abs=2e-14)


def test_signals_never_high_together_fail():
    time = np.linspace(0, 200e-12, 201)
    with pytest.raises(BenchError):
        measure.both_high(time, 0.7 * (time < 50e-12), 0.7 * (time > 100e-12), 0.35)


# SPECTRA

def test_flicker_fit_recovers_its_terms():
    freq = np.logspace(4, 9, 16)
    white, flicker, exponent = measure.fit_flicker(freq, 2e-23 + 3e-17 / freq ** 1.1)
    assert white == pytest.approx(2e-23, rel=0.01)
    assert flicker == pytest.approx(3e-17, rel=0.05)
    assert exponent == pytest.approx(1.1, abs=0.01)


def source(h, white, flicker=0.0, exponent=1.0, freq=np.logspace(4, 9, 16)):
    return {"name": "test", "h_s_per_c": list(h), "freq_hz": list(freq),
            "s_i_a2_hz": [list(white + flicker / freq ** exponent) for _ in h]}


def test_white_noise_through_the_rms_isf():
    # h = h0 sin(2 pi x): white noise sees mean(h^2) = h0^2 / 2, and the mean of h, zero, stops flicker
    f0, h0, white = 6e9, 3000.0, 1e-23
    h = h0 * np.sin(2 * np.pi * np.arange(12) / 12)
    s_phi = measure.ring_phase_noise(f0, [source(h, white, 1e-17)], [1e6])
    assert s_phi[0] == pytest.approx(f0 ** 2 / 1e12 * h0 ** 2 / 2 * white, rel=0.01)


def test_flicker_through_the_mean_isf():
    f0, h0 = 6e9, 100.0
    s_phi = measure.ring_phase_noise(f0, [source(np.full(12, h0), 1e-30, 1e-17)], [1e5])
    assert s_phi[0] == pytest.approx(f0 ** 2 / 1e10 * h0 ** 2 * 1e-17 / 1e5, rel=0.05)


def test_isf_sign_does_not_change_white_noise():
    h = 2000 * np.cos(2 * np.pi * np.arange(12) / 12)
    plus = measure.ring_phase_noise(6e9, [source(h, 1e-23)], [1e6])
    minus = measure.ring_phase_noise(6e9, [source(-h, 1e-23)], [1e6])
    assert plus == pytest.approx(minus)


def test_groups_add():
    h = 2000 * np.cos(2 * np.pi * np.arange(12) / 12)
    one = measure.ring_phase_noise(6e9, [source(h, 1e-23)], [1e6])
    two = measure.ring_phase_noise(6e9, [source(h, 1e-23), source(h, 1e-23)], [1e6])
    assert two == pytest.approx(2 * one)


def test_jitter_of_the_design_review_example():
    # L(1 MHz) = -81 dBc/Hz at 6 GHz, 1/f^2, after a first-order 9 MHz high-pass: 1.4 ps
    freq = np.logspace(3, 9, 601)
    s_phi = 2 * 10 ** (-8.1) * (1e6 / freq) ** 2
    jitter = measure.integrated_jitter(freq, s_phi, 6e9, 9e6)
    area = 2 * 10 ** (-8.1) * 1e12 / 9e6 * (math.atan(1e8 / 9e6) - math.atan(1e4 / 9e6))
    assert jitter == pytest.approx(math.sqrt(area) / (2 * math.pi * 6e9), rel=1e-3)
    assert jitter == pytest.approx(1.4e-12, abs=0.05e-12)


def test_jitter_needs_the_whole_band():
    freq = np.logspace(5, 9, 41)
    with pytest.raises(BenchError):
        measure.integrated_jitter(freq, 1 / freq ** 2, 6e9)


def test_single_sideband_is_half_of_s_phi():
    assert measure.single_sideband_dbc(np.array([2e-8]))[0] == pytest.approx(-80.0)


# TUNING NOISE

def test_tuning_noise_through_kvco():
    # 100 nV/rtHz on 500 MHz/V gives 50 Hz/rtHz of frequency noise, (50 / 1e6)^2 rad^2/Hz at 1 MHz
    freq = np.array([1e5, 1e6, 1e7])
    s_phi = measure.tune_phase_noise(freq, np.full(3, 1e-14), 500e6)
    assert s_phi == pytest.approx([2.5e-7, 2.5e-9, 2.5e-11])


def test_tuning_noise_needs_matching_arrays():
    with pytest.raises(BenchError):
        measure.tune_phase_noise([1e5, 1e6], [1e-14], 500e6)
    with pytest.raises(BenchError):
        measure.tune_phase_noise([0.0, 1e6], [1e-14, 1e-14], 500e6)


# RING FIGURE OF MERIT

def test_figure_of_merit_of_the_review_example():
    # -86.7 dBc/Hz at 1 MHz from 6.0 GHz at 0.47 mW
    assert measure.figure_of_merit(-86.7, 6e9, 1e6, 0.47e-3) == pytest.approx(165.542, abs=1e-3)


def test_figure_of_merit_follows_power_level_and_offset():
    base = measure.figure_of_merit(-90.0, 6e9, 1e6, 1e-3)
    assert base == pytest.approx(90 + 75.563, abs=1e-3)
    assert measure.figure_of_merit(-90.0, 6e9, 1e6, 2e-3) == pytest.approx(base - 3.0103, abs=1e-4)
    assert measure.figure_of_merit(-89.0, 6e9, 1e6, 1e-3) == pytest.approx(base - 1.0)
    assert measure.figure_of_merit(-110.0, 6e9, 1e7, 1e-3) == pytest.approx(base)


def test_thermal_bound_at_both_temperatures():
    assert measure.ring_bound_fom(125) == pytest.approx(163.948, abs=1e-3)
    assert measure.ring_bound_fom(25) == pytest.approx(-10 * math.log10(7.33 * BOLTZMANN * 298.15 / 1e-3))
    # a hotter ring is allowed less
    assert measure.ring_bound_fom(125) - measure.ring_bound_fom(25) == pytest.approx(
        -10 * math.log10(398.15 / 298.15))


@pytest.mark.parametrize("level, offset, power", [(math.nan, 1e6, 1e-3), (-90.0, 0.0, 1e-3), (-90.0, 1e6, 0.0),
                                                  (-90.0, 1e6, -1e-3)])
def test_figure_of_merit_of_bad_inputs_fails(level, offset, power):
    with pytest.raises(BenchError):
        measure.figure_of_merit(level, 6e9, offset, power)


def test_bound_below_absolute_zero_fails():
    with pytest.raises(BenchError):
        measure.ring_bound_fom(-300)
