import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from bench import ngspice, noise_measure, ring, waves
from bench.ngspice import BenchError
from bench.ring import Codes

TARGET = 6.0e9
ICP_TRIM = 8
NODES = ("p1", "p2", "p3")
# the stage whose output each node is
DRIVER = {"p2": "xstage1", "p3": "xstage2", "p1": "xstage3"}

# RING ISF
PHASES = 12
SPACING = 2
WARMUP = 4
STEPS_PER_CYCLE = 80
KICK_WIDTH = 2e-15
# kicks as shares of the charge that the supply gives one node in a cycle
KICK_SHARES = (0.004, 0.008)
# largest ISF difference between the two kick sizes, as a share of the ISF's peak
LINEARITY_LIMIT = 0.05
# An edge counts once it has passed mid-rail by this share of vdd, well above a kick's own step (about
# 20 mV at the larger kick on the four-times ring at tt), so that a node turned back for a moment by a kick
# gives one edge.
EDGE_BAND = 0.1
# largest gap between a kick's phase and that of its frozen bias point
PHASE_TOLERANCE = 0.005

# GAIN RUNS
OFFSET_VOLTS = 0.02
GAIN_CYCLES = 10

# .NOISE
NOISE_FREQUENCIES = (1e4, 1e9, 3)
SENSE_OHMS = 1.0
REFERENCE = 250e6
# the dividers leave reset after a few ring cycles, and fdiv first rises 21 to 28 ring cycles later
RELEASE_CYCLES = 3
DIVIDER_CYCLES = 34
# longest delay between two stages of an edge chain
CHAIN_GAP = 300e-12
CLIP = 0.02
TUNE_PHASES = (0.0, 0.25, 0.5, 0.75)
# vprop's capacitance is read here, well above the divider's resistor corner and below the C2 pole
LOOP_HZ = 1e7


def code_resistors(suffix, pins):
    return [f"Rcode_{pin}{suffix} {pin}{suffix} {'vdd' if bit else 'vss'} 2k" for pin, bit in pins.items()]


def pump_pins(state):
    """Pump inputs for state 'idle' (both sources steered into dump) or 'both' (both into vprop, as in the
    reset pulse), trim code ICP_TRIM, enabled, no calibration current."""
    on = 1 if state == "both" else 0
    if state not in ("idle", "both"):
        raise BenchError(f"pump state is idle or both, not {state}")
    pins = {"up": on, "upb": 1 - on, "dn": on, "dnb": 1 - on}
    pins.update({f"icp{k}": (ICP_TRIM >> k) & 1 for k in range(4)})
    pins.update(pump_en=1, pump_cal=0)
    return pins


def ring_cell(suffix, codes, kicks=None, vstn_offset=0.0, vcm_offset=0.0, divider_reset=False, counter=False,
              bias=None):
    """One ring with its real neighbours, every net its own and named with the suffix.

    The bias cell feeds the ring's starving bias and the idle charge pump, whose R and C2 hang vprop from
    vcm. p1 drives out_buffer into 50 fF and p2 the divide-by-2. Code and pump pins sit at the rails
    through 2 kOhm, as the logic's bridges and the idle PFD hold them, and the vstn filter's settle switch is
    open, as in tracking. The ring has its own supply,
    Vring, to read its current. kicks maps a ring node to the PWL points of its kick current. The offsets
    are DC sources in series with vstn and with vcm, for the gain runs. With counter, div2 drives the
    modulus counter at M = 12 in place of its gate load, and the caller drives div_rst. bias holds the bias
    cell's levels from ring.bias_point, from which Newton starts the cell and the ring's filter node.
    """
    reset = "vdd" if divider_reset else "vss"
    s = suffix
    ring_pins = " ".join(f"{pin}{s}" for pin in codes.pins())
    pump = " ".join(f"{pin}{s}" for pin in pump_pins("idle"))
    lines = [f"* RING {s.strip('_') or 'CELL'}",
             f"Vring{s} vdd_ring{s} 0 {{vdd}}",
             f"Xbias{s} vdd vss vcm{s} ibias{s} vstn_bias{s} bias",
             f"Vstn_offset{s} vstn{s} vstn_bias{s} {vstn_offset:.6g}",
             f"Vcm_offset{s} vcm_pump{s} vcm{s} {vcm_offset:.6g}",
             f"Xpump{s} vdd vss {pump} ibias{s} vcm_pump{s} vprop{s} charge_pump",
             f"Xring{s} vdd_ring{s} vss vprop{s} vstn{s} stn_settle{s} {ring_pins} p1{s} p2{s} p3{s} ring_vco",
             f"Rcode_stn_settle{s} stn_settle{s} vss 2k",
             f"Xout{s} vdd vss p1{s} clk_out{s} out_buffer",
             f"Cload{s} clk_out{s} vss 50f",
             f"Xdiv{s} vdd vss p2{s} div_rst{s} half{s} div2"]
    if counter:
        lines += [f"Xdivmod{s} vdd vss half{s} div_rst{s} ratio0{s} ratio1{s} fdiv{s} divmod",
                  f"Rratio0{s} ratio0{s} vss 2k", f"Rratio1{s} ratio1{s} vdd 2k"]
    else:
        lines += [f"Rreset{s} div_rst{s} {reset} 2k",
                  "* the modulus counter's clock input stands in as its gate load",
                  f"Chalf{s} half{s} vss 1f"]
    lines += code_resistors(s, codes.pins()) + code_resistors(s, pump_pins("idle"))
    for net in ("vcm", "ibias", "vstn", "vprop", "clk_out", "half"):
        lines.append(f"Cw_{net}{s} {net}{s} vss {{wire_ff*cap_scale*1f}}")
    for node, points in (kicks or {}).items():
        pwl = " ".join(f"{time:.12e} {current:.6g}" for time, current in points)
        lines.append(f"Ikick_{node}{s} vss {node}{s} pwl({pwl})")
    if bias is not None:
        lines.append(".nodeset " + " ".join(bias_guess(s, bias, vstn_offset)))
    return lines


def bias_guess(suffix, bias, vstn_offset=0.0):
    """Starting levels of a ring cell's bias cell and of the ring's filter node, from the bias cell's own
    operating point. Behind the 1 MOhm filter, the operating point of the gains deck at the fast corner failed
    gmin and source stepping without them."""
    names = {"vcm": f"vcm{suffix}", "ibias": f"ibias{suffix}", "vstn": f"vstn_bias{suffix}"}
    guess = []
    for net, level in sorted(bias.items()):
        node = names.get(net, f"xbias{suffix}.{net[len('xbias.'):]}" if net.startswith("xbias.") else None)
        if node is None:
            raise BenchError(f"bias level {net} belongs to no node of the ring cell")
        guess.append(f"v({node})={level:.6g}")
    guess.append(f"v(xring{suffix}.vstn_quiet)={bias['vstn'] + vstn_offset:.6g}")
    return guess


def ring_deck(codes, cells, stop, step, wave, probes=NODES, bias=None):
    """Rings that share one time axis, each started off balance from the operating point that it holds.

    cells maps a suffix to the keyword arguments of ring_cell, and bias is passed to every cell. Sharing the time steps keeps the
    numerical error of the rings' edges nearly equal, so that their differences are the kicks' own.
    """
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    starts = []
    for suffix, options in cells.items():
        lines += ring_cell(suffix, codes, bias=bias, **options) + [""]
        starts.append(f"v(p1{suffix})=0 v(p2{suffix})={{vdd}} v(p3{suffix})={{vdd/2}}")
    vectors = [f"v({probe}{suffix})" for suffix in cells for probe in probes]
    lines += ["* Held for the operating point only, so the bias cell, vprop and the divider node start at rest",
              "* and the ring starts off balance.",
              ".ic " + " ".join(starts),
              ".options method=trap rshunt=1e10", "",
              ".control", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    lines += [f"meas tran iring{suffix} avg i(vring{suffix}) from={stop / 2:.4g} to={stop:.4g}" for suffix in cells]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} " + " ".join(vectors), ".endc"]
    return "\n".join(lines) + "\n"


def node_edges(data, suffix, level, band):
    return [noise_measure.debounced_crossings(data["time"], data[f"v({node}{suffix})"], level, band, edge)
            for node in NODES for edge in ("rise", "fall")]


def period_of(edges, skip=WARMUP):
    edges = edges[skip:]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} rising edges after start-up: the ring does not oscillate")
    # an even number of periods, because div2 on p2 makes odd and even periods differ slightly
    if (edges.size - 1) % 2:
        edges = edges[:-1]
    return (edges[-1] - edges[0]) / (edges.size - 1)


# GAINS

SOLVER_ANCHOR = ".options method=trap rshunt=1e10"

def gains(corner, codes, guess=TARGET):
    """Ring at rest and its frequency gains to vprop and to vstn, from five rings in one deck.

    Returns f0, the period, the ring's mean supply current, the rest ring's waveforms, and the gains in
    Hz/V, each from plus and minus OFFSET_VOLTS.
    """
    cells = {"_rest": {}, "_cm_up": {"vcm_offset": OFFSET_VOLTS}, "_cm_down": {"vcm_offset": -OFFSET_VOLTS},
             "_stn_up": {"vstn_offset": OFFSET_VOLTS}, "_stn_down": {"vstn_offset": -OFFSET_VOLTS}}
    stop = (GAIN_CYCLES + 0.5) / guess
    step = 1 / (STEPS_PER_CYCLE * guess)
    body = ring_deck(codes, cells, stop, step, "noise_gains.txt", probes=NODES + ("vstn", "vprop"),
                     bias=ring.bias_point(corner))
    try:
        log = ngspice.run(corner, "noise_gains", body)
    except BenchError as error:
        if "op failed" not in str(error) and "operating point" not in str(error):
            raise
        # With the split PTAT degeneration the deck lost its operating point at fast (codes 3/11/29) under the
        # sparse solver and converged under KLU, so a failed operating point is run once more with KLU.
        if SOLVER_ANCHOR not in body:
            raise BenchError("deck noise_gains: no options line for the KLU retry") from None
        body = body.replace(SOLVER_ANCHOR, SOLVER_ANCHOR + " klu", 1)
        log = ngspice.run(corner, "noise_gains_klu", body)
        print("note: the gains deck ran again with the KLU solver, where the sparse solver found no operating point")
    data = waves.read(corner.folder / "noise_gains.txt")
    frequency = {suffix: 1 / period_of(waves.crossings(data["time"], data[f"v(p1{suffix})"], corner.vdd / 2))
                 for suffix in cells}
    figures = ngspice.values(log)
    if "iring_rest" not in figures:
        raise BenchError("deck noise_gains: no ring supply current")
    f0 = frequency["_rest"]
    if not 0.7 * guess < f0 < 1.3 * guess:
        raise BenchError(f"ring runs at {f0 / 1e9:.3f} GHz, far from {guess / 1e9:.3f} GHz at codes {codes}")
    return {"f0": f0, "period": 1 / f0, "iring": -figures["iring_rest"], "data": data,
            "kvco_hz_per_v": (frequency["_cm_up"] - frequency["_cm_down"]) / (2 * OFFSET_VOLTS),
            "kstn_hz_per_v": (frequency["_stn_up"] - frequency["_stn_down"]) / (2 * OFFSET_VOLTS)}


# ISF

def isf(corner, codes, rest, shares=KICK_SHARES):
    """ISF of every ring node at PHASES phases, in seconds per coulomb, from kicks of each size in shares.

    A reference ring and a kicked ring for each size run in one deck. Kicks land on the nodes in turn, one
    every SPACING cycles, and each kick's shift is read from the edges of all three nodes over the cycle
    before the next kick. Returns {node: (phases, h of the first size)}, the linearity between the first two
    sizes (None with one size) and the kick charges.
    """
    period, vdd = rest["period"], corner.vdd
    rises = waves.crossings(rest["data"]["time"], rest["data"]["v(p1_rest)"], vdd / 2)
    first = rises[WARMUP]
    kicks = noise_measure.kick_schedule(first, period, PHASES, NODES, SPACING)
    node_charge = rest["iring"] * period / len(NODES)
    charges = [share * node_charge for share in shares]
    cells = {"_ref": {"kicks": {}}}
    for k, charge in enumerate(charges):
        cells[f"_kick{k}"] = {"kicks": {}}
    for node in NODES:
        times = [kick.time for kick in kicks if kick.node == node]
        cells["_ref"]["kicks"][node] = noise_measure.kick_pwl(times, 0.0, KICK_WIDTH)
        for k, charge in enumerate(charges):
            cells[f"_kick{k}"]["kicks"][node] = noise_measure.kick_pwl(times, charge, KICK_WIDTH)
    stop = kicks[-1].time + (SPACING + 0.25) * period
    ngspice.run(corner, "noise_isf", ring_deck(codes, cells, stop, period / STEPS_PER_CYCLE, "noise_isf.txt",
                                               bias=ring.bias_point(corner)))
    data = waves.read(corner.folder / "noise_isf.txt")
    reference = node_edges(data, "_ref", vdd / 2, EDGE_BAND * vdd)
    kick_times = [kick.time for kick in kicks]
    phases = noise_measure.phases_after(reference[0], kick_times)
    readings = []
    for k, charge in enumerate(charges):
        times, offsets = noise_measure.edge_offsets(reference, node_edges(data, f"_kick{k}", vdd / 2, EDGE_BAND * vdd))
        shifts, _ = noise_measure.kick_shifts(times, offsets, kick_times, period)
        readings.append(shifts / charge)
    nominal = np.array([kick.phase for kick in kicks])
    gap = np.abs((phases - nominal + 0.5) % 1 - 0.5)
    if np.max(gap) > PHASE_TOLERANCE:
        raise BenchError(f"kicks landed up to {np.max(gap):.4f} of a cycle from their frozen bias points")
    result = {}
    for node in NODES:
        mine = [j for j, kick in enumerate(kicks) if kick.node == node]
        result[node] = (phases[mine], readings[0][mine])
    linearity = noise_measure.linearity(readings[0], readings[1]) if len(readings) > 1 else None
    return result, linearity, charges


# FROZEN BIAS POINTS

def noise_commands(outputs, source, name):
    """Control lines that run .noise for each output node and write each spectrum as an ASCII raw file."""
    start, stop, per_decade = NOISE_FREQUENCIES
    lines = ["set filetype=ascii"]
    for k, output in enumerate(outputs):
        lines += [f"noise v({output}) {source} dec {per_decade} {start:.4g} {stop:.4g} 1",
                  f"setplot noise{2 * k + 1}", f"write {name}_{k}.raw"]
    return lines


def frozen_ring_deck(codes, levels, name):
    """The ring and its loads with every ring node held at one phase's levels through a 1 Ohm sense resistor.

    Noise is read as the voltage across each sense resistor, so the noise current into a held node is that
    over SENSE_OHMS; the sense resistors are noiseless. vstn and vprop are held at the levels of the running
    ring, which leaves the bias cell and the pump out. Their noise reaches the ring as tuning noise, and with
    them in, most phases' operating points went through gmin and source stepping or failed.
    """
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* FROZEN SLOW NODES", f"Vvstn vstn 0 {levels['vstn']:.6g} ac 1", f"Vvprop vprop 0 {levels['vprop']:.6g}",
             "", "* RING AND LOADS",
             f"Xring vdd vss vprop vstn stn_settle {' '.join(Codes(0, 0, 0).pins())} p1 p2 p3 ring_vco",
             "* the settle switch open, as in tracking", "Rcode_stn_settle stn_settle vss 2k",
             "Xout vdd vss p1 clk_out out_buffer", "Cload clk_out vss 50f",
             "* div2 in reset has one operating point, and its tap inverter loads p2 alike either way",
             "Rreset div_rst vdd 2k", "Xdiv vdd vss p2 div_rst half div2", "Chalf half vss 1f"]
    lines += code_resistors("", codes.pins())
    lines += ["", "* FROZEN RING NODES"]
    for node in NODES:
        lines += [f"Rsense_{node} {node} hold_{node} {SENSE_OHMS:g} noisy=0",
                  f"Vhold_{node} hold_{node} 0 {levels[node]:.6g}"]
    # Newton starts the filtered nodes at the running ring's levels. From 0 V, with a held node beyond a rail,
    # some phases failed gmin and source stepping (phase 8 of 12 at tt with codes 4/7/41).
    lines += ["", "* STARTING GUESS",
              f".nodeset v(xring.vstn_quiet)={levels['vstn']:.6g} v(xring.vtune)={levels['vprop'] / 2:.6g}",
              ".options rshunt=1e10", ".control", "op"]
    lines += noise_commands(NODES, "vvstn", name)
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def frozen_tune_deck(codes, levels, name, bias=None):
    """The ring cell with the bias cell and the idle pump, its ring nodes held at one phase's levels.

    .noise gives vtune and vstn_quiet, the ring's filtered vstn that its footers see; a zero current source
    into vprop is the input that .noise and .ac need, and .ac gives |vtune / vprop| through the divider.
    """
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    # div2 in reset has one operating point; free, its dynamic nodes sent the operating point through
    # gmin and source stepping before every analysis. Its tap inverter's gates load p2 alike either way.
    lines += ring_cell("", codes, divider_reset=True, bias=bias) + ["", "* FROZEN RING NODES"]
    lines += [f"Vhold_{node} {node} 0 {levels[node]:.6g}" for node in NODES]
    outputs = ["xring.vtune", "xring.vstn_quiet"]
    start, stop, per_decade = NOISE_FREQUENCIES
    # 1 GOhm from every node gives the leg stacks of a stage whose devices are both off a DC path; with
    # 10 GOhm, the phases at which two nodes sit low went through source stepping. It moves vtune by
    # about half a millivolt.
    lines += ["Iprobe vss vprop dc 0 ac 1", "", ".options rshunt=1e9", ".control", "op"]
    lines += noise_commands(outputs, "iprobe", name)
    lines += [f"ac dec {per_decade} {start:.4g} {stop:.4g}", "let divider = mag(v(xring.vtune) / v(vprop))",
              "let capacitance = imag(1 / v(vprop)) / (2 * pi * real(frequency))",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_divider.txt divider",
              f"wrdata {name}_vprop.txt capacitance", ".endc"]
    return "\n".join(lines) + "\n", outputs


def read_table(path, name):
    """Frequency and one real vector from a wrdata file of an .ac analysis."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().strip().split("\n")]
    if len(rows) < 3 or rows[0] != ["frequency", name]:
        raise BenchError(f"{path} is not a wrdata file of frequency and {name}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise BenchError(f"{path}: rows do not hold two numbers")
    return table[:, 0], table[:, 1]


def ring_groups(devices, kinds):
    """{group: PSD} of the noise current into one held ring node, by the stage's NMOS and PMOS and the rest.

    devices maps ngspice's device names to their current PSD. Resistors, the bias cell and the pump are
    left out, because their noise reaches the ring through vprop and vstn and is counted as tuning noise.
    """
    groups = {}
    for device, psd in devices.items():
        letter, instances, name = noise_measure.device_path(device)
        if letter == "r" or instances[:1] in (["xbias"], ["xpump"]):
            continue
        if len(instances) == 2 and instances[0] == "xring" and instances[1] in DRIVER.values():
            kind = kinds.get(name)
            if kind is None:
                raise BenchError(f"device {device} is not in ring_stage")
        else:
            kind = "loads"
        groups[kind] = groups.get(kind, 0) + psd
    return groups


def tune_groups(devices):
    """{source: PSD} of the noise voltage at vtune: the loop resistor, the bias cell through vcm, the
    divider's resistors, the split varactors' gates, the idle pump and anything else."""
    names = {"r.xpump.rprop": "R", "r.xring.rtop": "vtune divider", "r.xring.rbottom": "vtune divider"}
    cells = {"xbias": "vcm", "xring": "varactor gates", "xpump": "pump idle"}
    groups = {}
    for device, psd in devices.items():
        instances = noise_measure.device_path(device)[1]
        group = names.get(device, cells.get(instances[0] if instances else "", "other"))
        groups[group] = groups.get(group, 0) + psd
    return groups


# the ring's vstn filter: its resistor and the settle switch across it
FILTER_DEVICES = ("r.xring.rstn", "n.xring.nsettle_n", "n.xring.nsettle_p")


def stn_groups(devices):
    """{source: PSD} of the noise voltage at vstn_quiet: the ring's filter resistor with its settle switch,
    and the bias cell with the rest."""
    groups = {}
    for device, psd in devices.items():
        group = "vstn filter" if device in FILTER_DEVICES else "vstn bias"
        groups[group] = groups.get(group, 0) + psd
    if "vstn filter" not in groups:
        raise BenchError("no noise of the ring's vstn filter resistor r.xring.rstn")
    return groups


def levels_at(corner, rest, phase):
    """Levels of the rest ring's nodes, vstn and vprop at a phase of the cycle after start-up."""
    data = rest["data"]
    rises = waves.crossings(data["time"], data["v(p1_rest)"], corner.vdd / 2)
    when = rises[WARMUP] + phase * rest["period"]
    levels = {node: float(np.interp(when, data["time"], data[f"v({node}_rest)"])) for node in NODES}
    cycle = (data["time"] >= rises[WARMUP]) & (data["time"] <= rises[WARMUP + 1])
    for node in ("vstn", "vprop"):
        levels[node] = float(np.mean(data[f"v({node}_rest)"][cycle]))
    return levels


def spectra(folder, name, outputs):
    found = {}
    for k, output in enumerate(outputs):
        vectors = noise_measure.read_raw(folder / f"{name}_{k}.raw")
        found[output] = (vectors["frequency"], noise_measure.device_noise(vectors))
    return found


def failed_operating_point(error):
    return "operating point" in str(error) or "op failed" in str(error)


def inside_rails(corner, levels):
    """The ring nodes' levels held at least CLIP inside the rails; vstn and vprop as they were."""
    return {node: min(max(level, CLIP), corner.vdd - CLIP) if node in NODES else level
            for node, level in levels.items()}


def frozen_points(corner, codes, rest):
    """Noise current into every ring node, by group, at PHASES frozen bias points of the rest ring's cycle,
    with phase 0 at p1's rising edge."""
    kinds = noise_measure.device_kinds(corner.netlist, "ring_stage")
    points, retried = [], []
    for m in range(PHASES):
        levels = levels_at(corner, rest, m / PHASES)
        name = f"noise_frozen{m}"
        try:
            ngspice.run(corner, name, frozen_ring_deck(codes, levels, name))
        except BenchError as error:
            if not failed_operating_point(error):
                raise
            # p2 held 14 mV below ground left phase 6 of 12 at fast without an operating point; the retry holds
            # the ring nodes CLIP inside the rails, as the tuning decks do
            levels = inside_rails(corner, levels)
            retried.append(m)
            ngspice.run(corner, name, frozen_ring_deck(codes, levels, name))
        found = spectra(corner.folder, name, NODES)
        point = {"phase": m / PHASES, "freq_hz": found["p1"][0], "levels": levels, "devices": {}}
        for node in NODES:
            devices = {device: psd / SENSE_OHMS ** 2 for device, psd in found[node][1].items()}
            point[node] = ring_groups(devices, kinds)
            point["devices"][node] = devices
        points.append(point)
    if retried:
        print(f"note: ring noise at phases {retried} of {PHASES} held {CLIP * 1e3:.0f} mV inside the rails, where "
              "the exact levels gave no operating point")
    return points


def tune_points(corner, codes, rest, phases=TUNE_PHASES):
    """vtune's and vstn_quiet's noise by source and the divider's |vtune / vprop| at a few frozen phases."""
    points, retried = [], []
    for m, phase in enumerate(phases):
        levels = levels_at(corner, rest, phase)
        name = f"noise_tune{m}"
        try:
            body, outputs = frozen_tune_deck(codes, levels, name, ring.bias_point(corner))
            ngspice.run(corner, name, body)
        except BenchError as error:
            if not failed_operating_point(error):
                raise
            # A ring node beyond a rail has left this deck without an operating point; the varactors'
            # capacitance hardly changes there, so the retry holds the nodes CLIP inside the rails.
            levels = inside_rails(corner, levels)
            retried.append(phase)
            body, outputs = frozen_tune_deck(codes, levels, name, ring.bias_point(corner))
            ngspice.run(corner, name, body)
        found = spectra(corner.folder, name, outputs)
        frequency, divider = read_table(corner.folder / f"{name}_divider.txt", "divider")
        if not np.allclose(frequency, found["xring.vstn_quiet"][0], rtol=1e-6):
            raise BenchError(f"deck {name}: the .ac and .noise frequencies differ")
        at, capacitance = read_table(corner.folder / f"{name}_vprop.txt", "capacitance")
        if not np.allclose(frequency, at, rtol=1e-6):
            raise BenchError(f"deck {name}: the divider's and vprop's frequencies differ")
        points.append({"phase": phase, "freq_hz": frequency, "divider": divider, "vprop_c": capacitance,
                       "vtune": tune_groups(found["xring.vtune"][1]),
                       "vstn": stn_groups(found["xring.vstn_quiet"][1])})
    if retried:
        print(f"note: tuning noise at phases {retried} held {CLIP * 1e3:.0f} mV inside the rails, where the "
              "exact levels gave no operating point")
    return points


def tune_sources(rest, points):
    """tune_voltage sources as equivalent sources in series with vprop, averaged over the frozen phases.

    Noise at vtune is divided by the phase-averaged |vtune / vprop|^2. Noise at vstn_quiet, after the ring's
    vstn filter, is referred through the ratio of the ring's static gains to vstn and to vprop.
    """
    freq = points[0]["freq_hz"]
    gain = np.mean([point["divider"] ** 2 for point in points], axis=0)
    names = sorted({name for point in points for name in point["vtune"]})
    sources = []
    for name in names:
        psd = np.mean([point["vtune"].get(name, np.zeros_like(freq)) for point in points], axis=0) / gain
        sources.append({"name": name, "kind": "tune_voltage", "freq_hz": freq, "psd": psd})
    ratio = rest["kstn_hz_per_v"] / rest["kvco_hz_per_v"]
    for name in sorted({name for point in points for name in point["vstn"]}):
        psd = np.mean([point["vstn"].get(name, np.zeros_like(freq)) for point in points], axis=0) * ratio ** 2
        sources.append({"name": name, "kind": "tune_voltage", "freq_hz": freq, "psd": psd})
    return sources


def vprop_capacitance(points, at=LOOP_HZ):
    """Capacitance that the loop sees on vprop (the pump's C2, its own output and the ring's vtune divider with
    the varactor gates), from the imaginary part of vprop's admittance at a frequency in the loop band,
    averaged over the frozen phases."""
    values = []
    for point in points:
        freq, capacitance = np.asarray(point["freq_hz"]), np.asarray(point["vprop_c"])
        if not freq[0] <= at <= freq[-1]:
            raise BenchError(f"vprop's admittance was not read at {at:.3g} Hz")
        values.append(float(np.interp(math.log(at), np.log(freq), capacitance)))
    if not values or min(values) <= 0:
        raise BenchError("vprop's capacitance is missing or not positive")
    return float(np.mean(values))


# PUMP

def pump_lines(state, vprop, holds=None, nodeset=()):
    """Bias cell and charge pump in a switch state, vprop held through the sense resistor; holds maps
    inner pump nodes to levels, and nodeset holds the bias cell's start."""
    pins = pump_pins(state)
    lines = ["* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* BLOCKS",
             "Xbias vdd vss vcm ibias vstn bias",
             f"Xpump vdd vss {' '.join(pins)} ibias vcm vprop charge_pump"]
    lines += code_resistors("", pins)
    lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}" for net in ("vcm", "ibias", "vstn", "vprop")]
    lines += ["", "* FROZEN NODES", f"Rsense_vprop vprop hold_vprop {SENSE_OHMS:g} noisy=0",
              f"Vhold_vprop hold_vprop 0 {vprop:.6g}"]
    for node, level in (holds or {}).items():
        lines.append(f"Vhold_{node} xpump.{node} 0 {level:.6g}" + (" ac 1" if node == "nbias" else ""))
    return lines + list(nodeset)


def pump_noise(corner, vprop):
    """Noise current of the pump's output while both sources feed vprop, in A^2/Hz, at vprop held.

    nbias sits on 1 pF and does not move during the reset pulse, so the conducting deck holds it, and dump,
    which both switches then leave, at their idle levels. The noise that nbias carries in idle is added
    through the down source's transconductance. What flows into vprop from vcm through R is tuning noise,
    so it is taken off by the same deck with both sources idle, device by device, and R itself is left out.
    The dump amplifier's tracking of slow noise is not credited, so the flicker part is an upper bound.
    """
    start, stop, per_decade = NOISE_FREQUENCIES
    nodeset = ring.bias_start(corner)
    idle = pump_lines("idle", vprop, nodeset=nodeset) + [
        "Iprobe vss vprop dc 0 ac 1", "", ".options rshunt=1e10", ".control", "op",
        "let nbias_level = v(xpump.nbias)", "let dump_level = v(xpump.dump)", "print nbias_level dump_level"] + noise_commands(["xpump.nbias"], "iprobe", "noise_pump_idle")
    log = ngspice.run(corner, "noise_pump_idle", "\n".join(idle + [".endc"]) + "\n")
    found = ngspice.values(log)
    holds = {node: found.get(f"{node}_level") for node in ("nbias", "dump")}
    if None in holds.values():
        raise BenchError("deck noise_pump_idle: no level of nbias or dump")
    nbias = spectra(corner.folder, "noise_pump_idle", ["xpump.nbias"])["xpump.nbias"]
    currents = {}
    for state in ("both", "idle"):
        name = f"noise_pump_{state}_held"
        lines = pump_lines(state, vprop, holds, nodeset) + ["", ".options rshunt=1e10", ".control", "op"]
        lines += noise_commands(["vprop"], "vhold_nbias", name)
        if state == "both":
            lines += [f"ac dec {per_decade} {start:.4g} {stop:.4g}", f"let gm = mag(v(vprop)) / {SENSE_OHMS:g}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_gm.txt gm"]
        ngspice.run(corner, name, "\n".join(lines + [".endc"]) + "\n")
        currents[state] = spectra(corner.folder, name, ["vprop"])["vprop"]
    freq, transconductance = read_table(corner.folder / "noise_pump_both_held_gm.txt", "gm")
    if not np.allclose(freq, nbias[0], rtol=1e-6) or not np.allclose(freq, currents["both"][0], rtol=1e-6):
        raise BenchError("the pump decks' frequencies differ")
    total = transconductance ** 2 * sum(nbias[1].values())
    for device, psd in currents["both"][1].items():
        if device == "r.xpump.rprop":
            continue
        total = total + np.maximum(psd - currents["idle"][1].get(device, 0), 0) / SENSE_OHMS ** 2
    return freq, total


def input_run(corner):
    """PFD, pump and bias with both PFD inputs from the reference buffer, for the reset pulse and the edges
    of the reference buffer and the PFD.

    Both inputs come through the reference buffer's two kit inverters from one pad edge through 1 kOhm,
    so they arrive together. The BBPD loads both. Returns the waveforms and the reset pulse's width (up and
    dn both above vdd/2).
    """
    edge = 0.3e-9
    netlist = corner.netlist.read_text()
    lines = ["* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* CLOCKS",
             f"Vpad pad 0 pulse(0 {{vdd}} {edge:.4g} 20p 20p 1.98n 4n)"]
    for net in ("ref", "div"):
        lines += [f"R{net}_pad pad {net}_in 1k",
                  f"X{net}_first vss vdd {net}_in {net}_b INVx2_ASAP7_75t_R",
                  f"X{net}_second vss vdd {net}_b {net}_clk INVx4_ASAP7_75t_R"]
    pins = {pin: bit for pin, bit in pump_pins("idle").items() if pin not in ("up", "upb", "dn", "dnb")}
    lines += ["", "* BLOCKS", "Xbias vdd vss vcm ibias vstn bias",
              "Xpfd vdd vss ref_clk div_clk up upb dn dnb vss pfd",
              f"Xpump vdd vss up upb dn dnb {' '.join(pins)} ibias vcm vprop charge_pump",
              "Xbbpd vdd vss ref_clk div_clk late bbpd", "Clate late vss 1f"]
    lines += code_resistors("", pins)
    lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}"
              for net in ("ref_in", "ref_b", "ref_clk", "div_in", "div_b", "div_clk", "up", "upb", "dn", "dnb",
                          "vcm", "ibias", "vstn", "vprop", "late")]
    probes = sorted({node for chain in input_chains().values() for stage in chain
                     for node in stage_nodes(netlist, stage)})
    lines += ["* the PFD starts idle, as the logic's reset leaves it",
              ".ic v(up)=0 v(dn)=0 v(xpfd.upbar)={vdd} v(xpfd.dnbar)={vdd}", *ring.bias_start(corner),
              ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {edge + 0.6e-9:.4g} 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata noise_input.txt " + " ".join(f"v({node})" for node in probes), ".endc"]
    ngspice.run(corner, "noise_input", "\n".join(lines) + "\n")
    data = waves.read(corner.folder / "noise_input.txt")
    return data, noise_measure.both_high(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2)


def divider_run(corner, codes, rest):
    """The ring with its output buffer, div2 and the modulus counter at M = 12, the counter's output loaded
    by an idle PFD and a BBPD, for the edges of the buffer and the dividers. The dividers are held in reset
    for the operating point and released after RELEASE_CYCLES."""
    netlist = corner.netlist.read_text()
    period = rest["period"]
    release = RELEASE_CYCLES * period
    chains = [out_buffer_chain()] + list(divider_chains().values())
    probes = sorted({node for chain in chains for stage in chain for node in stage_nodes(netlist, stage)})
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    lines += ring_cell("", codes, counter=True, bias=ring.bias_point(corner))
    lines += ["", "* DIVIDER RESET AND COUNTER LOADS",
              f"Vreset reset_source 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + 20e-12:.4g} 0)",
              "Rreset reset_source div_rst 2k",
              "Rref_idle ref_idle vss 2k",
              "Xpfd vdd vss ref_idle fdiv up upb dn dnb vss pfd",
              "Xbbpd vdd vss ref_idle fdiv late bbpd", "Clate late vss 1f"]
    lines += [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}"
              for net in ("div_rst", "fdiv", "ratio0", "ratio1", "ref_idle", "up", "upb", "dn", "dnb", "late")]
    stop = release + DIVIDER_CYCLES * period
    lines += ["* the ring starts off balance; the rest starts from its operating point",
              ".ic v(p1)=0 v(p2)={vdd} v(p3)={vdd/2}",
              ".options method=trap rshunt=1e10", ".control",
              f"tran {period / STEPS_PER_CYCLE:.4g} {stop:.4g} 0 {period / STEPS_PER_CYCLE:.4g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata noise_dividers.txt " + " ".join(f"v({node})" for node in probes), ".endc"]
    ngspice.run(corner, "noise_dividers", "\n".join(lines) + "\n")
    return waves.read(corner.folder / "noise_dividers.txt"), release


# EDGE CHAINS

@dataclasses.dataclass(frozen=True)
class Stage:
    cell: str
    instance: str
    nets: tuple  # deck nets on the cell's ports, in order
    output: str
    direction: str
    free: tuple = ()  # stack nodes of the stage, left free in its frozen deck
    kit: bool = False  # a kit cell, of which only the ports are held


def out_buffer_chain():
    nets = ("vdd", "vss", "p1", "clk_out")
    return [Stage("out_buffer", "xout", nets, "xout.first", "fall"),
            Stage("out_buffer", "xout", nets, "xout.second", "rise"),
            Stage("out_buffer", "xout", nets, "xout.third", "fall"),
            Stage("out_buffer", "xout", nets, "clk_out", "rise")]


def divider_chains():
    """div2 from p2 to its output and the modulus counter from its clock to fdiv, for a rising fdiv edge."""
    div2 = ("vdd", "vss", "p2", "div_rst", "half")
    counter = ("vdd", "vss", "half", "div_rst", "ratio0", "ratio1", "fdiv")
    return {"divide-by-2": [Stage("div2", "xdiv", div2, "xdiv.tap", "fall"),
                            Stage("div2", "xdiv", div2, "xdiv.clock", "rise"),
                            Stage("div2", "xdiv", div2, "xdiv.dynamic", "fall", ("xdiv.middle",)),
                            Stage("div2", "xdiv", div2, "xdiv.state", "rise", ("xdiv.foot",)),
                            Stage("div2", "xdiv", div2, "xdiv.drive", "fall"),
                            Stage("div2", "xdiv", div2, "half", "rise")],
            "modulus counter": [Stage("divmod", "xdivmod", counter, "xdivmod.state6", "fall", ("xdivmod.foot6",)),
                                Stage("divmod", "xdivmod", counter, "fdiv", "rise")]}


def input_chains():
    """Reference buffer to ref_clk rising, and the PFD from its inputs to the pump's switch gates."""
    pfd = ("vdd", "vss", "ref_clk", "div_clk", "up", "upb", "dn", "dnb", "vss")  # clear held low
    return {"reference buffer": [Stage("INVx2_ASAP7_75t_R", "xref_first", ("vss", "vdd", "ref_in", "ref_b"),
                                       "ref_b", "fall", kit=True),
                                 Stage("INVx4_ASAP7_75t_R", "xref_second", ("vss", "vdd", "ref_b", "ref_clk"),
                                       "ref_clk", "rise", kit=True)],
            "PFD up": [Stage("pfd", "xpfd", pfd, "xpfd.upbar", "fall", ("xpfd.ufoot",)),
                       Stage("pfd", "xpfd", pfd, "up", "rise"),
                       Stage("pfd", "xpfd", pfd, "upb", "fall")],
            "PFD down": [Stage("pfd", "xpfd", pfd, "xpfd.dnbar", "fall", ("xpfd.dfoot",)),
                         Stage("pfd", "xpfd", pfd, "dn", "rise")]}


def stage_nodes(netlist, stage):
    """Deck names of every node of a stage's cell that its frozen deck holds or senses."""
    ports, inner = noise_measure.cell_nodes(netlist, stage.cell)
    if len(ports) != len(stage.nets):
        raise BenchError(f"{stage.cell} has {len(ports)} ports, the stage names {len(stage.nets)} nets")
    nodes = [net for net in stage.nets if net not in ("vdd", "vss")]
    if not stage.kit:
        nodes += [f"{stage.instance}.{node}" for node in inner]
    return nodes


def frozen_stage_deck(stage, levels, name):
    """The stage's cell alone, every node held at its level at the stage's switching instant, except the
    output, held through the sense resistor, and the stage's own stack nodes."""
    lines = ["* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* CELL",
             f"{stage.instance} {' '.join(stage.nets)} {stage.cell}", "", "* FROZEN NODES",
             f"Rsense {stage.output} hold_output {SENSE_OHMS:g} noisy=0",
             f"Vhold_output hold_output 0 {levels[stage.output]:.6g} ac 1"]
    held = [node for node in levels if node != stage.output and node not in stage.free]
    lines += [f"Vhold{k} {node} 0 {levels[node]:.6g}" for k, node in enumerate(held)]
    lines += ["", ".options rshunt=1e10", ".control", "op",
              f"let isense = (v({stage.output}) - v(hold_output)) / {SENSE_OHMS:g}", "print isense"]
    lines += noise_commands([stage.output], "vhold_output", name) + [".endc"]
    return "\n".join(lines) + "\n"


def chain_psd(corner, chain, data, after, rate, name):
    """Time-error PSD in s^2/Hz that each stage of a chain adds to the chain's last edge, and its edge and
    charging current."""
    netlist = corner.netlist.read_text()
    nodes = {stage.output: data[f"v({stage.output})"] for stage in chain}
    edges = noise_measure.chain_edges(data["time"], nodes, [(stage.output, stage.direction) for stage in chain],
                                      corner.vdd, after, CHAIN_GAP)
    found = []
    for k, (stage, edge) in enumerate(zip(chain, edges)):
        levels = {node: float(np.interp(edge.time, data["time"], data[f"v({node})"]))
                  for node in stage_nodes(netlist, stage)}
        deck = f"{name}{k}"
        log = ngspice.run(corner, deck, frozen_stage_deck(stage, levels, deck))
        current = ngspice.values(log).get("isense")
        if current is None:
            raise BenchError(f"deck {deck}: no sense current")
        freq, devices = spectra(corner.folder, deck, [stage.output])[stage.output]
        psd = sum(devices.values()) / SENSE_OHMS ** 2
        found.append((freq, noise_measure.edge_time_psd(freq, psd, edge.window, abs(current), rate), edge,
                      abs(current)))
    return found


def input_sources(corner, codes, rest):
    """input_time sources (s^2/Hz at the PFD input) and the output buffer's output_phase (rad^2/Hz at
    6.0 GHz), with the reset pulse's width."""
    data, width = input_run(corner)
    sources, readings = [], {}
    for name, chain in input_chains().items():
        stages = chain_psd(corner, chain, data, 0.0, REFERENCE, f"noise_{name.replace(' ', '_').lower()}")
        readings[name] = stages
        sources.append({"name": name, "kind": "input_time", "freq_hz": stages[0][0],
                        "psd": sum(stage[1] for stage in stages)})
    data, release = divider_run(corner, codes, rest)
    # one chain from p2 to fdiv, so that div2's edges are those that clock the counter's fdiv edge
    chains = divider_chains()
    stages = chain_psd(corner, chains["divide-by-2"] + chains["modulus counter"], data, release, REFERENCE,
                       "noise_dividers")
    split = len(chains["divide-by-2"])
    for name, part in (("divide-by-2", stages[:split]), ("modulus counter", stages[split:])):
        readings[name] = part
        sources.append({"name": name, "kind": "input_time", "freq_hz": part[0][0],
                        "psd": sum(stage[1] for stage in part)})
    # the buffer's edge after start-up, at the ring's own rate
    stages = chain_psd(corner, out_buffer_chain(), data, WARMUP * rest["period"], rest["f0"], "noise_out_buffer")
    readings["output buffer"] = stages
    sources.append({"name": "output buffer", "kind": "output_phase", "freq_hz": stages[0][0],
                    "psd": (2 * math.pi * TARGET) ** 2 * sum(stage[1] for stage in stages)})
    return sources, readings, width


# RING RESULT

def device_shares(points, shapes, at=1e9):
    """[(device, share)] of the ring's white noise, largest first: h^2 times the device's noise current PSD
    at 'at', over every node and frozen phase. A stage device adds its three stages' copies under its own
    name; resistors and the bias and pump cells are left out, as in ring_groups."""
    totals = {}
    for m, point in enumerate(points):
        freq = np.asarray(point["freq_hz"], float)
        if not freq[0] <= at <= freq[-1]:
            raise BenchError(f"the frozen spectra do not reach {at:.3g} Hz")
        for node in NODES:
            h = shapes[node][1][m]
            for device, psd in point["devices"][node].items():
                letter, instances, name = noise_measure.device_path(device)
                if letter == "r" or instances[:1] in (["xbias"], ["xpump"]):
                    continue
                stage = len(instances) == 2 and instances[0] == "xring" and instances[1] in DRIVER.values()
                key = name if stage else device
                level = float(np.exp(np.interp(math.log(at), np.log(freq), np.log(np.maximum(psd, 1e-300)))))
                totals[key] = totals.get(key, 0.0) + h ** 2 * level
    whole = sum(totals.values())
    if whole <= 0:
        raise BenchError("the ring's devices give no white noise")
    return sorted(((device, value / whole) for device, value in totals.items()), key=lambda item: (-item[1], item[0]))


def ring_noise(corner, codes, rest, points, shares=KICK_SHARES):
    """The ring's ISF groups in the form of blocks.json's noise.ring, with the readings behind them."""
    shapes, linearity, charges = isf(corner, codes, rest, shares)
    freq = points[0]["freq_hz"]
    sources = []
    for node in NODES:
        phases, h = shapes[node]
        for group in ("nmos", "pmos", "loads"):
            psd = np.array([point[node].get(group, np.zeros_like(freq)) for point in points])
            sources.append({"name": f"{node} {group}", "phase": [point["phase"] for point in points],
                            "h_s_per_c": [float(value) for value in h], "freq_hz": [float(f) for f in freq],
                            "s_i_a2_hz": [[float(value) for value in row] for row in psd]})
    return {"f0_hz": float(rest["f0"]), "sources": sources}, {"linearity": linearity, "kick_charges_c": charges,
                                                              "device_shares": device_shares(points, shapes)}


def ring_estimate(result, offsets=(1e6,), corner_hz=9e6):
    """Local reading of the ring's phase noise: L(f) at offsets in dBc/Hz and the jitter after a first-order
    high-pass at corner_hz from 10 kHz to 100 MHz, both scaled to 6.0 GHz."""
    freq = np.logspace(4, 8, 81)
    scale = (TARGET / result["f0_hz"]) ** 2
    s_phi = noise_measure.ring_phase_noise(result["f0_hz"], result["sources"], freq) * scale
    levels = np.interp(np.log(offsets), np.log(freq), noise_measure.single_sideband_dbc(s_phi))
    jitter = noise_measure.integrated_jitter(freq, s_phi, TARGET, corner_hz)
    return dict(zip(offsets, levels)), jitter, freq, s_phi


# BENCH

def measure(corner, codes, shares=KICK_SHARES):
    """Every noise figure of the blocks at one corner and the codes of the 6.0 GHz band, with ISF kicks of
    each size in shares.

    Returns {"ring": noise.ring of blocks.json, "sources": the other sources, "readings": what they rest on}.
    """
    rest = gains(corner, codes)
    result, readings = ring_noise(corner, codes, rest, frozen_points(corner, codes, rest), shares)
    tuning = tune_points(corner, codes, rest)
    sources = tune_sources(rest, tuning)
    vprop = levels_at(corner, rest, 0.0)["vprop"]
    freq, psd = pump_noise(corner, vprop)
    edges, chains, width = input_sources(corner, codes, rest)
    sources.append({"name": "charge pump", "kind": "pump_current", "freq_hz": freq, "psd": psd,
                    "duty": width * REFERENCE})
    sources += edges
    for source in sources:
        source["freq_hz"] = [float(value) for value in source["freq_hz"]]
        source["psd"] = [float(value) for value in source["psd"]]
    readings.update(f0_hz=rest["f0"], kvco_hz_per_v=rest["kvco_hz_per_v"], kstn_hz_per_v=rest["kstn_hz_per_v"],
                    ring_power_w=rest["iring"] * corner.vdd, reset_pulse_s=width, vprop_v=vprop, chains=chains,
                    vprop_c_f=vprop_capacitance(tuning))
    return {"ring": result, "sources": sources, "readings": readings}


_measured = {}


def measured(corner, codes):
    """measure() once a process for each corner and codes, for the model bench's ring and noise entries alike.
    codes is a ring.Codes or a dict with coarse, fine and integ.

    The model reads the ISF of the smaller kick alone, so the larger kick, whose only use is the noise bench's
    linearity figure, is left out of the ISF deck.
    """
    if isinstance(codes, dict):
        codes = Codes(codes["coarse"], codes["fine"], codes["integ"])
    key = (corner, codes)
    if key not in _measured:
        _measured[key] = measure(corner, codes, KICK_SHARES[:1])
    return _measured[key]


def ring_sources(corner, codes):
    """noise.ring of blocks.json: {f0_hz, sources: [{name, phase, h_s_per_c, freq_hz, s_i_a2_hz}]}."""
    return measured(corner, codes)["ring"]


def sources(corner, codes):
    """The other sources of blocks.json's noise.sources: [{name, kind, freq_hz, psd}], pump_current with duty."""
    return measured(corner, codes)["sources"]


def loop_capacitance(corner, codes):
    """Capacitance on vprop in the loop band, pump and ring together, in F."""
    return measured(corner, codes)["readings"]["vprop_c_f"]


def band_codes(corner):
    """Codes of the band that holds 6.0 GHz at vcm, as the band search finds them."""
    found = ring.find_codes(corner, TARGET, name="noise_find")
    return Codes(found["coarse"], found["fine"], found["integ"])


def density_at(source, frequency):
    return math.sqrt(float(np.exp(np.interp(math.log(frequency), np.log(source["freq_hz"]), np.log(source["psd"])))))


def tune_jitter(source, readings, corner_hz=9e6):
    """Jitter at 6.0 GHz that a tune_voltage source gives the free-running ring through Kvco, from 10 kHz to
    100 MHz after a first-order high-pass at corner_hz (estimate)."""
    kvco = readings["kvco_hz_per_v"] * TARGET / readings["f0_hz"]
    s_phi = noise_measure.tune_phase_noise(source["freq_hz"], source["psd"], kvco)
    return noise_measure.integrated_jitter(source["freq_hz"], s_phi, TARGET, corner_hz)


def ring_merit(level_dbc, power_w, temp_c):
    """The ring's FoM at 1 MHz from its L(1 MHz) at 6.0 GHz and its own power, beside the thermal bound's."""
    return {"ring_fom_1mhz_db": noise_measure.figure_of_merit(level_dbc, TARGET, 1e6, power_w),
            "ring_fom_bound_db": noise_measure.ring_bound_fom(temp_c)}


def main():
    corner = ngspice.Corner.from_env()
    codes = band_codes(corner)
    found = measure(corner, codes)
    readings = found["readings"]
    levels, jitter, _, _ = ring_estimate(found["ring"])
    figures = {
        "ring_f0_ghz": readings["f0_hz"] / 1e9,
        # ring_pn_1mhz_dbc: L(1 MHz) of the free-running ring scaled to 6.0 GHz, from the ISF and the
        # device noise at the frozen bias points (estimate; the budget owns the figure)
        "ring_pn_1mhz_dbc": levels[1e6],
        # ring_jitter_hp9mhz_ps: the same ring's jitter at 6.0 GHz from 10 kHz to 100 MHz after a
        # first-order 9 MHz high-pass (estimate)
        "ring_jitter_hp9mhz_ps": jitter * 1e12,
        # ring_fom_1mhz_db: FoM of that L(1 MHz) with the ring's power in this run, and ring_fom_bound_db the
        # most that 7.33 kT/P allows at the corner's temperature
        **ring_merit(levels[1e6], readings["ring_power_w"], corner.temp),
        # isf_linearity: largest ISF difference between the two kick sizes over the ISF's peak
        "isf_linearity": readings["linearity"],
        "kvco_mhz_per_v": readings["kvco_hz_per_v"] / 1e6,
        "kstn_mhz_per_v": readings["kstn_hz_per_v"] / 1e6,
        "ring_power_mw": readings["ring_power_w"] * 1e3,
        "reset_pulse_ps": readings["reset_pulse_s"] * 1e12,
        # vprop_c_ff: capacitance on vprop at 10 MHz, the pump's C2 and the ring's vtune divider together
        "vprop_c_ff": readings["vprop_c_f"] * 1e15,
    }
    # densities at 1 MHz: tuning sources in series with vprop, the pump while it conducts, edge times at
    # the PFD input, and L(1 MHz) of the output buffer. Each tuning source's jitter is read like the ring's.
    for source in found["sources"]:
        label = source["name"].replace(" ", "_").replace("-", "_").lower()
        if source["kind"] == "tune_voltage":
            figures[f"tune_{label}_nv_rthz"] = density_at(source, 1e6) * 1e9
            figures[f"tune_{label}_jitter_hp9mhz_fs"] = tune_jitter(source, readings) * 1e15
        elif source["kind"] == "pump_current":
            figures["pump_pa_rthz"] = density_at(source, 1e6) * 1e12
            figures["pump_duty"] = source["duty"]
        elif source["kind"] == "input_time":
            figures[f"input_{label}_as_rthz"] = density_at(source, 1e6) * 1e18
        else:
            figures[f"{label}_pn_1mhz_dbc"] = 20 * math.log10(density_at(source, 1e6)) - 10 * math.log10(2)
    figures["cpu_s"] = os.times().children_user + os.times().children_system
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)
    print(f"note: codes {codes.coarse}/{codes.fine}/{codes.integ}, kicks of "
          + " and ".join(f"{charge * 1e18:.1f} aC" for charge in readings["kick_charges_c"]))
    print("note: largest shares of the ring's white noise (h^2 times device noise at 1 GHz): "
          + ", ".join(f"{device} {share * 100:.1f}%" for device, share in readings["device_shares"][:6]))
    (corner.folder / "noise.json").write_text(json.dumps({"ring": found["ring"], "sources": found["sources"]}))
    if readings["linearity"] > LINEARITY_LIMIT:
        print(f"FAILED the ISF from the two kick sizes differs by {readings['linearity']:.3f} of its peak")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAILED {error}")
        sys.exit(1)
