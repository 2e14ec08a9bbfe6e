import dataclasses
import math
import re
import threading

import numpy as np

from bench import ngspice, vco_measure, waves
from bench.ngspice import BenchError

INTEG_UNITS = 64
FINE_CODES = 16
COARSE_CODES = 8
INTEG_MID = 32
FINE_MID = 8
VCM = 0.35

# Ring runs made by this process, for the benches' CPU accounting
runs = 0
_runs_lock = threading.Lock()

# Bias cell levels by (corner, temperature), from its own operating point. Benches that run decks in
# threads ask for the same levels at once, so the first caller runs the deck under the lock and the
# others wait for its levels. Two callers would otherwise write the same bias_op deck.
bias_points = {}
_bias_lock = threading.Lock()

# Start-up jumps of vprop and the divider node (V), by (corner, temperature, vprop), learnt from earlier runs.
# The divider settles with a time constant near 1.6 us, far longer than a run, so every run must start it
# where the running ring leaves it.
start_offsets = {}
START_TOLERANCE = 0.5e-3
TRIES = 8

# steps above 3 ps stall the solver in some runs at the fast corner
MAX_STEP = 2.5e-12

# first guess of the integral unit as a share of the frequency
UNIT_SHARE = 0.0008

# ring_vco feeds the split varactors from vprop through a 2:1 divider of two 10 MOhm resistors
DIVIDER = 0.5
DIVIDER_OHMS = 10e6
LOOP_OHMS = 34e3


@dataclasses.dataclass(frozen=True)
class Codes:
    coarse: int
    fine: int
    integ: int

    def __post_init__(self):
        if not (0 <= self.coarse < COARSE_CODES and 0 <= self.fine < FINE_CODES and 0 <= self.integ <= INTEG_UNITS):
            raise BenchError(f"codes out of range: {self}")

    def pins(self):
        """{pin: 0 or 1} for every code input of ring_vco; integ is a thermometer count of units on."""
        bits = {f"coarse{k}": (self.coarse >> k) & 1 for k in range(3)}
        bits.update({f"fine{k}": (self.fine >> k) & 1 for k in range(4)})
        bits.update({f"integ{k}": int(k < self.integ) for k in range(INTEG_UNITS)})
        return bits


@dataclasses.dataclass(frozen=True)
class Run:
    codes: Codes
    vprop: float
    frequency: float
    ring_power: float
    duty: float
    edge: float
    temp: float
    wave: object = None  # the run's wrdata file


def count_run():
    global runs
    with _runs_lock:
        runs += 1


def ring_pins():
    return " ".join(Codes(0, 0, 0).pins())


def has_bias(corner):
    return re.search(r"^\s*\.subckt\s+bias\s", corner.netlist.read_text(), re.M | re.I) is not None


def bias_point(corner, temp=None):
    """Node levels of the bias cell at rest, {net: V}, with the pump's reference diode on ibias.

    The ring decks skip their operating point, so they start the bias cell from these levels. The bias
    cell must be among the bench's cells.
    """
    key = (corner.name, corner.temp if temp is None else temp)
    with _bias_lock:
        if key not in bias_points:
            bias_points[key] = bias_levels(corner, f"bias_op_{key[1]:.0f}".replace("-", "m"), temp)
        return bias_points[key]


def bias_levels(corner, name, temp=None):
    """bias_point without its cache, from a deck of the given name, for netlists that share a corner's name."""
    if not has_bias(corner):
        raise BenchError("the bias cell is not among this bench's cells, and the ring's starving bias needs it")
    lines = ["* SUPPLIES", "Vaux vdd 0 {vdd}", "Vss vss 0 0", "",
             "* BIAS CELL AND ITS LOADS",
             "Xbias vdd vss vcm ibias vstn bias",
             "* the pump's reference diode",
             "Nref_load ibias ibias vss vss nmos_rvt l=40n nfin=4", "",
             ".control", "op", "print all", ".endc"]
    log = ngspice.run(corner, name, "\n".join(lines) + "\n", temp=temp)
    level = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+]?\d+\.?\d*(?:e[-+]?\d+)?)\s*$", re.M | re.I)
    found = {match[1].lower(): float(match[2]) for match in level.finditer(log)}
    nodes = {net: value for net, value in found.items() if net in ("vcm", "ibias", "vstn") or net.startswith("xbias.")}
    for net in ("vcm", "ibias", "vstn", "xbias.ngate", "xbias.pptat"):
        if net not in nodes:
            raise BenchError(f"deck {name}: no level for {net}")
    return nodes


def bias_start(corner, copies=None, temp=None):
    """.nodeset lines that start each copy of the bias cell in a deck from the levels of bias_point.

    copies maps a copy's instance path (xbias_rest, xdut.xbias) to the deck's nets on its vcm, ibias and vstn
    ports; by default the deck holds one copy, xbias on vcm, ibias and vstn. From the default start, the
    noise bench's gains deck with five copies and their rings failed gmin and source stepping at fast, with the
    bias cells' nodes diverging first.
    """
    levels = bias_point(corner, temp)
    copies = {"xbias": ("vcm", "ibias", "vstn")} if copies is None else copies
    lines = []
    for instance, ports in copies.items():
        if len(ports) != 3:
            raise BenchError(f"bias copy {instance} needs its vcm, ibias and vstn nets, not {ports}")
        nets = dict(zip(("vcm", "ibias", "vstn"), ports))
        starts = []
        for net, level in sorted(levels.items()):
            node = f"{instance}.{net.removeprefix('xbias.')}" if net.startswith("xbias.") else nets[net]
            starts.append(f"v({node})={level:.6g}")
        lines.append(".nodeset " + " ".join(starts))
    return lines


def ring_body(codes, vprop, stop, step, wave="ring.txt", settled=0.0, probes=("p1", "clk_out"), offsets=(0.0, 0.0),
              bias=None, settle_closed=False):
    """Circuit lines of the ring with its loop loads: out_buffer with 50 fF on p1 and div2 on p2.

    Code pins sit at the rails through 2 kOhm, as the logic's bridges drive them. The bias cell drives vstn,
    and its ibias output carries the pump's reference diode; bias holds its levels from bias_point. vprop is
    fed through the loop filter's R, with C2 to ground, from a source that stands for the pump holding it at
    vprop volts, or at the bias cell's vcm level when vprop is None. The bias cell's own vcm node is not tied
    to R, because its regulator takes far longer than a run to recover from the start of the ring and of the
    devices' internal nodes, which the run starts at zero. The probes are written to
    the file wave, and the ring's supply current is averaged from settled to stop. vprop and the divider
    node start at their DC values less offsets (volts), which cancel the jump that the varactors' charge
    gives them when the ring starts. settle_closed closes the vstn filter's settle switch, as the logic does
    while it searches the bands. Open, the filter node holds its start for far longer than a run.
    """
    if bias is None:
        raise BenchError("ring_body needs the bias cell's levels")
    lines = [ngspice.include("ring_vco.sp"), "",
             "* SUPPLIES", "Vring vdd_ring 0 {vdd}", "Vaux vdd 0 {vdd}", "Vss vss 0 0", "",
             "* BIAS CELL", "Xbias vdd vss vcm ibias vstn bias",
             "Nref_load ibias ibias vss vss nmos_rvt l=40n nfin=4", ""]
    vprop = bias["vcm"] if vprop is None else vprop
    # vprop sits below its source by the divider's current through R
    settle = vprop * 2 * DIVIDER_OHMS / (2 * DIVIDER_OHMS + LOOP_OHMS)
    lines += ["* PROPORTIONAL NODE", f"Vprop prop_source 0 {vprop:.6g}",
              f"Rprop prop_source vprop {{{LOOP_OHMS:.6g}*res_scale}}", "Cprop vprop vss {100f*cap_scale}", "",
              "* CODES"]
    for pin, bit in codes.pins().items():
        lines.append(f"Rcode_{pin} {pin} {'vdd' if bit else 'vss'} 2k")
    lines += [f"Rcode_stn_settle stn_settle {'vdd' if settle_closed else 'vss'} 2k"]
    lines += ["", "* RING AND LOADS",
              f"Xring vdd_ring vss vprop vstn stn_settle {ring_pins()} p1 p2 p3 ring_vco",
              "Xout vdd vss p1 clk_out out_buffer", "Cload clk_out vss 50f",
              "Rreset div_rst vss 2k", "Xdiv vdd vss p2 div_rst half div2",
              "* the modulus counter's clock input stands in as its gate load", "Chalf half vss 1f",
              "* start at rest with the ring off balance and skip the operating point, which often fails to",
              "* converge on a balanced ring; vprop, the divider and the bias cell start at their DC values",
              "* the supplies are listed too, because a capacitor to vdd takes its initial charge from them",
              f".ic v(vdd)={{vdd}} v(vdd_ring)={{vdd}} v(p1)=0 v(p2)={{vdd}} v(p3)={{vdd/2}} "
              f"v(vprop)={settle - offsets[0]:.6g} "
              f"v(xring.vtune)={DIVIDER * settle - offsets[1]:.6g}",
              ".ic " + " ".join(f"v({net})={level:.6g}" for net, level in sorted(bias.items()))
              + f" v(xring.vstn_quiet)={bias['vstn']:.6g}",
              "* a 10 GOhm shunt on every node keeps an off leg's stack node from floating",
              ".options method=trap rshunt=1e10", "",
              ".control", f"tran {step:.4g} {stop:.4g} uic",
              "let iring = -i(vring)",
              f"meas tran iring_avg avg iring from={settled:.4g} to={stop:.4g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} " + " ".join(f"v({probe})" for probe in probes),
              ".endc"]
    return "\n".join(lines) + "\n"


def measure(corner, codes, vprop, name, temp=None, cycles=8, guess=6.0e9, settle_closed=False, fitted_start=False):
    """One ring run: the frequency at p1, the ring's own power, and the duty cycle and slower edge at clk_out.

    vprop is in volts, or None for the bias cell's vcm level at this temperature. The step gives 50 points a cycle at the guessed frequency, and never more than MAX_STEP. The first two
    periods are start-up, and the frequency is taken over an even number of whole periods after them, because
    div2 on p2 makes odd and even periods differ slightly. The run is repeated if the ring turns out much
    faster or slower than the guess, or if vprop or the divider node averaged more than START_TOLERANCE away
    from its DC value over those periods; the second case also corrects the start for later runs.
    settle_closed closes the vstn filter's settle switch. A level or temperature not run yet starts from the
    offsets of the nearest level run at its temperature, or with fitted_start from fitted_offsets.
    """
    vdd = corner.vdd
    bias = bias_point(corner, temp)
    level = bias["vcm"] if vprop is None else vprop
    key = (corner.name, corner.temp if temp is None else temp, round(level, 4))
    settle = level * 2 * DIVIDER_OHMS / (2 * DIVIDER_OHMS + LOOP_OHMS)
    probes = ("p1", "p2", "p3", "clk_out", "vprop", "xring.vtune")
    if key not in start_offsets:
        if fitted_start:
            found = fitted_offsets(key)
            if found is not None:
                start_offsets[key] = found
        else:
            known = [other for other in start_offsets if other[:2] == key[:2]]
            if known:
                start_offsets[key] = start_offsets[min(known, key=lambda other: abs(other[2] - key[2]))]
    for attempt in range(TRIES):
        offsets = start_offsets.get(key, (0.0, 0.0))
        step = min(1.0 / (50 * guess), MAX_STEP)
        stop = 1.1 * (cycles + 3) / guess
        wave = corner.folder / f"{name}.txt"
        try:
            count_run()
            log = ngspice.run(corner, name, ring_body(codes, vprop, stop, step, wave.name, 2 / guess,
                                                      probes=probes, offsets=offsets, bias=bias,
                                                      settle_closed=settle_closed), temp=temp)
        except BenchError as error:
            if "Timestep too small" not in str(error):
                raise
            # a run that loses its step is tried once more at half the step, under its own name
            count_run()
            wave = corner.folder / f"{name}_fine.txt"
            log = ngspice.run(corner, f"{name}_fine", ring_body(codes, vprop, stop, step / 2, wave.name, 2 / guess,
                                                                probes=probes, offsets=offsets, bias=bias,
                                                                settle_closed=settle_closed),
                              temp=temp)
        data = waves.read(wave)
        edges = waves.crossings(data["time"], data["v(p1)"], vdd / 2)[2:]
        if edges.size > 2 and edges.size % 2 == 0:
            edges = edges[:-1]
        if edges.size < 5:
            if attempt == 0:
                guess = guess / 2
                continue
            raise BenchError(f"deck {name}: only {edges.size} rising edges after start-up, no oscillation to measure")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        window = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
        errors = (float(np.mean(data["v(vprop)"][window])) - settle,
                  float(np.mean(data["v(xring.vtune)"][window])) - DIVIDER * settle)
        settled = max(abs(error) for error in errors) < START_TOLERANCE
        if not settled:
            start_offsets[key] = (offsets[0] + errors[0], offsets[1] + errors[1])
        if settled and 0.75 * guess < frequency < 1.1 * guess:
            break
        if not 0.75 * guess < frequency < 1.1 * guess:
            guess = frequency
    else:
        raise BenchError(f"deck {name}: no settled run in {TRIES}, the frequency guess or the start of vprop and "
                         f"the divider node (within {START_TOLERANCE * 1e3:.1f} mV of DC) still off")
    figures = ngspice.values(log)
    if "iring_avg" not in figures:
        raise BenchError(f"deck {name}: no ring supply current")
    duty = waves.duty(data["time"][window], data["v(clk_out)"][window], vdd / 2, skip=0)
    edge = max(vco_measure.edge_times(data["time"][window], data["v(clk_out)"][window], vdd))
    return Run(codes, level, frequency, figures["iring_avg"] * vdd, duty, edge, corner.temp if temp is None else temp,
               wave)


def fitted_offsets(key, spread=0.025):
    """Start offsets for a (corner, temperature, level) key not run yet, from the offsets learnt so far.

    The offsets fall by about 11 mV a volt of vprop and rise by about 6 uV a degree, while the codes move them
    by some 0.3 mV only. Between two levels learnt at the key's temperature they are interpolated, and beyond
    them drawn on the line through the nearest level and the next one at least spread volts from it, because
    two close levels give a slope that the codes' scatter swamps. A temperature without levels takes the line
    through the two nearest temperatures, each at its level nearest the key's. None where nothing is learnt.
    """
    corner, temp, level = key

    def line(points, at):
        (x0, y0), (x1, y1) = points
        share = (at - x0) / (x1 - x0)
        return tuple(a + share * (b - a) for a, b in zip(y0, y1))

    levels = sorted((other[2], offsets) for other, offsets in start_offsets.items() if other[:2] == (corner, temp))
    if levels:
        below = [point for point in levels if point[0] < level]
        above = [point for point in levels if point[0] > level]
        if below and above:
            return line((below[-1], above[0]), level)
        near = min(levels, key=lambda point: abs(point[0] - level))
        far = [point for point in levels if abs(point[0] - near[0]) >= spread]
        if not far:
            return near[1]
        return line((near, min(far, key=lambda point: abs(point[0] - near[0]))), level)
    temps = {}
    for other, offsets in start_offsets.items():
        if other[0] == corner:
            best = temps.get(other[1])
            if best is None or abs(other[2] - level) < abs(best[0] - level):
                temps[other[1]] = (other[2], offsets)
    if not temps:
        return None
    nearest = sorted(temps, key=lambda other: abs(other - temp))
    if len(nearest) == 1:
        return temps[nearest[0]][1]
    return line(((nearest[0], temps[nearest[0]][1]), (nearest[1], temps[nearest[1]][1])), temp)


def frequency(corner, coarse, fine, integ, vprop=None, name="ring", temp=None, guess=6.0e9, settle_closed=False):
    """Output frequency in Hz of the ring at these codes, integ being the number of integral units on.

    vprop None takes the bias cell's vcm.
    """
    return measure(corner, Codes(coarse, fine, integ), vprop, name, temp, guess=guess,
                   settle_closed=settle_closed).frequency


def kvco(corner, codes, vcm=VCM, delta=0.05, name="kvco"):
    """Proportional gain in Hz/V at vcm, from two runs delta either side."""
    low = measure(corner, codes, vcm - delta, f"{name}_low").frequency
    high = measure(corner, codes, vcm + delta, f"{name}_high").frequency
    return (high - low) / (2 * delta)


def _nearest(target, probe, low, high):
    """Code in low..high whose frequency is nearest the target in ratio; frequency falls or rises monotonically."""
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = probe(code)
        return cache[code]

    rising = at(high) > at(low)
    lo, hi = low, high
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (at(mid) < target) == rising:
            lo = mid
        else:
            hi = mid
    best = min((lo, hi), key=lambda code: abs(math.log(at(code) / target)))
    return best, at(best)


def find_codes(corner, target_hz, vprop=None, name="find"):
    """Codes that put the ring on target_hz at vprop, as the band search would.

    Coarse is chosen with fine and integral at mid code, then fine with integral at mid code, then the
    integral count, which is interpolated between the two whole counts around the target. The settle switch is
    closed in every run, as the logic closes it while it searches. Returns a dict with
    coarse, fine, integ (whole units on), fraction (share of time the next unit is on) and the two measured
    frequencies around the target.
    """
    count = [0]

    def probe(coarse, fine, integ):
        count[0] += 1
        return frequency(corner, coarse, fine, integ, vprop, f"{name}_{count[0]}", guess=target_hz,
                         settle_closed=True)

    coarse, _ = _nearest(target_hz, lambda c: probe(c, FINE_MID, INTEG_MID), 0, COARSE_CODES - 1)
    fine, at_mid = _nearest(target_hz, lambda k: probe(coarse, k, INTEG_MID), 0, FINE_CODES - 1)

    # integral count: secant steps until two neighbouring whole counts bracket the target
    known = {INTEG_MID: at_mid}
    for attempt in range(8):
        above = [i for i in known if known[i] >= target_hz]
        below = [i for i in known if known[i] < target_hz]
        upper = max(above) if above else None
        lower = min(below) if below else None
        if upper is not None and lower is not None and lower - upper == 1:
            break
        if attempt == 7:
            raise BenchError(f"no two neighbouring integral counts bracket {target_hz / 1e9:.4f} GHz "
                             f"in band {coarse}/{fine}")
        points = sorted(known)
        if len(points) > 1:
            unit = (known[points[0]] - known[points[-1]]) / (points[-1] - points[0])
        else:
            unit = UNIT_SHARE * target_hz
        if upper is not None and lower is not None:
            share = (known[upper] - target_hz) / (known[upper] - known[lower])
            trial = min(max(upper + math.floor(share * (lower - upper)), upper + 1), lower - 1)
            if trial in known:
                trial = upper + 1
        elif lower is None:
            if upper == INTEG_UNITS:
                raise BenchError(f"{target_hz / 1e9:.4f} GHz lies below band {coarse}/{fine} at every integral count")
            trial = min(upper + max(1, math.ceil((known[upper] - target_hz) / unit)), INTEG_UNITS)
        else:
            if lower == 0:
                raise BenchError(f"{target_hz / 1e9:.4f} GHz lies above band {coarse}/{fine} at every integral count")
            trial = max(lower - max(1, math.ceil((target_hz - known[lower]) / unit)), 0)
        known[trial] = probe(coarse, fine, trial)
    integ = upper
    fraction = (known[integ] - target_hz) / (known[integ] - known[integ + 1])
    return {"coarse": coarse, "fine": fine, "integ": integ, "fraction": float(fraction),
            "f_at_integ": float(known[integ]), "f_at_next": float(known[integ + 1]), "runs": count[0]}


def step_response(corner, codes, low, high, delay, name, temp=None, guess=6.0e9):
    """Frequency before and about delay after the pump's source for vprop steps from low to high volts.

    vprop follows through the loop filter's R and C2 in a few nanoseconds, while the divider node follows
    its capacitive ratio at once and its resistive ratio only over about 1.6 us, so a read
    20 ns after the step gives the gain that the loop sees. Returns the frequencies (Hz) and the mean
    vprop (V) over four-nanosecond windows before the step and centred delay after it.
    """
    bias = bias_point(corner, temp)
    key = (corner.name, corner.temp if temp is None else temp, round(low, 4))
    offsets = start_offsets.get(key, (0.0, 0.0))
    window = 4e-9
    start = 3e-9 + window
    stop = start + delay + window / 2
    step = min(1.0 / (50 * guess), MAX_STEP)
    probes = ("p1", "clk_out", "vprop", "xring.vtune")
    wave = corner.folder / f"{name}.txt"
    body = ring_body(codes, low, stop, step, wave.name, start, probes=probes, offsets=offsets, bias=bias)
    source = f"Vprop prop_source 0 {low:.6g}"
    if source not in body:
        raise BenchError(f"deck {name}: no vprop source to step")
    body = body.replace(source, f"Vprop prop_source 0 pwl(0 {low:.6g} {start:.6g} {low:.6g} "
                                f"{start + 20e-12:.6g} {high:.6g})")
    count_run()
    ngspice.run(corner, name, body, temp=temp)
    data = waves.read(wave)
    edges = waves.crossings(data["time"], data["v(p1)"], corner.vdd / 2)
    readings = []
    for centre in (start - window / 2, start + delay):
        inside = edges[(edges >= centre - window / 2) & (edges <= centre + window / 2)]
        if inside.size < 5:
            raise BenchError(f"deck {name}: only {inside.size} rising edges in the window at {centre * 1e9:.1f} ns")
        keep = (data["time"] >= inside[0]) & (data["time"] <= inside[-1])
        readings.append(((inside.size - 1) / (inside[-1] - inside[0]), float(np.mean(data["v(vprop)"][keep]))))
    (f_before, v_before), (f_after, v_after) = readings
    return f_before, f_after, v_before, v_after
