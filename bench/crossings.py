import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

from bench.ngspice import BenchError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "anktune.limits.toml"
BENCHES = ("vco", "div", "pump")
WIRE_FF = 0.15
MODELS = {"7nm_TT.pm": "tt", "7nm_SS.pm": "ss", "7nm_FF.pm": "ff"}


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    process: str
    vdd: float
    temp: float
    passives: float  # res_scale and cap_scale
    conditions: str  # as given to signoff sim


REFERENCE = Crossing("tt", "tt (reference)", "tt", 0.70, 25, 1.0, "--corner tt")
CROSSINGS = (
    Crossing("slow_cold", "Slow and cold", "ss", 0.665, -40, 1.2, "--corner slow --at temp=-40"),
    Crossing("fast_hot_low_supply", "Fast and hot at low supply", "ff", 0.665, 125, 0.8,
             "--corner fast --at vdd=0.665 --at temp=125"),
    Crossing("slow_fast_passives", "Slow devices, fast passives", "ss", 0.665, 125, 0.8,
             "--corner slow --at res_scale=0.8 --at cap_scale=0.8"),
    Crossing("fast_slow_passives", "Fast devices, slow passives", "ff", 0.735, -40, 1.2,
             "--corner fast --at res_scale=1.2 --at cap_scale=1.2"),
)


@dataclasses.dataclass(frozen=True)
class Budget:
    bench: str
    figure: str
    label: str
    words: str
    low: float = -math.inf
    high: float = math.inf


# Block budgets of the architecture note, sections Blocks and Band plan and loop budget
BUDGETS = (
    Budget("pump", "vcm_v", "vcm at rest (V)", "0.35 within 0.015", 0.335, 0.365),
    Budget("pump", "pfd_reset_ps", "PFD reset pulse in lock (ps)", "25 to 60", 25, 60),
    Budget("pump", "icp_mismatch_pct", "Pump up/down mismatch, trim code 8, vprop 0.15 to 0.55 V (%)", "under 5",
           high=5),
    Budget("pump", "bbpd_offset_ps", "BBPD offset, 3 sigma over 8 seeds (ps)", "under 1", high=1),
    Budget("vco", "drift_margin_pct", "Margin of the drift rule (%)", "at least 0", low=0),
)
ICP_R = ("pump", "icp_r_mv")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    label: str
    stretch: bool


@dataclasses.dataclass(frozen=True)
class Verdict:
    status: str
    value: float
    unit: str
    limit: str


# INPUTS

def read_figures(path):
    """{name: value} of every 'name = value' line of a bench's log; any such line that is not a number fails."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*", line)
        if not found:
            continue
        name, text = found[1].lower(), found[2]
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is {text}")
        if name in figures and figures[name] != value:
            raise BenchError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def read_conditions(path):
    """Process, supply, temperature and passive scales that a run's header set."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = path.read_text()
    found = {}
    models = re.findall(r"(?m)^\.include\s+\S*/(7nm_\w+\.pm)\s*$", text)
    if len(models) != 1 or models[0] not in MODELS:
        raise BenchError(f"{path}: no single model file of a known process")
    found["process"] = MODELS[models[0]]
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if len(temps) != 1:
        raise BenchError(f"{path}: {len(temps)} .temp lines, not one")
    found["temp"] = float(temps[0])
    for name in ("vdd", "res_scale", "cap_scale", "wire_ff"):
        values = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"{path}: {len(values)} values of {name}, not one")
        found[name] = float(values[0])
    return found


def check_conditions(crossing, found, where):
    """Fail unless a run's header sets exactly the crossing's conditions."""
    wanted = {"process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
              "res_scale": crossing.passives, "cap_scale": crossing.passives, "wire_ff": WIRE_FF}
    wrong = [f"{name} {found[name]} against {value}" for name, value in wanted.items()
             if (found[name] != value if name == "process" else not math.isclose(found[name], value, abs_tol=1e-9))]
    if wrong:
        raise BenchError(f"{where} is not at {crossing.name}: {', '.join(wrong)}")


def spec_rows(path=LIMITS):
    """The specification's rows that the vco, div and pump benches print, in the order of the limits file."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    rows = []
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        bench = entry["figure"].split(".")[0]
        if bench in BENCHES:
            label = re.sub(r"\s*\([^()]*\)\s*$", "", entry.get("about", entry["name"]))
            unit = entry.get("unit")
            rows.append(Row(entry["name"], bench, f"{label} ({unit})" if unit else label, entry.get("stretch", False)))
    if not rows:
        raise BenchError(f"{path} holds no row of the benches {', '.join(BENCHES)}")
    return rows


ROW_LINE = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>.*?): (?P<rest>.*)")
MEASURED = re.compile(r"(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^()]*)\) at .+")


def read_verdicts(path):
    """{row: Verdict} from the 'row' lines that signoff sim printed; a row not measured has no value."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    verdicts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("row "):
            continue
        found = ROW_LINE.fullmatch(line)
        if not found:
            raise BenchError(f"{path}:{number}: a row line that can't be read: {line[:120]}")
        name, status, rest = found["name"], found["status"], found["rest"]
        if status == "not measured":
            verdicts[name] = Verdict(status, math.nan, "", rest)
            continue
        measured = MEASURED.fullmatch(rest)
        if status not in ("met on the schematic", "missed on the schematic") or not measured:
            raise BenchError(f"{path}:{number}: a row line that can't be read: {line[:120]}")
        try:
            value = float(measured["value"])
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {measured['value']!r}") from None
        verdicts[name] = Verdict(status.split()[0], value, measured["unit"] or "", measured["limit"])
    return verdicts


# MEASURES

def judge(budget, value):
    """'met' where the value lies within the budget's bounds, ends included, else 'missed'."""
    if not math.isfinite(value):
        raise BenchError(f"{budget.figure} is {value}")
    return "met" if budget.low <= value <= budget.high else "missed"


def change_pct(value, reference):
    """Value against the reference, in percent: negative where it is lower."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise BenchError(f"no change of {value} against a reference of {reference}")
    return 100 * (value / reference - 1)


# ONE CROSSING

@dataclasses.dataclass
class Results:
    crossing: Crossing
    verdicts: dict
    figures: dict  # {bench: {name: value}} of the benches that ran
    failures: list


def run_folder(folder, crossing, bench):
    """The single point folder of a bench under a crossing's run."""
    found = sorted(path for path in (folder / crossing.name / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise BenchError(f"{folder / crossing.name / 'spec' / bench} holds {len(found)} run folders, not one")
    return found[0]


def collect(folder, crossing, rows):
    verdicts = read_verdicts(folder / f"{crossing.name}.log")
    missing = [row.name for row in rows if row.name not in verdicts]
    if missing:
        raise BenchError(f"{folder / crossing.name}.log has no line for the rows {', '.join(missing)}")
    figures, failures = {}, []
    for bench in BENCHES:
        unmeasured = [row.name for row in rows if row.bench == bench and verdicts[row.name].status == "not measured"]
        if unmeasured:
            failures.append(f"{bench}: {verdicts[unmeasured[0]].limit}")
            continue
        place = run_folder(folder, crossing, bench)
        check_conditions(crossing, read_conditions(place / "header.spice"), place)
        figures[bench] = read_figures(place / "command.log")
        wanted = [budget.figure for budget in BUDGETS if budget.bench == bench]
        wanted += [ICP_R[1]] * (ICP_R[0] == bench)
        absent = [name for name in wanted if name not in figures[bench]]
        if absent:
            raise BenchError(f"{place / 'command.log'} has no figure {', '.join(absent)}")
    return Results(crossing, verdicts, figures, failures)


# TABLE

def number(value):
    return f"{value:.4g}"


def row_cell(verdict, stretch):
    if verdict.status == "not measured":
        return "not measured"
    return f"{number(verdict.value)} ({verdict.status}{', stretch' * stretch})"


def budget_cell(results, budget):
    if budget.bench not in results.figures:
        return "not measured"
    value = results.figures[budget.bench][budget.figure]
    return f"{number(value)} ({judge(budget, value)})"


def icp_r_cell(results, reference):
    bench, name = ICP_R
    if bench not in results.figures:
        return "not measured"
    value = results.figures[bench][name]
    if results is reference:
        return number(value)
    if bench not in reference.figures:
        return f"{number(value)} (no tt figure)"
    return f"{number(value)} ({change_pct(value, reference.figures[bench][name]):+.1f}% against tt)"


def table(all_results, rows, commit):
    reference = all_results[0]
    heads = [results.crossing.title for results in all_results]
    lines = ["# Block benches at the corner crossings", "",
             "This file is generated by bench/crossings.py from the runs of `make crossings` in build/crossings, "
             f"made at commit {commit}. Each run is `signoff sim` of the vco, div and pump benches on the "
             "schematic netlists with the estimated wire load, one crossing at a time. Edit the generator, "
             "never this file.", "",
             "The crossings move conditions of the locked corners through `signoff sim --at`, which sets the "
             "supply, the temperature and the corner parameters res_scale and cap_scale in every deck's header. "
             "The generator reads each run's header and fails unless it holds exactly these conditions.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | res_scale and cap_scale | wire_ff | Conditions |",
             "|---|---|---|---|---|---|---|"]
    for results in all_results:
        crossing = results.crossing
        lines.append(f"| {crossing.title} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | "
                     f"{crossing.passives:g} | {WIRE_FF:g} | `{crossing.conditions}` |")
    lines += ["", "## Rows of the specification", "",
              "Values and verdicts are those that signoff printed for each row.", "",
              "| Figure | Limit | " + " | ".join(heads) + " | Bench |", "|---" * (len(heads) + 3) + "|"]
    for row in rows:
        limit = next((results.verdicts[row.name].limit for results in all_results
                      if results.verdicts[row.name].status != "not measured"), "")
        cells = [row_cell(results.verdicts[row.name], row.stretch) for results in all_results]
        lines.append(f"| {row.label} | {limit} | " + " | ".join(cells) + f" | {row.bench} |")
    lines += ["", "## Block budgets", "",
              "These are the block budgets of the architecture note (sections Blocks and Band plan and loop "
              "budget), which no row of the specification judges. The generator judges them from the figures "
              "that the benches printed. Icp x R is the pump current at trim code 8 times the loop resistor R, "
              "and has no budget of its own, because gain trim corrects it. It is compared with tt.", "",
              "| Figure | Budget | " + " | ".join(heads) + " | Bench (figure) |", "|---" * (len(heads) + 3) + "|"]
    for budget in BUDGETS:
        cells = [budget_cell(results, budget) for results in all_results]
        lines.append(f"| {budget.label} | {budget.words} | " + " | ".join(cells)
                     + f" | {budget.bench} ({budget.figure}) |")
    cells = [icp_r_cell(results, reference) for results in all_results]
    lines.append("| Icp x R at trim code 8 (mV) | none | " + " | ".join(cells) + f" | {ICP_R[0]} ({ICP_R[1]}) |")
    lines += ["", "## Runs", ""]
    failures = [f"- {results.crossing.title}, {failure}" for results in all_results for failure in results.failures]
    if failures:
        lines += ["These benches were not measured:", "", *failures]
    else:
        lines.append("Every bench ran to its end at every crossing.")
    lines += ["", "The loop, model and noise benches were not run at the crossings.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bench.crossings RUNS_FOLDER TABLE", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        rows = spec_rows()
        commit_file = folder / "commit"
        if not commit_file.is_file() or not commit_file.read_text().strip():
            raise BenchError(f"{commit_file} does not name the commit of the runs")
        all_results = [collect(folder, crossing, rows) for crossing in (REFERENCE, *CROSSINGS)]
        text = table(all_results, rows, commit_file.read_text().strip())
    except BenchError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    failed = [failure for results in all_results for failure in results.failures]
    for results in all_results:
        for failure in results.failures:
            print(f"crossings: {results.crossing.name}: {failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
