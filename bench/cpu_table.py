import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_min\s*=\s*(\S+)\s*$", re.M)


class TableError(RuntimeError):
    pass


def bench_minutes(log):
    """cpu_min of one bench's command.log, or None where the bench printed none (it stopped early)."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise TableError(f"{log}: cpu_min = {found[-1]!r} is not a number") from None
    if not value >= 0:
        raise TableError(f"{log}: cpu_min = {found[-1]} is not a CPU time")
    return value


def spec_minutes(folder):
    """{(bench, point): minutes or None} of every bench run under a signoff spec folder."""
    runs = {}
    for log in sorted(Path(folder).glob("*/*/command.log")):
        runs[(log.parent.parent.name, log.parent.name)] = bench_minutes(log)
    return runs


def run_minutes(folder):
    """Rows (what, bench, point, minutes) of a signoff run folder: its own benches, then each fault's."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise TableError(f"{folder} holds no spec folder of a signoff run")
    rows = [("run", bench, point, minutes) for (bench, point), minutes in spec_minutes(folder / "spec").items()]
    for fault in sorted((folder / "faults").glob("*/run/spec")):
        name = fault.parent.parent.name
        rows += [(f"fault {name}", bench, point, minutes) for (bench, point), minutes in spec_minutes(fault).items()]
    if not rows:
        raise TableError(f"{folder} holds no bench run")
    return rows


def table(rows):
    """The rows as a Markdown table with the sum of every figure given, and the count of runs without one."""
    lines = ["| Run | Bench | Corner | CPU (min) |", "|---|---|---|---|"]
    for what, bench, point, minutes in rows:
        lines.append(f"| {what} | {bench} | {point} | {'no figure' if minutes is None else f'{minutes:.2f}'} |")
    given = [minutes for *_, minutes in rows if minutes is not None]
    missing = len(rows) - len(given)
    lines.append(f"| all | | | {sum(given):.1f}" + (f", and {missing} runs without a figure |" if missing else " |"))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bench.cpu_table SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(run_minutes(argv[0])))
    except TableError as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
