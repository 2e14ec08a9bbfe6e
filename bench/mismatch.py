import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from bench import crossings, div_measure, div_mismatch, pump, pump_measure
from bench.crossings import BUDGETS, REFERENCE, Crossing
from bench.ngspice import BenchError

LIMITS = crossings.LIMITS
PUMP_BENCH = "pump_mismatch"
DIV_BENCH = "div_mismatch"
CI_SEEDS = 8
RATIOS = (0, 1, 2, 3)
CORNERS = (REFERENCE, Crossing("slow", "slow", "ss", 0.665, 125, 1.2, "--corner slow"))
PUMP_COLUMNS = ("seed", "balance_ps", "nominal_balance_ps", "ripple_mv", "spur_dbc", "vcm_v", "reset_ps",
                "icp_mismatch_pct", "icp_mismatch_vcm_pct")
DIV_COLUMNS = ("seed", "ratio", "modulus", "errors", "counts")


@dataclasses.dataclass(frozen=True)
class Spread:
    worst: float
    worst_seed: int
    mean: float
    sigma: float


# INPUTS

def read_pump_seeds(path):
    """{column: {seed: value}} of the pump bench's seeds.csv; the seeds must run 1, 2 ... without a gap."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != PUMP_COLUMNS:
        raise BenchError(f"{path}: the columns are not {', '.join(PUMP_COLUMNS)}")
    columns = {name: {} for name in PUMP_COLUMNS[1:]}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(PUMP_COLUMNS):
            raise BenchError(f"{path}:{number}: {len(row)} fields, not {len(PUMP_COLUMNS)}")
        try:
            seed = int(row[0])
            values = [float(text) for text in row[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: a field is not a number: {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a field is not finite")
        if seed in columns["spur_dbc"]:
            raise BenchError(f"{path}:{number}: seed {seed} appears twice")
        for name, value in zip(PUMP_COLUMNS[1:], values):
            columns[name][seed] = value
    seeds = sorted(columns["spur_dbc"])
    if seeds != list(range(1, len(seeds) + 1)) or len(seeds) < 2:
        raise BenchError(f"{path}: the seeds are not 1 to some N of two or more")
    return columns


def read_divider_seeds(path):
    """{(seed, ratio): (modulus, errors, counts)} of the divider bench's divider_seeds.csv, with seed 0 nominal.

    The errors must agree with the counts, and every seed must be there at every ratio.
    """
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != DIV_COLUMNS:
        raise BenchError(f"{path}: the columns are not {', '.join(DIV_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(DIV_COLUMNS):
            raise BenchError(f"{path}:{number}: {len(row)} fields, not {len(DIV_COLUMNS)}")
        try:
            seed, ratio, modulus, errors = (int(text) for text in row[:4])
            counts = [None if word == "none" else int(word) for word in row[4].split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: a field can't be read: {','.join(row)}") from None
        if (seed, ratio) in found:
            raise BenchError(f"{path}:{number}: seed {seed} at ratio {ratio} appears twice")
        if modulus != 2 * (10 + ratio):
            raise BenchError(f"{path}:{number}: modulus {modulus} is not that of ratio {ratio}")
        if not counts or errors != div_measure.count_errors(counts, modulus):
            raise BenchError(f"{path}:{number}: {errors} errors do not match the counts {row[4]}")
        found[(seed, ratio)] = (modulus, errors, counts)
    seeds = sorted({seed for seed, _ in found})
    if seeds != list(range(len(seeds))) or len(seeds) < 2:
        raise BenchError(f"{path}: the seeds are not 0 to some N")
    absent = [f"seed {seed} ratio {ratio}" for seed in seeds for ratio in RATIOS if (seed, ratio) not in found]
    if absent or len(found) != len(seeds) * len(RATIOS):
        raise BenchError(f"{path}: the ratios are not 0 to 3 for every seed ({', '.join(absent[:3])})")
    return found


def spur_limit(path=LIMITS):
    """The reference_spur row's maximum from the limits file."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        if entry.get("name") == "reference_spur":
            if "max" not in entry:
                raise BenchError(f"{path}: the reference_spur row has no max")
            return float(entry["max"])
    raise BenchError(f"{path} has no reference_spur row")


def budget(figure):
    return next(one for one in BUDGETS if one.figure == figure)


# STATISTICS

def spread(values, larger=True):
    """Worst value and its seed (the largest, or the smallest when larger is False), mean and sample sigma."""
    if len(values) < 2:
        raise BenchError("a spread needs two or more seeds")
    seed, worst = pump_measure.worst(values, larger)
    array = np.array(list(values.values()), float)
    return Spread(worst, seed, float(np.mean(array)), float(np.std(array, ddof=1)))


def deviations(columns, seeds=None):
    """{seed: BBPD balance less the nominal balance of the same search deck}, in ps."""
    seeds = sorted(columns["balance_ps"]) if seeds is None else seeds
    return {seed: columns["balance_ps"][seed] - columns["nominal_balance_ps"][seed] for seed in seeds}


def agree(name, printed, found, tolerance):
    """Fail unless the bench's printed figure matches the one found again from its per-seed table."""
    if not math.isclose(printed, found, rel_tol=0, abs_tol=tolerance):
        raise BenchError(f"{name}: the bench printed {printed:.6g} and its seeds give {found:.6g}")


# ONE RUN

@dataclasses.dataclass
class Run:
    corner: Crossing
    commit: str
    command: str
    seeds: int
    pump_figures: dict
    pump: dict
    div_figures: dict
    divider: dict


def run_folder(folder, bench, corner=REFERENCE):
    place = folder / corner.name / "spec" / bench
    found = sorted(path for path in place.glob("*") if path.is_dir())
    if len(found) != 1:
        raise BenchError(f"{place} holds {len(found)} run folders, not one")
    return found[0]


def first_line(path):
    if not path.is_file() or not path.read_text().strip():
        raise BenchError(f"{path} is missing or empty")
    return path.read_text().strip().splitlines()[0]


def corner_command(path, corner):
    """The one line of the command file that ran the benches at this corner."""
    first_line(path)
    lines = [line for line in path.read_text().splitlines() if f"--corner {corner.name} " in f"{line} "]
    if len(lines) != 1:
        raise BenchError(f"{path} holds {len(lines)} commands at {corner.name}, not one")
    return lines[0].strip()


def collect(folder, corner=REFERENCE):
    commit = first_line(folder / "commit")
    command = corner_command(folder / "command", corner)
    places = {bench: run_folder(folder, bench, corner) for bench in (PUMP_BENCH, DIV_BENCH)}
    for bench, place in places.items():
        crossings.check_conditions(corner, crossings.read_conditions(place / "header.spice"), place)
    pump_figures = crossings.read_figures(places[PUMP_BENCH] / "command.log")
    div_figures = crossings.read_figures(places[DIV_BENCH] / "command.log")
    wanted = {PUMP_BENCH: (pump_figures, ("spur_dbc", "bbpd_offset_ps", "icp_mismatch_pct", "icp_mismatch_seeds_pct",
                                          "icp_mismatch_vcm_pct", "icp_mismatch_vcm_seeds_pct", "vcm_v", "vcm_rest_v",
                                          "vcm_seeds_sigma_mv", "pfd_reset_ps", "pfd_reset_min_ps")),
              DIV_BENCH: (div_figures, ("ring_max_ghz", "periods", "seeds", "count_errors", "nominal_count_errors"))}
    for bench, (figures, names) in wanted.items():
        absent = [name for name in names if name not in figures]
        if absent:
            raise BenchError(f"{places[bench] / 'command.log'} has no figure {', '.join(absent)}")

    pump = read_pump_seeds(places[PUMP_BENCH] / "seeds.csv")
    divider = read_divider_seeds(places[DIV_BENCH] / "divider_seeds.csv")
    seeds = len(pump["spur_dbc"])
    if len({seed for seed, _ in divider}) - 1 != seeds or div_figures["seeds"] != seeds:
        raise BenchError(f"the pump bench ran {seeds} seeds and the divider bench {int(div_figures['seeds'])}")

    # the bench's own figures, found again from its seeds
    agree("spur_dbc", pump_figures["spur_dbc"], max(pump["spur_dbc"].values()), 1e-3)
    agree("bbpd_offset_ps", pump_figures["bbpd_offset_ps"], pump_measure.three_rms(list(deviations(pump).values())), 1e-3)
    agree("icp_mismatch_seeds_pct", pump_figures["icp_mismatch_seeds_pct"], max(pump["icp_mismatch_pct"].values()), 1e-3)
    agree("icp_mismatch_vcm_seeds_pct", pump_figures["icp_mismatch_vcm_seeds_pct"],
          max(pump["icp_mismatch_vcm_pct"].values()), 1e-3)
    agree("pfd_reset_min_ps", pump_figures["pfd_reset_min_ps"], min(pump["reset_ps"].values()), 1e-3)
    agree("vcm_seeds_sigma_mv", pump_figures["vcm_seeds_sigma_mv"], spread(pump["vcm_v"]).sigma * 1e3, 1e-3)
    wrong = sum(errors for (seed, _), (_, errors, _) in divider.items() if seed)
    agree("count_errors", div_figures["count_errors"], wrong, 0)
    agree("nominal_count_errors", div_figures["nominal_count_errors"],
          sum(errors for (seed, _), (_, errors, _) in divider.items() if not seed), 0)
    return Run(corner, commit, command, seeds, pump_figures, pump, div_figures, divider)


# TABLE

def verdict(value, high, low=-math.inf):
    if not math.isfinite(value):
        raise BenchError(f"a figure is {value}")
    return "met" if low <= value <= high else "missed"


def conditions(corner):
    return f"{corner.name} ({corner.process} devices, {corner.vdd:g} V, {corner.temp:g} C, passives x {corner.passives:g})"


def pump_rows(run):
    seeds = run.seeds
    first = list(range(1, min(CI_SEEDS, seeds) + 1))
    spur = spread(run.pump["spur_dbc"])
    offsets = deviations(run.pump)
    offset = pump_measure.three_rms(list(offsets.values()))
    balance = spread(offsets)
    farthest, _ = pump_measure.worst({seed: abs(value) for seed, value in offsets.items()})
    ripple = spread(run.pump["ripple_mv"])
    mismatch = spread(run.pump["icp_mismatch_pct"])
    at_vcm = spread(run.pump["icp_mismatch_vcm_pct"])
    vcm = pump_measure.seed_spread(run.pump["vcm_v"])
    vcm_budget = budget("vcm_v")
    farthest_vcm, _ = pump_measure.worst({seed: abs(value - 0.35) for seed, value in run.pump["vcm_v"].items()})
    low, high = vcm.mean - 3 * vcm.sigma, vcm.mean + 3 * vcm.sigma
    reset = pump_measure.seed_spread(run.pump["reset_ps"])
    reset_budget = budget("pfd_reset_ps")
    limit = spur_limit()
    offset_budget = budget("bbpd_offset_ps").high
    mismatch_budget = budget("icp_mismatch_pct").high
    first_offset = pump_measure.three_rms([offsets[seed] for seed in first])
    pick = lambda name, choose: choose(run.pump[name][seed] for seed in first)
    return [
        f"| Figure | Over {seeds} seeds | Worst seed | Mean | Sigma | Seeds 1 to {len(first)} | Nominal "
        "| Limit or budget | Verdict |",
        "|---|---|---|---|---|---|---|---|---|",
        f"| Reference spur, worst seed (dBc) | {spur.worst:.2f} | {spur.worst_seed} | {spur.mean:.2f} | "
        f"{spur.sigma:.2f} | {pick('spur_dbc', max):.2f} | | at most {limit:g} (reference_spur) | "
        f"{verdict(spur.worst, limit)} |",
        f"| BBPD offset, 3 x rms from the nominal balance (ps) | {offset:.3f} | {farthest} | {balance.mean:.3f} | "
        f"{balance.sigma:.3f} | {first_offset:.3f} | | under {offset_budget:g} (block budget) | "
        f"{verdict(offset, offset_budget)} |",
        f"| vprop ripple at 250 MHz in lock (mV) | {ripple.worst:.3f} | {ripple.worst_seed} | {ripple.mean:.3f} "
        f"| {ripple.sigma:.3f} | {pick('ripple_mv', max):.3f} | | | |",
        f"| Pump up/down mismatch, trim code 8, vprop 0.15 to 0.55 V (%) | {mismatch.worst:.2f} | "
        f"{mismatch.worst_seed} | {mismatch.mean:.2f} | {mismatch.sigma:.2f} | {pick('icp_mismatch_pct', max):.2f} | "
        f"{run.pump_figures['icp_mismatch_pct']:.2f} | under {mismatch_budget:g} (block budget) | "
        f"{verdict(mismatch.worst, mismatch_budget)} |",
        f"| Pump up/down mismatch, trim code 8, vprop at the seed's own vcm (%) | {at_vcm.worst:.2f} | "
        f"{at_vcm.worst_seed} | {at_vcm.mean:.2f} | {at_vcm.sigma:.2f} | {pick('icp_mismatch_vcm_pct', max):.2f} | "
        f"{run.pump_figures['icp_mismatch_vcm_pct']:.2f} | under {mismatch_budget:g} (block budget) | "
        f"{verdict(at_vcm.worst, mismatch_budget)} |",
        f"| vcm at rest, mean less and plus 3 sigma (V) | {low:.4f} to {high:.4f} | {farthest_vcm} | {vcm.mean:.4f} | "
        f"{vcm.sigma:.4f} | {pick('vcm_v', min):.4f} to {pick('vcm_v', max):.4f} | {run.pump_figures['vcm_rest_v']:.4f} | "
        f"{vcm_budget.low:g} to {vcm_budget.high:g} (block budget) | "
        f"{'met' if verdict(low, math.inf, vcm_budget.low) == verdict(high, vcm_budget.high) == 'met' else 'missed'} |",
        f"| PFD reset pulse in lock, shortest (ps) | {reset.low:.2f} | {reset.low_seed} | {reset.mean:.2f} | "
        f"{reset.sigma:.2f} | {pick('reset_ps', min):.2f} | {run.pump_figures['pfd_reset_ps']:.2f} | "
        f"{reset_budget.low:g} to {reset_budget.high:g} (pfd_reset_shortest) | "
        f"{verdict(reset.low, reset_budget.high, reset_budget.low)} |",
        f"| PFD reset pulse in lock, longest (ps) | {reset.high:.2f} | {reset.high_seed} | {reset.mean:.2f} | "
        f"{reset.sigma:.2f} | {pick('reset_ps', max):.2f} | {run.pump_figures['pfd_reset_ps']:.2f} | "
        f"{reset_budget.low:g} to {reset_budget.high:g} (block budget) | "
        f"{verdict(reset.high, reset_budget.high, reset_budget.low)} |", ""]


def divider_rows(run):
    seeds = run.seeds
    periods = int(run.div_figures["periods"])
    lines = [f"At {run.corner.name} the dividers count at {run.div_figures['ring_max_ghz']:.3f} GHz.", "",
             "| Ratio | Divide ratio N | Periods with a wrong count, nominal | Over the seeds | Seeds miscounting |",
             "|---|---|---|---|---|"]
    for ratio in RATIOS:
        wrong = {seed: run.divider[(seed, ratio)][1] for seed in range(1, seeds + 1)}
        lines.append(f"| {ratio} | {run.divider[(0, ratio)][0]} | {run.divider[(0, ratio)][1]} | {sum(wrong.values())} | "
                     f"{sum(1 for value in wrong.values() if value)} |")
    total = int(run.div_figures["count_errors"])
    return lines + ["", f"In all, {total} periods of {seeds * periods * len(RATIOS)} counted wrong over the seeds.", ""]


def table(runs):
    if not runs or len({run.seeds for run in runs}) != 1 or len({run.commit for run in runs}) != 1:
        raise BenchError("the runs must share their seed count and commit")
    seeds, first = runs[0].seeds, min(CI_SEEDS, runs[0].seeds)
    names = " and ".join(run.corner.name for run in runs)
    lines = [f"# Mismatch over {seeds} seeds", "",
             "This file is generated by bench/mismatch.py from the runs of `make mismatch` in build/mismatch, "
             f"made at commit {runs[0].commit}. Edit the generator, never this file. The runs were", ""]
    lines += [f"    {run.command}" for run in runs]
    lines += ["", "on the schematic netlists with the estimated wire load, at "
              + " and ".join(conditions(run.corner) for run in runs)
              + ". The generator reads each bench's header and fails unless it holds exactly these conditions.", "",
              f"Every seed adds a threshold shift (delvtrand) to every transistor of the cells named below, drawn "
              f"from numpy's default_rng(seed) with a sigma of {pump_measure.SIGMA_VT * 1e3:g} mV over the root "
              f"of the device's fin count. The seeds are 1 to {seeds}, so the first {first} are the seeds "
              "that CI's pump bench draws.", "",
              "## Detector and pump", "",
              f"The pump bench ran with mismatch in the {', '.join(pump.MISMATCH_CELLS[:-1])} and "
              f"{pump.MISMATCH_CELLS[-1]} cells. Each seed has its own BBPD balance search and its own lock run at "
              f"that balance, at trim code {pump.LOOP_CODE}. A balance search deck holds {pump.SEARCH_GROUP} seeds "
              "and the nominal BBPD, and each seed's balance is taken less the nominal of its own deck. The up/down "
              "mismatch of each seed comes from its own run of the pump with vprop forced from "
              f"{min(pump.VPROP_LEVELS):.2f} to {max(pump.VPROP_LEVELS):.2f} V and then at the seed's own vcm, "
              "where vprop rests in lock. vcm is the operating point of the seed's bias cell at rest. Mean and "
              "sigma (the sample standard deviation) are taken over the seeds. For the BBPD they are of each "
              "seed's balance less the nominal, and its worst seed is the one farthest from the nominal. For vcm "
              "the worst seed is the one farthest from 0.35 V.", ""]
    for run in runs:
        lines += [f"### {run.corner.name}", ""] + pump_rows(run)

    lines += ["## vcm and reset pulse by seed", "",
              "| Seed | " + " | ".join(f"vcm at {run.corner.name} (V)" for run in runs) + " | "
              + " | ".join(f"Mismatch at vcm, {run.corner.name} (%)" for run in runs) + " | "
              + " | ".join(f"Reset pulse at {run.corner.name} (ps)" for run in runs) + " |",
              "|---" * (1 + 3 * len(runs)) + "|"]
    lines.append("| nominal | " + " | ".join(f"{run.pump_figures['vcm_rest_v']:.4f}" for run in runs) + " | "
                 + " | ".join(f"{run.pump_figures['icp_mismatch_vcm_pct']:.2f}" for run in runs) + " | "
                 + " | ".join(f"{run.pump_figures['pfd_reset_ps']:.2f}" for run in runs) + " |")
    for seed in range(1, seeds + 1):
        lines.append(f"| {seed} | " + " | ".join(f"{run.pump['vcm_v'][seed]:.4f}" for run in runs) + " | "
                     + " | ".join(f"{run.pump['icp_mismatch_vcm_pct'][seed]:.2f}" for run in runs) + " | "
                     + " | ".join(f"{run.pump['reset_ps'][seed]:.2f}" for run in runs) + " |")
    lines.append("")

    periods = int(runs[0].div_figures["periods"])
    lines += ["## Dividers at the ring's highest frequency", "",
              f"The dividers ({' and '.join(div_mismatch.CELLS)}, with mismatch in both) count at the highest "
              f"frequency of the nominal ring at {names} (coarse 7, fine 0, integral bank off, the faster end of "
              f"vprop). Each seed counts {periods} divided periods at every ratio after its own reset, against the "
              "count row's 8 at 5.0 and 6.5 GHz. A period with a count other than N, or one that never came, is an "
              "error.", ""]
    for run in runs:
        lines += divider_rows(run)
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bench.mismatch RUN_FOLDER TABLE", file=sys.stderr)
        return 2
    try:
        text = table([collect(Path(argv[0]), corner) for corner in CORNERS])
    except BenchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
