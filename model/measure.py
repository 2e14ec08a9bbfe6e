import dataclasses
from pathlib import Path

import numpy as np

RECORD = np.dtype([("time", "<u4"), ("error", "<i4"), ("status", "<u4")])
TIME_UNIT = 10e-12
ERROR_UNIT = 1e-15
ERROR_LIMIT = 2_000_000_000    # the top clamps the error here

# fdiv edges after a fine or coarse change that count as "at a step"; the integral path removes a
# preload error of two codes in about 4096 decisions at the tracking gain
STEP_WINDOW = 8192


class MeasureError(RuntimeError):
    pass


@dataclasses.dataclass
class Trace:
    """One record for every rising fdiv edge of a model run."""
    time: np.ndarray        # s
    error: np.ndarray       # s, positive when fdiv is late
    fine: np.ndarray
    coarse: np.ndarray
    units: np.ndarray
    lock: np.ndarray
    lol: np.ndarray
    pump_en: np.ndarray
    div_rst: np.ndarray
    ramping: np.ndarray
    icp: np.ndarray

    @classmethod
    def from_records(cls, records):
        status = records["status"].astype(np.int64)
        if np.any(status >> 23):
            raise MeasureError("trace holds status bits that the model top never writes")
        if np.any(np.abs(records["error"].astype(np.int64)) >= ERROR_LIMIT):
            raise MeasureError("trace holds a phase error at the top's clamp")
        time = records["time"].astype(float) * TIME_UNIT
        if time.size > 1 and np.any(np.diff(time) <= 0):
            raise MeasureError("trace times do not rise")
        bit = lambda shift, width=1: (status >> shift) & ((1 << width) - 1)
        return cls(time, records["error"].astype(float) * ERROR_UNIT, bit(0, 4), bit(4, 3), bit(7, 7),
                   bit(14), bit(15), bit(16), bit(17), bit(18), bit(19, 4))


def read(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} does not exist")
    data = path.read_bytes()
    if not data:
        raise MeasureError(f"{path} is empty")
    if len(data) % RECORD.itemsize:
        raise MeasureError(f"{path} is cut short: {len(data)} bytes is not a whole number of records")
    return Trace.from_records(np.frombuffer(data, RECORD))


def band_changes(trace):
    """Indices of records whose fine or coarse code differs from the record before."""
    changed = (np.diff(trace.fine) != 0) | (np.diff(trace.coarse) != 0)
    return np.nonzero(changed)[0] + 1


def ramp_figures(trace, window=STEP_WINDOW):
    """Peak phase errors through the ramp, between band steps and within window edges of a step, and the
    loss-of-lock flags raised during it.

    Returns error_s, step_error_s (0 where the ramp crosses no step), steps and lol (rising edges of lol
    inside the ramp, counting one already high at its start).
    """
    inside = trace.ramping.astype(bool)
    if not np.any(inside):
        raise MeasureError("the trace has no ramp")
    first, last = np.nonzero(inside)[0][[0, -1]]
    if not np.all(inside[first:last + 1]):
        raise MeasureError("the ramp is not one run of records")
    if not trace.lock[first]:
        raise MeasureError("the loop was not locked when the ramp began")
    near = np.zeros(trace.error.size, bool)
    steps = [index for index in band_changes(trace) if first < index <= last]
    for index in steps:
        near[index:index + window] = True
    span = slice(first, last + 1)
    error = np.abs(trace.error[span])
    between = error[~near[span]]
    at_steps = error[near[span]]
    if between.size == 0:
        raise MeasureError("no record of the ramp lies between band steps")
    lol = trace.lol[span]
    raised = int(lol[0]) + int(np.count_nonzero(np.diff(lol) > 0))
    return {"error_s": float(between.max()), "step_error_s": float(at_steps.max()) if at_steps.size else 0.0,
            "steps": len(steps), "lol": raised, "peak_s": float(error.max())}


def lock_time(trace, start=0.0):
    """Time from start until lock was last asserted, with lock held to the end of the trace."""
    if not trace.lock[-1]:
        raise MeasureError("lock is not asserted at the end of the run")
    low = np.nonzero(trace.lock == 0)[0]
    index = 0 if low.size == 0 else low[-1] + 1
    return float(trace.time[index] - start)


def write_step_response(trace, path, start=0.0):
    """The phase error of every fdiv edge from start on, one 'time_s error_s' line each."""
    keep = trace.time >= start
    if not np.any(keep):
        raise MeasureError("no fdiv edge after the start of the step")
    lines = [f"{time:.6e} {error:.6e}" for time, error in zip(trace.time[keep], trace.error[keep])]
    Path(path).write_text("# time_s error_s (fdiv late is positive)\n" + "\n".join(lines) + "\n")
