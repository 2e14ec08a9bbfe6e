import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from bench import crossings, div_measure, div_mismatch, pump, pump_measure
from bench.crossings import BUDGETS, REFERENCE
from bench.ngspice import BenchError

LIMITS = crossings.LIMITS
PUMP_BENCH = "pump_mismatch"
DIV_BENCH = "div_mismatch"
CI_SEEDS = 8
RATIOS = (0, 1, 2, 3)
PUMP_COLUMNS = ("seed", "balance_ps", "nominal_balance_ps", "ripple_mv", "spur_dbc", "icp_mismatch_pct")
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
    commit: str
    command: str
    seeds: int
    pump_figures: dict
    pump: dict
    div_figures: dict
    divider: dict


def run_folder(folder, bench):
    found = sorted(path for path in (folder / "tt" / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise BenchError(f"{folder / 'tt' / 'spec' / bench} holds {len(found)} run folders, not one")
    return found[0]


def first_line(path):
    if not path.is_file() or not path.read_text().strip():
        raise BenchError(f"{path} is missing or empty")
    return path.read_text().strip().splitlines()[0]


def collect(folder):
    commit = first_line(folder / "commit")
    command = first_line(folder / "command")
    places = {bench: run_folder(folder, bench) for bench in (PUMP_BENCH, DIV_BENCH)}
    for bench, place in places.items():
        crossings.check_conditions(REFERENCE, crossings.read_conditions(place / "header.spice"), place)
    pump_figures = crossings.read_figures(places[PUMP_BENCH] / "command.log")
    div_figures = crossings.read_figures(places[DIV_BENCH] / "command.log")
    wanted = {PUMP_BENCH: (pump_figures, ("spur_dbc", "bbpd_offset_ps", "icp_mismatch_pct", "icp_mismatch_seeds_pct")),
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
    wrong = sum(errors for (seed, _), (_, errors, _) in divider.items() if seed)
    agree("count_errors", div_figures["count_errors"], wrong, 0)
    agree("nominal_count_errors", div_figures["nominal_count_errors"],
          sum(errors for (seed, _), (_, errors, _) in divider.items() if not seed), 0)
    return Run(commit, command, seeds, pump_figures, pump, div_figures, divider)


# TABLE

def verdict(value, high):
    if not math.isfinite(value):
        raise BenchError(f"a figure is {value}")
    return "met" if value <= high else "missed"


def table(run):
    seeds = run.seeds
    first = list(range(1, min(CI_SEEDS, seeds) + 1))
    spur = spread(run.pump["spur_dbc"])
    offsets = deviations(run.pump)
    offset = pump_measure.three_rms(list(offsets.values()))
    balance = spread(offsets)
    farthest, _ = pump_measure.worst({seed: abs(value) for seed, value in offsets.items()})
    ripple = spread(run.pump["ripple_mv"])
    mismatch = spread(run.pump["icp_mismatch_pct"])
    limit = spur_limit()
    offset_budget = budget("bbpd_offset_ps").high
    mismatch_budget = budget("icp_mismatch_pct").high
    first_offset = pump_measure.three_rms([offsets[seed] for seed in first])

    lines = [f"# Mismatch over {seeds} seeds", "",
             "This file is generated by bench/mismatch.py from the run of `make mismatch` in build/mismatch, "
             f"made at commit {run.commit}. Edit the generator, never this file. The run was", "",
             f"    {run.command}", "",
             f"on the schematic netlists with the estimated wire load, at the tt corner alone (typical process, "
             f"{REFERENCE.vdd:g} V, {REFERENCE.temp:g} C, nominal passives). The generator reads each bench's "
             "header and fails unless it holds exactly these conditions.", "",
             f"Every seed adds a threshold shift (delvtrand) to every transistor of the cells named below, drawn "
             f"from numpy's default_rng(seed) with a sigma of {pump_measure.SIGMA_VT * 1e3:g} mV over the root "
             f"of the device's fin count. The seeds are 1 to {seeds}, so the first {len(first)} are the seeds "
             "that CI's pump bench draws.", "",
             "## Detector and pump", "",
             f"The pump bench ran with mismatch in the {', '.join(pump.MISMATCH_CELLS[:-1])} and {pump.MISMATCH_CELLS[-1]} cells. Each seed has its "
             f"own BBPD balance search and its own lock run at that balance, at trim code {pump.LOOP_CODE}. A "
             f"balance search deck holds {pump.SEARCH_GROUP} seeds and the nominal BBPD, and each seed's balance "
             "is taken less the nominal of its own deck. The up/down mismatch of each seed comes from its own run "
             f"of the pump with vprop forced from {min(pump.VPROP_LEVELS):.2f} to {max(pump.VPROP_LEVELS):.2f} V. "
             "Mean and sigma (the sample standard deviation) are taken over the seeds. For the BBPD they are of "
             "each seed's balance less the nominal, and its worst seed is the one farthest from the nominal.", "",
             f"| Figure | Over {seeds} seeds | Worst seed | Mean | Sigma | Seeds 1 to {len(first)} | Nominal "
             "| Limit or budget | Verdict |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| Reference spur, worst seed (dBc) | {spur.worst:.2f} | {spur.worst_seed} | {spur.mean:.2f} | "
             f"{spur.sigma:.2f} | {max(run.pump['spur_dbc'][seed] for seed in first):.2f} | | at most {limit:g} "
             f"(reference_spur) | {verdict(spur.worst, limit)} |",
             f"| BBPD offset, 3 x rms from the nominal balance (ps) | {offset:.3f} | {farthest} | {balance.mean:.3f} | "
             f"{balance.sigma:.3f} | {first_offset:.3f} | | under {offset_budget:g} (block budget) | "
             f"{verdict(offset, offset_budget)} |",
             f"| vprop ripple at 250 MHz in lock (mV) | {ripple.worst:.3f} | {ripple.worst_seed} | {ripple.mean:.3f} "
             f"| {ripple.sigma:.3f} | {max(run.pump['ripple_mv'][seed] for seed in first):.3f} | | | |",
             f"| Pump up/down mismatch, trim code 8 (%) | {mismatch.worst:.2f} | {mismatch.worst_seed} | "
             f"{mismatch.mean:.2f} | {mismatch.sigma:.2f} | "
             f"{max(run.pump['icp_mismatch_pct'][seed] for seed in first):.2f} | "
             f"{run.pump_figures['icp_mismatch_pct']:.2f} | under {mismatch_budget:g} (block budget) | "
             f"{verdict(mismatch.worst, mismatch_budget)} |", ""]

    periods = int(run.div_figures["periods"])
    lines += ["## Dividers at the ring's highest frequency", "",
              f"The dividers ({' and '.join(div_mismatch.CELLS)}, with mismatch in both) count at {run.div_figures['ring_max_ghz']:.3f} "
              "GHz, the highest frequency of the nominal ring at tt (coarse 7, fine 0, integral bank off, the faster "
              f"end of vprop). Each seed counts {periods} divided periods at every ratio after its own reset, "
              "against the count row's 8 at 5.0 and 6.5 GHz. A period with a count other than N, or one that "
              "never came, is an error.", "",
              "| Ratio | Divide ratio N | Periods with a wrong count, nominal | Over the seeds | Seeds miscounting |",
              "|---|---|---|---|---|"]
    for ratio in RATIOS:
        wrong = {seed: run.divider[(seed, ratio)][1] for seed in range(1, seeds + 1)}
        lines.append(f"| {ratio} | {run.divider[(0, ratio)][0]} | {run.divider[(0, ratio)][1]} | {sum(wrong.values())} | "
                     f"{sum(1 for value in wrong.values() if value)} |")
    total = int(run.div_figures["count_errors"])
    lines += ["", f"In all, {total} periods of {seeds * periods * len(RATIOS)} counted wrong over the seeds.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bench.mismatch RUN_FOLDER TABLE", file=sys.stderr)
        return 2
    try:
        text = table(collect(Path(argv[0])))
    except BenchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
