import dataclasses
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from bench.ngspice import ROOT, BenchError

SOURCES = [ROOT / "tb" / "cosim_harness.sv", ROOT / "rtl" / "sigma_delta.sv", ROOT / "rtl" / "integral_path.sv",
           ROOT / "rtl" / "anktune_ctrl.sv"]
PROGRAM = "anktune_logic.vvp"
FRACTION = 12
STEP_FRACTION = 10
SOURCE_RESISTANCE = "2k"

# Bit order of the harness ports, most significant first as d_cosim lists them
INTEG = [f"integ{k}" for k in range(63, -1, -1)]
CODES = ["stn_settle", "coarse2", "coarse1", "coarse0", "fine3", "fine2", "fine1", "fine0", "icp3", "icp2", "icp1", "icp0",
         "pump_en", "pump_cal", "ratio1", "ratio0", "div_rst", "pfd_rst"]
ACCUMULATOR_BITS = 18


@dataclasses.dataclass(frozen=True)
class Preset:
    """Manual closed-loop preset. accumulator and step are in integral codes."""
    coarse: int
    fine: int
    accumulator: float
    icp: int
    ki_shift: int = 10
    ratio: int = 2
    step: float = 32.0
    release_ps: int = 0

    def __post_init__(self):
        for name, top in (("coarse", 7), ("fine", 15), ("icp", 15), ("ki_shift", 15), ("ratio", 3)):
            value = getattr(self, name)
            if not isinstance(value, numbers.Integral) or not 0 <= value <= top:
                raise BenchError(f"preset {name} = {value!r} is not an integer from 0 to {top}")
        for name, bits in (("accumulator", FRACTION), ("step", STEP_FRACTION)):
            value = getattr(self, name)
            if not 0 <= value < 64:
                raise BenchError(f"preset {name} = {value} is outside 0 to 64 codes")
            if value * 2 ** bits != round(value * 2 ** bits):
                raise BenchError(f"preset {name} = {value} is not a multiple of 2^-{bits}")

    @property
    def accumulator_word(self):
        return round(self.accumulator * 2 ** FRACTION)

    @property
    def step_word(self):
        return round(self.step * 2 ** STEP_FRACTION)

    def levels(self):
        """{analog net: 0 or 1} that the logic drives from time 0 with this preset."""
        units = int(self.accumulator)
        integ = {f"integ{k}": int(k < units) for k in range(64)}
        held = int(self.release_ps > 0)
        # stn_settle: the logic keeps the settle switch closed for 1024 cycles after reset and manual start
        word = (1 << 17) | (self.coarse << 14) | (self.fine << 10) | (self.icp << 6) | (1 << 5) | (self.ratio << 2) | (held << 1) | held
        codes = {name: (word >> (len(CODES) - 1 - k)) & 1 for k, name in enumerate(CODES)}
        return integ | codes


# d_cosim reports these as warnings or plain messages and then runs on with its outputs stuck, or with an
# input event dropped
TROUBLE = re.compile(r"mismatched XSPICE/co-simulator|d_cosim failed|Cannot open shared library|Icarus shim failed|"
                     r"impossible delay|simulated event is in the past|cosim_harness", re.I)

# After ngspice takes back a time step, the logic can stand up to one step ahead of it. d_cosim says so
# and goes on; an input that then falls behind the logic's time is reported as an event in the past.
AHEAD = re.compile(r"XSPICE time is behind vtime")


def build(folder):
    """Compile the harness and the RTL into folder, under a lower-case name."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    library = Path(shutil.which("ngspice")).resolve().parent.parent / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi"):
        if not (library / name).exists():
            raise BenchError(f"{library / name} does not exist: ngspice cannot run Icarus")
    for source in SOURCES:
        if not source.exists():
            raise BenchError(f"{source} does not exist")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / PROGRAM), *map(str, SOURCES)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or done.stdout.strip():
        raise BenchError(f"iverilog failed on the co-simulation harness:\n{done.stdout.strip()}")
    return folder / PROGRAM


def driven(pfd_rst=False, stn_settle=False):
    """Analog nets that the logic drives through bridges; pfd_rst and stn_settle only where the top has
    those ports."""
    left_out = {net for net, bridged in (("pfd_rst", pfd_rst), ("stn_settle", stn_settle)) if not bridged}
    return INTEG + [net for net in CODES if net not in left_out]


def netlist(folder, preset, vdd, name="logic", trace="logic_trace.txt", ref_clk="ref_clk", bb_late="bb_late",
            fdiv="fdiv", dither_clk="dither_clk", pfd_rst=False, stn_settle=False):
    """Build the logic and return the deck lines that place it between the analog nets.

    ngspice lowers the case of every path in sim_args, so the program and the trace are named
    relative to folder, and the deck must run there (bench.ngspice.run does). Without pfd_rst or
    stn_settle the harness still drives that bit, on a digital net that no bridge takes to the analog side.
    """
    if not re.fullmatch(r"[a-z0-9_.]+", trace):
        raise BenchError(f"trace name {trace!r} must be a plain lower-case file name")
    folder = Path(folder)
    build(folder)
    (folder / trace).unlink(missing_ok=True)
    levels = preset.levels()
    mask = {port: "".join(str(levels[net]) for net in nets)
            for port, nets in (("high", INTEG[:32]), ("low", INTEG[32:]), ("codes", CODES))}
    arguments = [PROGRAM, f"+coarse:{preset.coarse}", f"+fine:{preset.fine}",
                 f"+accumulator:{preset.accumulator_word}", f"+icp:{preset.icp}", f"+ki_shift:{preset.ki_shift}",
                 f"+ratio:{preset.ratio}", f"+step:{preset.step_word}", f"+trace:{trace}",
                 f"+release:{preset.release_ps}"]
    arguments += [f"+mask_{port}:{int(bits, 2):x}" for port, bits in mask.items()]

    outputs = INTEG + CODES
    bridged = driven(pfd_rst, stn_settle)
    digital = [f"{'~' if levels[net] else ''}{name}_d_{net}" for net in outputs]
    debug = [f"{name}_accumulator{k}" for k in range(ACCUMULATOR_BITS - 1, -1, -1)]
    inputs = [ref_clk, bb_late, fdiv, dither_clk]
    digital_in = [f"{name}_d_{net}" for net in ("ref_clk", "bb_late", "fdiv", "dither_clk")]

    lines = [
        f"a{name}_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={0.3 * vdd:.6g} in_high={0.7 * vdd:.6g} rise_delay=1p fall_delay=1p",
        f"a{name} [{' '.join(digital_in)}]",
        f"+ [{' '.join(digital[:32])}",
        f"+ {' '.join(digital[32:64])}",
        f"+ {' '.join(digital[64:])} {' '.join(debug)}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="ivlng" delay=1p',
        "+ sim_args=[" + " ".join(f'"{word}"' for word in arguments) + "]",
        f"a{name}_out [{' '.join(f'{name}_d_{net}' for net in bridged)}]",
        f"+ [{' '.join(f'{name}_v_{net}' for net in bridged)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=20p t_fall=20p",
    ]
    lines += [f"R{name}_{net} {name}_v_{net} {net} {SOURCE_RESISTANCE}" for net in bridged]
    return "\n".join(lines) + "\n"


def read_run(folder, log, trace="logic_trace.txt"):
    """Fail on any co-simulation trouble in an ngspice log, then return the trace of that run."""
    found = TROUBLE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())]
        raise BenchError(f"co-simulation: {line.strip()[:200]}")
    return read_trace(Path(folder) / trace)


def steps_ahead(log):
    """How often the logic stood ahead of ngspice after a step was taken back."""
    return len(AHEAD.findall(log))


def read_trace(path):
    """The harness trace as {'time' (s), 'accumulator' (codes), 'fine', 'units', 'coarse'} arrays."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist: the logic did not start")
    lines = path.read_text().strip().split("\n")
    columns = ["time_ps", "accumulator", "fine", "units", "coarse"]
    if lines[0].split() != columns:
        raise BenchError(f"{path} does not start with the trace header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns) or not all(word.isdigit() for word in words):
            raise BenchError(f"{path}:{number}: not a trace line: {line!r}")
        rows.append([int(word) for word in words])
    if not rows or rows[0][0] != 0:
        raise BenchError(f"{path} has no line at time 0")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time goes backwards")
    return {"time": data[:, 0] * 1e-12, "accumulator": data[:, 1] / 2 ** FRACTION, "fine": data[:, 2],
            "units": data[:, 3], "coarse": data[:, 4]}
