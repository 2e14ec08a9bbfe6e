import concurrent.futures
import sys

import pytest

from bench import cpu, ngspice

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def ledger_rows(folder):
    lines = (folder / cpu.LEDGER).read_text().splitlines()
    assert lines[0] == "run,cpu_s,wall_s"
    return [line.split(",") for line in lines[1:]]


def test_busy_child_counts_its_cpu(tmp_path):
    code, output, seconds = cpu.run([sys.executable, "-c", BURN.format(seconds=0.6) + "print('done')"], tmp_path,
                                    tmp_path, "busy")
    assert code == 0 and output.strip() == "done"
    assert 0.55 < seconds < 1.0
    [(name, cpu_s, wall_s)] = ledger_rows(tmp_path)
    assert name == "busy" and float(cpu_s) == pytest.approx(seconds, abs=2e-3) and float(wall_s) >= 0.55


def test_sleeping_child_takes_wall_time_but_no_cpu(tmp_path):
    _, _, seconds = cpu.run([sys.executable, "-c", "import time; time.sleep(0.6)"], tmp_path, tmp_path, "idle")
    [(_, cpu_s, wall_s)] = ledger_rows(tmp_path)
    assert seconds < 0.3 and float(wall_s) > 0.55


def test_grandchild_cpu_counts_once_reaped(tmp_path):
    inner = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN.format(seconds=0.4)!r}])"
    _, _, seconds = cpu.run([sys.executable, "-c", inner], tmp_path)
    assert 0.35 < seconds < 0.9
    assert not (tmp_path / cpu.LEDGER).exists()


def test_runs_in_order_append_to_one_ledger(tmp_path):
    cpu.run([sys.executable, "-c", BURN.format(seconds=0.3)], tmp_path, tmp_path, "longer")
    cpu.run([sys.executable, "-c", "pass"], tmp_path, tmp_path, "shorter")
    rows = ledger_rows(tmp_path)
    assert [row[0] for row in rows] == ["longer", "shorter"]
    assert float(rows[0][1]) > float(rows[1][1]) + 0.2


def test_exit_code_is_returned(tmp_path):
    code, _, _ = cpu.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path)
    assert code == 3


def test_missing_program_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.run(["anktune-no-such-program"], tmp_path, tmp_path, "missing")


def test_time_out_kills_and_fails(tmp_path):
    with pytest.raises(cpu.TimedOut):
        cpu.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path, "hung", timeout=0.5)
    [(name, _, wall_s)] = ledger_rows(tmp_path)
    assert name == "hung" and float(wall_s) < 10


def test_bench_cpu_minutes_include_reaped_children():
    before = ngspice.cpu_minutes()
    cpu.run([sys.executable, "-c", BURN.format(seconds=0.6)], ".")
    after = ngspice.cpu_minutes()
    assert 0.55 / 60 < after - before < 1.0 / 60


# GATE ON RUNS AT ONCE

# Each child leaves a marker while it runs and writes how many markers it saw at its start
MARKED = ("import os, sys, time\n"
          "folder = sys.argv[1]\n"
          "mine = os.path.join(folder, f'running_{os.getpid()}')\n"
          "open(mine, 'w').close()\n"
          "seen = len([name for name in os.listdir(folder) if name.startswith('running_')])\n"
          "time.sleep(0.3)\n"
          "os.remove(mine)\n"
          "print(seen)\n")


@pytest.fixture
def ungated():
    yield
    cpu.limit(None)


def runs_at_once(folder, count):
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        jobs = [pool.submit(cpu.run, [sys.executable, "-c", MARKED, str(folder)], folder, folder, f"marked{k}")
                for k in range(count)]
        return [int(job.result()[1]) for job in jobs]


def test_limit_holds_the_runs_at_once(tmp_path, ungated):
    cpu.limit(2)
    assert max(runs_at_once(tmp_path, 5)) <= 2
    # the wait for a slot is not the run's own wall time
    assert all(float(wall_s) < 1.5 for _, _, wall_s in ledger_rows(tmp_path))


def test_without_a_limit_runs_overlap(tmp_path, ungated):
    cpu.limit(None)
    assert max(runs_at_once(tmp_path, 4)) >= 3


def test_limit_of_one_runs_in_turn(tmp_path, ungated):
    cpu.limit(1)
    assert runs_at_once(tmp_path, 3) == [1, 1, 1]


def test_limit_must_be_a_whole_positive_count(ungated):
    for count in (0, -1, 1.5, True, "3"):
        with pytest.raises(ValueError):
            cpu.limit(count)
