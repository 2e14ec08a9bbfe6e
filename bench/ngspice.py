import dataclasses
import numbers
import os
import re
import resource
from pathlib import Path

from bench import cpu

ROOT = Path(__file__).resolve().parent.parent
DONE = "anktune_deck_complete"
DECKS = ROOT / "bench"
HEADER = "header.spice"
NETLIST = "cells.spice"
WIRE_SCALE = "ANKTUNE_WIRE_SCALE"

# Lines that make a run worthless (failed measures are handled by the caller)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: |IC on non-existent node", re.M)
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", re.I)
SETTING = re.compile(r"^\s*set\s+([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_ff: float
    header: Path
    netlist: Path
    folder: Path
    wire_scale: float = 1.0  # wire_ff above is the corner's load times this

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "RES_SCALE", "CAP_SCALE", "WIRE_FF", "HEADER", "NETLIST", "DIR")
        missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
        get = lambda name: environ[f"SIGNOFF_{name}"]
        paths = [Path(get(name)) for name in ("HEADER", "NETLIST", "DIR")]
        for path in paths:
            if not path.exists():
                raise BenchError(f"{path} does not exist")
        scale = wire_scale(environ)
        return cls(get("CORNER"), get("PROCESS"), float(get("VDD")), float(get("TEMP")), float(get("RES_SCALE")),
                   float(get("CAP_SCALE")), float(get("WIRE_FF")) * scale, *paths, scale)


def wire_scale(environ):
    """The factor on every wire load, from the wire_scale entry of the configuration's [vars]."""
    text = environ.get(WIRE_SCALE)
    if not text:
        raise BenchError(f"{WIRE_SCALE} not set: the bench command must pass the configuration's wire_scale")
    try:
        scale = float(text)
    except ValueError:
        raise BenchError(f"{WIRE_SCALE} = {text!r} is not a number") from None
    if not 0 < scale < 100:
        raise BenchError(f"{WIRE_SCALE} = {text!r} is not a factor on the wire load")
    return scale


def count_setting(name, default, environ=None):
    """A whole positive count from an environment variable, or default where it is unset or empty."""
    environ = os.environ if environ is None else environ
    text = environ.get(name, "").strip()
    if not text:
        return default
    if not re.fullmatch(r"[1-9]\d*", text):
        raise BenchError(f"{name} must be a whole positive count, not {text!r}")
    return int(text)


def flag_setting(name, environ=None):
    """True where an environment variable is 1, False where it is 0, unset or empty."""
    environ = os.environ if environ is None else environ
    text = environ.get(name, "").strip()
    if text not in ("", "0", "1"):
        raise BenchError(f"{name} must be 0 or 1, not {text!r}")
    return text == "1"


def include(name):
    """A level above the leaf cells, such as the ring or the top, by its path in the repository."""
    path = ROOT / "spice" / name
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    return f'.include "{path}"'


def run(corner, name, body, temp=None, timeout=3600):
    """Run one deck and return its log. body holds the circuit and one .control block that ends in .endc."""
    if body.lower().count(".endc") != 1:
        raise BenchError(f"deck {name} needs exactly one .control block")
    head = [f"* anktune {name} at {corner.name}", f'.include "{corner.header}"']
    # The scaled load overrides the header's wire_ff, and ngspice keeps the last .param of a name. At the default
    # scale no line is added, so those decks stay as they were.
    if corner.wire_scale != 1:
        head.append(f".param wire_ff={corner.wire_ff:.6g}")
    head.append(f'.include "{corner.netlist}"')
    if temp is not None:
        head.append(f".temp {temp}")
    at = body.lower().rindex(".endc")
    text = "\n".join(head) + "\n" + body[:at] + f"echo {DONE}\n" + body[at:] + "\n.end\n"
    return simulate(corner, name, text, timeout)


def simulate(corner, name, text, timeout=3600):
    """Write text as the deck name.sp in the corner's folder, run it there, check its log and return it."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    try:
        _, output, _ = cpu.run(["ngspice", "-b", deck.name], corner.folder, corner.folder, name, timeout)
    except cpu.TimedOut:
        raise BenchError(f"deck {name} timed out after {timeout} s") from None
    log.write_text(output)
    check(output, name)
    return output


def literal(value):
    """A number as a deck value, in full precision."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BenchError(f"a deck parameter is a number, not {value!r}")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"a deck parameter is a finite number, not {value}")
    return repr(float(value))


def deck_text(corner, deck, params=None, settings=None, sections=None):
    """The text of a deck file in bench/ (or at the path deck), made ready to run at corner.

    The deck's includes of header.spice and cells.spice are pointed at the corner's header and netlist, and
    any other include at the file beside the deck. params sets the value of the deck's own `.param name = value`
    lines, settings that of its `set name = value` lines in .control, and sections replaces the lines between
    `* NAME` and `* END NAME`. A name that the deck lacks, a deck without its title line, either include, a
    single .control block or the completion echo as the last command of that block is an error.
    """
    path = deck if isinstance(deck, Path) else DECKS / deck
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    title = path.name
    lines = path.read_text().rstrip("\n").split("\n")
    if not lines[0].startswith("*"):
        raise BenchError(f"deck {title} does not begin with a title line")

    # GENERATED SECTIONS
    for section, body in (sections or {}).items():
        starts = [k for k, line in enumerate(lines) if line.strip() == f"* {section}"]
        ends = [k for k, line in enumerate(lines) if line.strip() == f"* END {section}"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise BenchError(f"deck {title} has no single section {section}")
        lines[starts[0] + 1:ends[0]] = list(body)

    # CONTROL BLOCK
    opens = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    closes = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise BenchError(f"deck {title} needs exactly one .control block")
    commands = [line.strip() for line in lines[opens[0] + 1:closes[0]]
                if line.strip() and not line.strip().startswith("*")]
    if not commands or commands[-1] != f"echo {DONE}":
        raise BenchError(f"deck {title} does not end its .control block with echo {DONE}")

    # INCLUDES
    found = {HEADER: 0, NETLIST: 0}
    for k, line in enumerate(lines):
        include = INCLUDE.match(line)
        if not include:
            continue
        target = include[1]
        if target in found:
            found[target] += 1
            lines[k] = f'.include "{corner.header if target == HEADER else corner.netlist}"'
            # as in run(), a scaled wire load follows the header, and at the default scale nothing is added
            if target == HEADER and corner.wire_scale != 1:
                lines[k] += f"\n.param wire_ff={corner.wire_ff:.6g}"
            continue
        beside = path.parent / target
        if not beside.exists():
            raise BenchError(f"deck {title} includes {target}, which is not beside it")
        lines[k] = f'.include "{beside.resolve()}"'
    if found != {HEADER: 1, NETLIST: 1}:
        raise BenchError(f"deck {title} must include {HEADER} and {NETLIST} once each")

    # PARAMETERS AND SETTINGS
    for kind, pattern, given, inside in ((".param", PARAM, params, False), ("set", SETTING, settings, True)):
        for name, value in (given or {}).items():
            at = [k for k, line in enumerate(lines) if (opens[0] < k < closes[0]) == inside
                  and (match := pattern.match(line)) and match[1].lower() == name.lower()]
            if len(at) != 1:
                raise BenchError(f"deck {title} has {len(at)} lines of {kind} {name}, not one")
            if "=" in pattern.match(lines[at[0]])[2]:
                raise BenchError(f"deck {title} sets more than {name} on its {kind} line")
            text = literal(value) if kind == ".param" else str(value)
            if "\n" in text:
                raise BenchError(f"the value of {name} runs over one line")
            lines[at[0]] = f"{kind} {name} = {text}"
    return "\n".join(lines) + "\n"


def run_deck(corner, deck, name, params=None, settings=None, sections=None, timeout=3600):
    """Run a deck file as name.sp in the corner's folder, set up by deck_text, and return its log."""
    return simulate(corner, name, deck_text(corner, deck, params, settings, sections), timeout)


def check(text, name):
    """Fail on any ngspice error, and on a run that stopped before its last command."""
    found = ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"deck {name}: ngspice: {line.strip()[:200]}")
    if not re.search(rf"^{DONE}\s*$", text, re.M):
        raise BenchError(f"deck {name} stopped before its end")


def values(text):
    """{name: value} of every 'name = number' line, in lower case. A name printed twice keeps its last value."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}


def cpu_minutes():
    """CPU, user and system, of this process and of every process that it ran and waited for, in minutes."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def report(figures):
    """Print the bench's figures in the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
