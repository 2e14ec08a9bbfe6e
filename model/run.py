import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

from bench import cpu
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "anktune_model.sv", ROOT / "model" / "loop_top.sv"]
BINARY = "loop_model"

F_REF = 250e6
RATIOS = (20, 22, 24, 26)
RAMP_RATIOS = (20, 24, 26)
COLD, HOT = -40.0, 125.0
RAMP_RATE = 10.0e3          # C/s
RAMP_CYCLES = round((HOT - COLD) / RAMP_RATE * F_REF)

# cold start: the sequencer has this long to lock
COLD_CYCLES = 15000

# A ramp starts from the lock at the corner temperature, which chooses the band, and moves to its end of
# the range at twice the ramp's rate before the judged ramp; the vco bench measures the bands of that
# choice and the fine codes the ramps reach from it.
MOVE_RATE = 20.0e3          # C/s
HOLD_CYCLES = 2000

WORKERS = 3


class RunError(RuntimeError):
    pass


class Unmeasured(RunError):
    """The run ended, but the design gave nothing to measure: no lock, or a calibration failure.

    lol tells whether the logic raised its loss-of-lock flag before the measurement could begin.
    """

    def __init__(self, message, lol=False):
        super().__init__(message)
        self.lol = lol


# BUILD

def build(folder):
    """Verilate the loop top once per folder and return the binary."""
    folder = Path(folder)
    binary = folder / "obj" / BINARY
    if binary.exists():
        return binary
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in MODEL_SOURCES if not path.exists()]
    if missing or not logic:
        raise RunError(f"missing sources: {', '.join(missing) or 'rtl/*.sv'}")
    folder.mkdir(parents=True, exist_ok=True)
    # The C++ is compiled with -O2 in place of Verilator's -Os default, which takes a third off every run.
    command = ["verilator", "--binary", "--timing", "--assert", "-O3", "--timescale", "1ps/1fs",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2",
               "-Wno-fatal", "-Wno-TIMESCALEMOD", "-Wno-ZERODLY", "--top-module", "loop_top",
               "-Mdir", str(folder / "obj"), "-o", BINARY, *map(str, logic + MODEL_SOURCES)]
    code, output, _ = cpu.run(command, folder, folder, "verilator", env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "build.log").write_text(output)
    if code != 0 or not binary.exists():
        raise RunError(f"verilator failed, see {folder / 'build.log'}")
    return binary


def simulate(binary, folder, name, args, keep=False):
    """Run the model once in its own folder and return the trace; any fatal or missing finish fails.

    A ramp's trace is about 50 MB, so it is removed once read unless keep is set.
    """
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    trace = work / "trace.bin"
    if trace.exists():
        trace.unlink()
    command = [str(binary), f"+trace={trace}", *[f"+{key}={value}" for key, value in args.items()]]
    code, output, _ = cpu.run(command, work, folder, name)
    (work / "run.log").write_text(" ".join(command) + "\n" + output)
    if code != 0 or re.search(r"%Error|%Fatal|Assertion failed", output):
        line = next((line for line in output.splitlines() if "Error" in line or "Fatal" in line
                     or "anktune_model" in line or "loop_top" in line), "no message")
        raise RunError(f"model run {name} failed: {line.strip()[:300]}")
    found = re.search(r"^cycles = (\d+)$", output, re.M)
    if not found or int(found[1]) != int(args["cycles"]):
        raise RunError(f"model run {name} stopped before its last cycle")
    registers = {key: float(value) for key, value in re.findall(r"^(\w+) = ([-\d.eE+]+)$", output, re.M)}
    if registers.get("cal_fail"):
        causes = {1: "band", 2: "no fdiv edges", 3: "gain trim"}
        cause = causes.get(int(registers.get("fail_cause", 0)), "unknown")
        raise Unmeasured(f"model run {name}: the logic ended in cal_fail ({cause}), "
                         f"step {registers.get('step_codes')} codes, unit count {registers.get('unit_count')}",
                         lol=bool(registers.get("lol")))
    found = measure.read(trace)
    if not keep:
        trace.unlink()
    return found


# PARAMETERS

def read_params(path):
    """{name: value} of a parameter file; a line that cannot be read fails, as it does in the model."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            values[parts[0]] = float(parts[1])
        except ValueError:
            raise RunError(f"{path}:{number}: cannot read '{line}'") from None
    return values


# BANDS
# A band is (f at integral 0, f at integral 63), drawn straight in period between them as the model draws it

def band_frequency(band, units):
    f0, f63 = band
    return 1 / (1 / f0 + units * (1 / f63 - 1 / f0) / 63)


def band_units(band, frequency):
    f0, f63 = band
    return 63 * (1 / frequency - 1 / f0) / (1 / f63 - 1 / f0)


def carried_band(band, codes):
    """The band a carry of the given step away, slower for a positive step, as the model carries it: the step
    is the distance at integral 0 over the mean unit in frequency of the two bands, as the vco bench gives it,
    and the new band keeps the known band's unit in period."""
    f0, f63 = band
    period_unit = (1 / f63 - 1 / f0) / 63
    unit_of = lambda f: (f - 1 / (1 / f + 63 * period_unit)) / 63
    found = f0 - codes * unit_of(f0)
    for _ in range(20):
        found = f0 - codes * (unit_of(f0) + unit_of(found)) / 2
    return found, 1 / (1 / found + 63 * period_unit)


class Ring:
    """The model's band table at vcm: measured bands, the rest through the carries' steps."""

    def __init__(self, params):
        try:
            self.corner_temp = params["corner_temp_c"]
            bands = {}
            for k in range(int(params["band_count"])):
                key = (int(params[f"band_{k}_coarse"]), int(params[f"band_{k}_fine"]))
                bands[key] = (params[f"band_{k}_f0_hz"], params[f"band_{k}_f63_hz"])
            steps = {}
            for k in range(int(params["step_count"])):
                steps[(int(params[f"step_{k}_coarse"]), int(params[f"step_{k}_fine"]))] = params[f"step_{k}_codes"]
            self.drift_rows = [(int(params[f"drift_{k}_coarse"]), int(params[f"drift_{k}_fine"]),
                                params[f"drift_{k}_temp_c"], params[f"drift_{k}_ratio"], int(params[f"drift_{k}_integ"]))
                               for k in range(int(params["drift_count"]))]
        except KeyError as error:
            raise RunError(f"parameter {error.args[0]} is missing") from None
        grew = True
        while grew:
            grew = False
            for (coarse, fine), band in list(bands.items()):
                if (coarse, fine) in steps and (coarse, fine + 1) not in bands:
                    bands[(coarse, fine + 1)] = carried_band(band, steps[(coarse, fine)])
                    grew = True
                if (coarse, fine - 1) in steps and (coarse, fine - 1) not in bands:
                    bands[(coarse, fine - 1)] = carried_band(band, -steps[(coarse, fine - 1)])
                    grew = True
        self.bands, self.steps = bands, steps

    def band_drift(self, coarse, fine, integ, temp):
        points = sorted((row[2], row[3]) for row in self.drift_rows if (row[0], row[1], row[4]) == (coarse, fine, integ))
        if not points or not points[0][0] <= temp <= points[-1][0]:
            raise RunError(f"{temp} C lies outside the drift rows of band {coarse}/{fine} at {integ} units")
        for (t0, r0), (t1, r1) in zip(points, points[1:]):
            if t0 <= temp <= t1:
                return r0 + (r1 - r0) * (temp - t0) / (t1 - t0) if t1 > t0 else r0
        return points[0][1]

    def drift_in_band(self, coarse, fine, units, temp):
        """Ratio linear in the integral count between the band's rows at different counts, as the model."""
        counts = sorted({row[4] for row in self.drift_rows if row[:2] == (coarse, fine)})
        below = [count for count in counts if count <= units]
        above = [count for count in counts if count >= units]
        if not below or not above or below[-1] == above[0]:
            return self.band_drift(coarse, fine, below[-1] if below else above[0], temp)
        low, high = self.band_drift(coarse, fine, below[-1], temp), self.band_drift(coarse, fine, above[0], temp)
        return low + (high - low) * (units - below[-1]) / (above[0] - below[-1])

    def drift(self, coarse, fine, temp, units=32):
        """Ratio to the corner temperature, linear in the fine code between bands with rows, as the model."""
        if temp == self.corner_temp:
            return 1.0
        codes = sorted({row[1] for row in self.drift_rows if row[0] == coarse})
        if not codes:
            raise RunError(f"no drift row for coarse {coarse}")
        below = [code for code in codes if code <= fine]
        above = [code for code in codes if code >= fine]
        if below and above and below[-1] == above[0]:
            return self.drift_in_band(coarse, fine, units, temp)
        if len(codes) == 1:
            return self.drift_in_band(coarse, codes[0], units, temp)
        # outside the rows, the line through the two nearest bands with rows
        if not below:
            low, high = codes[0], codes[1]
        elif not above:
            low, high = codes[-2], codes[-1]
        else:
            low, high = below[-1], above[0]
        share = (fine - low) / (high - low)
        return ((1 - share) * self.drift_in_band(coarse, low, units, temp)
                + share * self.drift_in_band(coarse, high, units, temp))

    def preset(self, target, temp):
        """(coarse, fine, accumulator) that put the ring on target at vcm, as the band search chooses: the
        coarse code whose band for the target lies nearest the middle of the fine range, then the fine band
        that puts the accumulator nearest 32 codes."""
        found = {}
        for (coarse, fine), band in self.bands.items():
            if not any(row[0] == coarse for row in self.drift_rows):
                continue
            units = band_units(band, target / self.drift(coarse, fine, temp))
            if 1 <= units <= 62:
                found[(coarse, fine)] = units
        if not found:
            raise RunError(f"no band holds {target / 1e9:.3f} GHz at {temp} C")
        best = {}
        for (coarse, fine), units in found.items():
            if coarse not in best or abs(units - 32) < abs(found[best[coarse]] - 32):
                best[coarse] = (coarse, fine)
        coarse, fine = min(best.values(), key=lambda key: (abs(key[1] - 7.5), abs(found[key] - 32)))
        return coarse, fine, found[(coarse, fine)]

    def step(self, coarse, fine):
        """Stored step for a band: its carry upward, or downward at the top fine code, as the count in the
        faster band that meets the slower one at integral 0."""
        for low in (fine, fine - 1):
            if (coarse, low) in self.bands and (coarse, low + 1) in self.bands:
                return band_units(self.bands[(coarse, low)], self.bands[(coarse, low + 1)][0])
        raise RunError(f"no band on both sides of a carry next to band {coarse}/{fine}")


# SCENARIOS

def ratio_code(ratio):
    if ratio not in RATIOS:
        raise RunError(f"N = {ratio} is not a ratio of the dividers")
    return ratio // 2 - 10


def cold_start(binary, folder, params_path, ratio, ki_shift):
    """Lock time in s from the release of reset, band search and gain trim included, and the trim chosen."""
    params = read_params(params_path)
    missing = [name for name in ("target_code", "jitter_code", "corner_temp_c") if name not in params]
    if missing:
        raise RunError(f"parameter {', '.join(missing)} is missing")
    args = {"params": params_path, "scenario": "cold", "cycles": COLD_CYCLES, "noise": 0,
            "ratio": ratio_code(ratio), "temp_start": params["corner_temp_c"], "ki_shift": ki_shift,
            "target_code": int(params["target_code"]), "jitter_code": int(params["jitter_code"])}
    trace = simulate(binary, folder, f"cold_n{ratio}", args)
    try:
        return measure.lock_time(trace, start=2e-9), int(trace.icp[-1])
    except MeasureError as error:
        raise Unmeasured(f"cold start at N = {ratio}: {error}") from None


def ramp(binary, folder, params_path, ratio, start, noise, seed=1):
    """A cold start at the corner temperature, an unjudged move to one end of the range at 20 C/ms, and the
    judged ramp to the other end at 10 C/ms."""
    params = read_params(params_path)
    missing = [name for name in ("target_code", "jitter_code", "ki_shift", "corner_temp_c") if name not in params]
    if missing:
        raise RunError(f"parameter {', '.join(missing)} is missing")
    corner_temp = params["corner_temp_c"]
    begin = COLD if start == "cold" else HOT
    move = round(abs(begin - corner_temp) / MOVE_RATE * F_REF)
    ramp_start = COLD_CYCLES + move + HOLD_CYCLES
    args = {"params": params_path, "scenario": "cold", "noise": int(noise), "seed": seed,
            "ratio": ratio_code(ratio), "ki_shift": int(params["ki_shift"]),
            "target_code": int(params["target_code"]), "jitter_code": int(params["jitter_code"]),
            "temp_start": corner_temp, "ramp_from": begin, "temp_rate": RAMP_RATE if start == "cold" else -RAMP_RATE,
            "ramp_start": ramp_start, "ramp_cycles": RAMP_CYCLES, "cycles": ramp_start + RAMP_CYCLES + 100}
    if move:
        args.update(move_rate=f"{(begin - corner_temp) * F_REF / move:.6f}", move_start=COLD_CYCLES, move_cycles=move)
    name = f"ramp_n{ratio}_{start}" + ("_noise" if noise else "")
    trace = simulate(binary, folder, name, args)
    try:
        return measure.ramp_figures(trace)
    except MeasureError as error:
        before = trace.ramping.argmax() if trace.ramping.any() else trace.lol.size
        raised = bool(trace.lol[:before + 1].any())
        where = ", lol raised before the ramp" if raised else ""
        raise Unmeasured(f"ramp {name}: {error}{where}", lol=raised) from None


def step_response(binary, folder, params_path, preset, out):
    """Phase error each reference cycle from a preset with the reference leading by preset['lead'] s."""
    args = {"params": params_path, "scenario": "preset", "noise": 0, "ratio": ratio_code(preset["ratio"]),
            "coarse": preset["coarse"], "fine": preset["fine"], "icp": preset["icp"],
            "ki_shift": preset["ki_shift"], "accumulator": f"{preset['accumulator']:.6f}",
            "step": f"{preset['step']:.6f}", "ref_lead": f"{preset['lead']:.6e}",
            "temp_start": read_params(params_path)["corner_temp_c"], "cycles": preset["cycles"]}
    trace = simulate(binary, folder, "step", args, keep=True)
    running = trace.div_rst == 0
    if not running.any():
        raise RunError("the dividers never ran in the step run")
    measure.write_step_response(trace, out, start=float(trace.time[running][0]))
    return trace


def everything(folder, params_path, ki_shift):
    """Cold start at every ratio and the six ramps with and without noise.

    Returns ({name: number}, notes). A run that the design leaves without lock, or that ends in a
    calibration failure, is noted, and the rows that need it are left out. A noisy ramp that could not
    begin because the logic raised lol (in cal_fail, or on the way to the ramp's start) counts as one
    loss of lock.
    """
    binary = build(folder)
    figures, notes = {}, []
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for ratio in RATIOS:
            jobs[("cold", ratio)] = pool.submit(cold_start, binary, folder, params_path, ratio, ki_shift)
        for ratio in RAMP_RATIOS:
            for start in ("cold", "hot"):
                for noise in (False, True):
                    jobs[(ratio, start, noise)] = pool.submit(ramp, binary, folder, params_path, ratio, start, noise)
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except Unmeasured as error:
                results[key] = error
                notes.append(str(error))

    # COLD START
    colds = {ratio: results[("cold", ratio)] for ratio in RATIOS}
    for ratio, found in colds.items():
        if not isinstance(found, Exception):
            figures[f"lock_time_n{ratio}_us"] = found[0] * 1e6
            figures[f"trim_n{ratio}"] = found[1]
    if not any(isinstance(found, Exception) for found in colds.values()):
        figures["lock_time_us"] = max(figures[f"lock_time_n{ratio}_us"] for ratio in RATIOS)

    # RAMPS
    ramps = {key: found for key, found in results.items() if key[0] != "cold"}
    for (ratio, start, noise), found in ramps.items():
        tag = f"n{ratio}_{start}" + ("_noise" if noise else "")
        if isinstance(found, Exception):
            continue
        figures[f"ramp_error_{tag}_ps"] = found["error_s"] * 1e12
        figures[f"ramp_step_error_{tag}_ps"] = found["step_error_s"] * 1e12
        figures[f"ramp_steps_{tag}"] = found["steps"]
        figures[f"ramp_lol_{tag}"] = found["lol"]
    quiet = [found for (_, _, noise), found in ramps.items() if not noise]
    noisy = [found for (_, _, noise), found in ramps.items() if noise]
    if not any(isinstance(found, Exception) for found in quiet):
        figures["ramp_error_ps"] = max(found["error_s"] for found in quiet) * 1e12
        figures["ramp_step_error_ps"] = max(found["step_error_s"] for found in quiet) * 1e12
    # a run whose logic raised lol before its ramp could begin counts once
    raised = [found for found in noisy if isinstance(found, Unmeasured) and found.lol]
    unlocked = [found for found in noisy if isinstance(found, Exception) and found not in raised]
    if not unlocked:
        figures["ramp_lol"] = sum(found["lol"] for found in noisy if not isinstance(found, Exception)) + len(raised)
        measured = [found["peak_s"] for found in noisy if not isinstance(found, Exception)]
        if measured:
            figures["ramp_noise_peak_ps"] = max(measured) * 1e12
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs of the anktune loop model")
    parser.add_argument("what", choices=("build", "cold", "ramp", "step", "all"))
    parser.add_argument("--folder", required=True, help="build and run folder")
    parser.add_argument("--params", help="parameter file of the corner")
    parser.add_argument("--ratio", type=int, default=24)
    parser.add_argument("--start", choices=("cold", "hot"), default="cold")
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ki-shift", type=int, default=11)
    parser.add_argument("--preset", help="step preset: coarse,fine,accumulator,icp,step (codes)")
    parser.add_argument("--lead", type=float, help="reference lead over the first fdiv edge, s")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--out", help="phase error file of the step run")
    args = parser.parse_args(argv)
    try:
        figures = {}
        if args.what == "build":
            build(args.folder)
            return 0
        if not args.params:
            raise RunError("--params is required")
        params = str(Path(args.params).resolve())
        if args.what == "cold":
            found, code = cold_start(build(args.folder), args.folder, params, args.ratio, args.ki_shift)
            figures = {"lock_time_us": found * 1e6, "trim": code}
        elif args.what == "ramp":
            found = ramp(build(args.folder), args.folder, params, args.ratio, args.start, args.noise, args.seed)
            figures = {"ramp_error_ps": found["error_s"] * 1e12, "ramp_step_error_ps": found["step_error_s"] * 1e12,
                       "ramp_steps": found["steps"], "ramp_lol": found["lol"], "ramp_peak_ps": found["peak_s"] * 1e12}
        elif args.what == "all":
            figures, notes = everything(args.folder, params, args.ki_shift)
            for note in notes:
                print(f"note: {note}")
        else:
            if not args.preset or args.lead is None or not args.out:
                raise RunError("a step run needs --preset, --lead and --out")
            fields = args.preset.split(",")
            if len(fields) != 5:
                raise RunError("--preset is coarse,fine,accumulator,icp,step")
            preset = {"coarse": int(fields[0]), "fine": int(fields[1]), "accumulator": float(fields[2]),
                      "icp": int(fields[3]), "step": float(fields[4]), "ratio": args.ratio,
                      "ki_shift": args.ki_shift, "lead": args.lead, "cycles": args.cycles}
            trace = step_response(build(args.folder), args.folder, params, preset, args.out)
            figures = {"step_initial_error_ps": trace.error[trace.div_rst == 0][0] * 1e12}
    except (RunError, MeasureError) as error:
        print(f"FAILED {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
