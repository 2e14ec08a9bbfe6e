from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


def records(errors, fine=None, coarse=None, lock=None, lol=None, ramping=None):
    """Trace records of one fdiv edge a reference period, errors in s."""
    count = len(errors)
    zeros = np.zeros(count, np.int64)
    fine = zeros + 8 if fine is None else np.asarray(fine)
    coarse = zeros + 3 if coarse is None else np.asarray(coarse)
    lock = zeros + 1 if lock is None else np.asarray(lock)
    lol = zeros if lol is None else np.asarray(lol)
    ramping = zeros + 1 if ramping is None else np.asarray(ramping)
    status = fine | coarse << 4 | 32 << 7 | lock << 14 | lol << 15 | 1 << 16 | ramping << 18 | 6 << 19
    data = np.zeros(count, measure.RECORD)
    data["time"] = np.round((np.arange(count) + 1) * PERIOD / measure.TIME_UNIT)
    data["error"] = np.round(np.asarray(errors) / measure.ERROR_UNIT)
    data["status"] = status
    return data


def write(tmp_path, data):
    path = tmp_path / "trace.bin"
    path.write_bytes(data.tobytes())
    return path


# READING

def test_fields_come_back(tmp_path):
    trace = measure.read(write(tmp_path, records([1e-12, -2e-12], fine=[7, 9], lock=[0, 1])))
    assert trace.error == pytest.approx([1e-12, -2e-12])
    assert list(trace.fine) == [7, 9] and list(trace.coarse) == [3, 3] and list(trace.units) == [32, 32]
    assert list(trace.lock) == [0, 1] and list(trace.icp) == [6, 6] and list(trace.pump_en) == [1, 1]
    assert trace.time[1] - trace.time[0] == pytest.approx(PERIOD)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read(tmp_path / "trace.bin")


def test_empty_trace_fails(tmp_path):
    (tmp_path / "trace.bin").write_bytes(b"")
    with pytest.raises(MeasureError):
        measure.read(tmp_path / "trace.bin")


def test_cut_trace_fails():
    with pytest.raises(MeasureError):
        measure.read(CASES / "model_trace_cut.bin")


def test_unknown_status_bits_fail(tmp_path):
    data = records([0.0, 0.0])
    data["status"][1] |= 1 << 30
    with pytest.raises(MeasureError):
        measure.read(write(tmp_path, data))


def test_times_that_do_not_rise_fail(tmp_path):
    data = records([0.0, 0.0, 0.0])
    data["time"][2] = data["time"][1]
    with pytest.raises(MeasureError):
        measure.read(write(tmp_path, data))


# RAMP FIGURES

def ramp(step_at=5000, step_peak=20e-12, between_peak=6e-12, count=40000):
    errors = np.full(count, 1e-12)
    fine = np.full(count, 8)
    fine[step_at:] = 7
    errors[step_at + 100] = step_peak
    errors[30000] = -between_peak
    return errors, fine


def test_peaks_between_and_at_steps(tmp_path):
    errors, fine = ramp()
    found = measure.ramp_figures(measure.read(write(tmp_path, records(errors, fine=fine))))
    assert found["error_s"] == pytest.approx(6e-12)
    assert found["step_error_s"] == pytest.approx(20e-12)
    assert found["steps"] == 1 and found["lol"] == 0
    assert found["peak_s"] == pytest.approx(20e-12)


def test_peaks_swapped_in_size(tmp_path):
    errors, fine = ramp(step_peak=3e-12, between_peak=9e-12)
    found = measure.ramp_figures(measure.read(write(tmp_path, records(errors, fine=fine))))
    assert found["error_s"] == pytest.approx(9e-12)
    assert found["step_error_s"] == pytest.approx(3e-12)


def test_error_past_the_window_counts_between_steps(tmp_path):
    errors, fine = ramp()
    errors[5000 + measure.STEP_WINDOW + 10] = 15e-12
    found = measure.ramp_figures(measure.read(write(tmp_path, records(errors, fine=fine))))
    assert found["error_s"] == pytest.approx(15e-12)


def test_coarse_change_is_a_step(tmp_path):
    errors = np.full(20000, 1e-12)
    coarse = np.full(20000, 3)
    coarse[12000:] = 4
    errors[12005] = 30e-12
    found = measure.ramp_figures(measure.read(write(tmp_path, records(errors, coarse=coarse))))
    assert found["steps"] == 1 and found["step_error_s"] == pytest.approx(30e-12)


def test_only_the_ramp_is_judged(tmp_path):
    errors = np.full(20000, 1e-12)
    errors[100] = 500e-12
    ramping = np.ones(20000, np.int64)
    ramping[:1000] = 0
    found = measure.ramp_figures(measure.read(write(tmp_path, records(errors, ramping=ramping))))
    assert found["error_s"] == pytest.approx(1e-12)


def test_loss_of_lock_is_counted(tmp_path):
    lol = np.zeros(20000, np.int64)
    lol[15000:] = 1
    found = measure.ramp_figures(measure.read(write(tmp_path, records(np.zeros(20000), lol=lol))))
    assert found["lol"] == 1
    lol[:] = 1
    found = measure.ramp_figures(measure.read(write(tmp_path, records(np.zeros(20000), lol=lol))))
    assert found["lol"] == 1


def test_ramp_that_starts_unlocked_fails(tmp_path):
    lock = np.ones(20000, np.int64)
    lock[:2000] = 0
    ramping = np.ones(20000, np.int64)
    ramping[:1000] = 0
    with pytest.raises(MeasureError):
        measure.ramp_figures(measure.read(write(tmp_path, records(np.zeros(20000), lock=lock, ramping=ramping))))


def test_trace_without_ramp_fails(tmp_path):
    data = records(np.zeros(100), ramping=np.zeros(100, np.int64))
    with pytest.raises(MeasureError):
        measure.ramp_figures(measure.read(write(tmp_path, data)))


# LOCK TIME

def test_lock_time_is_the_last_assertion(tmp_path):
    lock = np.zeros(1000, np.int64)
    lock[200:300] = 1
    lock[500:] = 1
    trace = measure.read(write(tmp_path, records(np.zeros(1000), lock=lock)))
    assert measure.lock_time(trace) == pytest.approx(501 * PERIOD)
    assert measure.lock_time(trace, start=PERIOD) == pytest.approx(500 * PERIOD)


def test_no_lock_at_the_end_fails(tmp_path):
    lock = np.zeros(1000, np.int64)
    lock[200:900] = 1
    with pytest.raises(MeasureError):
        measure.lock_time(measure.read(write(tmp_path, records(np.zeros(1000), lock=lock))))


# STEP RESPONSE

def test_step_response_file(tmp_path):
    trace = measure.read(write(tmp_path, records([50e-12, 40e-12, 30e-12])))
    out = tmp_path / "step.txt"
    measure.write_step_response(trace, out, start=1.5 * PERIOD)
    rows = np.loadtxt(out)
    assert rows[:, 1] == pytest.approx([40e-12, 30e-12])
