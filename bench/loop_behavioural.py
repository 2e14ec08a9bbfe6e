import math
import sys

import numpy as np

from bench import behavioural_fit, cosim, loop, loop_measure, ngspice, ring, waves
from bench.ngspice import ROOT, BenchError

# The excess phase is counted against the locked carrier, so that it stays under a cycle
NOMINAL = loop.RATIO * loop.REFERENCE

# fdiv starts high and first rises 18 oscillator cycles in (3 ns), well clear of the operating point
FIRST_EDGE = 0.75 * loop.RATIO
DIVIDED_EDGE = 20e-12

# The start run releases the reference here, and times it to ref_clk
PROBE_EDGE = 0.5e-9

KVCO_DELTA = 0.05
UNIT_COUNTS = (-2, 3)

CODE_NETS = ([f"coarse{k}" for k in range(3)] + [f"fine{k}" for k in range(4)] + [f"integ{k}" for k in range(64)]
             + [f"icp{k}" for k in range(4)] + ["pump_en", "pump_cal", "ratio0", "ratio1", "div_rst", "pfd_rst"])
LOCAL_NETS = ["ref_in", "ref_b", "ref_clk", "fdiv", "bb_late", "vcm", "ibias", "vstn", "up", "upb", "dn", "dnb", "vprop"]


def deck(oscillator, drivers, vdd, ref_delay, stop, step, probes, analysis="tran", nodeset=()):
    """Transistor bias, reference buffer, PFD, pump and BBPD around the behavioural oscillator and dividers,
    with the bias cell's .nodeset lines."""
    lines = [
        "* SUPPLY", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
        "* REFERENCE",
        "* pad buffer output: 20 ps edges through 1 kOhm",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p {0.5 / loop.REFERENCE - 20e-12:.6g} "
        f"{1 / loop.REFERENCE:.6g})",
        "Rref ref_source ref_in 1k", "",
        "* REFERENCE BUFFER",
        "Xref_in vss vdd ref_in ref_b INVx2_ASAP7_75t_R",
        "Xref_out vss vdd ref_b ref_clk INVx4_ASAP7_75t_R", "",
        "* BIAS AND PROPORTIONAL PATH",
        "Xbias vdd vss vcm ibias vstn bias",
        "Xpfd vdd vss ref_clk fdiv up upb dn dnb pfd_rst pfd",
        "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
        "Xbbpd vdd vss ref_clk fdiv bb_late bbpd", "",
        oscillator, "",
        "* CODE DRIVERS", drivers, "",
        "* WIRE LOAD",
        *(f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}" for net in LOCAL_NETS + CODE_NETS), "",
        *nodeset,
        "* 100 MOhm from every node to ground lets the operating point converge with the varactor and",
        "* latch nodes that have no DC path",
        ".options method=trap rshunt=1e8",
        ".options klu", "",
        ".control",
    ]
    if analysis == "op":
        lines += ["op"] + [f"let {net}_level = v({net})" for net in ("vcm", "vprop", "vtune")]
        lines.append("print vcm_level vprop_level vtune_level")
    else:
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  "let isupply = i(vdd)",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata {wave} " + " ".join(probes)]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def operating_point(corner, load):
    """vcm, vprop and vtune at rest, pump off and fdiv held low, with the ring's divider and varactors on vprop."""
    held = "\n".join(["* DIVIDED CLOCK HELD LOW", "Rdivided fdiv vss 1k", "", "* PROPORTIONAL VARACTORS", *load])
    body = deck(held, loop.fixed_codes(0, 8, 32, 0), corner.vdd, 1e-6, 0, 0, [], "op", ring.bias_start(corner))
    values = ngspice.values(ngspice.run(corner, "behavioural_op", body))
    missing = [net for net in ("vcm", "vprop", "vtune") if f"{net}_level" not in values]
    if missing:
        raise BenchError(f"the operating point gave no level for {', '.join(missing)}")
    return {net: values[f"{net}_level"] for net in ("vcm", "vprop", "vtune")}


def node(vprop):
    """vprop at the ring's node for a source at vprop, less the drop of the ring's divider current in R."""
    return vprop * 2 * ring.DIVIDER_OHMS / (2 * ring.DIVIDER_OHMS + ring.LOOP_OHMS)


def start_run(corner, oscillator, codes):
    """Delay of the reference buffers, from a short run with the pump off."""
    probes = ["v(ref_clk)"]
    body = deck(oscillator, loop.fixed_codes(*codes, 0), corner.vdd, PROBE_EDGE, PROBE_EDGE + 0.3e-9, loop.STEP, probes,
                nodeset=ring.bias_start(corner))
    wave = corner.folder / "behavioural_start.txt"
    ngspice.run(corner, "behavioural_start", body.replace("{wave}", wave.name))
    data = waves.read(wave)
    buffered = waves.crossings(data["time"], data["v(ref_clk)"], corner.vdd / 2)
    if buffered.size == 0:
        raise BenchError("the reference never reached ref_clk in the start run")
    return buffered[0] - PROBE_EDGE


def newest_wave(corner, name):
    """Wave of ring.measure's last run under name, which repeats a lost run under name_fine."""
    found = [path for path in (corner.folder / f"{name}.txt", corner.folder / f"{name}_fine.txt") if path.exists()]
    if not found:
        raise BenchError(f"ring run {name} left no wave")
    return waves.read(max(found, key=lambda path: path.stat().st_mtime))


def ring_fit(corner, vcm):
    """Band as the loop bench finds it, then integral counts and vprop points about it in ring runs."""
    band = ring.find_codes(corner, loop.TARGET, vprop=vcm, name="behavioural_find")
    coarse, fine, u0 = band["coarse"], band["fine"], band["integ"]
    points = [(u0, node(vcm), band["f_at_integ"]), (u0 + 1, node(vcm), band["f_at_next"])]

    # unit
    for offset in UNIT_COUNTS:
        count = u0 + offset
        if 0 <= count <= ring.INTEG_UNITS:
            points.append((count, node(vcm), ring.frequency(corner, coarse, fine, count, vcm,
                                                            name=f"behavioural_units{count}")))

    # kvco
    codes = ring.Codes(coarse, fine, u0)
    for side, vprop in (("low", vcm - KVCO_DELTA), ("high", vcm + KVCO_DELTA)):
        points.append((u0, node(vprop), ring.measure(corner, codes, vprop, f"behavioural_kvco_{side}").frequency))

    # ring node shape
    centre = ring.measure(corner, codes, vcm, "behavioural_shape")
    data = newest_wave(corner, "behavioural_shape")
    keep = data["time"] > 3 / centre.frequency
    shape = behavioural_fit.clock_shape(data["time"][keep], data["v(p1)"][keep], centre.frequency)

    table = corner.folder / "behavioural_points.txt"
    behavioural_fit.write_points(table, points)
    fit = behavioural_fit.fit(behavioural_fit.read_points(table), vcm, u0)
    return band, fit, shape


def main():
    corner = ngspice.Corner.from_env()

    # FIT
    load = behavioural_fit.proportional_load((ROOT / "spice" / "ring_vco.sp").read_text())
    rest = operating_point(corner, load)
    vcm = rest["vcm"]
    band, fit, shape = ring_fit(corner, vcm)

    # The node shunts of the deck pull vtune a little below half of vprop, so the model divides by the
    # deck's own ratio at rest and reads vprop as the ring bench set it.
    divider = rest["vtune"] / rest["vprop"]
    found = fit.u0 + (fit.frequency(fit.u0, rest["vprop"]) - loop.TARGET) / fit.unit
    if not 0 <= found < 63:
        raise BenchError(f"the fitted lock point {found:.2f} lies outside the integral bank")

    # PRESETS
    offset = loop.ACCUMULATOR_OFFSET
    accumulator = found + offset if found + offset < 63 else found - offset
    accumulator = round(accumulator * 2 ** cosim.FRACTION) / 2 ** cosim.FRACTION
    preset = cosim.Preset(coarse=band["coarse"], fine=band["fine"], accumulator=accumulator, icp=loop.ICP_TRIM,
                          ki_shift=loop.KI_SHIFT, ratio=loop.RATIO // 2 - 10, release_ps=0)

    # START
    oscillator = behavioural_fit.netlist(fit, corner.vdd, loop.RATIO, NOMINAL, divider, load, shape,
                                         DIVIDED_EDGE, FIRST_EDGE)
    units = math.floor(accumulator)
    buffer_delay = start_run(corner, oscillator, (band["coarse"], band["fine"], units))

    # FIRST DIVIDED EDGE
    # Until the first reference edge the logic holds the preset count and the pump is idle, so the
    # oscillator runs at a known frequency and the first fdiv edge is placed without a run.
    first = FIRST_EDGE / fit.frequency(units, rest["vprop"])
    ref_delay = first - loop.START_ERROR - buffer_delay

    # LOOP
    stop = first + loop.RUN + 0.5 / loop.REFERENCE
    probes = ["v(ref_clk)", "v(fdiv)", "v(vprop)", "v(vtune)", "v(phase)", "isupply"]
    release = max(ref_delay - 0.25 / loop.REFERENCE, 0.1e-9)
    drivers = cosim.netlist(corner.folder, preset, corner.vdd) + loop.pfd_reset(release)
    body = deck(oscillator, drivers, corner.vdd, ref_delay, stop, loop.STEP, probes, nodeset=ring.bias_start(corner))
    wave = corner.folder / "behavioural_run.txt"
    log = ngspice.run(corner, "behavioural_run", body.replace("{wave}", wave.name))
    data = waves.read(wave)
    trace = cosim.read_run(corner.folder, log)
    ahead = cosim.steps_ahead(log)

    # MEASURE
    ref_edges = waves.crossings(data["time"], data["v(ref_clk)"], corner.vdd / 2)
    div_edges = waves.crossings(data["time"], data["v(fdiv)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > first - 0.5 / loop.REFERENCE]
    _, errors = loop_measure.phase_errors(ref_edges, div_edges, 1 / loop.REFERENCE)
    end = data["time"][-1]
    power = loop_measure.supply_power(data["time"], data["isupply"], corner.vdd, end - 40e-9, end)
    settled = trace["time"] > trace["time"][-1] - 40e-9

    print(f"rest vcm {vcm:.5f} V, vprop {rest['vprop']:.5f} V, vtune {rest['vtune']:.5f} V", file=sys.stderr)
    print(f"band coarse {band['coarse']} fine {band['fine']}, fit f0 {fit.f0 / 1e9:.5f} GHz at {fit.u0:g} units, "
          f"kvco {fit.kvco / 1e6:.1f} MHz/V, unit {fit.unit / 1e6:.3f} MHz, residual {fit.residual / 1e6:.3f} MHz, "
          f"ring node {shape[0]:.3f} to {shape[1]:.3f} V with {shape[2] * 1e12:.1f} ps edges", file=sys.stderr)
    early = (data["time"] > 1e-9) & (data["time"] < first - 0.1e-9)
    print(f"vtune before the first reference edge {(np.mean(data['v(vtune)'][early]) - rest['vtune']) * 1e3:+.2f} mV "
          f"from rest", file=sys.stderr)
    print(f"phase errors (ps): {' '.join(f'{e * 1e12:.1f}' for e in errors)}", file=sys.stderr)
    ngspice.report({
        "phase_error_ps": loop_measure.final_error(errors, loop.JUDGED_CYCLES) * 1e12,
        "initial_error_ps": abs(errors[0]) * 1e12,
        "power_mw": power * 1e3,
        "vcm_v": vcm,
        "preset_coarse": band["coarse"],
        "preset_fine": band["fine"],
        "accumulator_start": accumulator,
        "accumulator_end": float(np.mean(trace["accumulator"][settled])),
        "accumulator_lock": found,
        "kvco_mhz_per_v": fit.kvco / 1e6,
        "unit_mhz": fit.unit / 1e6,
        "f0_ghz": fit.f0 / 1e9,
        "fit_residual_mhz": fit.residual / 1e6,
        "ring_edge_ps": shape[2] * 1e12,
        "buffer_delay_ps": buffer_delay * 1e12,
        "logic_steps_ahead": ahead,
        "cpu_min": ngspice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"behavioural loop bench: {error}")
