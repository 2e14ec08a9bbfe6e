import contextlib
import os
import subprocess
import threading
import time
from pathlib import Path

# Each run's CPU is appended to this file in the folder that the caller names
LEDGER = "cpu.csv"

_lock = threading.Lock()

# Gate on the child processes that run at once, across every thread of the process; None lets all run
_slots = None


def limit(count):
    """Let at most count child processes of run() go at once, or any number with count None."""
    global _slots
    if count is not None and (not isinstance(count, int) or isinstance(count, bool) or count < 1):
        raise ValueError(f"a limit on runs at once is a whole positive count, not {count!r}")
    _slots = None if count is None else threading.BoundedSemaphore(count)


class TimedOut(RuntimeError):
    pass


def run(command, cwd, ledger=None, name=None, timeout=None, env=None):
    """Run command to its end and return (exit code, output, CPU seconds of that process and its children).

    The child is reaped with wait4, so its own CPU is known even while other threads run simulators of
    their own. With ledger (a folder) the run's name, CPU and wall seconds are appended to its cpu.csv.
    A run past timeout seconds is killed and raises TimedOut. Under limit() the call waits for a free slot
    first, and the wait counts in neither the wall seconds nor the timeout.
    """
    with _slots or contextlib.nullcontext():
        return _run(command, cwd, ledger, name, timeout, env)


def _run(command, cwd, ledger, name, timeout, env):
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    expired = threading.Event()

    def kill():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, kill) if timeout else None
    if timer:
        timer.start()
    try:
        output = process.stdout.read()
    finally:
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if timer:
            timer.cancel()
    seconds = usage.ru_utime + usage.ru_stime
    if ledger is not None:
        record(ledger, name or Path(command[0]).name, seconds, time.monotonic() - started)
    if expired.is_set():
        raise TimedOut(f"{name or command[0]} timed out after {timeout} s")
    return process.returncode, output.decode(errors="replace"), seconds


def record(folder, name, seconds, wall):
    path = Path(folder) / LEDGER
    with _lock, open(path, "a") as ledger:
        if ledger.tell() == 0:
            ledger.write("run,cpu_s,wall_s\n")
        ledger.write(f"{name},{seconds:.3f},{wall:.3f}\n")
