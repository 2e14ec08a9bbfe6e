import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DONE = "anktune_deck_complete"
WIRE_SCALE = "ANKTUNE_WIRE_SCALE"

# Lines that make a run worthless (failed measures are handled by the caller)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: |IC on non-existent node", re.M)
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
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout, text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise BenchError(f"deck {name} timed out after {timeout} s") from None
    log.write_text(done.stdout)
    check(done.stdout, name)
    return done.stdout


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


def report(figures):
    """Print the bench's figures in the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
