import concurrent.futures
import math
import os
import sys

import numpy as np

from bench import ngspice, noise, ring, waves
from bench import vco_measure as measure
from bench.ngspice import BenchError
from bench.ring import VCM, Codes
from model.run import F_REF, RAMP_RATIOS, RATIOS, band_frequency

LOW, HIGH = 5.0e9, 6.5e9
CENTRE = math.sqrt(LOW * HIGH)
TARGETS = (5.0e9, 5.5e9, 6.0e9, 6.5e9)
KVCO_TARGETS = (5.0e9, 6.0e9, 6.5e9)
SWEEP = np.round(np.linspace(0.15, 0.55, 9), 3)
TOP = 63
COLD, HOT = -40.0, 125.0
STEP_DELAY = 20e-9
DIVIDER = ring.DIVIDER
TUNE_POINTS = np.round(DIVIDER * np.linspace(0.15, 0.55, 21), 4)

# MODEL ENTRIES
# The model's band search runs at every ratio and its ramps at three of them
SEARCH_TARGETS = tuple(ratio * F_REF for ratio in RATIOS)
RAMP_TARGETS = tuple(ratio * F_REF for ratio in RAMP_RATIOS)
# The logic counts fdiv edges over 256 reference cycles in each search test, so a count can land one away
# from what the exact frequency gives. A test within 1.5 counts of the target, and a choice between two codes
# whose distances from it differ by less than 2.5 counts, can go either way in the model.
SEARCH_COUNT = 256
UNDECIDED = 1.5 / SEARCH_COUNT
UNDECIDED_CHOICE = 2.5 / SEARCH_COUNT
# period growth of a fine code as a share of fine 0's, and frequency step of a coarse code as a share, for
# the first guess of a band not yet run
FINE_PERIOD_SHARE = 0.024
COARSE_SHARE = 0.12


def coarse_ends(corner):
    """Slowest (fine 15, integral 63) and fastest (fine 0, integral 0) frequency of every coarse code at vcm."""
    ends = {}
    guess = 4.0e9
    for coarse in range(ring.COARSE_CODES):
        slow = ring.measure(corner, Codes(coarse, 15, TOP), None, f"end{coarse}_slow", cycles=8, guess=guess).frequency
        fast = ring.measure(corner, Codes(coarse, 0, 0), None, f"end{coarse}_fast", cycles=8, guess=1.4 * slow).frequency
        ends[coarse] = (fast, slow)
        guess = 1.1 * slow
    return ends


def band_span(corner, coarse, fine, guess):
    top = ring.measure(corner, Codes(coarse, fine, 0), None, f"band{coarse}_{fine}_0", cycles=6, guess=guess)
    bottom = ring.measure(corner, Codes(coarse, fine, TOP), None, f"band{coarse}_{fine}_{TOP}", cycles=6,
                          guess=top.frequency)
    return top.frequency, bottom.frequency


def band_plan(corner):
    """Coarse ends, the band that the search chooses for every target, and the spans measured around them.

    Returns ends {coarse: (fast, slow)}, bands {target: (coarse, fine)} and spans {(coarse, fine): (f at
    integral 0, f at integral 63)}, all at the bias cell's vcm and the corner's temperature.
    """
    ends = coarse_ends(corner)
    centres = {coarse: math.sqrt(fast * slow) for coarse, (fast, slow) in ends.items()}
    spans, bands = {}, {}
    for target in TARGETS:
        coarse = measure.nearest(centres, target)
        bands[target] = (coarse, chosen_band(corner, target, coarse, *ends[coarse], spans))
    return ends, bands, spans


def fine_step(spans, coarse, fine):
    """Fine step at one band in percent, towards the next slower band where it was measured."""
    slower = spans.get((coarse, fine + 1))
    if slower is not None:
        return 100 * (spans[(coarse, fine)][0] / slower[0] - 1)
    return 100 * (spans[(coarse, fine - 1)][0] / spans[(coarse, fine)][0] - 1)


def drift_table(corner, bands, spans, held=None, fitted_start=False):
    """Frequencies at fixed codes at -40 C, the corner's temperature and 125 C, in every band a ramp visits.

    Each target is held at its band's integral count. The ring's change at those codes gives the fine code
    that the loop reaches at either end of the temperature range, and that end band is measured too, at
    integral count 32. The bands in between are taken to drift as their ends do. Spans of every band a
    ramp visits are added to spans, for the carries. Returns the rows {coarse, fine, integ, temp_c, f_hz},
    the drift of each target in percent (the worst of its bands) and the fine codes each target visits. held,
    where given, is filled with each target's run at its held codes and the corner's temperature. fitted_start
    starts new levels and temperatures as ring.fitted_offsets draws them, and runs the spans as the model's.
    """
    rows, drifts, visited, done = [], {}, {}, {}
    temperatures = sorted({COLD, corner.temp, HOT})

    def at(codes, guess):
        if codes not in done:
            done[codes] = {temp: ring.measure(corner, codes, None, f"drift{codes.coarse}_{codes.fine}_{codes.integ}_"
                                              f"{temp:.0f}".replace("-", "m"),
                                              temp=None if temp == corner.temp else temp, guess=guess,
                                              fitted_start=fitted_start)
                           for temp in temperatures}
            rows.extend({"coarse": codes.coarse, "fine": codes.fine, "integ": codes.integ, "temp_c": temp,
                         "f_hz": run.frequency} for temp, run in done[codes].items())
        return {temp: run.frequency for temp, run in done[codes].items()}

    for target, (coarse, fine) in bands.items():
        codes = Codes(coarse, fine, measure.integral_count(target, spans[(coarse, fine)], TOP))
        found = at(codes, target)
        if held is not None:
            held[target] = done[codes][corner.temp]
        worst = measure.drift_span(found.values())
        step = fine_step(spans, coarse, fine)
        reached = [measure.ramp_fine(fine, 100 * (found[temp] / found[corner.temp] - 1), step, ring.FINE_CODES)
                   for temp in (COLD, HOT) if temp != corner.temp]
        for end in set(reached) - {fine}:
            worst = max(worst, measure.drift_span(at(Codes(coarse, end, ring.INTEG_MID), target).values()))
        codes = range(min(reached + [fine]), max(reached + [fine]) + 1)
        for code in codes:
            if fitted_start:
                model_span(corner, spans, coarse, code, target)
            elif (coarse, code) not in spans:
                spans[(coarse, code)] = band_span(corner, coarse, code, target)
        drifts[target] = worst
        visited[target] = (coarse, list(codes))
    return rows, drifts, visited


def unit_drift_rows(corner, rows, spans):
    """Rows at integral counts 0 and 63 for every band of the drift table, at -40 C and 125 C.

    The integral unit does not drift with the band (at slow it shrinks toward -40 C while the band speeds
    up), so the model needs both ends of each band's span at every temperature. The corner temperature's
    values are the spans'.
    """
    measured = {(row["coarse"], row["fine"], row["integ"]) for row in rows}
    extra = []
    for coarse, fine in sorted({(row["coarse"], row["fine"]) for row in rows}):
        for integ, at_corner in zip((0, TOP), model_span(corner, spans, coarse, fine, 6.0e9)):
            if (coarse, fine, integ) in measured:
                continue
            extra.append({"coarse": coarse, "fine": fine, "integ": integ, "temp_c": corner.temp, "f_hz": at_corner})
            for temp in sorted({COLD, HOT} - {corner.temp}):
                name = f"unit{coarse}_{fine}_{integ}_{temp:.0f}".replace("-", "m")
                found = ring.measure(corner, Codes(coarse, fine, integ), None, name, temp=temp, cycles=6,
                                     guess=at_corner, fitted_start=True).frequency
                extra.append({"coarse": coarse, "fine": fine, "integ": integ, "temp_c": temp, "f_hz": found})
    return extra


def chosen_band(corner, target, coarse, fast, slow, spans):
    """Fine band of one coarse code whose integral span has its centre nearest the target, with both neighbours.

    The first guess takes the period as linear in the fine code between the coarse code's ends. Every span
    measured is added to spans, keyed by (coarse, fine).
    """
    periods = np.linspace(1 / fast, 1 / slow, ring.FINE_CODES)
    fine = int(np.abs(periods - 1 / target).argmin())
    while True:
        for code in (fine - 1, fine, fine + 1):
            if 0 <= code < ring.FINE_CODES and (coarse, code) not in spans:
                spans[(coarse, code)] = band_span(corner, coarse, code, 1 / periods[code])
        near = {code: math.sqrt(spans[(coarse, code)][0] * spans[(coarse, code)][1])
                for code in (fine - 1, fine, fine + 1) if (coarse, code) in spans}
        best = measure.nearest(near, target)
        if best == fine:
            return fine
        fine = best


def code_figures(name, codes):
    return {f"{name}_coarse": codes.coarse, f"{name}_fine": codes.fine, f"{name}_integ": codes.integ}


def tuning_curve(corner, codes, guess, fitted_start=False):
    return [ring.measure(corner, codes, vprop, f"kvco{codes.coarse}_{codes.fine}_{k}", guess=guess,
                         fitted_start=fitted_start)
            for k, vprop in enumerate(SWEEP)]


def average_capacitances(corner):
    """C_av of the split varactor and of an all-RVT one of equal fins at each tuning voltage, and both C(V).

    Every node is ramped from 0 to vdd in 1 ns through 100 Ohm, slowly enough to be quasi-static, and the
    charge that flowed in is divided by vdd. The tuning terminal spans what the divider in ring_vco gives
    for vprop from 0.15 to 0.55 V.
    """
    total = measure.fins(corner.netlist.read_text(), "varactor_split")
    lines = ["* RAMP", "Vramp ramp 0 pwl(0 0 100p 0 1.1n {vdd} 1.4n {vdd})", ""]
    for k, tune in enumerate(TUNE_POINTS):
        lines += [f"Vtune{k} tune{k} 0 {tune}",
                  f"Vsense_split{k} ramp feed_split{k} 0", f"Rsplit{k} feed_split{k} node_split{k} 100",
                  f"Xsplit{k} node_split{k} tune{k} varactor_split",
                  f"Vsense_rvt{k} ramp feed_rvt{k} 0", f"Rrvt{k} feed_rvt{k} node_rvt{k} 100",
                  f"Nrvt{k} node_rvt{k} tune{k} node_rvt{k} node_rvt{k} pmos_rvt l=20n nfin={total}"]
    probes = " ".join(f"i(vsense_split{k}) i(vsense_rvt{k})" for k in range(len(TUNE_POINTS)))
    lines += ["", ".options method=trap", ".control", "tran 2p 1.4n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata cav.txt v(ramp) {probes}", ".endc"]
    ngspice.run(corner, "cav", "\n".join(lines) + "\n")
    data = waves.read(corner.folder / "cav.txt")
    columns = {}
    for k in range(len(TUNE_POINTS)):
        for name in ("split", "rvt"):
            column = f"i(vsense_{name}{k})"
            if column not in data:
                raise BenchError(f"cav deck: no column {column}")
            columns[(name, k)] = data[column]
    split = np.array([measure.average_capacitance(data["time"], data["v(ramp)"], columns[("split", k)])
                      for k in range(len(TUNE_POINTS))])
    reference = np.array([measure.average_capacitance(data["time"], data["v(ramp)"], columns[("rvt", k)])
                          for k in range(len(TUNE_POINTS))])
    ramp = data["time"] <= 1.1e-9
    cv = {name: measure.cv_curve(data["time"][ramp], data["v(ramp)"][ramp], columns[(name, 0)][ramp])
              for name in ("split", "rvt")}
    return split, reference, cv


def write_capacitances(path, split, reference, cv):
    """C_av of both varactors at every tuning voltage, and both C(V) at the lowest, for bench/plot_varactor.py."""
    with open(path, "w") as table:
        table.write("kind,volts,split_f,rvt_f\n")
        for tune, value, single in zip(TUNE_POINTS, split, reference):
            table.write(f"cav,{tune:.4f},{value:.6e},{single:.6e}\n")
        for node, value, single in zip(cv["split"][0], cv["split"][1], cv["rvt"][1]):
            table.write(f"cv,{node:.4f},{value:.6e},{single:.6e}\n")


def logic_search(target, probe, bits, rising):
    """One binary search of the logic for a target: the code it ends on, the codes it can end on, and every
    code it can test.

    The logic tests from the top bit down and keeps a bit where the test passes, that is where the ring is
    at or below the target for a code that speeds it up (rising) or at or above it for one that slows it
    down. It then ends on the nearer of the last passing and the last failing test, the failing one being
    the passing code plus one. Without a passing test it ends on code 0, which it never tested. probe(code)
    gives the frequency at a code. A test within UNDECIDED of the target is followed both ways, a choice
    within UNDECIDED_CHOICE can end on either code, and only the exact comparisons give the code it ends on.
    """
    tested = set()

    def follow(code, bit, passed, failed, exact):
        if not bit:
            if passed is None or failed is None:
                return [(code, exact)]
            gap = abs(failed - target) - abs(passed - target)
            chosen = code + 1 if gap < 0 else code
            if abs(gap) < UNDECIDED_CHOICE * target:
                return [(chosen, exact), (2 * code + 1 - chosen, False)]
            return [(chosen, exact)]
        test = code | bit
        frequency = probe(test)
        if not (math.isfinite(frequency) and frequency > 0):
            raise BenchError(f"the search test at code {test} gives no frequency: {frequency!r}")
        tested.add(test)
        passes = (frequency <= target) == rising
        ends = []
        for outcome in (passes, not passes) if abs(frequency / target - 1) < UNDECIDED else (passes,):
            if outcome:
                ends += follow(test, bit >> 1, frequency, failed, exact and outcome == passes)
            else:
                ends += follow(code, bit >> 1, passed, frequency, exact and outcome == passes)
        return ends

    ends = follow(0, 1 << (bits - 1), None, None, True)
    return next(code for code, exact in ends if exact), sorted({code for code, _ in ends}), sorted(tested)


def span_guess(spans, coarse, fine, default):
    """First guess of a band's frequency at integral 0 from the nearest band measured: its period grows by
    FINE_PERIOD_SHARE of fine 0's a fine code, and a coarse code moves the frequency by COARSE_SHARE."""
    same = [key[1] for key in spans if key[0] == coarse]
    if same:
        near = min(same, key=lambda code: abs(code - fine))
        return spans[(coarse, near)][0] * (1 + FINE_PERIOD_SHARE * near) / (1 + FINE_PERIOD_SHARE * fine)
    others = [key for key in spans if key[1] == fine]
    if others:
        near = min(others, key=lambda key: abs(key[0] - coarse))
        return spans[near][0] * (1 + COARSE_SHARE * (coarse - near[0]))
    return default


def model_span(corner, spans, coarse, fine, default):
    """Span of one band for the model's table, run once and kept in spans."""
    if (coarse, fine) not in spans:
        guess = span_guess(spans, coarse, fine, default)
        top = ring.measure(corner, Codes(coarse, fine, 0), None, f"band{coarse}_{fine}_0", cycles=6, guess=guess,
                           fitted_start=True)
        bottom = ring.measure(corner, Codes(coarse, fine, TOP), None, f"band{coarse}_{fine}_{TOP}", cycles=6,
                              guess=top.frequency, fitted_start=True)
        spans[(coarse, fine)] = (top.frequency, bottom.frequency)
    return spans[(coarse, fine)]


def search_bands(corner, spans, targets=SEARCH_TARGETS):
    """Band that the logic's search chooses for every target, with every band that the search can test.

    Coarse is searched at fine 8 and then fine within the coarse code chosen, each at integral 32, where the
    model draws the band straight in period between its span's ends. Where the coarse search can end on
    either of two codes, the fine search is followed in both. Every band measured, and every band that a
    search can end on, is added to spans.
    """
    def mid(coarse, fine, target):
        return band_frequency(model_span(corner, spans, coarse, fine, target), ring.INTEG_MID)

    bands = {}
    for target in targets:
        coarse, coarse_ends, _ = logic_search(target, lambda code: mid(code, ring.FINE_MID, target), 3, True)
        for each in coarse_ends:
            fine, fine_ends, _ = logic_search(target, lambda code: mid(each, code, target), 4, False)
            for end in fine_ends:
                model_span(corner, spans, each, end, target)
            if each == coarse:
                bands[target] = (coarse, fine)
    return bands


def ring_entries(corner):
    """The ring's entries of blocks.json at this corner, ring.* without the prefix, in SI units.

    Bands are those that the logic's band search can test at every ratio and those that the ramps from the
    ramp ratios' targets can reach, at the bias cell's vcm and the corner's temperature, with the drift of the
    ramps' bands. Carries are taken between neighbouring fine codes among them. Kvco is taken in the band
    chosen for 6.0 GHz at its integral count: through the divider by a step from 0.30 to 0.40 V read 20 ns
    later, along nine vprop points, and statically from the noise bench's gains deck at vcm plus and minus
    20 mV, which runs in a side thread beside the ring runs and whose results the noise entries reuse. The
    ring's power is that of the drift table's run at those codes and the corner's temperature where 6.0 GHz
    is a ramp target.
    """
    spans = {}
    bands = search_bands(corner, spans)
    coarse, fine = bands[6.0e9]
    codes = Codes(coarse, fine, measure.integral_count(6.0e9, spans[(coarse, fine)], TOP))
    with concurrent.futures.ThreadPoolExecutor(1) as side:
        found = side.submit(noise.measured, corner, codes)
        held = {}
        drift_rows, _, _ = drift_table(corner, {target: bands[target] for target in RAMP_TARGETS}, spans, held,
                                       fitted_start=True)
        drift_rows += unit_drift_rows(corner, drift_rows, spans)
        # the curve first, so that the step starts from the divider's offsets learnt at 0.30 V
        curve = tuning_curve(corner, codes, 6.0e9, fitted_start=True)
        step = ring.step_response(corner, codes, 0.3, 0.4, STEP_DELAY, "entries_kvco_loop", guess=6.0e9)
        at_vcm = held.get(6.0e9) or ring.measure(corner, codes, None, "entries_vcm", guess=6.0e9, fitted_start=True)
        static = found.result()["readings"]["kvco_hz_per_v"]
    carries = [{"coarse": band[0], "fine_from": band[1], "fine_to": band[1] + 1,
                "step_codes": measure.carry_step(spans[band], spans[(band[0], band[1] + 1)], TOP)}
               for band in sorted(spans) if (band[0], band[1] + 1) in spans]
    fast, slow = spans[(coarse, fine)]
    named = {"coarse": codes.coarse, "fine": codes.fine, "integ": codes.integ}
    return {
        "bands": [{"coarse": band[0], "fine": band[1], "f_integ0_hz": span[0], "f_integ63_hz": span[1],
                   "temp_c": corner.temp} for band, span in sorted(spans.items())],
        "unit_hz": (fast - slow) / TOP,
        "fine_step_hz": carries,
        "kvco_static_hz_per_v": {"value": static, **named},
        "kvco_loop_hz_per_v": {"value": measure.loop_gain(*step), **named},
        "kvco_points": [[run.vprop, run.frequency] for run in curve],
        "drift": drift_rows,
        "power_w": at_vcm.ring_power,
    }


def drift_figures(ends, bands, drift_rows, drifts):
    """Figures of the drift rule from the band plan and the drift table.

    drift_pct is the highest over the lowest frequency at fixed codes among -40 C, the corner's temperature and
    125 C, less 1, worst of the bands that the ramps from each target visit, with the bias cell in place.
    drift_margin_pct is the fine range (fine 0 with integral 0 over fine 15 with integral 63, less 1) less the
    larger coarse step to a neighbour's centre less twice the drift, worst target.
    """
    missing = sorted(set(bands) - set(drifts))
    if missing:
        raise BenchError(f"no drift for the targets {', '.join(f'{target / 1e9:g} GHz' for target in missing)}")
    by_codes = {}
    for row in drift_rows:
        by_codes.setdefault(Codes(row["coarse"], row["fine"], row["integ"]), []).append(row["f_hz"])
    figures = {}
    where, value = measure.worst({codes: measure.drift_span(found) for codes, found in by_codes.items()})
    figures["drift_pct"] = value
    figures.update(code_figures("drift", where))
    centres = {coarse: math.sqrt(fast * slow) for coarse, (fast, slow) in ends.items()}
    margins = {}
    for target, (coarse, fine) in bands.items():
        margins[target] = measure.drift_margin(measure.fine_range(*ends[coarse]), measure.coarse_step(centres, coarse),
                                               drifts[target])
        figures[f"drift_{target / 1e6:.0f}_pct"] = drifts[target]
        figures[f"drift_margin_{target / 1e6:.0f}_pct"] = margins[target]
    where, value = measure.least(margins)
    figures["drift_margin_pct"] = value
    figures["drift_margin_coarse"], figures["drift_margin_fine"] = bands[where]
    figures["fine_range_pct"] = measure.fine_range(*ends[bands[where][0]])
    figures["coarse_step_pct"] = measure.coarse_step(centres, bands[where][0])
    return figures


def drift_part(corner, ends, bands, spans, figures):
    """Runs the drift table for the bands of the band plan and adds the drift rule's figures to figures.

    Returns the table's rows and the notes on the fine codes that the ramps visit.
    """
    drift_rows, drifts, visited = drift_table(corner, bands, spans)
    figures.update(drift_figures(ends, bands, drift_rows, drifts))
    notes = [f"ramps from {target / 1e9:.1f} GHz visit coarse {coarse} fine {codes[0]} to {codes[-1]}"
             for target, (coarse, codes) in visited.items()]
    return drift_rows, notes


def drift_main(corner):
    """The drift rule alone: the band plan at the corner's temperature and the drift table, nothing else."""
    figures = {}
    ends, bands, spans = band_plan(corner)
    for target in TARGETS:
        figures[f"coarse_{target / 1e6:.0f}"] = bands[target][0]
        figures[f"fine_{target / 1e6:.0f}"] = bands[target][1]
    _, notes = drift_part(corner, ends, bands, spans, figures)
    figures["ring_runs"] = ring.runs
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)
    for note in notes:
        print(note)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--drift"]):
        raise BenchError(f"the oscillator bench takes no option but --drift, not {' '.join(argv)}")
    corner = ngspice.Corner.from_env()
    if argv:
        return drift_main(corner)
    figures, failures, notes = {}, [], []

    # BAND MAP
    ends, bands, spans = band_plan(corner)
    # f_low_ghz, f_high_ghz: ends of the stretch around 5.7 GHz that the coarse codes cover without a gap at
    # vprop = vcm, each coarse code reaching from fine 15 with integral 63 up to fine 0 with integral 0
    low, high = measure.covered_range([(slow, fast) for fast, slow in ends.values()], CENTRE)
    figures["f_low_ghz"] = low / 1e9
    figures["f_high_ghz"] = high / 1e9

    # band search: the coarse code whose centre is nearest the target, then the fine band nearest it
    centres = {coarse: math.sqrt(fast * slow) for coarse, (fast, slow) in ends.items()}
    for target in TARGETS:
        figures[f"coarse_{target / 1e6:.0f}"] = bands[target][0]
        figures[f"fine_{target / 1e6:.0f}"] = bands[target][1]
    # the step from fine 7 to 8 moves every bit, so it is measured in every coarse code in use
    for coarse in sorted({coarse for coarse, _ in bands.values()}):
        for fine in (7, 8):
            if (coarse, fine) not in spans:
                spans[(coarse, fine)] = band_span(corner, coarse, fine, centres[coarse])

    # integ_unit_mhz: (f at integral 0 - f at integral 63) / 63 in the band chosen for 6.0 GHz
    # fine_step_pct: f at integral 0 of that band over that of the next slower fine code, less 1
    # (of the next faster one over it where the band is fine 15)
    coarse, fine = bands[6.0e9]
    figures["integ_unit_mhz"] = (spans[(coarse, fine)][0] - spans[(coarse, fine)][1]) / TOP / 1e6
    figures["fine_step_pct"] = fine_step(spans, coarse, fine)

    # overlap_pct: least overlap between adjacent fine bands whose integral spans (integral 0 to 63 at vcm)
    # both meet 5.0 to 6.5 GHz, over the narrower span, among the bands measured: each chosen band with its
    # two neighbours, and fine 7 with fine 8, in every coarse code chosen
    overlaps = measure.band_overlap(spans, LOW, HIGH)
    where, overlap = measure.least(overlaps)
    figures["overlap_pct"] = overlap
    notes.append(f"least overlap between coarse {where[0]} fine {where[1]} and fine {where[1] + 1}, "
                 f"{len(overlaps)} pairs of {len(spans)} bands")

    # carry_spread_codes: largest minus smallest step between neighbouring fine bands among those measured
    # (each chosen band with its neighbours, and fine 7 to 8), in integral codes, worst coarse code in use
    figures["carry_spread_coarse"], figures["carry_spread_codes"] = measure.carry_spread(spans, TOP)

    # KVCO
    # kvco_ratio: largest over smallest df/dvprop between neighbouring points of nine vprop points, 0.15 to
    # 0.55 V, worst of the bands chosen for 5.0, 6.0 and 6.5 GHz at integral code 32
    ratios, curves = {}, {}
    for target in KVCO_TARGETS:
        codes = Codes(*bands[target], ring.INTEG_MID)
        curves[target] = tuning_curve(corner, codes, target)
        frequencies = [run.frequency for run in curves[target]]
        try:
            ratios[target] = measure.kvco_ratio(SWEEP, frequencies)
        except BenchError as error:
            failures.append(f"kvco_ratio at {target / 1e9:.1f} GHz: {error}")
    if ratios:
        where, value = measure.worst(ratios)
        figures["kvco_ratio"] = value
        figures.update(code_figures("kvco_ratio", curves[where][0].codes))
    for target, value in ratios.items():
        figures[f"kvco_ratio_{target / 1e6:.0f}"] = value
        figures.update(code_figures(f"kvco_ratio_{target / 1e6:.0f}", curves[target][0].codes))

    # kvco_mhz_per_v: central slope at vcm (0.30 to 0.40 V) in the band chosen for 6.0 GHz, integral 32
    middle = {round(run.vprop, 3): run for run in curves[6.0e9]}
    figures["kvco_mhz_per_v"] = (middle[0.4].frequency - middle[0.3].frequency) / 0.1 / 1e6
    figures.update(code_figures("kvco", middle[0.4].codes))
    # kvco_loop_mhz_per_v: the same codes, vprop stepped from 0.30 to 0.40 V and read 20 ns later, through
    # the divider's capacitive ratio as the loop sees it
    step = ring.step_response(corner, middle[0.4].codes, 0.3, 0.4, STEP_DELAY, "kvco_loop", guess=6.0e9)
    figures["kvco_loop_mhz_per_v"] = measure.loop_gain(*step) / 1e6
    figures.update(code_figures("kvco_loop", middle[0.4].codes))
    at_vcm = middle[VCM]
    figures["f_6000_ghz"] = at_vcm.frequency / 1e9
    figures["ring_power_mw"] = at_vcm.ring_power * 1e3

    # duty_error_pct: |duty - 50%| at clk_out in the band chosen for 6.0 GHz, integral 32, vprop = vcm
    figures["duty_error_pct"] = abs(at_vcm.duty - 0.5) * 100
    # clk_edge_ps: the slower of the mean 20/80 rise and fall times at clk_out into 50 fF, same run
    figures["clk_edge_ps"] = at_vcm.edge * 1e12

    # DRIFT
    drift_rows, drift_notes = drift_part(corner, ends, bands, spans, figures)
    notes += drift_notes

    # VARACTOR
    # slope_ratio: peak |dC_av/dV| of the split varactor over that of an all-RVT varactor of equal fins, C_av
    # being the charge taken over a 0 to vdd swing of the node divided by vdd, at 21 tuning voltages that
    # the divider gives for vprop from 0.15 to 0.55 V
    split, reference, cv = average_capacitances(corner)
    figures["slope_ratio"] = measure.slope_ratio(TUNE_POINTS, split, reference)
    figures["cav_split_ff"] = float(split[np.abs(TUNE_POINTS - DIVIDER * VCM).argmin()]) * 1e15
    # cv_slope_ratio: the same ratio for the small-signal C(V) of one sweep, in 20 mV steps of node voltage
    figures["cv_slope_ratio"] = measure.slope_ratio(cv["split"][0], cv["split"][1], cv["rvt"][1])
    write_capacitances(corner.folder / "varactor.csv", split, reference, cv)

    # TUNING DATA
    # kept in the run folder for bench/plot_tuning.py
    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("kind,coarse,fine,integ,vprop,frequency_hz,temp_c\n")
        vcm = ring.bias_point(corner)["vcm"]
        for coarse, (fast, slow) in ends.items():
            table.write(f"end,{coarse},0,0,{vcm:.4f},{fast:.6e},{corner.temp:g}\n"
                        f"end,{coarse},15,{TOP},{vcm:.4f},{slow:.6e},{corner.temp:g}\n")
        for (coarse, fine), (fast, slow) in sorted(spans.items()):
            table.write(f"band,{coarse},{fine},0,{vcm:.4f},{fast:.6e},{corner.temp:g}\n"
                        f"band,{coarse},{fine},{TOP},{vcm:.4f},{slow:.6e},{corner.temp:g}\n")
        for curve in curves.values():
            for run in curve:
                codes = run.codes
                table.write(f"kvco,{codes.coarse},{codes.fine},{codes.integ},{run.vprop},{run.frequency:.6e},"
                            f"{corner.temp:g}\n")
        for row in drift_rows:
            vcm = ring.bias_point(corner, None if row["temp_c"] == corner.temp else row["temp_c"])["vcm"]
            table.write(f"drift,{row['coarse']},{row['fine']},{row['integ']},{vcm:.4f},{row['f_hz']:.6e},"
                        f"{row['temp_c']:g}\n")

    figures["ring_runs"] = ring.runs
    figures["cpu_s"] = os.times().children_user + os.times().children_system
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)
    for note in notes:
        print(note)
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAILED {error}")
        sys.exit(1)
