import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from bench.ngspice import BenchError

WIRE_FF = 0.15  # every corner's wire load in the specification's table
RUNS = (("base", 1.0), ("doubled", 2.0))  # run folder and wire_scale
LOSSES = 3
DATASHEET_LOSSES = 5  # rows of the datasheet's table beside those missed with doubled wires
BEGIN = "<!-- from here to its end mark, written by bench/wires.py from the runs of make wires -->"
END = "<!-- end of the part written by bench/wires.py -->"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
JUDGED = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^()]+?))? \((?P<bound>at most|at least) (?P<limit>{NUMBER})"
                    rf"(?:, at most (?P<upper>{NUMBER}))?\)"
                    rf" at (?P<where>[\w.=-]+(?: [\w.=-]+)*)(?:;.*)?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed) on the \w+: (?P<text>.*)$")
LEFT_OUT = re.compile(r"^(not run|commands that simulate no corner)\b")
UNMEASURED = re.compile(r"\b\d+ of \d+ runs? gave no value\b|^there is no \[\[bench\]\] named \w+")
INCLUDE = re.compile(r'^\.include "?(?P<path>[^"\s]+)"?\s*$', re.M)
WIRE = re.compile(rf"^\.param\s+wire_ff\s*=\s*(?P<value>{NUMBER})\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    stretch: bool
    met: bool
    value: float = None  # worst over the row's corners; None where nothing was measured
    unit: str = ""
    bound: str = ""  # at most, at least
    limit: float = None
    where: str = ""
    text: str = ""
    upper: float = None  # the upper limit of a row held between two limits, whose lower one is limit

    @property
    def margin(self):
        if self.value is None:
            return None
        if self.upper is not None:
            return min(self.value - self.limit, self.upper - self.value)
        return self.limit - self.value if self.bound == "at most" else self.value - self.limit


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    scale: float
    commit: str
    command: str
    verdict: str
    not_run: tuple
    rows: dict
    decks: int
    notes: tuple = ()  # what the spec check left out


def judged_row(name, text, figure, stretch, met):
    found = JUDGED.match(text)
    if not found:
        raise BenchError(f"row {name}: cannot read '{text}'")
    value = float(found["value"])
    if figure is None:
        raise BenchError(f"row {name}: the report gives no figure for a judged row")
    if not math.isclose(value, figure, rel_tol=1e-3, abs_tol=1e-9):
        raise BenchError(f"row {name}: the report's figure {figure:g} is not the judged {value:g}")
    upper = float(found["upper"]) if found["upper"] else None
    if upper is not None and found["bound"] != "at least":
        raise BenchError(f"row {name}: cannot read '{text}'")
    row = Row(name, stretch, met, figure, (found["unit"] or "").strip(), found["bound"], float(found["limit"]),
              found["where"], text, upper)
    if met != (row.margin >= 0):
        raise BenchError(f"row {name}: judged {'met' if met else 'missed'} with a margin of {row.margin:g}")
    return row


def read_rows(report):
    """{row: Row} of the report's spec check, binding rows from its items and stretch rows from its notes."""
    try:
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
    except (KeyError, TypeError):
        raise BenchError("the report has no spec check with items, notes and figures") from None
    rows = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise BenchError(f"spec item {item!r} lacks a name, status or text") from None
        figure = figures.get(f"spec.{name}")
        if figure is None and UNMEASURED.search(text):
            rows[name] = Row(name, False, False, text=text)
        else:
            rows[name] = judged_row(name, text, figure, False, status == "pass")
    for note in notes:
        found = STRETCH.match(note)
        if found:
            name = found["name"]
            rows[name] = judged_row(name, found["text"], figures.get(f"spec.{name}"), True, found["status"] == "met")
    if not rows:
        raise BenchError("the report's spec check judged no row")
    return rows


def deck_wire_loads(folder):
    """{wire_ff: decks} over every deck of the run that includes a corner's header; the last .param wins."""
    loads = {}
    for deck in sorted(folder.glob("spec/*/*/*.sp")):
        text = deck.read_text(errors="replace")
        headers = [Path(found["path"]) for found in INCLUDE.finditer(text) if found["path"].endswith("header.spice")]
        if not headers:
            continue
        values = WIRE.findall(headers[0].read_text()) if headers[0].is_file() else []
        if not values:
            raise BenchError(f"{deck}: its header {headers[0]} sets no wire_ff")
        values += WIRE.findall(text)
        load = round(float(values[-1]), 6)
        loads[load] = loads.get(load, 0) + 1
    return loads


def read_run(folder, name, scale):
    place = folder / name
    notes = {}
    for kind in ("commit", "command"):
        path = folder / f"{name}.{kind}"
        if not path.is_file() or not path.read_text().strip():
            raise BenchError(f"{path} does not give the run's {kind}")
        notes[kind] = path.read_text().strip()
    if notes["commit"].endswith("-dirty"):
        raise BenchError(f"run {name} was made from a changed tree ({notes['commit']})")
    path = place / "report.json"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise BenchError(f"{path} gives no verdict")
    rows = read_rows(report)

    loads = deck_wire_loads(place)
    expected = round(WIRE_FF * scale, 6)
    if not loads:
        raise BenchError(f"run {name} left no deck that includes a corner's header")
    if set(loads) != {expected}:
        found = ", ".join(f"{load:g} fF in {count}" for load, count in sorted(loads.items()))
        raise BenchError(f"run {name} should load every wire with {expected:g} fF, but its decks give {found}")
    left_out = tuple(note for note in report["checks"]["spec"]["notes"] if LEFT_OUT.match(note))
    return Run(name, scale, notes["commit"], notes["command"], report["verdict"], tuple(report.get("not_run", [])),
               rows, loads[expected], left_out)


def loss(base, doubled):
    """Margin lost with doubled wires, in the row's unit, and as a share of the base margin (inf from a zero margin)."""
    if base.margin is None or doubled.margin is None:
        return None, None
    lost = base.margin - doubled.margin
    if base.margin == 0:
        return lost, 0.0 if lost == 0 else math.copysign(math.inf, lost)
    return lost, lost / abs(base.margin)


def largest_losses(base, doubled, count=LOSSES):
    """The rows that lost the largest share of their margin, largest first; rows that gained are left out."""
    found = []
    for name in base:
        if name not in doubled:
            continue
        lost, share = loss(base[name], doubled[name])
        if lost is not None and lost > 0:
            found.append((share, lost, name))
    found.sort(key=lambda entry: (-entry[0], -entry[1], entry[2]))
    return [(name, lost, share) for share, lost, name in found[:count]]


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def share_text(share):
    if share is None:
        return ""
    if math.isinf(share):
        return "from zero"
    return f"{share * 100:+.1f}%"


def figure_cell(row):
    if row is None:
        return "not in the run"
    if row.value is None:
        return "not measured"
    return f"{number(row.value)} at {row.where}" + ("" if row.met else " (missed)")


def limit_text(row):
    text = f"{row.bound} {number(row.limit)}"
    return text if row.upper is None else f"{text}, at most {number(row.upper)}"


def table(base, doubled):
    names = list(base.rows) + [name for name in doubled.rows if name not in base.rows]
    lines = ["# Margins with doubled wire load", "",
             "This file is generated by bench/wires.py from the two runs of `make wires` in build/wires. "
             "Edit the generator, never this file.", "",
             f"No block is drawn on the kit, so every local net carries an estimated wire load (wire_ff, "
             f"{WIRE_FF:g} fF at every corner of the specification's table) in place of extracted parasitics. "
             "The runs below are the sign-off's spec check, every row of the specification and of the project "
             "(the faults are left out), once as it stands and once with the configuration's wire_scale at 2, "
             "which doubles every wire load in the cells and in the benches' own decks. "
             "All figures are from the schematic netlists with the estimated wire load. The generator reads "
             "every deck of each run that includes a corner's header, and fails unless it loads the wires as "
             "the run claims.", "",
             "| Run | Wire load (fF) | Commit | Command | Verdict | Decks checked |", "|---|---|---|---|---|---|"]
    for run in (base, doubled):
        verdict = run.verdict + (f", not run: {', '.join(run.not_run)}" if run.not_run else "")
        lines.append(f"| {run.name} | {WIRE_FF * run.scale:g} | {run.commit} | `{run.command}` | {verdict} | "
                     f"{run.decks} |")

    lines += ["", "## Rows of the specification", "",
              "Each figure is the row's worst over the corners it is judged at, as signoff printed it, with that "
              "corner. The margin is the distance to the limit, positive where the row is met. The margin lost "
              "is the base margin less the doubled one, also given as a share of the base margin.", "",
              "| Row | Limit | Unit | Figure, base | Margin, base | Figure, doubled | Margin, doubled | "
              "Margin lost | Share lost |", "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        one, two = base.rows.get(name), doubled.rows.get(name)
        known = next((row for row in (one, two) if row is not None and row.value is not None), None)
        limit = limit_text(known) if known else ""
        unit = known.unit if known else ""
        lost, share = loss(one, two) if one and two else (None, None)
        label = name + (" (stretch)" if (one or two).stretch else "")
        lines.append(f"| {label} | {limit} | {unit} | {figure_cell(one)} | {number(one.margin if one else None)} | "
                     f"{figure_cell(two)} | {number(two.margin if two else None)} | {number(lost)} | "
                     f"{share_text(share)} |")

    lines += ["", "## Largest losses", ""]
    losses = largest_losses(base.rows, doubled.rows)
    if losses:
        for name, lost, share in losses:
            row = base.rows[name]
            unit = f" {row.unit}" if row.unit else ""
            part = "from a base margin of zero" if math.isinf(share) else f"{share * 100:.1f}% of the base margin"
            lines.append(f"- {name}: {number(lost)}{unit} of margin lost, {part}")
    else:
        lines.append("No row lost margin.")

    newly = newly_missed(base, doubled)
    lines += ["", "## Rows missed with doubled wires", ""]
    if newly:
        for name in newly:
            row = doubled.rows[name]
            lines.append(f"- {name}{' (stretch)' if row.stretch else ''}: {number(row.value)} {row.unit} at "
                         f"{row.where}, against {limit_text(row)}".replace("  ", " "))
    else:
        lines.append("Every row that was met in the base run is met with doubled wires.")
    left_out = [f"- {', '.join(run.name for run in (base, doubled) if note in run.notes)}: {note}"
                for note in dict.fromkeys(base.notes + doubled.notes)]
    if left_out:
        lines += ["", "## Left out of the runs", "", *left_out]
    unmeasured = [f"- {run.name}, {name}: {row.text}" for run in (base, doubled) for name, row in run.rows.items()
                  if row.value is None]
    if unmeasured:
        lines += ["", "## Rows not measured", "", *unmeasured]
    return "\n".join(lines) + "\n"


def newly_missed(base, doubled):
    return [name for name in base.rows if name in doubled.rows and base.rows[name].met
            and not doubled.rows[name].met and doubled.rows[name].value is not None]


def count_met(run, stretch):
    rows = [row for row in run.rows.values() if row.stretch == stretch]
    unmeasured = sum(row.value is None for row in rows)
    text = f"{sum(row.met for row in rows)} of {len(rows)}"
    return text + (f", {unmeasured} not measured" if unmeasured else "")


def datasheet_table(base, doubled):
    """The datasheet's short form of the two runs: rows met at each load, then the rows that lost the largest
    share of their margin and every row that doubled wires made miss."""
    lines = [f"The sign-off's rows ran twice at commit {base.commit} (`make wires`, schematic netlists), once with "
             f"the estimated wire load of {WIRE_FF * base.scale:g} fF on every local net and once with "
             f"{WIRE_FF * doubled.scale:g} fF. Each row's figure and margin at both loads is in doc/wires.md, "
             "which bench/wires.py writes from the same runs.", "",
             "| Wire load (fF) | Verdict | Rows met | Stretch rows met |", "|---|---|---|---|"]
    for run in (base, doubled):
        lines.append(f"| {WIRE_FF * run.scale:g} | {run.verdict} | {count_met(run, False)} | "
                     f"{count_met(run, True)} |")
    chosen = {name for name, _, _ in largest_losses(base.rows, doubled.rows, DATASHEET_LOSSES)}
    chosen |= set(newly_missed(base, doubled))
    lines.append("")
    if not chosen:
        lines.append("No row lost margin with doubled wires.")
        return lines
    lines += [f"| Row | Limit | Unit | At {WIRE_FF * base.scale:g} fF | At {WIRE_FF * doubled.scale:g} fF | "
              "Margin lost |", "|---|---|---|---|---|---|"]
    for name in (name for name in base.rows if name in chosen):
        one, two = base.rows[name], doubled.rows[name]
        lost, share = loss(one, two)
        label = name + (" (stretch)" if one.stretch else "")
        lines.append(f"| {label} | {limit_text(one)} | {one.unit} | {figure_cell(one)} | {figure_cell(two)} | "
                     f"{number(lost)} ({share_text(share)}) |")
    return lines


def fill(text, lines):
    """text with the lines between its BEGIN and END marks replaced by lines."""
    starts = [k for k, line in enumerate(text.split("\n")) if line.strip() == BEGIN]
    ends = [k for k, line in enumerate(text.split("\n")) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError("the datasheet has no single part marked for bench/wires.py")
    rows = text.split("\n")
    return "\n".join(rows[:starts[0] + 1] + [""] + list(lines) + [""] + rows[ends[0]:])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m bench.wires RUNS_FOLDER TABLE [DATASHEET]", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    datasheet = Path(argv[2]) if len(argv) == 3 else None
    try:
        base, doubled = (read_run(folder, name, scale) for name, scale in RUNS)
        if base.commit != doubled.commit:
            raise BenchError(f"the runs come from different commits ({base.commit} and {doubled.commit})")
        text = table(base, doubled)
        short = datasheet_table(base, doubled)
        if datasheet is not None:
            if not datasheet.is_file():
                raise BenchError(f"{datasheet} does not exist")
            filled = fill(datasheet.read_text(), short)
    except BenchError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    if datasheet is not None:
        datasheet.write_text(filled)
    print("\n".join(short))
    for name, lost, share in largest_losses(base.rows, doubled.rows):
        print(f"wires: {name} lost {number(lost)} ({share_text(share)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
