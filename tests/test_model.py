import math
import re
from pathlib import Path

import numpy as np
import pytest

from bench import vco_measure
from model import run
from model.run import RunError

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params_tt.txt"

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return run.build(tmp_path_factory.mktemp("model"))


def edited(tmp_path, changes, drop=()):
    """A copy of the tt parameter set with some values replaced or lines removed."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        if name in drop:
            continue
        if name in changes:
            line = f"{name} {changes[name]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def step_run(binary, folder, params, accumulator_offset=0.0, cycles=300, lead=50e-12, icp=6, ki_shift=11,
             noise=0, seed=1, start_ki_shift=None):
    ring = run.Ring(run.read_params(params))
    coarse, fine, units = ring.preset(24 * run.F_REF, 25.0)
    args = {"params": params, "scenario": "preset", "noise": noise, "seed": seed, "ratio": 2, "coarse": coarse,
            "fine": fine, "icp": icp, "ki_shift": ki_shift, "accumulator": f"{units + accumulator_offset:.6f}",
            "step": f"{ring.step(coarse, fine):.6f}", "ref_lead": f"{lead:.6e}", "temp_start": 25.0,
            "cycles": cycles}
    if start_ki_shift is not None:
        args.update(start_ki_shift=start_ki_shift, gear_cycles=cycles)
    trace = run.simulate(binary, folder, "case", args)
    return trace.error[trace.div_rst == 0]


def crossover(params, icp=6, ratio=24):
    """fc = Icp R Kvco / (2 pi N), with Kvco from the tuning curve around vcm at 6.0 GHz."""
    values = run.read_params(params)
    points = np.array([[values[f"kvco_{k}_v"], values[f"kvco_{k}_share"]] for k in range(int(values["kvco_count"]))])
    slope = np.interp(values["vcm_v"] + 1e-3, *points.T) - np.interp(values["vcm_v"] - 1e-3, *points.T)
    kvco = slope / 2e-3 * 6.0e9 * values["kvco_loop_scale"]
    return values[f"icp_{icp}_a"] * values["r_ohm"] * kvco / (2 * math.pi * ratio)


def e_fold_time(errors, high=45e-12):
    """Time for the error to fall from the first value under high to that over e."""
    start = int(np.nonzero(errors < high)[0][0])
    end = int(np.nonzero(errors[start:] < errors[start] / math.e)[0][0]) + start
    return (end - start) * 4e-9


# PHASE STEP

# The PFD-pump and BBPD offsets hold a static error that the tracking gain removes only slowly, so
# the decay is measured without them.
BALANCED = {"pfd_pump_offset_s": 0.0, "bbpd_offset_s": 0.0}


def test_phase_step_decays_at_the_crossover(binary, tmp_path):
    errors = step_run(binary, tmp_path, edited(tmp_path, BALANCED))
    assert errors[0] == pytest.approx(50e-12, abs=3e-12)
    assert abs(errors[-50:]).max() < 3e-12
    assert e_fold_time(errors) == pytest.approx(1 / (2 * math.pi * crossover(PARAMS)), rel=0.35)


def test_twice_the_pump_current_settles_twice_as_fast(binary, tmp_path):
    slow = e_fold_time(step_run(binary, tmp_path, edited(tmp_path, {**BALANCED, "icp_6_a": 30e-6})))
    fast = e_fold_time(step_run(binary, tmp_path, edited(tmp_path, {**BALANCED, "icp_6_a": 60e-6})))
    assert slow / fast == pytest.approx(2.0, rel=0.3)


def test_ring_that_slows_with_vprop_loses_the_loop(binary, tmp_path):
    values = run.read_params(PARAMS)
    flipped = {f"kvco_{k}_share": -values[f"kvco_{k}_share"] for k in range(int(values["kvco_count"]))}
    errors = step_run(binary, tmp_path, edited(tmp_path, flipped), cycles=100)
    assert abs(errors[-20:]).max() > 200e-12


def test_integral_path_removes_a_frequency_error(binary, tmp_path):
    # two codes slow: the proportional path alone would hold a static error of tens of picoseconds
    errors = step_run(binary, tmp_path, edited(tmp_path, BALANCED), accumulator_offset=2.0, cycles=600,
                      start_ki_shift=4)
    assert abs(errors[-100:]).mean() < 3e-12


# NOISE

def test_noise_follows_the_seed(binary, tmp_path):
    first = step_run(binary, tmp_path, PARAMS, noise=1, seed=3)
    again = step_run(binary, tmp_path, PARAMS, noise=1, seed=3)
    other = step_run(binary, tmp_path, PARAMS, noise=1, seed=4)
    quiet = step_run(binary, tmp_path, PARAMS, noise=0, seed=3)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first[-100:] - quiet[-100:]) > 0.1e-12


# PARAMETERS AND ASSERTIONS

def test_missing_parameter_fails(binary, tmp_path):
    with pytest.raises(RunError, match="r_ohm"):
        step_run(binary, tmp_path, edited(tmp_path, {}, drop=("r_ohm",)))


def test_garbled_parameter_fails(binary, tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        step_run(binary, tmp_path, edited(tmp_path, {"c2_f": "1.2e-13x"}))


def test_vcm_outside_the_rails_fails(binary, tmp_path):
    with pytest.raises(RunError, match="rails"):
        step_run(binary, tmp_path, edited(tmp_path, {"vcm_v": 0.9}))


def test_fitted_ring_replaces_the_tables(binary, tmp_path):
    # a ring of 432 MHz/V locked at 40 units: the tables are left out, and the step decays at its crossover
    kept = [line for line in PARAMS.read_text().splitlines()
            if not re.match(r"(band|step|kvco|drift)_", line) and not line.startswith("#")]
    kept = [line for line in kept if not line.startswith(("pfd_pump_offset_s", "bbpd_offset_s"))]
    kept += ["pfd_pump_offset_s 0", "bbpd_offset_s 0", "fit_f0_hz 6.0e9", "fit_kvco_hz_per_v 432e6",
             "fit_unit_hz 4.9e6", "fit_units 40"]
    params = tmp_path / "fitted.txt"
    params.write_text("\n".join(kept) + "\n")
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 0, "fine": 0, "icp": 6,
            "ki_shift": 11, "accumulator": "40.0", "step": "24.0", "ref_lead": "5e-11", "temp_start": 25.0,
            "cycles": 300}
    trace = run.simulate(binary, tmp_path, "fitted", args)
    errors = trace.error[trace.div_rst == 0]
    values = run.read_params(params)
    crossover = values["icp_6_a"] * values["r_ohm"] * 432e6 / (2 * math.pi * 24)
    assert abs(errors[-50:]).max() < 3e-12
    assert e_fold_time(errors) == pytest.approx(1 / (2 * math.pi * crossover), rel=0.35)


# BAND SHAPE

# ends 6.0 and 5.7 GHz at integral 0 and 63
BAND = (6.0e9, 5.7e9)
QUARTER = 1 / (0.75 / 6.0e9 + 0.25 / 5.7e9)


def one_carry_ring(drift_count=0):
    """Fine 8 of coarse 3 as BAND and a carry of 24 codes to fine 9, with a drift row at the corner temperature
    if asked"""
    params = {"corner_temp_c": 25.0, "band_count": 1, "band_0_coarse": 3, "band_0_fine": 8, "band_0_f0_hz": BAND[0],
              "band_0_f63_hz": BAND[1], "step_count": 1, "step_0_coarse": 3, "step_0_fine": 8, "step_0_codes": 24.0,
              "drift_count": drift_count}
    if drift_count:
        params.update(drift_0_coarse=3, drift_0_fine=8, drift_0_integ=32, drift_0_temp_c=25.0, drift_0_ratio=1.0)
    return run.Ring(params)


def test_band_is_straight_in_period():
    assert run.band_frequency(BAND, 0) == pytest.approx(6.0e9, rel=1e-12)
    assert run.band_frequency(BAND, 63) == pytest.approx(5.7e9, rel=1e-12)
    # straight in frequency would give 5.85 GHz halfway, and swapped ends 5.772 GHz at the quarter
    assert 1 / run.band_frequency(BAND, 31.5) == pytest.approx((1 / 6.0e9 + 1 / 5.7e9) / 2, rel=1e-9)
    assert run.band_frequency(BAND, 15.75) == pytest.approx(QUARTER, rel=1e-9)
    assert run.band_units(BAND, QUARTER) == pytest.approx(15.75, abs=1e-6)
    assert run.band_units(BAND, 5.7e9) == pytest.approx(63.0, abs=1e-9)


@pytest.mark.parametrize("codes", [24.0, -24.0])
def test_carried_band_gives_back_the_vco_bench_step(codes):
    carried = run.carried_band(BAND, codes)
    faster, slower = (BAND, carried) if codes > 0 else (carried, BAND)
    assert vco_measure.carry_step(faster, slower) == pytest.approx(24.0, abs=1e-6)
    assert 1 / carried[1] - 1 / carried[0] == pytest.approx(1 / 5.7e9 - 1 / 6.0e9, rel=1e-9)


def test_stored_step_holds_the_frequency_across_the_carry_both_ways():
    ring = one_carry_ring()
    step = ring.step(3, 8)
    assert ring.step(3, 9) == step
    # an underflow of fine 9 at integral 0 and an overflow of fine 8 at 64 land on the frequency they left
    assert run.band_frequency(ring.bands[(3, 8)], step) == pytest.approx(ring.bands[(3, 9)][0], rel=1e-12)
    assert run.band_frequency(ring.bands[(3, 9)], 64 - step) == pytest.approx(run.band_frequency(BAND, 64), rel=1e-12)
    # in period the step is shorter than the vco bench's 24 codes in frequency
    assert 22.5 < step < 23.1
    with pytest.raises(RunError, match="carry"):
        ring.step(3, 11)


def test_preset_finds_the_count_straight_in_period():
    # straight in frequency would give 16.44 codes
    assert one_carry_ring(drift_count=1).preset(QUARTER, 25.0) == (3, 8, pytest.approx(15.75, abs=1e-6))


def locked_count(binary, tmp_path, params, fine, units, name):
    """Mean integral count over the last 200 cycles after a preset two codes off the given count, at 6.0 GHz"""
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 3, "fine": fine, "icp": 6,
            "ki_shift": 4, "accumulator": f"{units - 2.0:.4f}", "step": "24.0", "ref_lead": "5e-11",
            "temp_start": 25.0, "cycles": 600}
    trace = run.simulate(binary, tmp_path, name, args)
    assert abs(trace.error[-50:]).max() < 15e-12
    return trace.units[-200:].mean()


def test_model_locks_where_its_band_is_straight_in_period(binary, tmp_path):
    # fine 8 alone, from 6.15 GHz at integral 0, with 6.0 GHz a quarter of the way in period: straight in
    # frequency the loop would lock at 16.90 codes
    slow = 1 / (1 / 6.15e9 + 4 * (1 / 6.0e9 - 1 / 6.15e9))
    kept = [line for line in edited(tmp_path, BALANCED).read_text().splitlines()
            if not re.match(r"(band|step)_", line) and not line.startswith("#")]
    params = tmp_path / "quarter.txt"
    params.write_text("\n".join(kept + ["band_count 1", "band_0_coarse 3", "band_0_fine 8", "band_0_f0_hz 6.15e9",
                                        f"band_0_f63_hz {slow!r}", "step_count 0"]) + "\n")
    assert locked_count(binary, tmp_path, params, 8, 15.75, "quarter") == pytest.approx(15.75, abs=0.15)


@pytest.mark.parametrize("fine", [7, 9])
def test_model_carries_bands_as_the_table_does(binary, tmp_path, fine):
    # the case's coarse 3 has only fine 8 measured; a carry with fine 8's unit in frequency, in bands straight
    # in frequency, would put the lock 0.4 code lower in fine 9 and 2.1 codes higher in fine 7
    units = run.band_units(run.Ring(run.read_params(PARAMS)).bands[(3, fine)], 6.0e9)
    assert 1 < units < 62
    found = locked_count(binary, tmp_path, edited(tmp_path, BALANCED), fine, units, f"carried{fine}")
    assert found == pytest.approx(units, abs=0.15)


def test_band_between_measured_ones_is_interpolated(binary, tmp_path):
    # coarse 3 keeps fine 4 and 12 and no carries: fine 8 lies halfway in period, and the loop locks there
    values = run.read_params(PARAMS)
    ring = run.Ring(values)
    kept = [line for line in PARAMS.read_text().splitlines()
            if not re.match(r"(band|step)_", line) and not line.startswith("#")]
    rows = []
    for k, fine in enumerate((4, 12)):
        f0, f63 = ring.bands[(3, fine)]
        rows += [f"band_{k}_coarse 3", f"band_{k}_fine {fine}", f"band_{k}_f0_hz {f0}", f"band_{k}_f63_hz {f63}"]
    params = tmp_path / "sparse.txt"
    params.write_text("\n".join(kept + rows + ["band_count 2", "step_count 0"]) + "\n")
    low, high = ring.bands[(3, 4)], ring.bands[(3, 12)]
    f0 = 2 / (1 / low[0] + 1 / high[0])
    f63 = 2 / (1 / low[1] + 1 / high[1])
    units = run.band_units((f0, f63), 6.0e9)
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 3, "fine": 8, "icp": 6,
            "ki_shift": 4, "accumulator": f"{units:.4f}", "step": "24.0", "ref_lead": "5e-11", "temp_start": 25.0,
            "cycles": 400}
    trace = run.simulate(binary, tmp_path, "sparse", args)
    assert abs(trace.error[-50:]).max() < 15e-12
    assert abs(trace.units[-50:].mean() - units) < 1.5


def test_missing_coarse_code_takes_the_mean_of_its_neighbours(binary, tmp_path):
    # only fine 8 of coarse 2 and 4 is given: coarse 3 at fine 8 lies at their geometric mean
    values = run.read_params(PARAMS)
    ring = run.Ring(values)
    kept = [line for line in PARAMS.read_text().splitlines()
            if not re.match(r"(band|step)_", line) and not line.startswith("#")]
    rows = []
    for k, coarse in enumerate((2, 4)):
        f0, f63 = ring.bands[(coarse, 8)]
        rows += [f"band_{k}_coarse {coarse}", f"band_{k}_fine 8", f"band_{k}_f0_hz {f0}", f"band_{k}_f63_hz {f63}"]
    params = tmp_path / "coarse.txt"
    params.write_text("\n".join(kept + rows + ["band_count 2", "step_count 0"]) + "\n")
    f0 = math.sqrt(ring.bands[(2, 8)][0] * ring.bands[(4, 8)][0])
    f63 = math.sqrt(ring.bands[(2, 8)][1] * ring.bands[(4, 8)][1])
    units = run.band_units((f0, f63), 6.0e9)
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 3, "fine": 8, "icp": 6,
            "ki_shift": 4, "accumulator": f"{units:.4f}", "step": "24.0", "ref_lead": "5e-11", "temp_start": 25.0,
            "cycles": 400}
    trace = run.simulate(binary, tmp_path, "coarse", args)
    assert 1 < units < 62
    assert abs(trace.error[-50:]).max() < 15e-12
    assert abs(trace.units[-50:].mean() - units) < 1.5


def test_detectors_ahead_of_the_reference_edge(binary, tmp_path):
    # negative offsets put the PFD's and the BBPD's events before their reference edge
    errors = step_run(binary, tmp_path, edited(tmp_path, {"pfd_pump_offset_s": -10e-12, "bbpd_offset_s": -1e-12}),
                      cycles=400, start_ki_shift=4)
    assert abs(errors[-50:]).max() < 12e-12
    late = step_run(binary, tmp_path, edited(tmp_path, {"pfd_pump_offset_s": 0.0, "bbpd_offset_s": 3e-12}),
                    cycles=400, start_ki_shift=4)
    early = step_run(binary, tmp_path, edited(tmp_path, {"pfd_pump_offset_s": 0.0, "bbpd_offset_s": -3e-12}),
                     cycles=400, start_ki_shift=4)
    # the loop settles where the BBPD balances: fdiv that much after or before the reference
    assert late[-100:].mean() - early[-100:].mean() == pytest.approx(6e-12, abs=1.5e-12)


def with_drift_rows(path, rows):
    """The case's parameters with their drift rows replaced by rows of coarse 3 at (fine, integral count, ratio
    at -40 C), each with ratio 1 at 25 C"""
    kept = [line for line in PARAMS.read_text().splitlines()
            if not re.match(r"drift_", line) and not line.startswith("#")]
    lines, k = [], 0
    for fine, integ, ratio in rows:
        for temp, value in ((-40.0, ratio), (25.0, 1.0)):
            lines += [f"drift_{k}_coarse 3", f"drift_{k}_fine {fine}", f"drift_{k}_integ {integ}",
                      f"drift_{k}_temp_c {temp}", f"drift_{k}_ratio {value}"]
            k += 1
    path.write_text("\n".join(kept + lines + [f"drift_count {k}"]) + "\n")
    return path


def locks_cold_at(binary, tmp_path, params, units, name):
    """Preset at coarse 3, fine 8 and the given integral count at -40 C, the loop holds it within 1.5 counts"""
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 3, "fine": 8, "icp": 6,
            "ki_shift": 4, "accumulator": f"{units:.4f}", "step": "24.0", "ref_lead": "5e-11", "temp_start": -40.0,
            "cycles": 400}
    trace = run.simulate(binary, tmp_path, name, args)
    assert 1 < units < 62
    assert abs(trace.error[-50:]).max() < 15e-12
    assert abs(trace.units[-50:].mean() - units) < 1.5


def test_drift_is_interpolated_between_bands(binary, tmp_path):
    # rows at fine 4 (none at -40 C) and fine 12 (+2%): fine 8 drifts by +1%, and the loop locks there
    params = with_drift_rows(tmp_path / "drift.txt", [(4, 32, 1.00), (12, 32, 1.02)])
    units = run.band_units(run.Ring(run.read_params(PARAMS)).bands[(3, 8)], 6.0e9 / 1.01)
    assert run.Ring(run.read_params(params)).drift(3, 8, -40.0) == pytest.approx(1.01)
    locks_cold_at(binary, tmp_path, params, units, "drift")


def test_drift_is_interpolated_in_the_integral_count(binary, tmp_path):
    # fine 8 at -40 C: +0% at integral 0 and +2% at 63, so the unit shrinks; the loop locks where the product meets 6 GHz
    params = with_drift_rows(tmp_path / "units.txt", [(8, 0, 1.00), (8, 63, 1.02)])
    ring = run.Ring(run.read_params(params))
    assert ring.drift(3, 8, -40.0, units=0) == pytest.approx(1.0)
    assert ring.drift(3, 8, -40.0, units=63) == pytest.approx(1.02)
    assert ring.drift(3, 8, -40.0, units=31.5) == pytest.approx(1.01)
    frequency = lambda units: run.band_frequency(ring.bands[(3, 8)], units) * (1 + 0.02 * units / 63)
    low, high = 0.0, 63.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if frequency(middle) > 6.0e9 else (low, middle)
    units = (low + high) / 2
    locks_cold_at(binary, tmp_path, params, units, "units")


def test_drift_beyond_the_rows_follows_the_two_nearest_bands():
    rows = {"corner_temp_c": 25.0}
    k = 0
    for fine, ratio in ((4, 1.00), (12, 1.02)):
        for temp, value in ((-40.0, ratio), (25.0, 1.0)):
            rows.update({f"drift_{k}_coarse": 3, f"drift_{k}_fine": fine, f"drift_{k}_integ": 32,
                         f"drift_{k}_temp_c": temp, f"drift_{k}_ratio": value})
            k += 1
    params = {**run.read_params(PARAMS), **rows, "drift_count": k}
    params = {name: value for name, value in params.items()
              if not name.startswith("drift_") or name == "drift_count" or int(name.split("_")[1]) < k}
    ring = run.Ring(params)
    assert ring.drift(3, 14, -40.0) == pytest.approx(1.025)
    assert ring.drift(3, 2, -40.0) == pytest.approx(0.995)
    assert ring.drift(3, 8, 25.0) == 1.0


# INTEGRAL BANK

def fitted_params(tmp_path, units):
    """The tt parameters with the tables replaced by a ring of 432 MHz/V and a 4.9 MHz unit that runs at
    6.0 GHz with the integral bank at units and vprop at vcm, with balanced detectors and pump."""
    kept = [line for line in PARAMS.read_text().splitlines()
            if not re.match(r"(band|step|kvco|drift)_", line) and not line.startswith("#")]
    kept = [line for line in kept if not line.startswith(("pfd_pump_offset_s", "bbpd_offset_s", "mismatch"))]
    kept += ["pfd_pump_offset_s 0", "bbpd_offset_s 0", "mismatch 0", "fit_f0_hz 6.0e9", "fit_kvco_hz_per_v 432e6",
             "fit_unit_hz 4.9e6", f"fit_units {units}"]
    params = tmp_path / "fitted.txt"
    params.write_text("\n".join(kept) + "\n")
    return params


def fitted_errors(binary, tmp_path, units, accumulator, cycles=600):
    params = fitted_params(tmp_path, units)
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 2, "coarse": 0, "fine": 0, "icp": 6,
            "ki_shift": 15, "accumulator": accumulator, "step": "24.0", "ref_lead": "5e-11", "temp_start": 25.0,
            "cycles": cycles}
    trace = run.simulate(binary, tmp_path, "fitted", args)
    return trace.error[trace.div_rst == 0][-256:]


def alternating(errors):
    """Amplitude of the error's component at half the reference frequency."""
    return float(np.mean(errors * (-1.0) ** np.arange(errors.size)))


def test_dither_of_a_quarter_holds_the_lock_and_alternates_by_a_twelfth_of_a_unit(binary, tmp_path):
    # At N = 24 a reference period holds six dither periods, and a fraction of 1/4 turns the unit on for one
    # and two of them in turn: the mean is exact, and the phase alternates by U T / 12 (0.27 ps at 6 GHz), an
    # amplitude of 0.136 ps at f_ref / 2 less what the loop takes off. A dither at the reference would step
    # by U T / 4 and 3 U T / 4 in a pattern of four cycles, about 0.9 ps rms.
    errors = fitted_errors(binary, tmp_path, 40.25, "40.25")
    assert abs(errors.mean()) < 0.05e-12
    assert abs(alternating(errors)) == pytest.approx(4.9e6 * 4e-9 / 24 / 6.0e9, rel=0.25)
    assert np.std(errors) < 0.3e-12


def test_dither_of_a_half_turns_the_unit_on_for_three_of_six_periods_each_cycle(binary, tmp_path):
    errors = fitted_errors(binary, tmp_path, 40.5, "40.5")
    assert abs(errors.mean()) < 0.05e-12
    assert abs(alternating(errors)) < 0.03e-12


def test_fraction_off_the_lock_holds_a_static_error(binary, tmp_path):
    # Half a unit slow of the lock: 2.45 MHz on the proportional path, 10.2 ps at code 6 and 432 MHz/V, which
    # the integral path wears down by one LSB a cycle to about 8 ps over the last 256 of 600 cycles
    errors = fitted_errors(binary, tmp_path, 40.0, "40.5")
    assert errors.mean() == pytest.approx(8.0e-12, abs=1.5e-12)
