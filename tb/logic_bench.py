import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sigma_delta.sv", ROOT / "rtl" / "integral_path.sv", ROOT / "rtl" / "anktune_ctrl.sv",
           ROOT / "model" / "anktune_model.sv", ROOT / "tb" / "logic_bench.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_params_{corner}.txt"
BINARY = "logic_bench"

# (case, corner, ratio code, plusargs); the step cases move the temperature, which the corners at the
# ends of the range allow in one direction only. The model's noise is off except in the noisy cold
# starts, whose seeds are fixed. The cold start with cal_scale runs the pump's present calibration
# current (2.39 uA against 0.63 uA at tt), whose target lies above 4096.
CASES = ([("cold", corner, ratio, ()) for corner in ("tt", "slow", "fast") for ratio in range(4)]
         + [("cold", corner, 2, ("+noise", "+seed=1")) for corner in ("tt", "slow", "fast")]
         + [("cold", "tt", 2, ("+cal_scale=3.79",))]
         + [("step_low", "tt", 2, ()), ("step_mid", "tt", 2, ()), ("step_high", "tt", 2, ()),
            ("step_low", "fast", 2, ()), ("step_high", "slow", 2, ())]
         + [("ramp", corner, 2, ()) for corner in ("tt", "slow", "fast")]
         + [(case, "tt", 2, ()) for case in ("trim_repeat", "fail_band", "fail_fdiv", "fail_trim", "lock_loss",
                                              "registers", "ratio_change", "sign")]
         + [(case, "tt", 2, ()) for case in ("reference_stop", "ratio_change_locked", "restart_locked",
                                              "carries_unequal", "start_from_manual", "stage_log_7",
                                              "fdiv_lost_after_search")])

# A hung model is a failed case; every loop of the bench itself is bounded by a count of cycles
HANG_SECONDS = 600

CHECK = re.compile(r"^check (.*): (pass|FAIL)$")
FIGURE = re.compile(r"^(failures|cal_fail_cases|trim_error_pct) = (\S+)$")


class BenchError(RuntimeError):
    pass


def build(folder):
    """Verilate the bench with the RTL and the loop model into folder and return the binary."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not installed")
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--assert", "-O2", "--timescale", "1ps/1fs", "-Wno-fatal",
               "-Wno-TIMESCALEMOD", "--top-module", "logic_bench", "-Mdir", str(folder / "obj"), "-o", BINARY,
               *map(str, SOURCES)]
    # abc and the C++ build misbehave where TMPDIR is long
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "build.log").write_text(done.stdout)
    binary = folder / "obj" / BINARY
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"verilator failed on the logic bench, see {folder / 'build.log'}")
    return binary


def parse(name, text, returncode):
    """Result of one run: {'failures', 'cal_fail_cases', 'trim_error_pct', 'checks': [(text, passed)]}.

    A run that crashed, stopped early, printed a figure twice or garbled, or whose failure count
    disagrees with its own checks raises BenchError.
    """
    if returncode != 0:
        raise BenchError(f"{name}: exit code {returncode}")
    lines = text.splitlines()
    if f"case {name} done" not in lines:
        raise BenchError(f"{name}: no 'case {name} done' line, the run stopped early")
    checks, figures, notes = [], {}, []
    for line in lines:
        if line.startswith("summary "):
            notes.append(line[len("summary "):])
            continue
        found = CHECK.match(line)
        if found:
            checks.append((found[1], found[2] == "pass"))
            continue
        found = FIGURE.match(line)
        if found:
            if found[1] in figures:
                raise BenchError(f"{name}: {found[1]} printed twice")
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise BenchError(f"{name}: cannot read {line!r}") from None
        elif line.startswith(("failures", "cal_fail_cases", "trim_error_pct")):
            raise BenchError(f"{name}: cannot read {line!r}")
    absent = [key for key in ("failures", "cal_fail_cases", "trim_error_pct") if key not in figures]
    if absent:
        raise BenchError(f"{name}: {', '.join(absent)} missing")
    if not checks:
        raise BenchError(f"{name}: no check ran")
    if figures["failures"] != sum(1 for _, passed in checks if not passed):
        raise BenchError(f"{name}: failures = {figures['failures']:g} against its FAIL lines")
    return {"failures": int(figures["failures"]), "cal_fail_cases": int(figures["cal_fail_cases"]),
            "trim_error_pct": figures["trim_error_pct"], "checks": checks, "notes": notes}


def summary(results):
    """Totals over runs: failures and cal_fail_cases add up, trim_error_pct is the worst of the cold starts."""
    trims = [result["trim_error_pct"] for result in results if result.get("case") == "cold"]
    if not trims:
        raise BenchError("no cold start gave a trim error")
    return {"failures": sum(result["failures"] for result in results),
            "cal_fail_cases": sum(result["cal_fail_cases"] for result in results),
            "trim_error_pct": max(trims)}


def run_case(binary, folder, case, corner, ratio, options=()):
    name = f"{case}_{corner}_m{10 + ratio}" + "".join(f"_{option.strip('+').replace('=', '')}" for option in options)
    params = Path(str(PARAMS).format(corner=corner))
    if not params.exists():
        raise BenchError(f"{name}: {params} does not exist")
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+case={case}", f"+ratio={ratio}", f"+params={params}", *options]
    try:
        done = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {HANG_SECONDS} s") from None
    (work / "run.log").write_text(" ".join(command) + "\n" + done.stdout)
    return parse(case, done.stdout, done.returncode) | {"case": case}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "logic_bench")
    binary = build(folder)
    results, broken = [], 0
    for case, corner, ratio, options in CASES:
        label = " ".join([case, corner, f"M={10 + ratio}", *(option.strip("+") for option in options)])
        try:
            result = run_case(binary, folder, case, corner, ratio, options)
        except BenchError as error:
            # a case that cannot run is a failure
            broken += 1
            print(f"case {label}: FAIL, {error}")
            continue
        results.append(result)
        missed = [text for text, passed in result["checks"] if not passed]
        verdict = "pass" if not missed else "FAIL, " + "; ".join(missed)
        print(f"case {label}: {verdict}" + "".join(f"; {note}" for note in result["notes"]))
    try:
        total = summary(results)
    except BenchError as error:
        broken += 1
        print(f"case summary: FAIL, {error}")
        total = {"failures": sum(result["failures"] for result in results),
                 "cal_fail_cases": sum(result["cal_fail_cases"] for result in results), "trim_error_pct": 100.0}
    print(f"failures = {total['failures'] + broken}")
    print(f"cal_fail_cases = {total['cal_fail_cases']}")
    print(f"trim_error_pct = {total['trim_error_pct']:.3f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
