import concurrent.futures
import dataclasses
import sys
import threading

import numpy as np

from bench import cosim, cpu, div, loop_measure, ngspice, pump, ring, waves
from bench.ngspice import BenchError
from model import run as model_run
from model.measure import MeasureError

TARGET = 6.0e9
REFERENCE = 250e6
RATIO = 24
START_ERROR = 50e-12
RUN = 160e-9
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
ICP_TRIM = pump.LOOP_CODE

# Newton fails at the BBPD's latch at the fast corner, where a conducting latch device passes through
# zero drain voltage near ground, and then no step is small enough. In the fast first-edge run that
# happened 11.03 ns in at 2 ps and at 1.6 ps, while 1.4 to 1.55 ps ran through, so the edge can still be
# lost at this ceiling and the bench then moves down the settings below.
STEP = 1.5e-12

# Integration method and step ceiling, tried in order. The ring's frequency in the deck depends on both
# (damped trap runs it about 0.2% away from plain trap), so a deck that loses its time step is not run
# again alone: the presets and the first-edge run are found again with the next setting as well.
NUMERICS = (("trap", STEP), ("trap", 1e-12), ("gear", 1e-12))

# The ring runs about 7 MHz slow over its first nanosecond while its swing builds up
RING_START = 1e-9

# Levels of p1, as shares of vdd, from which the ring starts. At the fast corner the operating point of one
# first-edge deck failed with both solvers from 0.3 and solved from 0.25 and from 0.35.
START_LEVELS = (0.3, 0.25, 0.35)

# The comparison model's Kvco_p is fitted from vprop this far either side of its rest level, and the model
# runs this many reference cycles beyond the deck's comparisons, for its reset and register writes
KVCO_DELTA = 0.05
COMPARISON_MARGIN = 40

# Index of the deck's last fdiv edge before the PFD acts
DECK_CLOSURE = 1

# Decks that ngspice had to run again with another solver, and settings given up after a lost time step
retries = 0
_retries_lock = threading.Lock()

# Child processes at once (ANKTUNE_WORKERS), ngspice runs and the model's build alike, one thread each
WORKERS = 3

# The logic holds the dividers in reset for the first nanosecond while the oscillator starts
RELEASE_PS = 1000

TOP = ("vdd vss ref_in clk_out ref_clk fdiv dither_clk bb_late coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3 "
       + " ".join(f"integ{k}" for k in range(64)) + " icp0 icp1 icp2 icp3 pump_en pump_cal ratio0 ratio1 div_rst pfd_rst stn_settle")


class StepLost(BenchError):
    """A deck lost its time step with the current integration setting."""


def fixed_codes(coarse, fine, units, pump_en):
    """Code nets held at the rails through 2 kOhm, as the logic's bridges drive them."""
    bits = {f"coarse{k}": (coarse >> k) & 1 for k in range(3)}
    bits |= {f"fine{k}": (fine >> k) & 1 for k in range(4)}
    bits |= {f"integ{k}": int(k < units) for k in range(64)}
    bits |= {f"icp{k}": (ICP_TRIM >> k) & 1 for k in range(4)}
    # dividers held in reset, as the logic holds them while the loop is open: in reset they have one
    # operating point, where a free Johnson counter at -40 C gives ngspice none
    bits |= {"pump_en": pump_en, "pump_cal": 0, "ratio0": 0, "ratio1": 1, "div_rst": 1, "pfd_rst": 1}
    # the settle switch closed, as the logic holds it through the first 1024 cycles of the loop run
    bits["stn_settle"] = 1
    return "\n".join(f"Rcode_{net} {net} {'vdd' if bit else 'vss'} 2k" for net, bit in bits.items())


def bias_nodeset(corner):
    """.nodeset lines that start the top's bias cell at the cell's own levels."""
    return ring.bias_start(corner, {"xdut.xbias": ("xdut.vcm", "xdut.ibias", "xdut.vstn")})


def deck(drivers, vdd, ref_delay, stop, probes, analysis="tran", nodeset=()):
    """The whole transistor loop: reference source, the top, its output load and the code drivers, with the
    bias cell's .nodeset lines."""
    lines = [
        ngspice.include("ring_vco.sp"), ngspice.include("anktune.sp"), "",
        "* SUPPLY", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
        "* REFERENCE",
        "* pad buffer output: 20 ps edges through 1 kOhm",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {0.5 / REFERENCE - 20e-12:.6g} {1 / REFERENCE:.6g})",
        "Rref ref_source ref_in 1k", "",
        "* TOP AND LOADS",
        f"Xdut {TOP} anktune",
        "Cload clk_out vss 50f",
        "* the input stage of the logic's dither clock tree, a kit inverter into the next level",
        "Xdither_root vss vdd dither_clk dither_root INVx2_ASAP7_75t_R",
        "Cdither_root dither_root vss 5f", "",
        "* CODE DRIVERS", drivers, "",
        "* Start the ring off balance, so that it oscillates from the first step. A ring node forced to a",
        "* rail stops the operating point from converging.",
        ".ic v(xdut.p1)={start}", *nodeset,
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


def run(corner, name, body, probes=(), numerics=NUMERICS[0], starts=START_LEVELS):
    """Run a deck with the given integration setting; return its log, its wave and the ring's start level used.

    A failed operating point is run again with the sparse solver, which converged where KLU's pivoting did
    not, and then from the next start level of the ring. A lost time step raises StepLost, for the caller to
    move to the next setting.
    """
    global retries
    method, tmax = numerics
    wave = corner.folder / f"{name}.txt"
    body = body.replace("{wave}", wave.name).replace("{method}", method).replace("{tmax}", f"{tmax:.4g}")
    trials = [(start, solver) for start in starts for solver in (".options klu", "")]
    for attempt, (start, solver) in enumerate(trials):
        trial = name + ("" if solver else "_sparse") + (f"_start{start:g}" if start != starts[0] else "")
        text = body.replace("{solver}", solver).replace("{start}", f"{start * corner.vdd:.4g}")
        try:
            log = ngspice.run(corner, trial, text)
            break
        except BenchError as error:
            # a step lost at the first time point is a failed operating point in all but name
            failed_start = "op failed" in str(error) or "initial timepoint" in str(error)
            if "Timestep too small" in str(error) and not failed_start:
                raise StepLost(str(error)) from None
            if not failed_start or attempt == len(trials) - 1:
                raise
            with _retries_lock:
                retries += 1
    return log, waves.read(wave) if probes else None, start


def operating_point(corner):
    """Levels that the bias cell and the loop filter give in the whole deck at rest, pump off."""
    body = deck(fixed_codes(0, 8, 32, 0), corner.vdd, 1e-6, 0, [], "op", bias_nodeset(corner))
    log, _, _ = run(corner, "loop_op", body)
    values = ngspice.values(log)
    found = {net: values.get(f"{net}_level") for net in OPERATING_POINT}
    if None in found.values():
        raise BenchError(f"the operating point gave no level for {[net for net in found if found[net] is None]}")
    return found


def deck_frequency(corner, coarse, fine, units, name, numerics, push=0.0):
    """Oscillator frequency in the whole deck at fixed codes, pump off so that vprop rests at vcm.

    push (A) is a steady current into vprop, which moves it by push x R. Returns the frequency and the mean of
    vprop over the same span.
    """
    stop = RING_START + 12 / TARGET
    drivers = fixed_codes(coarse, fine, units, 0)
    if push:
        drivers += f"\n* test current into vprop\nIpush 0 xdut.vprop dc {push:.6g}"
    probes = ["v(clk_out)", "v(xdut.vprop)"]
    _, data, _ = run(corner, name, deck(drivers, corner.vdd, 1e-6, stop, probes, nodeset=bias_nodeset(corner)),
                     probes, numerics)
    keep = data["time"] > RING_START
    frequency = waves.frequency(data["time"][keep], data["v(clk_out)"][keep], corner.vdd / 2, skip=1)
    return frequency, float(np.mean(data["v(xdut.vprop)"][keep]))


def integral_count(corner, band, numerics, label, pool):
    """Whole integral count and fraction that put the whole deck on the target, with the deck's own numerics.

    The two neighbouring counts of each try run side by side in pool.
    """
    known, rest = {}, {}
    units = band["integ"]
    for attempt in range(6):
        jobs = {count: pool.submit(deck_frequency, corner, band["coarse"], band["fine"], count,
                                   f"loop_units{count}{label}", numerics)
                for count in (units, units + 1) if count not in known and 0 <= count <= 64}
        concurrent.futures.wait(jobs.values())
        for count, job in jobs.items():
            known[count], rest[count] = job.result()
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
    return units, fraction, known, rest[units]


def pfd_reset(release=None):
    """Driver of pfd_rst for decks without the logic: held high, or high until release (s) and then low,
    through 2 kOhm."""
    if release is None:
        return "Rcode_pfd_rst pfd_rst vdd 2k"
    return "\n".join([f"Vpfd_rst pfd_rst_source 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 20e-12:.6g} 0)",
                      "Rcode_pfd_rst pfd_rst_source pfd_rst 2k"])


def loop_run(corner, preset, ref_delay, stop, name, numerics, starts=START_LEVELS):
    """The deck with the logic co-simulated; the logic holds the PFD until the dividers run."""
    probes = ["v(ref_clk)", "v(fdiv)", "v(clk_out)", "v(xdut.vprop)", "v(xdut.xring.vtune)", "isupply"]
    drivers = cosim.netlist(corner.folder, preset, corner.vdd, pfd_rst=True, stn_settle=True)
    body = deck(drivers, corner.vdd, ref_delay, stop, probes, nodeset=bias_nodeset(corner))
    log, data, start = run(corner, name, body, probes, numerics, starts)
    trace = cosim.read_run(corner.folder, log)
    return data, trace, cosim.steps_ahead(log), start


def deck_transistors(corner):
    text = "\n".join(path.read_text() for path in (corner.netlist, ngspice.ROOT / "spice" / "ring_vco.sp",
                                                   ngspice.ROOT / "spice" / "anktune.sp"))
    return loop_measure.transistors(text, "anktune")


def locked_run(corner, band, numerics, label, pool):
    """Integral presets, first fdiv edge and the loop run, all with one integration setting.

    The comparison ring's pushed decks need only the presets and the setting, so they start in pool beside
    the first-edge and loop runs, and the result holds their future. A lost step in either run waits for
    them, since the next setting runs them again.
    """
    units, fraction, known, rest = integral_count(corner, band, numerics, label, pool)
    found = units + fraction
    accumulator = found + ACCUMULATOR_OFFSET if found + ACCUMULATOR_OFFSET < 63 else found - ACCUMULATOR_OFFSET
    accumulator = round(accumulator * 2 ** cosim.FRACTION) / 2 ** cosim.FRACTION
    preset = cosim.Preset(coarse=band["coarse"], fine=band["fine"], accumulator=accumulator, icp=ICP_TRIM,
                          ki_shift=KI_SHIFT, ratio=RATIO // 2 - 10, release_ps=RELEASE_PS)
    pushed = pushed_runs(corner, band, units, numerics, label, pool)
    try:
        placed = edge_and_loop(corner, preset, numerics, label)
    except StepLost:
        concurrent.futures.wait([pushed])
        raise
    return {"units": units, "fraction": fraction, "found": found, "unit_hz": known[units] - known[units + 1],
            "f_units_hz": known[units], "vprop_rest": rest, "accumulator": accumulator, "preset": preset,
            "pushed": pushed, **placed}


def edge_and_loop(corner, preset, numerics, label):
    """The first-edge run, which places the reference, and the loop run from that placement."""
    # FIRST DIVIDED EDGE
    # A short run with the reference held back until after it finds the first fdiv edge and the delay of
    # the reference buffers, so that the loop run can place the reference edge a known time ahead of it.
    data, _, _, start = loop_run(corner, preset, PROBE_EDGE, PROBE_EDGE + 2e-9, f"loop_first_edge{label}", numerics)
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
    # The logic lets the PFD go on the falling ref_clk edge after the first fdiv edge, so the PFD joins one
    # cycle after the BBPD. The run starts the ring as the first-edge run did, which placed the reference.
    stop = first[0] + RUN + 0.5 / REFERENCE
    data, trace, ahead, _ = loop_run(corner, preset, ref_delay, stop, f"loop_run{label}", numerics, (start,))
    return {"first": first[0], "buffer_delay": buffer_delay, "data": data, "trace": trace, "ahead": ahead,
            "start": start}


# COMPARISON MODEL

def pushed_runs(corner, band, units, numerics, label, pool):
    """Future of the whole deck's frequency and mean vprop at the preset count with vprop pushed KVCO_DELTA
    below and then above its rest by a test current, with the loop run's numerics.

    The two decks run one after the other, so that with the loop's own run and the side thread's deck no
    more than three run at once and the loop's run never waits for a slot.
    """
    resistance, _ = pump.filter_values(corner)

    def both():
        return [deck_frequency(corner, band["coarse"], band["fine"], units, f"loop_kvco_{side}{label}", numerics,
                               sign * KVCO_DELTA / resistance) for side, sign in (("low", -1), ("high", 1))]

    return pool.submit(both)


def ring_fit(corner, band, result):
    """The comparison model's ring, fitted in the deck with the loop run's numerics: the frequency at the
    preset count and the unit from the preset runs at rest, Kvco_p from the two pushed runs."""
    (f_low, v_low), (f_high, v_high) = result["pushed"].result()
    if not v_low < result["vprop_rest"] < v_high:
        raise BenchError(f"the test current did not move vprop about its rest level ({v_low:.4f}, "
                         f"{result['vprop_rest']:.4f}, {v_high:.4f} V)")
    kvco = (f_high - f_low) / (v_high - v_low)
    print(f"note: comparison ring at codes {band['coarse']}/{band['fine']}/{result['units']}: "
          f"{result['f_units_hz'] / 1e9:.5f} GHz at vprop {result['vprop_rest']:.4f} V, unit "
          f"{result['unit_hz'] / 1e6:.3f} MHz, Kvco_p {kvco / 1e6:.1f} MHz/V from {v_low:.4f} to {v_high:.4f} V",
          file=sys.stderr)
    return {"fit_f0_hz": result["f_units_hz"], "fit_units": result["units"], "fit_unit_hz": result["unit_hz"],
            "fit_kvco_hz_per_v": kvco, "vcm_v": result["vprop_rest"],
            "kvco_points": [(v_low, f_low / result["f_units_hz"] - 1), (v_high, f_high / result["f_units_hz"] - 1)]}


def model_parameters(corner, fit, blocks, shift=0.0):
    """Rows of the comparison model's parameter file: the fitted ring, the pump, BBPD and divider figures of
    this corner, and no noise. shift (s) is added to the offsets of both detectors."""
    pump_figures, divider = blocks["pump"], blocks["div"]
    rows = [("corner_temp_c", corner.temp), ("vdd_v", corner.vdd), ("ref_hz", REFERENCE),
            ("band_count", 0), ("step_count", 0), ("drift_count", 0), ("kvco_count", len(fit["kvco_points"]))]
    for k, (vprop, share) in enumerate(fit["kvco_points"]):
        rows += [(f"kvco_{k}_v", vprop), (f"kvco_{k}_share", share)]
    rows += [("kvco_loop_scale", 1.0)]
    rows += [(f"icp_{code}_a", current) for code, current in enumerate(pump_figures["icp_a"])]
    rows += [("mismatch", pump_figures["mismatch_pct"] / 100), ("r_ohm", pump_figures["r_ohm"]),
             ("c2_f", pump_figures["c2_f"]), ("cal_a", pump_figures["cal_a"]), ("vcm_v", fit["vcm_v"]),
             ("reset_pulse_s", pump_figures["reset_pulse_s"]),
             ("pfd_pump_offset_s", pump_figures["pfd_pump_offset_s"] + shift),
             ("restart_s", pump_figures["restart_s"]),
             ("bbpd_offset_s", blocks["bbpd"]["offset_s"] + shift), ("div_duty", divider["duty"]),
             ("div_delay_s", divider["delay_s"])]
    rows += [(f"noise_{name}_s", 0.0) for name in ("reference", "bbpd", "ring", "pump")]
    rows += [("ki_shift", KI_SHIFT)]
    rows += [(name, fit[name]) for name in ("fit_f0_hz", "fit_kvco_hz_per_v", "fit_unit_hz", "fit_units")]
    return rows


def block_figures(corner):
    """The pump's, BBPD's and divider's figures for the comparison model, from their benches' functions, in a
    folder of their own."""
    folder = corner.folder / "comparison"
    folder.mkdir(exist_ok=True)
    blocks = pump.block_figures(dataclasses.replace(corner, folder=folder))
    blocks.update(div.block_figures(dataclasses.replace(corner, folder=folder)))
    return blocks


def model_errors(corner, band, result, start_error, cycles, comparison_blocks, comparison_binary):
    """Phase error of the comparison model at every fdiv edge from the edge before its loop closes, which it
    reaches with the deck's error start_error. comparison_blocks is the future of block_figures, and
    comparison_binary that of the model's build."""
    fit = ring_fit(corner, band, result)
    blocks = comparison_blocks.result()
    folder = corner.folder / "comparison"
    # The model takes no negative detector offset (it would place the PFD's reference edge before the
    # reference itself). Delaying the reference by the same time for both detectors and for the lead
    # leaves the loop unchanged, so the model runs with that shift and it is taken off its errors.
    shift = max(0.0, -blocks["pump"]["pfd_pump_offset_s"], -blocks["bbpd"]["offset_s"])
    params = folder / "comparison_params.txt"
    params.write_text("# comparison model of the loop bench, ring fitted in the deck\n" + "\n".join(
        f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}"
        for name, value in model_parameters(corner, fit, blocks, shift)) + "\n")
    preset = result["preset"]
    setting = {"coarse": preset.coarse, "fine": preset.fine, "accumulator": preset.accumulator, "icp": preset.icp,
               "step": preset.step, "ratio": RATIO, "ki_shift": preset.ki_shift, "lead": start_error + shift,
               "cycles": cycles}

    # The model's logic closes the loop only after its pump wait, with the ring running open at the preset
    # meanwhile, where the deck's logic starts closed. A first run finds where the model closes, and the
    # second moves the lead so that the model closes from the deck's error.
    try:
        binary = comparison_binary.result()
        trace = model_run.step_response(binary, folder / "model", str(params), setting, folder / "model_errors.txt")
        errors = trace.error[trace.div_rst == 0] - shift
        # one integral unit's phase step in a dither period (the ring over 4), by which the open ring's steps vary
        # with the sigma-delta's count
        dither = 4 * result["unit_hz"] / TARGET ** 2
        closed = loop_measure.closure_index(errors, dither=dither)
        setting["lead"] -= errors[closed] - start_error
        trace = model_run.step_response(binary, folder / "model", str(params), setting, folder / "model_errors.txt")
    except (model_run.RunError, MeasureError) as error:
        raise BenchError(f"comparison model: {error}") from None
    errors = trace.error[trace.div_rst == 0] - shift
    if abs(errors[closed] - start_error) > 0.5e-12:
        raise BenchError(f"the model closed from {errors[closed] * 1e12:.2f} ps, not the deck's "
                         f"{start_error * 1e12:.2f} ps")
    print(f"note: the model ran open for {closed} cycles; lead {setting['lead'] * 1e12:.2f} ps less a detector "
          f"shift of {shift * 1e12:.2f} ps", file=sys.stderr)
    return errors[closed:], fit


def main():
    corner = ngspice.Corner.from_env()
    cpu.limit(ngspice.count_setting("ANKTUNE_WORKERS", WORKERS))
    count = deck_transistors(corner)

    # The comparison model's block figures and its build need nothing from the loop, so they run beside it.
    # The bias cell's levels are found first, because the side thread's decks start from them too and would
    # otherwise run the same operating point again.
    ring.bias_point(corner)
    side = concurrent.futures.ThreadPoolExecutor(1)
    comparison_blocks = side.submit(block_figures, corner)
    comparison_binary = side.submit(model_run.build, corner.folder / "comparison" / "model")
    decks = concurrent.futures.ThreadPoolExecutor(WORKERS)

    # PRESETS
    # The band comes from the ring bench at the bias cell's vcm; the integral count from the whole deck
    bias = operating_point(corner)
    band = ring.find_codes(corner, TARGET, vprop=bias["vcm"], name="loop_find")

    # LOOP, WITH THE FIRST INTEGRATION SETTING THAT HOLDS ITS STEP
    lost = []
    for level, numerics in enumerate(NUMERICS):
        try:
            result = locked_run(corner, band, numerics, f"_{level}" if level else "", decks)
            break
        except StepLost as error:
            lost.append(f"{numerics[0]} at {numerics[1] * 1e12:g} ps: {error}")
            print(f"note: {lost[-1]}", file=sys.stderr, flush=True)
    else:
        raise BenchError(f"every integration setting lost its time step ({len(lost)} tried)")

    data, trace = result["data"], result["trace"]
    ref_edges = waves.crossings(data["time"], data["v(ref_clk)"], corner.vdd / 2)
    div_edges = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    ring_edges = waves.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > result["first"] - 0.5 / REFERENCE]
    _, errors = loop_measure.phase_errors(ref_edges, div_edges, 1 / REFERENCE)
    miscounts, counts = loop_measure.count_errors(ring_edges, div_edges, RATIO)
    end = data["time"][-1]
    power = loop_measure.supply_power(data["time"], data["isupply"], corner.vdd, end - 40e-9, end)
    settled = trace["time"] > trace["time"][-1] - 40e-9
    accumulator_end = float(np.mean(trace["accumulator"][settled]))
    method, tmax = NUMERICS[level]

    # COMPARISON WITH THE MODEL
    # Both are compared from the last error before their loops close, so that both start the same distance
    # from their lock points. In the deck the logic lets the PFD go on the falling ref_clk edge after the
    # first fdiv edge, so the first pump pulse follows the second fdiv edge.
    closed = DECK_CLOSURE
    model, fit = model_errors(corner, band, result, errors[closed], errors.size - closed + COMPARISON_MARGIN,
                              comparison_blocks, comparison_binary)
    side.shutdown()
    decks.shutdown()
    agreement = loop_measure.agreement_pct(errors[closed:], model)

    # PRESET ERROR
    # In lock the accumulator sits off the found count by the preset's error and by what the vprop that the
    # PFD and pump hold is worth, which the fitted Kvco_p gives
    last = data["time"] > end - 40e-9
    held = float(np.mean(data["v(xdut.vprop)"][last])) - result["vprop_rest"]
    preset_alone = (accumulator_end - result["found"]) * result["unit_hz"] - fit["fit_kvco_hz_per_v"] * held

    print(f"preset band coarse {band['coarse']} fine {band['fine']}, units {result['units']} + "
          f"{result['fraction']:.3f}, unit {result['unit_hz'] / 1e6:.2f} MHz, accumulator start "
          f"{result['accumulator']:.4f}, {method} at {tmax * 1e12:g} ps", file=sys.stderr)
    print(f"phase errors (ps): {' '.join(f'{e * 1e12:.1f}' for e in errors)}", file=sys.stderr)
    print(f"model phase errors from the deck's edge {closed} (ps): "
          f"{' '.join(f'{e * 1e12:.1f}' for e in model[:errors.size - closed])}", file=sys.stderr)
    ngspice.report({
        "phase_error_ps": loop_measure.final_error(errors, JUDGED_CYCLES) * 1e12,
        "agree_error_pct": agreement,
        "model_kvco_mhz_per_v": fit["fit_kvco_hz_per_v"] / 1e6,
        "initial_error_ps": abs(errors[0]) * 1e12,
        "count_errors": miscounts,
        "power_mw": power * 1e3,
        "vcm_v": bias["vcm"],
        "preset_coarse": band["coarse"],
        "preset_fine": band["fine"],
        "preset_units": result["found"],
        "unit_mhz": result["unit_hz"] / 1e6,
        "accumulator_start": result["accumulator"],
        "accumulator_end": accumulator_end,
        "accumulator_lock": result["found"],
        "preset_error_mhz": abs(accumulator_end - result["found"]) * result["unit_hz"] / 1e6,
        "lock_vprop_offset_mv": held * 1e3,
        "preset_error_alone_mhz": preset_alone / 1e6,
        "fdiv_periods": counts.size,
        "buffer_delay_ps": result["buffer_delay"] * 1e12,
        "transistors": count,
        "logic_steps_ahead": result["ahead"],
        "deck_retries": retries,
        "numerics_level": level,
        "step_ceiling_ps": tmax * 1e12,
        "cpu_min": ngspice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"loop bench: {error}")
