import math
import os
import sys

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
# largest gap between a kick's phase and that of its frozen bias point
PHASE_TOLERANCE = 0.005

# GAIN RUNS
OFFSET_VOLTS = 0.02
GAIN_CYCLES = 10

# .NOISE
NOISE_FREQUENCIES = (1e4, 1e9, 3)
SENSE_OHMS = 1.0
CLIP = 0.02
TUNE_PHASES = (0.0, 0.25, 0.5, 0.75)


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


def ring_cell(suffix, codes, kicks=None, vstn_offset=0.0, vcm_offset=0.0, divider_reset=False):
    """One ring with its real neighbours, every net its own and named with the suffix.

    The bias cell feeds the ring's starving bias and the idle charge pump, whose R and C2 hang vprop from
    vcm. p1 drives out_buffer into 50 fF and p2 the divide-by-2. Code and pump pins sit at the rails
    through 2 kOhm, as the logic's bridges and the idle PFD hold them. The ring has its own supply,
    Vring, to read its current. kicks maps a ring node to the PWL points of its kick current. The offsets
    are DC sources in series with vstn and with vcm, for the gain runs.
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
             f"Xring{s} vdd_ring{s} vss vprop{s} vstn{s} {ring_pins} p1{s} p2{s} p3{s} ring_vco",
             f"Xout{s} vdd vss p1{s} clk_out{s} out_buffer",
             f"Cload{s} clk_out{s} vss 50f",
             f"Rreset{s} div_rst{s} {reset} 2k",
             f"Xdiv{s} vdd vss p2{s} div_rst{s} half{s} div2",
             "* the modulus counter's clock input stands in as its gate load",
             f"Chalf{s} half{s} vss 1f"]
    lines += code_resistors(s, codes.pins()) + code_resistors(s, pump_pins("idle"))
    for net in ("vcm", "ibias", "vstn", "vprop", "clk_out", "half"):
        lines.append(f"Cw_{net}{s} {net}{s} vss {{wire_ff*cap_scale*1f}}")
    for node, points in (kicks or {}).items():
        pwl = " ".join(f"{time:.12e} {current:.6g}" for time, current in points)
        lines.append(f"Ikick_{node}{s} vss {node}{s} pwl({pwl})")
    return lines


def ring_deck(codes, cells, stop, step, wave, probes=NODES):
    """Rings that share one time axis, each started off balance from the operating point that it holds.

    cells maps a suffix to the keyword arguments of ring_cell. Sharing the time steps keeps the
    numerical error of the rings' edges nearly equal, so that their differences are the kicks' own.
    """
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    starts = []
    for suffix, options in cells.items():
        lines += ring_cell(suffix, codes, **options) + [""]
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


def node_edges(data, suffix, level):
    return [waves.crossings(data["time"], data[f"v({node}{suffix})"], level, edge)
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

def gains(corner, codes, guess=TARGET):
    """Ring at rest and its frequency gains to vprop and to vstn, from five rings in one deck.

    Returns f0, the period, the ring's mean supply current, the rest ring's waveforms, and the gains in
    Hz/V, each from plus and minus OFFSET_VOLTS.
    """
    cells = {"_rest": {}, "_cm_up": {"vcm_offset": OFFSET_VOLTS}, "_cm_down": {"vcm_offset": -OFFSET_VOLTS},
             "_stn_up": {"vstn_offset": OFFSET_VOLTS}, "_stn_down": {"vstn_offset": -OFFSET_VOLTS}}
    stop = (GAIN_CYCLES + 0.5) / guess
    step = 1 / (STEPS_PER_CYCLE * guess)
    body = ring_deck(codes, cells, stop, step, "noise_gains.txt", probes=NODES + ("vstn", "vprop"))
    log = ngspice.run(corner, "noise_gains", body)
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

def isf(corner, codes, rest):
    """ISF of every ring node at PHASES phases, in seconds per coulomb, from kicks of two sizes.

    A reference ring and two kicked rings run in one deck. Kicks land on the nodes in turn, one every
    SPACING cycles, and each kick's shift is read from the edges of all three nodes over the cycle before
    the next kick. Returns {node: (phases, h of the smaller kick)}, the linearity and the kick charges.
    """
    period, vdd = rest["period"], corner.vdd
    rises = waves.crossings(rest["data"]["time"], rest["data"]["v(p1_rest)"], vdd / 2)
    first = rises[WARMUP]
    kicks = noise_measure.kick_schedule(first, period, PHASES, NODES, SPACING)
    node_charge = rest["iring"] * period / len(NODES)
    charges = [share * node_charge for share in KICK_SHARES]
    cells = {"_ref": {"kicks": {}}}
    for k, charge in enumerate(charges):
        cells[f"_kick{k}"] = {"kicks": {}}
    for node in NODES:
        times = [kick.time for kick in kicks if kick.node == node]
        cells["_ref"]["kicks"][node] = noise_measure.kick_pwl(times, 0.0, KICK_WIDTH)
        for k, charge in enumerate(charges):
            cells[f"_kick{k}"]["kicks"][node] = noise_measure.kick_pwl(times, charge, KICK_WIDTH)
    stop = kicks[-1].time + (SPACING + 0.25) * period
    ngspice.run(corner, "noise_isf", ring_deck(codes, cells, stop, period / STEPS_PER_CYCLE, "noise_isf.txt"))
    data = waves.read(corner.folder / "noise_isf.txt")
    reference = node_edges(data, "_ref", vdd / 2)
    kick_times = [kick.time for kick in kicks]
    phases = noise_measure.phases_after(reference[0], kick_times)
    readings = []
    for k, charge in enumerate(charges):
        times, offsets = noise_measure.edge_offsets(reference, node_edges(data, f"_kick{k}", vdd / 2))
        shifts, spreads = noise_measure.kick_shifts(times, offsets, kick_times, period)
        readings.append(shifts / charge)
    nominal = np.array([kick.phase for kick in kicks])
    gap = np.abs((phases - nominal + 0.5) % 1 - 0.5)
    if np.max(gap) > PHASE_TOLERANCE:
        raise BenchError(f"kicks landed up to {np.max(gap):.4f} of a cycle from their frozen bias points")
    result = {}
    for node in NODES:
        mine = [j for j, kick in enumerate(kicks) if kick.node == node]
        result[node] = (phases[mine], readings[0][mine])
    return result, noise_measure.linearity(readings[0], readings[1]), charges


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
             f"Xring vdd vss vprop vstn {' '.join(Codes(0, 0, 0).pins())} p1 p2 p3 ring_vco",
             "Xout vdd vss p1 clk_out out_buffer", "Cload clk_out vss 50f",
             "* div2 in reset has one operating point, and its tap inverter loads p2 alike either way",
             "Rreset div_rst vdd 2k", "Xdiv vdd vss p2 div_rst half div2", "Chalf half vss 1f"]
    lines += code_resistors("", codes.pins())
    lines += ["", "* FROZEN RING NODES"]
    for node in NODES:
        lines += [f"Rsense_{node} {node} hold_{node} {SENSE_OHMS:g} noisy=0",
                  f"Vhold_{node} hold_{node} 0 {levels[node]:.6g}"]
    lines += ["", ".options rshunt=1e10", ".control", "op"]
    lines += noise_commands(NODES, "vvstn", name)
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def frozen_tune_deck(codes, levels, name):
    """The ring cell with the bias cell and the idle pump, its ring nodes held at one phase's levels.

    .noise gives vtune and vstn; a zero current source into vprop is the input that .noise and .ac need,
    and .ac gives |vtune / vprop| through the divider.
    """
    lines = [ngspice.include("ring_vco.sp"), "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    # div2 in reset has one operating point; free, its dynamic nodes sent the operating point through
    # gmin and source stepping before every analysis. Its tap inverter's gates load p2 alike either way.
    lines += ring_cell("", codes, divider_reset=True) + ["", "* FROZEN RING NODES"]
    lines += [f"Vhold_{node} {node} 0 {levels[node]:.6g}" for node in NODES]
    outputs = ["xring.vtune", "vstn"]
    start, stop, per_decade = NOISE_FREQUENCIES
    # 1 GOhm from every node gives the leg stacks of a stage whose devices are both off a DC path; with
    # 10 GOhm, the phases at which two nodes sit low went through source stepping. It moves vtune by
    # about half a millivolt.
    lines += ["Iprobe vss vprop dc 0 ac 1", "", ".options rshunt=1e9", ".control", "op"]
    lines += noise_commands(outputs, "iprobe", name)
    lines += [f"ac dec {per_decade} {start:.4g} {stop:.4g}", "let divider = mag(v(xring.vtune) / v(vprop))",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_divider.txt divider", ".endc"]
    return "\n".join(lines) + "\n", outputs


def read_divider(path):
    """Frequency and |vtune / vprop| from the wrdata file of a frozen deck."""
    try:
        rows = [line.split() for line in open(path).read().strip().split("\n")]
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist") from None
    if len(rows) < 3 or rows[0] != ["frequency", "divider"]:
        raise BenchError(f"{path} is not a wrdata file of frequency and divider")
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
    """{source: PSD} of the noise voltage at vtune, by the loop resistor, the bias cell through vcm, the
    divider's resistors and the rest."""
    names = {"r.xpump.rprop": "R", "r.xring.rtop": "vtune divider", "r.xring.rbottom": "vtune divider"}
    groups = {}
    for device, psd in devices.items():
        group = names.get(device, "vcm" if noise_measure.device_path(device)[1][:1] == ["xbias"] else "rest")
        groups[group] = groups.get(group, 0) + psd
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


def frozen_points(corner, codes, rest):
    """Noise current into every ring node, by group, at PHASES frozen bias points of the rest ring's cycle,
    with phase 0 at p1's rising edge."""
    kinds = noise_measure.device_kinds(corner.netlist, "ring_stage")
    points = []
    for m in range(PHASES):
        levels = levels_at(corner, rest, m / PHASES)
        name = f"noise_frozen{m}"
        ngspice.run(corner, name, frozen_ring_deck(codes, levels, name))
        found = spectra(corner.folder, name, NODES)
        point = {"phase": m / PHASES, "freq_hz": found["p1"][0], "levels": levels}
        for node in NODES:
            devices = {device: psd / SENSE_OHMS ** 2 for device, psd in found[node][1].items()}
            point[node] = ring_groups(devices, kinds)
        points.append(point)
    return points


def tune_points(corner, codes, rest, phases=TUNE_PHASES):
    """vtune's noise by source, vstn's noise and the divider's |vtune / vprop| at a few frozen phases."""
    points, retried = [], []
    for m, phase in enumerate(phases):
        levels = levels_at(corner, rest, phase)
        name = f"noise_tune{m}"
        try:
            body, outputs = frozen_tune_deck(codes, levels, name)
            ngspice.run(corner, name, body)
        except BenchError as error:
            if "operating point" not in str(error) and "op failed" not in str(error):
                raise
            # A ring node beyond a rail has left this deck without an operating point; the varactors'
            # capacitance hardly changes there, so the retry holds the nodes CLIP inside the rails.
            levels = {node: min(max(level, CLIP), corner.vdd - CLIP) for node, level in levels.items()}
            retried.append(phase)
            body, outputs = frozen_tune_deck(codes, levels, name)
            ngspice.run(corner, name, body)
        found = spectra(corner.folder, name, outputs)
        frequency, divider = read_divider(corner.folder / f"{name}_divider.txt")
        if not np.allclose(frequency, found["vstn"][0], rtol=1e-6):
            raise BenchError(f"deck {name}: the .ac and .noise frequencies differ")
        points.append({"phase": phase, "freq_hz": frequency, "divider": divider,
                       "vtune": tune_groups(found["xring.vtune"][1]), "vstn": sum(found["vstn"][1].values())})
    if retried:
        print(f"note: tuning noise at phases {retried} held {CLIP * 1e3:.0f} mV inside the rails, where the "
              "exact levels gave no operating point")
    return points


# RING RESULT

def ring_noise(corner, codes, rest, points):
    """The ring's ISF groups in the form of blocks.json's noise.ring, with the readings behind them."""
    shapes, linearity, charges = isf(corner, codes, rest)
    freq = points[0]["freq_hz"]
    sources = []
    for node in NODES:
        phases, h = shapes[node]
        for group in ("nmos", "pmos", "loads"):
            psd = np.array([point[node].get(group, np.zeros_like(freq)) for point in points])
            sources.append({"name": f"{node} {group}", "phase": [point["phase"] for point in points],
                            "h_s_per_c": [float(value) for value in h], "freq_hz": [float(f) for f in freq],
                            "s_i_a2_hz": [[float(value) for value in row] for row in psd]})
    return {"f0_hz": float(rest["f0"]), "sources": sources}, {"linearity": linearity, "kick_charges_c": charges}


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

def band_codes(corner):
    """Codes of the band that holds 6.0 GHz at vcm, as the band search finds them."""
    found = ring.find_codes(corner, TARGET, name="noise_find")
    return Codes(found["coarse"], found["fine"], found["integ"])


def main():
    corner = ngspice.Corner.from_env()
    codes = band_codes(corner)
    rest = gains(corner, codes)
    points = frozen_points(corner, codes, rest)
    result, readings = ring_noise(corner, codes, rest, points)
    levels, jitter, _, _ = ring_estimate(result)
    figures = {
        "ring_f0_ghz": result["f0_hz"] / 1e9,
        # ring_pn_1mhz_dbc: L(1 MHz) of the free-running ring scaled to 6.0 GHz, from the ISF and the
        # device noise at the frozen bias points (estimate; the budget owns the figure)
        "ring_pn_1mhz_dbc": levels[1e6],
        # ring_jitter_hp9mhz_ps: the same ring's jitter at 6.0 GHz from 10 kHz to 100 MHz after a
        # first-order 9 MHz high-pass (estimate)
        "ring_jitter_hp9mhz_ps": jitter * 1e12,
        # isf_linearity: largest ISF difference between the two kick sizes over the ISF's peak
        "isf_linearity": readings["linearity"],
        "kvco_mhz_per_v": rest["kvco_hz_per_v"] / 1e6,
        "kstn_mhz_per_v": rest["kstn_hz_per_v"] / 1e6,
        "ring_power_mw": rest["iring"] * corner.vdd * 1e3,
        "cpu_s": os.times().children_user + os.times().children_system,
    }
    ngspice.report(figures)
    print(f"note: codes {codes.coarse}/{codes.fine}/{codes.integ}, kicks of "
          + " and ".join(f"{charge * 1e18:.1f} aC" for charge in readings["kick_charges_c"]))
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
