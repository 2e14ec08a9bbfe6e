import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from bench.ngspice import ROOT, BenchError, cpu_minutes, report

DESIGN = Path("asap7") / "anktune_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Violations the flow reports at the end: the detailed router's DRC, antennas left after repair,
# and the electrical rules of the final timing
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNAS = "detailedroute__antenna__violating__nets"
FINAL_RULES = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
VIOLATION_FIGURES = {ROUTE_DRC: "route_drc", ANTENNAS: "antenna_nets", FINAL_RULES[0]: "max_slew_pins",
                     FINAL_RULES[1]: "max_cap_pins", FINAL_RULES[2]: "max_fanout_pins"}


def corner_slacks(path, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from the corner report that flow/corner_slack.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    unit = None
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "time_unit" and re.fullmatch(NUMBER, words[1]):
            unit = float(words[1])
        elif len(words) == 3 and words[1] in ("setup", "hold") and re.fullmatch(NUMBER, words[2]):
            slacks.setdefault(words[0], {})[words[1]] = float(words[2])
        else:
            raise BenchError(f"{path}:{number}: unread line {line.strip()[:80]!r}")
    # The asap7 libraries give 1 ps, and a unit of 1 s means that no library was read
    if unit is None or not 1e-15 <= unit <= 1e-9:
        raise BenchError(f"{path}: no time unit between 1 fs and 1 ns")
    result = {}
    for corner in corners:
        checks = slacks.get(corner, {})
        for check in ("setup", "hold"):
            if check not in checks:
                raise BenchError(f"{path}: no {check} slack at the {corner} corner")
            # A check with no constrained path reads as about 1e30
            if not math.isfinite(checks[check]) or abs(checks[check] * unit) > 1e-3:
                raise BenchError(f"{path}: {corner} {check} slack {checks[check]:g} has no path behind it")
        result[corner] = {check: checks[check] * unit * 1e9 for check in ("setup", "hold")}
    return result


def worst_slack(slacks):
    """(slack in ns, corner, check) of the smallest slack."""
    if not slacks:
        raise BenchError("no corner slacks to judge")
    return min((value, corner, check) for corner, checks in slacks.items() for check, value in checks.items())


def metrics(path, names):
    """{name: value} of the given metrics from one of the flow's JSON logs; each must be there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    found = {}
    for name in names:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: no number for {name}")
        found[name] = value
    return found


def violations(route_json, final_json):
    """Routing DRC, antenna and final electrical rule violations, each by name."""
    found = metrics(route_json, (ROUTE_DRC, ANTENNAS))
    found.update(metrics(final_json, FINAL_RULES))
    for name, value in found.items():
        if value < 0 or value != int(value):
            raise BenchError(f"{name} = {value} is not a count")
    return {name: int(value) for name, value in found.items()}


# Flip-flops, latches and clock gates of the kit's sequential library, by cell name
SEQUENTIAL = re.compile(r"(?:DFF|SDF|DHL|DLL|ICG)\w*_ASAP7_75t_(?:R|L|SL)")
DECLARATIONS = {"input", "output", "inout", "wire", "assign", "supply0", "supply1", "tri"}
INSTANCE = re.compile(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.S)


def netlist_cells(path):
    """{cell name: instance count} of the one module in a netlist that the flow wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    body = re.fullmatch(r"\s*module\s+[A-Za-z_][\w$]*\s*\(.*?\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not body:
        raise BenchError(f"{path}: not one whole module")
    counts = {}
    for statement in body[1].split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        found = INSTANCE.fullmatch(statement)
        if not found or not found[3].lstrip().startswith("."):
            raise BenchError(f"{path}: unread statement {' '.join(statement.split())[:80]!r}")
        counts[found[1]] = counts.get(found[1], 0) + 1
    if not counts:
        raise BenchError(f"{path}: no cells")
    return counts


def sequential_count(cells):
    """Instances of sequential cells among {cell name: count}."""
    return sum(count for name, count in cells.items() if SEQUENTIAL.fullmatch(name))


DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$")


def derate_percent(sdc):
    """Smallest global derate in the SDC that the flow wrote, in percent of the delay.

    Every combination of early and late, cell and net delay, clock and data path, rise and fall
    must be derated; one that is not counts as 0. Derates on listed objects are left out.
    """
    sdc = Path(sdc)
    if not sdc.is_file():
        raise BenchError(f"{sdc} does not exist")
    text = sdc.read_text().replace("\\\n", " ")
    if "create_clock" not in text:
        raise BenchError(f"{sdc}: no clock, so not a written SDC")
    factors = {}
    for line in text.splitlines():
        found = DERATE.match(line)
        if not found:
            continue
        words = found[1].split()
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            if any(word.startswith("[") for word in values):
                continue
            raise BenchError(f"{sdc}: unread derate {line.strip()[:80]!r}")
        value = float(values[0])
        timings = [name for name in ("early", "late") if f"-{name}" in flags] or ["early", "late"]
        kinds = [name for name in ("cell_delay", "net_delay") if f"-{name}" in flags] or ["cell_delay", "net_delay"]
        paths = [name for name in ("clock", "data") if f"-{name}" in flags] or ["clock", "data"]
        edges = [name for name in ("rise", "fall") if f"-{name}" in flags] or ["rise", "fall"]
        if "-cell_check" in flags and not {"-cell_delay", "-net_delay"} & flags:
            continue
        for timing in timings:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[timing, kind, path, edge] = value
    margins = []
    for timing in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = factors.get((timing, kind, path, edge))
                    if factor is None:
                        margins.append(0.0)
                    else:
                        margins.append(100 * ((1 - factor) if timing == "early" else (factor - 1)))
    return min(margins)


def run_flow(folder):
    """Run flow/run.sh into folder and return its wall time in minutes."""
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow stopped with status {done.returncode}; see {folder / 'flow.log'}")
    return (time.monotonic() - start) / 60


def measure(folder):
    """The bench's figures from a finished flow under folder."""
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    results = folder / "results" / DESIGN
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    final = metrics(logs / "6_report.json", ("finish__timing__setup__ws", "finish__timing__hold__ws",
                                             "finish__design__instance__count__stdcell",
                                             "finish__design__instance__area__stdcell", "finish__design__core__area"))
    # The flow's own worst slack over both corners, in the library's ps, must agree with the corner report
    for check, name in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        ours = min(slacks[corner][check] for corner in slacks)
        if abs(ours - final[name] * 1e-3) > 1e-3:
            raise BenchError(f"worst {check} slack {ours:.4f} ns disagrees with the flow's {name} = {final[name]} ps")
    counted = violations(logs / "5_2_route.json", logs / "6_report.json")
    figures = {"violations": sum(counted.values())}
    figures.update({VIOLATION_FIGURES[name]: value for name, value in counted.items()})
    figures["slack_ns"] = worst_slack(slacks)[0]
    for corner, checks in slacks.items():
        for check, value in checks.items():
            figures[f"{check}_slack_{corner}_ns"] = value
    figures["derate_pct"] = derate_percent(results / "6_final.sdc")
    figures["flops"] = sequential_count(netlist_cells(results / "6_final.v"))
    if not figures["flops"]:
        raise BenchError(f"{results / '6_final.v'}: no sequential cells")
    figures["cells"] = final["finish__design__instance__count__stdcell"]
    figures["cell_area_um2"] = final["finish__design__instance__area__stdcell"]
    figures["core_area_um2"] = final["finish__design__core__area"]
    return figures


def main():
    given = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not given or not Path(given).is_dir():
        raise BenchError("give an existing run folder as SIGNOFF_DIR or as the argument")
    folder = Path(given).resolve()
    minutes = run_flow(folder)
    figures = measure(folder)
    figures["flow_minutes"] = minutes
    figures["cpu_min"] = cpu_minutes()
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
