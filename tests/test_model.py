import math
import re
from pathlib import Path

import numpy as np
import pytest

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
    units = (f0 - 6.0e9) / ((f0 - f63) / 63)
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
    units = (f0 - 6.0e9) / ((f0 - f63) / 63)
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
    f0, f63 = run.Ring(run.read_params(PARAMS)).bands[(3, 8)]
    units = (f0 - 6.0e9 / 1.01) / ((f0 - f63) / 63)
    assert run.Ring(run.read_params(params)).drift(3, 8, -40.0) == pytest.approx(1.01)
    locks_cold_at(binary, tmp_path, params, units, "drift")


def test_drift_is_interpolated_in_the_integral_count(binary, tmp_path):
    # fine 8 at -40 C: +0% at integral 0 and +2% at 63, so the unit shrinks; the loop locks where the product meets 6 GHz
    params = with_drift_rows(tmp_path / "units.txt", [(8, 0, 1.00), (8, 63, 1.02)])
    ring = run.Ring(run.read_params(params))
    assert ring.drift(3, 8, -40.0, units=0) == pytest.approx(1.0)
    assert ring.drift(3, 8, -40.0, units=63) == pytest.approx(1.02)
    assert ring.drift(3, 8, -40.0, units=31.5) == pytest.approx(1.01)
    f0, f63 = ring.bands[(3, 8)]
    unit = (f0 - f63) / 63
    frequency = lambda units: (f0 - units * unit) * (1 + 0.02 * units / 63)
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


# BANDS CARRIED FROM A NEIGHBOUR

F0, F63 = 6.08e9, 5.765e9         # unit 5.0 MHz, centre 5.9225 GHz


def down_step(lower, upper):
    """Step of a carry for a down-crossing at integral code 0, from its two bands' (f0, f63)."""
    return (lower[0] - upper[0]) / ((lower[0] - lower[1]) / 63)


def up_step(lower, upper):
    """Step of the same carry for an up-crossing at integral code 64."""
    top = lower[0] - 64 * (lower[0] - lower[1]) / 63
    return 64 - (upper[0] - top) / ((upper[0] - upper[1]) / 63)


def test_carried_band_known_answer():
    from scipy import optimize

    unit, centre = (F0 - F63) / 63, (F0 + F63) / 2

    def residual(next_unit):
        next_f0 = F0 - 25.0 * (unit + next_unit) / 2
        return next_unit - unit * ((next_f0 - 31.5 * next_unit) / centre) ** 2

    expected = optimize.brentq(residual, 0.5 * unit, unit, xtol=1e-9)
    f0, f63 = run.carried_band(F0, F63, 25.0)
    assert (f0 - f63) / 63 == pytest.approx(expected, rel=1e-9)
    # about 2 x 25 x 5 MHz / 5.92 GHz smaller, and f0 lower by 25 of the mean unit
    assert (f0 - f63) / 63 / unit == pytest.approx(1 - 2 * 25 * unit / centre, abs=0.005)
    assert (F0 - f0) / ((unit + expected) / 2) == pytest.approx(25.0, rel=1e-9)


def test_a_band_carried_up_and_back_is_the_band_it_came_from():
    for codes in (25.0, -25.0, 3.0):
        there = run.carried_band(F0, F63, codes)
        back = run.carried_band(*there, -codes)
        assert back[0] == pytest.approx(F0, abs=1e-3)
        assert back[1] == pytest.approx(F63, abs=1e-3)
    faster = run.carried_band(F0, F63, -25.0)
    assert (faster[0] - faster[1]) / 63 > (F0 - F63) / 63


def test_carried_bands_need_the_bend_of_the_logic():
    # up-crossings need 2 s (64 - s) g codes less, g the unit's share of the frequency
    from model import bend

    upper = run.carried_band(F0, F63, 25.0)
    down, up = down_step((F0, F63), upper), up_step((F0, F63), upper)
    unit_count = 64512 * (F0 - F63) / 63 / 6.0e9
    assert down - up == pytest.approx(bend.bend_exact(down, 64 - down, unit_count), abs=0.1)
    assert down - up > 1.0


def test_a_band_that_cannot_be_carried_fails():
    for f0, f63 in ((5.0e9, 5.1e9), (5.0e9, 5.0e9), (5.0e9, -1.0), (float("nan"), 5.0e9)):
        with pytest.raises(RunError, match="cannot be carried"):
            run.carried_band(f0, f63, 25.0)


def test_the_model_carries_bands_as_the_ring_table(binary, tmp_path):
    # N = 26 at coarse 3 fine 5, three carries below the measured fine 8: the loop settles where the table puts it
    params = edited(tmp_path, BALANCED)
    ring = run.Ring(run.read_params(params))
    f0, f63 = ring.bands[(3, 5)]
    units = (f0 - 26 * run.F_REF) / ((f0 - f63) / 63)
    args = {"params": params, "scenario": "preset", "noise": 0, "ratio": 3, "coarse": 3, "fine": 5, "icp": 6,
            "ki_shift": 4, "accumulator": f"{units:.4f}", "step": "24.0", "ref_lead": "5e-11", "temp_start": 25.0,
            "cycles": 400}
    trace = run.simulate(binary, tmp_path, "carried", args)
    assert 1 < units < 62
    assert abs(trace.error[-50:]).max() < 15e-12
    assert abs(trace.units[-100:].mean() - units) < 0.4
