import resource
import sys

import numpy as np

from bench import cosim, loop_measure, ngspice, ring, waves
from bench.ngspice import BenchError

TARGET = 6.0e9
REFERENCE = 250e6
RATIO = 24
START_ERROR = 50e-12
RUN = 200e-9
JUDGED_CYCLES = 10

# The first-edge run releases the reference here, after the first fdiv edge
PROBE_EDGE = 10e-9

# Levels read from the operating point at rest: net name and node in the deck
OPERATING_POINT = {"vcm": "vcm", "vstn": "vstn"}

# The integral path runs at the fast gain with the accumulator two codes slow of the found preset.
# A reversed integral sign then runs the accumulator away and misses the lock row, which it would not
# do at the tracking gain in 50 decisions.
KI_SHIFT = 4
ACCUMULATOR_OFFSET = 2.0
ICP_TRIM = 8

# At 3.3 ps the co-simulated logic's events at the reference edges leave ngspice a time step too
# small to take, now and then. 2 ps mostly runs through, and run() halves it for a deck that does not.
STEP = 2e-12

# The ring runs about 7 MHz slow over its first nanosecond while its swing builds up
RING_START = 1e-9

# Decks that ngspice had to run again with other settings
retries = 0

# The logic holds the dividers in reset for the first nanosecond while the oscillator starts
RELEASE_PS = 1000

TOP = ("vdd vss ref_in clk_out ref_clk fdiv bb_late coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3 "
       + " ".join(f"integ{k}" for k in range(64)) + " icp0 icp1 icp2 icp3 pump_en pump_cal ratio0 ratio1 div_rst")


def fixed_codes(coarse, fine, units, pump_en):
    """Code nets held at the rails through 2 kOhm, as the logic's bridges drive them."""
    bits = {f"coarse{k}": (coarse >> k) & 1 for k in range(3)}
    bits |= {f"fine{k}": (fine >> k) & 1 for k in range(4)}
    bits |= {f"integ{k}": int(k < units) for k in range(64)}
    bits |= {f"icp{k}": (ICP_TRIM >> k) & 1 for k in range(4)}
    # dividers held in reset, as the logic holds them while the loop is open: in reset they have one
    # operating point, where a free Johnson counter at -40 C gives ngspice none
    bits |= {"pump_en": pump_en, "pump_cal": 0, "ratio0": 0, "ratio1": 1, "div_rst": 1}
    return "\n".join(f"Rcode_{net} {net} {'vdd' if bit else 'vss'} 2k" for net, bit in bits.items())


def deck(drivers, vdd, ref_delay, stop, probes, analysis="tran"):
    """The whole transistor loop: reference source, the top, its output load and the code drivers."""
    lines = [
        ngspice.include("ring_vco.sp"), ngspice.include("anktune.sp"), "",
        "* SUPPLY", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
        "* REFERENCE",
        "* pad buffer output: 20 ps edges through 1 kOhm",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {0.5 / REFERENCE - 20e-12:.6g} {1 / REFERENCE:.6g})",
        "Rref ref_source ref_in 1k", "",
        "* TOP AND LOADS",
        f"Xdut {TOP} anktune",
        "Cload clk_out vss 50f", "",
        "* CODE DRIVERS", drivers, "",
        "* Start the ring off balance, so that it oscillates from the first step. A ring node forced to a",
        "* rail stops the operating point from converging.",
        "* The PFD's keeper loops rest at their balance point in the operating point, and one of them then",
        "* falls to an active output that pumps vprop to the rail before the first edge. Start it idle;",
        "* .nodeset does not hold it there.",
        f".ic v(xdut.p1)={0.3 * vdd:.4g} v(xdut.up)=0 v(xdut.dn)=0",
        "* 100 MOhm from every node to ground lets the operating point converge with the varactor and",
        "* latch nodes that have no DC path. It draws 3.5 nA from vprop, and it takes the tuning divider",
        "* from a half to 0.476 of vprop, which the presets found in this deck include.",
        "* xmu below a half damps trap's ringing at the BBPD latch's regeneration, where plain trap lost its",
        "* step at the fast corner",
        ".options method={method} xmu=0.45 rshunt=1e8", "{solver}",
        ".control",
    ]
    if analysis == "op":
        # the operating point of a short transient, which the initial conditions above help to converge
        lines += [f"tran {{tmax}} {2 * STEP:.4g}"]
        lines += [f"let {net}_level = v(xdut.{node})[0]" for net, node in OPERATING_POINT.items()]
        lines.append("print " + " ".join(f"{net}_level" for net in OPERATING_POINT))
    else:
        lines += [f"tran {{tmax}} {stop:.4g} 0 {{tmax}}",
                  "let isupply = i(vdd)",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata {wave} " + " ".join(probes)]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run(corner, name, body, probes=()):
    """Run a deck with KLU and damped trap, and retry it at most twice.

    A failed operating point is retried with the sparse solver, which converged where KLU's pivoting did
    not. A time step lost at a reference edge, where the BBPD latch regenerates, is retried with Gear
    integration, and a second loss halves the step as well.
    """
    global retries
    wave = corner.folder / f"{name}.txt"
    body = body.replace("{wave}", wave.name)
    solver, method, tmax = ".options klu", "trap", STEP
    for attempt in range(3):
        trial = name if attempt == 0 else f"{name}_retry{attempt}"
        text = body.replace("{solver}", solver).replace("{method}", method).replace("{tmax}", f"{tmax:.4g}")
        try:
            log = ngspice.run(corner, trial, text)
            break
        except BenchError as error:
            if attempt == 2:
                raise
            retries += 1
            if "op failed" in str(error):
                solver = ""
            elif "Timestep too small" in str(error):
                tmax = tmax / 2 if method == "gear" else tmax
                method = "gear"
            else:
                raise
    return log, waves.read(wave) if probes else None


def operating_point(corner):
    """Levels that the bias cell and the loop filter give in the whole deck at rest, pump off."""
    log, _ = run(corner, "loop_op", deck(fixed_codes(0, 8, 32, 0), corner.vdd, 1e-6, 0, [], "op"))
    values = ngspice.values(log)
    found = {net: values.get(f"{net}_level") for net in OPERATING_POINT}
    if None in found.values():
        raise BenchError(f"the operating point gave no level for {[net for net in found if found[net] is None]}")
    return found


def deck_frequency(corner, coarse, fine, units, name):
    """Oscillator frequency in the whole deck at fixed codes, pump off so that vprop rests at vcm."""
    stop = RING_START + 12 / TARGET
    body = deck(fixed_codes(coarse, fine, units, 0), corner.vdd, 1e-6, stop, ["v(clk_out)"])
    _, data = run(corner, name, body, ["v(clk_out)"])
    keep = data["time"] > RING_START
    return waves.frequency(data["time"][keep], data["v(clk_out)"][keep], corner.vdd / 2, skip=1)


def presets(corner):
    """Band from the ring bench at the bias cell's vcm, then the integral count in the whole deck."""
    bias = operating_point(corner)
    band = ring.find_codes(corner, TARGET, vprop=bias["vcm"], name="loop_find")
    known = {}
    units = band["integ"]
    for attempt in range(6):
        for count in (units, units + 1):
            if count not in known and 0 <= count <= 64:
                known[count] = deck_frequency(corner, band["coarse"], band["fine"], count, f"loop_units{count}")
        if units + 1 > 64 or units < 0:
            raise BenchError(f"the integral bank cannot reach {TARGET / 1e9:g} GHz in band {band['coarse']}/{band['fine']}")
        if known[units] >= TARGET >= known[units + 1]:
            break
        unit = max((known[units] - known[units + 1]), 1e5)
        move = (known[units] - TARGET) / unit
        units = units + max(1, round(move)) if move > 0 else units - max(1, round(-move))
    else:
        raise BenchError("no two neighbouring integral counts bracket the target in the whole deck")
    fraction = (known[units] - TARGET) / (known[units] - known[units + 1])
    return bias, band, units, fraction, known


def loop_run(corner, preset, ref_delay, stop, name):
    probes = ["v(ref_clk)", "v(fdiv)", "v(clk_out)", "v(xdut.vprop)", "v(xdut.xring.vtune)", "isupply"]
    body = deck(cosim.netlist(corner.folder, preset, corner.vdd), corner.vdd, ref_delay, stop, probes)
    log, data = run(corner, name, body, probes)
    trace = cosim.read_run(corner.folder, log)
    return data, trace, cosim.steps_ahead(log)


def cpu_minutes():
    """CPU of this bench and every simulator it ran."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def deck_transistors(corner):
    text = "\n".join(path.read_text() for path in (corner.netlist, ngspice.ROOT / "spice" / "ring_vco.sp",
                                                   ngspice.ROOT / "spice" / "anktune.sp"))
    return loop_measure.transistors(text, "anktune")


def main():
    corner = ngspice.Corner.from_env()
    count = deck_transistors(corner)

    # PRESETS
    bias, band, units, fraction, known = presets(corner)
    found = units + fraction
    accumulator = found + ACCUMULATOR_OFFSET if found + ACCUMULATOR_OFFSET < 63 else found - ACCUMULATOR_OFFSET
    accumulator = round(accumulator * 2 ** cosim.FRACTION) / 2 ** cosim.FRACTION
    preset = cosim.Preset(coarse=band["coarse"], fine=band["fine"], accumulator=accumulator, icp=ICP_TRIM,
                          ki_shift=KI_SHIFT, ratio=RATIO // 2 - 10, release_ps=RELEASE_PS)
    unit_hz = known[units] - known[units + 1]

    # FIRST DIVIDED EDGE
    # A short run with the reference held back until after it finds the first fdiv edge and the delay of
    # the reference buffers, so that the loop run can place the reference edge a known time ahead of it.
    data, _, _ = loop_run(corner, preset, PROBE_EDGE, PROBE_EDGE + 2e-9, "loop_first_edge")
    first = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    buffered = waves.crossings(data["time"], data["v(ref_clk)"], corner.vdd / 2)
    if first.size == 0 or first[0] > PROBE_EDGE:
        raise BenchError(f"no fdiv edge before {PROBE_EDGE * 1e9:g} ns")
    if buffered.size == 0:
        raise BenchError("the reference never reached ref_clk")
    buffer_delay = buffered[0] - PROBE_EDGE
    ref_delay = first[0] - START_ERROR - buffer_delay
    if ref_delay < 0:
        ref_delay += 1 / REFERENCE

    # LOOP
    stop = first[0] + RUN + 0.5 / REFERENCE
    data, trace, ahead = loop_run(corner, preset, ref_delay, stop, "loop_run")
    ref_edges = waves.crossings(data["time"], data["v(ref_clk)"], corner.vdd / 2)
    div_edges = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    ring_edges = waves.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > first[0] - 0.5 / REFERENCE]
    _, errors = loop_measure.phase_errors(ref_edges, div_edges, 1 / REFERENCE)
    miscounts, counts = loop_measure.count_errors(ring_edges, div_edges, RATIO)
    end = data["time"][-1]
    power = loop_measure.supply_power(data["time"], data["isupply"], corner.vdd, end - 40e-9, end)
    settled = trace["time"] > trace["time"][-1] - 40e-9

    print(f"preset band coarse {band['coarse']} fine {band['fine']}, units {units} + {fraction:.3f}, "
          f"unit {unit_hz / 1e6:.2f} MHz, accumulator start {accumulator:.4f}", file=sys.stderr)
    print(f"phase errors (ps): {' '.join(f'{e * 1e12:.1f}' for e in errors)}", file=sys.stderr)
    ngspice.report({
        "phase_error_ps": loop_measure.final_error(errors, JUDGED_CYCLES) * 1e12,
        "initial_error_ps": abs(errors[0]) * 1e12,
        "count_errors": miscounts,
        "power_mw": power * 1e3,
        "vcm_v": bias["vcm"],
        "preset_coarse": band["coarse"],
        "preset_fine": band["fine"],
        "preset_units": found,
        "unit_mhz": unit_hz / 1e6,
        "accumulator_start": accumulator,
        "accumulator_end": float(np.mean(trace["accumulator"][settled])),
        "accumulator_lock": found,
        "preset_error_mhz": abs(float(np.mean(trace["accumulator"][settled])) - found) * unit_hz / 1e6,
        "fdiv_periods": counts.size,
        "buffer_delay_ps": buffer_delay * 1e12,
        "transistors": count,
        "logic_steps_ahead": ahead,
        "deck_retries": retries,
        "cpu_min": cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"loop bench: {error}")
