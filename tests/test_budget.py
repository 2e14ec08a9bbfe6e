import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import budget
from model.budget import BudgetError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / budget.F_REF


def ring_group(isf, white=1e-24, flicker=0.0, slope=1.0, name="p1 nmos"):
    phase = np.arange(len(isf)) / len(isf)
    freq = np.logspace(3, 9, 13)
    psd = [list(white + flicker / freq ** slope) for _ in isf]
    return {"name": name, "phase": list(phase), "h_s_per_c": list(isf), "freq_hz": list(freq), "s_i_a2_hz": psd}


def blocks():
    """A corner's block figures shaped like blocks.json, with round numbers and no noise but the ring's."""
    icp = [5e-6 * (6 + code) for code in range(16)]
    return {
        "corner": "tt", "vdd": 0.7, "temp_c": 25.0,
        "ring": {
            "bands": [{"coarse": 3, "fine": 8, "f_integ0_hz": 6.15e9, "f_integ63_hz": 5.84e9, "temp_c": 25.0}],
            "unit_hz": 5e6,
            "fine_step_hz": [{"coarse": 3, "fine_from": 7, "fine_to": 8, "step_codes": 24.5}],
            "kvco_static_hz_per_v": 430e6, "kvco_loop_hz_per_v": 400e6,
            "kvco_points": [[0.15, 5.91e9], [0.35, 6.0e9], [0.55, 6.08e9]],
            "drift": [{"coarse": 3, "fine": 8, "integ": 32, "temp_c": t, "f_hz": f}
                      for t, f in ((-40.0, 6.6e9), (25.0, 6.0e9), (125.0, 5.4e9))],
            "power_w": 1e-4,
        },
        "pump": {"icp_a": icp, "r_ohm": 34e3, "c2_f": 120e-15, "cal_a": 0.6e-6, "vcm_v": 0.35,
                 "reset_pulse_s": 37e-12, "pfd_pump_offset_s": 1e-12, "mismatch_pct": 1.6, "restart_s": 20e-9},
        "bbpd": {"offset_s": 0.3e-12},
        "div": {"duty": 0.46, "delay_s": 60e-12},
        "noise": {"ring": {"f0_hz": 6e9, "sources": [ring_group([2e4] * 8)]}, "sources": []},
    }


def second_order(crossover, zero, ratio=24, delay=0.0):
    """A type-2 loop with G = wc/s (1 + wz/s): no C2 pole, the integral gain set from the zero."""
    loop = budget.Loop(kvco=400e6, icp=1.0, r=34e3, c2=1e-30, unit=5e6, ki=1.0, ratio=ratio, sigma=1e-12,
                       pfd_delay=delay, latency=delay)
    loop = dataclasses.replace(loop, icp=crossover * 2 * math.pi * ratio / (loop.r * loop.kvco))
    return dataclasses.replace(loop, ki=zero / loop.zero)


def closed_form(crossover, zero):
    """-3 dB frequency and peaking (dB) of T = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    natural = math.sqrt(crossover * zero)
    zeta = crossover / (2 * natural)
    a = 1 + 2 * zeta ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a ** 2 + 1))
    peak = natural ** 2 * (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    level = (natural ** 4 + 4 * zeta ** 2 * natural ** 2 * peak) / ((natural ** 2 - peak) ** 2
                                                                    + 4 * zeta ** 2 * natural ** 2 * peak)
    return bandwidth, 10 * math.log10(level)


# LINEAR LOOP

@pytest.mark.parametrize("crossover, zero", [(9e6, 1e6), (6.5e6, 0.5e6), (3e6, 1.5e6)])
def test_type_two_loop_matches_its_closed_form(crossover, zero):
    loop = second_order(crossover, zero)
    expected_bandwidth, expected_peaking = closed_form(crossover, zero)
    assert loop.crossover == pytest.approx(crossover)
    assert loop.zero == pytest.approx(zero)
    assert budget.bandwidth(loop) == pytest.approx(expected_bandwidth, rel=1e-3)
    assert budget.peaking(loop) == pytest.approx(expected_peaking, abs=0.01)


def test_proportional_loop_has_its_crossover_as_bandwidth():
    loop = dataclasses.replace(second_order(6e6, 1e6), ki=0.0)
    assert budget.bandwidth(loop) == pytest.approx(6e6, rel=1e-3)
    assert budget.peaking(loop) == pytest.approx(0.0, abs=1e-3)


def test_twice_the_pump_current_doubles_a_proportional_loop():
    loop = dataclasses.replace(second_order(4e6, 1e6), ki=0.0)
    doubled = dataclasses.replace(loop, icp=2 * loop.icp)
    assert budget.bandwidth(doubled) / budget.bandwidth(loop) == pytest.approx(2.0, rel=1e-3)


def test_sampling_delay_raises_bandwidth_and_peaking():
    bare = second_order(9e6, 1e6)
    delayed = second_order(9e6, 1e6, delay=2e-9)
    assert budget.bandwidth(delayed) > 1.1 * budget.bandwidth(bare)
    assert budget.peaking(delayed) > budget.peaking(bare)


def test_review_case_of_the_open_loop_trim():
    # fc 9 MHz, fz 1 MHz and a C2 pole at 45 MHz put the closed-loop bandwidth above the 12 MHz limit
    loop = second_order(9e6, 1e6)
    loop = dataclasses.replace(loop, c2=1 / (2 * math.pi * loop.r * 45e6))
    assert 12e6 < budget.bandwidth(loop) < 13e6


def test_integral_zero_follows_the_stated_rule():
    loop = budget.Loop(kvco=400e6, icp=76e-6, r=34e3, c2=120e-15, unit=5.9e6, ki=2 ** -10, ratio=24, sigma=1.6e-12)
    expected = 2 ** -10 * 5.9e6 * math.sqrt(2 / math.pi) / (4 * math.pi ** 2 * 1.6e-12 * 24 * loop.crossover)
    assert loop.zero == pytest.approx(expected)
    # half the sigma doubles the detector's gain and the zero
    assert dataclasses.replace(loop, sigma=0.8e-12).zero == pytest.approx(2 * expected)


def test_reversed_loop_sign_is_unstable():
    loop = second_order(6e6, 0.5e6)
    reversed_loop = dataclasses.replace(loop, kvco=-loop.kvco, ki=-loop.ki)
    with pytest.raises(BudgetError):
        budget.bandwidth(reversed_loop)


# RING PHASE NOISE

def test_device_noise_fit_recovers_white_and_flicker():
    freq = np.logspace(3, 9, 25)
    white, flicker, slope = budget.fit_device_noise(freq, 2e-24 + 3e-16 / freq ** 1.1)
    assert white == pytest.approx(2e-24, rel=0.01)
    assert flicker == pytest.approx(3e-16, rel=0.02)
    assert slope == pytest.approx(1.1, abs=0.005)


def test_constant_isf_with_white_noise():
    group = ring_group([3e4] * 8, white=2e-24)
    freq = np.array([1e5, 1e6, 1e7])
    found = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [group]}, freq)
    assert found == pytest.approx(6e9 ** 2 / freq ** 2 * 3e4 ** 2 * 2e-24, rel=1e-3)


def test_white_noise_takes_the_rms_of_the_isf():
    # h = h0 sin: the rms square is h0^2 / 2, and a factor of 2 would show
    isf = 3e4 * np.sin(2 * np.pi * np.arange(32) / 32)
    group = ring_group(isf, white=2e-24)
    found = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [group]}, np.array([1e6]))
    assert found[0] == pytest.approx(6e9 ** 2 / 1e12 * 3e4 ** 2 / 2 * 2e-24, rel=1e-3)


def test_flicker_noise_takes_the_mean_of_the_isf():
    freq = np.array([1e5, 1e6])
    isf = 3e4 * (0.2 + np.sin(2 * np.pi * np.arange(32) / 32))
    group = ring_group(isf, white=1e-40, flicker=4e-17, slope=1.0)
    found = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [group]}, freq)
    expected = 6e9 ** 2 / freq ** 2 * (3e4 * 0.2) ** 2 * 4e-17 / freq
    assert found == pytest.approx(expected, rel=0.01)
    # a symmetric ISF upconverts no flicker noise
    symmetric = ring_group(3e4 * np.sin(2 * np.pi * np.arange(32) / 32), white=1e-40, flicker=4e-17)
    assert budget.ring_phase_noise({"f0_hz": 6e9, "sources": [symmetric]}, freq)[0] < 1e-6 * expected[0]


def test_ring_noise_scales_to_six_gigahertz():
    group = ring_group([3e4] * 8, white=2e-24)
    at_six = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [group]}, np.array([1e6]))[0]
    at_three = budget.ring_phase_noise({"f0_hz": 3e9, "sources": [group]}, np.array([1e6]))[0]
    assert at_three == pytest.approx(at_six, rel=1e-6)


def test_groups_add():
    one = ring_group([3e4] * 8, white=2e-24)
    two = ring_group([3e4] * 8, white=2e-24, name="p1 pmos")
    single = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [one]}, np.array([1e6]))[0]
    both = budget.ring_phase_noise({"f0_hz": 6e9, "sources": [one, two]}, np.array([1e6]))[0]
    assert both == pytest.approx(2 * single)


def test_isf_of_wrong_length_fails():
    group = ring_group([3e4] * 8)
    group["h_s_per_c"] = group["h_s_per_c"][:-1]
    with pytest.raises(BudgetError):
        budget.ring_phase_noise({"f0_hz": 6e9, "sources": [group]}, np.array([1e6]))


# NOISE THROUGH THE LOOP

def slow_loop(unit=5e6):
    """A loop whose bandwidth lies far below the jitter band, so every in-loop source passes open."""
    return budget.Loop(kvco=400e6, icp=1e-9, r=34e3, c2=120e-15, unit=unit, ki=1e-12, ratio=24, sigma=1e-12)


def test_sigma_delta_line_is_the_sawtooth_of_one_unit_at_the_ring_over_4():
    freq = np.array([1e4])
    lines = budget.source_lines(blocks(), slow_loop(), freq)
    # white phase of variance (2 pi U Td)^2 / 12 spread over 0 to 1 / (2 Td), Td = 4 / 6 GHz
    dither = 4 / 6e9
    expected = (2 * math.pi * 5e6 * dither) ** 2 / 12 * 2 * dither
    assert lines["sigma_delta"][1][0] == pytest.approx(expected, rel=1e-3)


def test_sigma_delta_line_doubles_with_the_unit():
    freq = np.logspace(4, 8, 200)
    one = budget.jitter(budget.source_lines(blocks(), slow_loop(5e6), freq), freq)[0]["sigma_delta"]
    two = budget.jitter(budget.source_lines(blocks(), slow_loop(10e6), freq), freq)[0]["sigma_delta"]
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_sigma_delta_line_falls_with_the_cube_of_the_dither_period():
    # the same unit at N = 20 and 24: the dither clock follows the ring, so its period is 6/5 longer at 20
    freq = np.array([1e4])
    high = budget.source_lines(blocks(), slow_loop(), freq)["sigma_delta"][1][0]
    low = budget.source_lines(blocks(), dataclasses.replace(slow_loop(), ratio=20), freq)["sigma_delta"][1][0]
    assert low / high == pytest.approx((24 / 20) ** 3, rel=1e-3)


def test_sigma_delta_jitter_of_the_largest_unit():
    # 5.9 MHz dithered at 1.5 GHz, open over 10 kHz to 100 MHz: U Td sqrt(2 Td 100 MHz / 12) / 6 GHz = 0.069 ps;
    # dithered at the 250 MHz reference the same unit gave 1.0 ps
    freq = budget.GRID
    found = budget.jitter(budget.source_lines(blocks(), slow_loop(5.9e6), freq), freq)[0]["sigma_delta"]
    dither = 4 / 6e9
    assert found == pytest.approx(5.9e6 * dither * math.sqrt(2 * dither * 1e8 / 12) / 6e9, rel=0.01)


def test_input_time_passes_inside_the_loop_band():
    data = blocks()
    data["noise"]["sources"] = [{"name": "reference buffer", "kind": "input_time", "freq_hz": [1e3, 1e9],
                                 "psd": [1e-30, 1e-30]}]
    loop = budget.make_loop(data, 24, 8, 1e-12)
    freq = np.array([1e4])
    output = budget.source_lines(data, loop, freq)["reference buffer"][1][0]
    assert output == pytest.approx((2 * math.pi * 6e9) ** 2 * 1e-30, rel=1e-3)


def test_tune_voltage_goes_through_kvco_squared():
    data = blocks()
    data["noise"]["sources"] = [{"name": "divider", "kind": "tune_voltage", "freq_hz": [1e3, 1e9],
                                 "psd": [1e-14, 1e-14]}]
    freq = np.array([1e5])
    output = budget.source_lines(data, slow_loop(), freq)["divider"][1][0]
    assert output == pytest.approx(400e6 ** 2 * 1e-14 / 1e10, rel=1e-3)
    data["ring"]["kvco_loop_hz_per_v"] = 800e6
    assert budget.source_lines(data, slow_loop(), freq)["divider"][1][0] == pytest.approx(4 * output, rel=1e-3)


def test_time_noise_of_a_white_frequency_ring():
    data = blocks()
    group = ring_group([3e4] * 8, white=2e-24)
    data["noise"]["ring"]["sources"] = [group]
    noise = budget.time_noise(data, budget.make_loop(data, 24, 8, 1e-12))
    coefficient = 6e9 ** 2 * 3e4 ** 2 * 2e-24
    assert noise["ring"] == pytest.approx(math.sqrt(coefficient * PERIOD / 2) / 6e9, rel=1e-3)
    assert noise["reference"] == 0 and noise["pump"] == 0


# BLOCK FIGURES

def test_missing_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.load(tmp_path / "blocks.json")


def test_garbled_file_fails():
    with pytest.raises(BudgetError):
        budget.load(CASES / "blocks_garbled.json")


@pytest.mark.parametrize("part, key", [("", "noise"), ("ring", "unit_hz"), ("pump", "c2_f"), ("div", "duty"),
                                       ("noise", "ring"), ("bbpd", "offset_s")])
def test_missing_key_fails(tmp_path, part, key):
    data = blocks()
    del (data[part] if part else data)[key]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(BudgetError, match=key):
        budget.load(path)


def test_falling_kvco_fails():
    data = blocks()
    data["ring"]["kvco_loop_hz_per_v"] = -400e6
    with pytest.raises(BudgetError):
        budget.check(data)


def test_band_faster_at_integral_63_fails():
    data = blocks()
    band = data["ring"]["bands"][0]
    band["f_integ0_hz"], band["f_integ63_hz"] = band["f_integ63_hz"], band["f_integ0_hz"]
    with pytest.raises(BudgetError):
        budget.check(data)


def test_short_trim_table_fails():
    data = blocks()
    data["pump"]["icp_a"] = data["pump"]["icp_a"][:15]
    with pytest.raises(BudgetError):
        budget.check(data)


def test_unknown_noise_kind_fails():
    data = blocks()
    data["noise"]["sources"] = [{"name": "x", "kind": "vco_phase", "freq_hz": [1e3, 1e9], "psd": [1, 1]}]
    with pytest.raises(BudgetError):
        budget.check(data)


# FIGURES

def test_run_gives_every_row_and_a_parameter_file(tmp_path):
    params = tmp_path / "params.txt"
    figures = budget.run(budget.check(blocks()), params=params)
    for name in ("jitter_ps", "bw_min_mhz", "bw_max_mhz", "peaking_db", "trim_constant_hz", "zero_rule"):
        assert math.isfinite(figures[name])
    assert figures["bw_min_mhz"] <= figures["bw_n24_mhz"] <= figures["bw_max_mhz"]
    assert 8.0 < figures["bw_n24_mhz"] < 10.5
    rows = dict(line.split()[:2] for line in params.read_text().splitlines() if line and not line.startswith("#"))
    assert float(rows["icp_8_a"]) == pytest.approx(70e-6)
    assert float(rows["drift_0_ratio"]) == pytest.approx(1.1)
    assert float(rows["kvco_loop_scale"]) == pytest.approx(400 / 430)


def test_worst_bandwidth_is_found_in_either_order():
    data = budget.check(blocks())
    rising = budget.run(data, trims={20: 4, 22: 6, 24: 8, 26: 10})
    falling = budget.run(data, trims={26: 10, 24: 8, 22: 6, 20: 4})
    assert rising["bw_min_mhz"] == falling["bw_min_mhz"]
    assert rising["peaking_db"] == falling["peaking_db"]
    other = budget.run(data, trims={20: 10, 22: 8, 24: 6, 26: 4})
    each = [other[f"bw_n{ratio}_mhz"] for ratio in budget.RATIOS]
    assert other["bw_min_mhz"] <= min(each) and other["bw_max_mhz"] >= max(each)


def test_missing_trim_code_fails():
    with pytest.raises(BudgetError):
        budget.run(budget.check(blocks()), trims={20: 4, 22: 6, 24: 8})


def test_trim_constant_gives_the_target_crossover():
    data = budget.check(blocks())
    sigma = 1.5e-12
    crossover, constant = budget.trim_target(data, sigma)
    loop = budget.make_loop(data, 24, 8, sigma)
    # the logic's reading: the accumulator moves by Kvco R I_cal / U codes for the calibration current
    shift = loop.kvco * loop.r * 0.6e-6 / loop.unit
    steps = constant * 24 / (shift * loop.unit)
    current = steps * 5e-6
    assert dataclasses.replace(loop, icp=current).crossover == pytest.approx(crossover, rel=1e-6)
    assert budget.bandwidth(dataclasses.replace(loop, icp=current)) == pytest.approx(9.2e6, rel=1e-4)


def test_band_away_from_the_corner_temperature_fails(tmp_path):
    data = blocks()
    data["ring"]["bands"][0]["temp_c"] = -40.0
    with pytest.raises(BudgetError, match="corner temperature"):
        budget.run(budget.check(data), params=tmp_path / "params.txt")


def test_gain_and_unit_scale_with_the_ratio():
    # Kvco and the unit are shares of the frequency, so the crossover and the zero do not move with N
    data = budget.check(blocks())
    at_20 = budget.make_loop(data, 20, 8, 1e-12)
    at_26 = budget.make_loop(data, 26, 8, 1e-12)
    assert at_20.kvco == pytest.approx(400e6 * 20 / 24)
    assert at_26.unit == pytest.approx(5e6 * 26 / 24)
    assert at_20.crossover == pytest.approx(at_26.crossover)
    assert at_20.zero == pytest.approx(at_26.zero)


def test_target_register_holds_the_present_calibration_current():
    # above the 4095.94 that 12.4 held, in quarters
    value, code = budget.target_register(4894.3 * budget.F_REF / 64512)
    assert value == pytest.approx(4894.3)
    assert code == 19577
    assert budget.target_register(1152.0 * budget.F_REF / 64512)[1] == 0x1200


def test_target_register_refuses_what_it_cannot_hold():
    assert budget.target_register(16383.75 * budget.F_REF / 64512)[1] == 0xffff
    with pytest.raises(BudgetError, match="does not fit"):
        budget.target_register(16384.0 * budget.F_REF / 64512)
    with pytest.raises(BudgetError, match="does not fit"):
        budget.target_register(-100.0)


# RING AT ITS THERMAL BOUND

def power_at_bound(data):
    """The ring power at which the case ring's L(1 MHz) sits exactly at the bound of its temperature."""
    level = 10 * math.log10(budget.ring_phase_noise(data["noise"]["ring"], np.array([1e6]))[0] / 2)
    excess = budget.figure_of_merit(level, 6e9, 1e6, 1e-3) - budget.ring_bound_fom(data["temp_c"])
    return 1e-3 * 10 ** (excess / 10)


def test_ring_at_its_bound_keeps_its_line():
    data = blocks()
    data["ring"]["power_w"] = power_at_bound(data)
    fom, bound, ring, total = budget.ring_at_bound(data, 3e-12, 5e-12)
    assert fom == pytest.approx(bound) and bound == pytest.approx(165.204, abs=1e-3)
    assert ring == pytest.approx(3e-12) and total == pytest.approx(5e-12)


def test_ring_past_its_bound_is_moved_back():
    # half the power at the same noise is 3 dB past the bound, so the ring's line grows by sqrt(2)
    data = blocks()
    data["ring"]["power_w"] = power_at_bound(data) / 2
    fom, bound, ring, total = budget.ring_at_bound(data, 3e-12, 5e-12)
    assert fom - bound == pytest.approx(3.0103, abs=1e-4)
    assert ring == pytest.approx(3e-12 * math.sqrt(2))
    assert total == pytest.approx(math.sqrt(25 - 9 + 18) * 1e-12)
    # and a ring short of its bound is moved up to it, which lowers its line
    data["ring"]["power_w"] = power_at_bound(data) * 2
    _, _, ring, _ = budget.ring_at_bound(data, 3e-12, 5e-12)
    assert ring == pytest.approx(3e-12 / math.sqrt(2))


def test_ring_at_a_hotter_corner_is_allowed_less():
    data = blocks()
    data["ring"]["power_w"] = power_at_bound(data)
    data["temp_c"] = 125.0
    fom, bound, ring, _ = budget.ring_at_bound(data, 3e-12, 5e-12)
    assert fom - bound == pytest.approx(10 * math.log10(398.15 / 298.15))
    assert ring > 3e-12


def test_run_gives_the_ring_at_its_bound():
    figures = budget.run(budget.check(blocks()))
    ratio = figures["jitter_ring_at_bound_ps"] / figures["jitter_ring_ps"]
    assert ratio == pytest.approx(10 ** ((figures["ring_fom_1mhz_db"] - figures["ring_fom_bound_db"]) / 20))
    assert figures["jitter_at_ring_bound_ps"] ** 2 == pytest.approx(
        figures["jitter_ps"] ** 2 - figures["jitter_ring_ps"] ** 2 + figures["jitter_ring_at_bound_ps"] ** 2)
