import concurrent.futures
import dataclasses
import sys

import numpy as np

from bench import behavioural_fit, ngspice, pump_measure, ring, ring_shape, waves
from bench.ngspice import ROOT, BenchError

F_REF = 250e6
PERIOD = 1 / F_REF
EDGE = 20e-12
SEEDS = 8  # CI's count; the mismatch run sets ANKTUNE_SEEDS
MISMATCH_CELLS = ("pfd", "charge_pump", "bbpd", "bias")
# A search deck holds the nominal BBPD and at most this many seeds, as in CI's run
SEARCH_GROUP = 8
# the trim code of the loop run, at which the lock runs, the spur and the figures named for it are taken
LOOP_CODE = 8
VPROP_LEVELS = (0.15, 0.25, 0.35, 0.45, 0.55)
# the bracket is of the fdiv source's delay, and holds the skew of the two clock chains too
SEARCH_LOW, SEARCH_HIGH, SEARCH_RESOLUTION = -60e-12, 60e-12, 0.05e-12
SEARCH_EDGE = 0.1e-9
SEARCH_READ = 0.45e-9
LOCK_CYCLES = 5
RIPPLE_PERIODS = 2

# PFD-pump balance: first probe this far past the BBPD's balance, then secant steps
BALANCE_PROBE = 10e-12
BALANCE_STEPS = 2

# The ring run whose node shapes drive the lock deck's varactors is at the band that holds this frequency,
# and its first periods are start-up
RING_TARGET = 6.0e9
RING_NODES = ("p1", "p2", "p3")
RING_SKIP = 3
# The divider deck steps vprop here by DIVIDER_STEP, and averages vtune over DIVIDER_PERIODS ring periods
# either side
DIVIDER_STEP_AT, DIVIDER_STEP, DIVIDER_PERIODS = 5e-9, 0.01, 8

# the restart deck's pump currents must hold steady over this last span
RESTART_SETTLED = 10e-9

# DC deck timing: at each vprop level the pump settles, runs both sources and then up alone, and the trim scan
# steps the code every CODE_STEP
SETTLE, BOTH, ALONE, CODE_STEP = 20e-9, 1e-9, 3e-9, 3e-9
SCAN_LEVEL = 0.35


def skew(data, ref, div, level, start=0.0):
    """Mean delay of div's rising edges after ref's, at level, for edges after start."""
    ref_edges = waves.crossings(data["time"], data[ref], level)
    div_edges = waves.crossings(data["time"], data[div], level)
    ref_edges, div_edges = ref_edges[ref_edges > start], div_edges[div_edges > start]
    return pump_measure.edge_delay(ref_edges, div_edges, PERIOD)


def bias_start(corner):
    """The bias start section of the dc, lock and restart decks: .nodeset lines from the bias cell's own levels."""
    return {"BIAS START": ring.bias_start(corner)}


# DC BENCH

def dc_schedule(rest=SCAN_LEVEL):
    """Parameters of the pump_dc deck, its averaging windows as (kind, key, start, stop), and the start times
    of its trim scan and calibration part, which the deck echoes.

    The levels are VPROP_LEVELS and then rest, the vcm at which vprop rests; a level's windows are keyed by
    its place in that order.

    The net current is read 0.15 to 0.35 ns after the switch-over. While both sources feed vprop, dump is
    cut off and the amplifier integrates whatever step the switches left on it, so later readings drift;
    in lock the two sources feed vprop together for only the reset pulse.
    """
    params = {"edge": EDGE, "settle": SETTLE, "both": BOTH, "alone": ALONE, "code_step": CODE_STEP,
              "loop_code": LOOP_CODE, "scan_level": SCAN_LEVEL}
    levels = (*VPROP_LEVELS, rest)
    params.update({f"level{k + 1}": level for k, level in enumerate(levels)})
    cycle = SETTLE + BOTH + ALONE + EDGE
    windows = []
    for k in range(len(levels)):
        on = k * cycle + SETTLE
        off = on + BOTH + ALONE
        windows += [("idle", k, on - 2e-9, on), ("both", k, on + 0.15e-9, on + 0.35e-9), ("up", k, off - 1e-9, off)]
    trim = len(levels) * cycle + 1e-9
    for code in range(16):
        windows.append(("trim", code, trim + (code + 1) * CODE_STEP - 1e-9, trim + (code + 1) * CODE_STEP))
    calibrate = trim + 16 * CODE_STEP
    windows += [("cal", 0, calibrate + 3e-9, calibrate + 5e-9), ("cal", 1, calibrate + 8e-9, calibrate + 10e-9)]
    return params, windows, {"trim_start": trim, "calibrate_start": calibrate}


def dc_figures(corner, name="pump_dc", rest=None):
    """Pump currents with vprop forced: trim, up/down mismatch, vcm and the calibration current.

    up and net are at VPROP_LEVELS; rest_up and rest_net at rest, by default the vcm of the corner's bias cell
    at rest.
    """
    wave = f"{name}.txt"
    rest = ring.bias_point(corner)["vcm"] if rest is None else rest
    params, windows, starts = dc_schedule(rest)
    echoed = ngspice.values(ngspice.run_deck(corner, "pump_dc.sp", name, params, {"wave": wave}, bias_start(corner)))
    for key, value in starts.items():
        if key not in echoed:
            raise BenchError(f"deck {name} did not echo {key}")
        if abs(echoed[key] - value) > 1e-5 * value:
            raise BenchError(f"deck {name} puts {key} at {echoed[key]:.6g} s, and the bench's windows at {value:.6g} s")
    data = waves.read(corner.folder / wave)
    time, current = data["time"], data["iprop"]

    def mean(start, stop, signal=current):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"too few points between {start:g} and {stop:g} s")
        return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # iprop is the current that the pump and the loop filter push into the forcing source
    found = {(kind, key): mean(start, stop) for kind, key, start, stop in windows}
    count = len(VPROP_LEVELS)
    up = [found[("up", k)] - found[("idle", k)] for k in range(count + 1)]
    net = [found[("both", k)] - found[("idle", k)] for k in range(count + 1)]
    scan = VPROP_LEVELS.index(SCAN_LEVEL)
    trim = [found[("trim", code)] - found[("idle", scan)] for code in range(16)]
    vcm = mean(*[(start, stop) for kind, key, start, stop in windows if kind == "idle" and key == scan][0],
               signal=data["v(vcm)"])
    return {"trim": trim, "up": up[:count], "net": net[:count], "rest": rest, "rest_up": up[count],
            "rest_net": net[count], "vcm": vcm, "cal": found[("cal", 1)] - found[("cal", 0)]}


def filter_values(corner):
    """R and C2 of the loop filter at this corner, read from the pump cell in the corner's netlist."""
    scales = {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale, "wire_ff": corner.wire_ff}
    text = corner.netlist.read_text()
    return (pump_measure.element_value(text, "charge_pump", "Rprop", scales),
            pump_measure.element_value(text, "charge_pump", "C2", scales))


# MISMATCH NETLISTS

def seed_corners(corner, seeds, cells=MISMATCH_CELLS):
    """{seed: corner whose netlist is a copy of the signoff netlist with this seed's threshold shifts}; seed 0 is nominal."""
    text = corner.netlist.read_text()
    corners = {0: corner}
    for seed in seeds:
        rewritten, shifts = pump_measure.draw_mismatch(text, cells, seed)
        path = corner.folder / f"netlist_seed{seed}.sp"
        path.write_text(rewritten)
        corners[seed] = dataclasses.replace(corner, netlist=path)
    count = sum(len(devices) for devices in shifts.values())
    print(f"note: delvtrand drawn for {count} transistors of {', '.join(cells)} per seed, seeds {seeds[0]} to {seeds[-1]}")
    return corners


def rest_vcm(corner, seed):
    """vcm of a seed's bias cell at rest, from an operating point of its own, since bias_point caches by corner name."""
    return ring.bias_levels(corner, f"bias_op_seed{seed}")["vcm"]


# BBPD BALANCE POINT

def search_lanes(probes):
    """Lines of the search deck's LANES section, one lane a seed with fdiv's source delayed by its probe."""
    lines = []
    for seed, delay in probes.items():
        cell = "bbpd" if seed == 0 else f"bbpd_seed{seed}"
        lines += [f"Xlane{seed} vdd vss pfd_rst ref{seed} div{seed} late{seed} search_lane "
                  f"delay={{{ngspice.literal(delay)}}}",
                  f"Xbbpd{seed} vdd vss ref{seed} div{seed} late{seed} {cell}"]
    return lines


def renamed_netlist(corner, seeded, tag=""):
    """One netlist with each seed's bbpd under its own name for the shared search deck (seed 0 is the cell itself)."""
    parts = [corner.netlist.read_text()]
    for seed, each in seeded.items():
        if seed == 0:
            continue
        text = each.netlist.read_text()
        start = text.lower().index(".subckt bbpd ")
        stop = text.lower().index(".ends", start)
        block = text[start:stop].replace(".subckt bbpd ", f".subckt bbpd_seed{seed} ", 1)
        parts.append(block + f".ends bbpd_seed{seed}\n")
    path = corner.folder / f"netlist_{tag}search.sp"
    path.write_text("\n".join(parts))
    return dataclasses.replace(corner, netlist=path)


def balance_points(corner, seeded, tag=""):
    """Each seed's BBPD balance as (delay of the fdiv source, delay of fdiv after ref at the BBPD's inputs)."""
    search_corner = renamed_netlist(corner, seeded, tag)
    searches = {seed: pump_measure.Bisection(SEARCH_LOW, SEARCH_HIGH, SEARCH_RESOLUTION) for seed in seeded}
    chain = {}
    for run in range(40):
        if all(search.done for search in searches.values()):
            break
        probes = {seed: search.probe() for seed, search in searches.items() if not search.done}
        wave = f"{tag}search_{run}.txt"
        ngspice.run_deck(search_corner, "pump_search.sp", f"{tag}search_{run}",
                         {"f_ref": F_REF, "edge_at": SEARCH_EDGE, "read_after": SEARCH_READ},
                         {"wave": wave, "lanes": "( " + " ".join(str(seed) for seed in probes) + " )"},
                         {"LANES": search_lanes(probes)})
        data = waves.read(search_corner.folder / wave)
        for seed, delay in probes.items():
            chain[seed] = skew(data, f"v(ref{seed})", f"v(div{seed})", corner.vdd / 2) - delay
            level = data[f"v(late{seed})"][-1]
            if abs(level - corner.vdd / 2) < 0.3 * corner.vdd:
                searches[seed].undecided()
            else:
                searches[seed].update(level > corner.vdd / 2)
    else:
        raise BenchError("the balance search did not converge in 40 runs")
    return {seed: (search.value, search.value + chain[seed]) for seed, search in searches.items()}


def grouped_balance_points(corner, corners, seeds, pool):
    """Balance points of every seed, searched SEARCH_GROUP seeds to a deck with the nominal BBPD in each.

    Returns {seed: (source delay, delay at the inputs, nominal delay at the inputs in the same deck)} and the
    nominal's (source delay, delay at the inputs) from the first deck, which holds the same BBPDs as CI's.
    """
    groups = [seeds[start:start + SEARCH_GROUP] for start in range(0, len(seeds), SEARCH_GROUP)]
    tags = [""] + [f"group{index}_" for index in range(1, len(groups))]
    searches = [pool.submit(balance_points, corner, {0: corner} | {seed: corners[seed] for seed in group}, tag)
                for group, tag in zip(groups, tags)]
    found = {}
    nominals = []
    for search in searches:
        balance = search.result()
        nominals.append(balance.pop(0))
        for seed, (source, inputs) in balance.items():
            found[seed] = (source, inputs, nominals[-1][1])
    if len(nominals) > 1:
        spread = [inputs * 1e12 for _, inputs in nominals]
        print(f"note: nominal BBPD balance over the {len(nominals)} search decks from {min(spread):.3f} to "
              f"{max(spread):.3f} ps; each seed is taken from the nominal of its own deck")
    return found, nominals[0]


# RING LOAD

def ring_codes(corner):
    """The band search's codes for RING_TARGET and the ring's integral unit there (Hz)."""
    found = ring.find_codes(corner, RING_TARGET, name="pump_find")
    return ring.Codes(found["coarse"], found["fine"], found["integ"]), found["f_at_integ"] - found["f_at_next"]


def ring_load(corner, codes):
    """Lines of the lock deck's ring load and the shape they replay.

    The divider and split varactors are the lines of ring_vco, and p1 to p3 repeat their own shapes from a
    ring run at codes with vprop at the bias cell's vcm. Every node is folded on p1, so the three keep their
    phases.
    """
    run = ring.measure(corner, codes, None, "pump_ring_shape", guess=RING_TARGET)
    shape = ring_shape.read(run.wave, "p1", RING_NODES, corner.vdd / 2, start=RING_SKIP / run.frequency)
    load = behavioural_fit.proportional_load((ROOT / "spice" / "ring_vco.sp").read_text())
    sources = [shape.source(f"ring_{node}", node, node, "vss") for node in RING_NODES]
    return load + sources, shape


def divider_figures(corner, load, shape):
    """Resistive and capacitive ratio of vtune to vprop with the varactors swinging as in the lock deck, and
    the capacitance at vtune besides the divider's own capacitors that the capacitive ratio implies.

    The resistive ratio is that of the resistors. The deck's operating point also holds the varactors' gate
    leakage at one phase of the swing and the node shunts, and is printed beside it.
    """
    wave = "pump_divider.txt"
    level = ring.bias_point(corner)["vcm"]
    ngspice.run_deck(corner, "pump_divider.sp", "pump_divider",
                     {"level": level, "step": DIVIDER_STEP, "step_at": DIVIDER_STEP_AT}, {"wave": wave},
                     {"RING LOAD": load})
    data = waves.read(corner.folder / wave)
    for column in ("v(vprop)", "v(vtune)"):
        if column not in data:
            raise BenchError(f"the divider deck wrote no {column}")
    at_rest, capacitive = pump_measure.divider_ratios(data["time"], data["v(vprop)"], data["v(vtune)"],
                                                      DIVIDER_STEP_AT, shape.period, DIVIDER_PERIODS)
    text = (ROOT / "spice" / "ring_vco.sp").read_text()
    scales = {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale, "wire_ff": corner.wire_ff}
    top, bottom = (pump_measure.element_value(text, "ring_vco", name, scales) for name in ("Ctop", "Cbottom"))
    upper, lower = (pump_measure.element_value(text, "ring_vco", name, scales) for name in ("Rtop", "Rbottom"))
    resistive = lower / (upper + lower)
    wire = corner.wire_ff * corner.cap_scale * 1e-15
    print(f"note: vtune over vprop at the divider deck's operating point {at_rest:.5f}")
    return {"vtune_ratio_res": resistive, "vtune_ratio_cap": capacitive,
            "vtune_ratio_excess_pct": (capacitive / resistive - 1) * 100,
            "vtune_gates_ff": (top / capacitive - top - bottom - wire) * 1e15}


def divider_offset(corner, name):
    """Mean of vtune less half of vprop (V) over the last RIPPLE_PERIODS of a lock run."""
    data = waves.read(corner.folder / f"{name}.txt")
    if "v(vtune)" not in data:
        raise BenchError(f"lock run {name} wrote no v(vtune)")
    time = data["time"]
    inside = time >= time[-1] - RIPPLE_PERIODS * PERIOD
    span = time[inside][-1] - time[inside][0]
    difference = data["v(vtune)"][inside] - ring.DIVIDER * data["v(vprop)"][inside]
    return float(np.trapezoid(difference, time[inside]) / span)


# LOCK RUNS

def lock_run(corner, name, delay, load):
    """One lock run: (ripple fundamental on vprop, reset pulse, vprop above vcm, fdiv after ref at the inputs).

    load holds the lines of the deck's ring load section, from ring_load.
    """
    wave = f"{name}.txt"
    ngspice.run_deck(corner, "pump_lock.sp", name,
                     {"delay": delay, "code": LOOP_CODE, "f_ref": F_REF, "cycles": LOCK_CYCLES}, {"wave": wave},
                     bias_start(corner) | {"RING LOAD": load})
    data = waves.read(corner.folder / wave)
    time = data["time"]
    amplitude = pump_measure.fundamental(time, data["v(vprop)"], PERIOD, RIPPLE_PERIODS)
    reset = pump_measure.overlap(time, data["v(up)"], data["v(dn)"], corner.vdd / 2)
    last = time[-1] - RIPPLE_PERIODS * PERIOD
    inside = time >= last
    held = float(np.trapezoid(data["v(vprop)"][inside] - data["v(vcm)"][inside], time[inside])
                 / (time[inside][-1] - time[inside][0]))
    offset = skew(data, "v(ref)", "v(div)", corner.vdd / 2, last - PERIOD / 2)
    return amplitude, reset, held, offset


def pfd_pump_balance(corner, first, first_run, load):
    """Delay of fdiv after ref at the PFD's inputs at which vprop holds at vcm, by secant steps of lock runs.

    first is a source delay already run, and first_run its lock_run result.
    """
    points = [(first_run[3], first_run[2])]
    delay = first + BALANCE_PROBE
    for step in range(BALANCE_STEPS):
        result = lock_run(corner, f"balance_{step}", delay, load)
        points.append((result[3], result[2]))
        estimate = pump_measure.zero_crossing(points[-2:])
        # the source delay that puts the inputs at the estimate, through the last two runs' chain skew
        delay = delay + (estimate - result[3])
    return pump_measure.zero_crossing(points[-2:]), points


# PUMP RESTART

def restart(corner):
    """Time from pump_en's rise at mid-rail until the slower of the up and down sources holds 90% of its current."""
    wave = "pump_restart.txt"
    ngspice.run_deck(corner, "pump_restart.sp", "pump_restart", {"code": LOOP_CODE}, {"wave": wave},
                     bias_start(corner))
    data = waves.read(corner.folder / wave)
    enable = waves.crossings(data["time"], data["v(pump_en)"], corner.vdd / 2)
    if enable.size != 1:
        raise BenchError(f"pump_en crossed mid-rail {enable.size} times in the restart deck, not once")
    times = {source: pump_measure.restart_time(data["time"], data[source], enable[0], RESTART_SETTLED)
             for source in ("iup", "idn")}
    return pump_measure.worst(times)


# KVCO

def oscillator_gain(corner, codes):
    """Kvco_p in Hz/V at vcm from the ring's own runs at codes."""
    gain = ring.kvco(corner, codes, name="pump_kvco")
    print(f"note: Kvco_p and the integral unit from ring runs at codes {codes.coarse}/{codes.fine}/{codes.integ}, "
          f"vprop 0.35 V")
    return gain


# FIGURES FOR THE LOOP MODEL

def block_figures(corner):
    """pump.* and bbpd.* entries of blocks.json at this corner, nominal devices, SI units."""
    dc = dc_figures(corner)
    resistance, capacitance = filter_values(corner)
    balance = balance_points(corner, {0: corner})[0]
    load, _ = ring_load(corner, ring_codes(corner)[0])
    nominal = lock_run(corner, "lock_seed0", balance[0], load)
    pfd_pump, _ = pfd_pump_balance(corner, balance[0], nominal, load)
    _, restart_s = restart(corner)
    return {
        "pump": {"icp_a": dc["trim"], "r_ohm": resistance, "c2_f": capacitance, "cal_a": dc["cal"],
                 "vcm_v": dc["vcm"], "reset_pulse_s": nominal[1], "pfd_pump_offset_s": pfd_pump,
                 "mismatch_pct": pump_measure.mismatch_pct(dc["up"], dc["net"]), "restart_s": restart_s},
        "bbpd": {"offset_s": balance[1]},
    }


def main():
    corner = ngspice.Corner.from_env()
    seeds = list(range(1, ngspice.count_setting("ANKTUNE_SEEDS", SEEDS) + 1))
    workers = ngspice.count_setting("ANKTUNE_WORKERS", 1)
    seed_currents = ngspice.flag_setting("ANKTUNE_SEED_CURRENTS")

    # CURRENTS
    dc = dc_figures(corner)
    resistance, _ = filter_values(corner)
    ratio, step = pump_measure.trim_figures(dc["trim"])
    print(f"note: pump current by code (uA, vprop 0.35 V): {' '.join(f'{i * 1e6:.1f}' for i in dc['trim'])}")
    for level, i_up, i_net in zip(VPROP_LEVELS, dc["up"], dc["net"]):
        print(f"note: vprop {level:.2f} V: up {i_up * 1e6:.2f} uA, up minus down {i_net * 1e6:.3f} uA")
    restart_source, restart_s = restart(corner)
    print(f"note: restart after pump_en is set by the {'up' if restart_source == 'iup' else 'down'} source")

    # VCM OF EACH SEED
    pool = concurrent.futures.ThreadPoolExecutor(workers)
    corners = seed_corners(corner, seeds)
    rests = {seed: pool.submit(rest_vcm, corners[seed], seed) for seed in seeds}
    rests = {seed: rest.result() for seed, rest in rests.items()}
    vcm_spread = pump_measure.seed_spread(rests)
    print(f"note: vcm at rest (V): nominal {dc['rest']:.4f}, "
          + ", ".join(f"seed {seed} {rests[seed]:.4f}" for seed in seeds))
    print(f"note: vcm over the seeds: mean {vcm_spread.mean:.4f} V, sigma {vcm_spread.sigma * 1e3:.2f} mV, "
          f"{vcm_spread.low:.4f} V at seed {vcm_spread.low_seed} to {vcm_spread.high:.4f} V at seed "
          f"{vcm_spread.high_seed}, mean and 3 sigma {vcm_spread.mean - 3 * vcm_spread.sigma:.4f} to "
          f"{vcm_spread.mean + 3 * vcm_spread.sigma:.4f} V")
    print(f"note: up/down mismatch of the nominal pump at its vcm, {dc['rest']:.4f} V: "
          f"{pump_measure.mismatch_pct([dc['rest_up']], [dc['rest_net']]):.2f}%")

    # BBPD BALANCE OVER THE SEEDS
    balance, (nominal_source, nominal) = grouped_balance_points(corner, corners, seeds, pool)

    # LOCK RUNS
    # Spur: the vprop ripple's fundamental at 250 MHz, from an FFT over whole reference periods in
    # lock, frequency-modulates the oscillator with beta = Kvco_p A1 / f_ref; each sideband is beta/2.
    # The nominal runs finish before the seeds' runs start, so no more than the pool's workers run at once.
    codes, unit = ring_codes(corner)
    load, shape = ring_load(corner, codes)
    rise, fall = shape.edges("p1", corner.vdd)
    print(f"note: lock decks load vprop with the ring's divider and split varactors, p1 to p3 driven with their "
          f"shapes at codes {codes.coarse}/{codes.fine}/{codes.integ} ({1e-9 / shape.period:.3f} GHz, p1 rise "
          f"{rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps)")
    divider = divider_figures(corner, load, shape)
    print(f"note: vtune divider with the varactors swinging: resistive ratio {divider['vtune_ratio_res']:.4f}, "
          f"capacitive {divider['vtune_ratio_cap']:.4f}, so {divider['vtune_gates_ff']:.1f} fF of varactor gates "
          f"at vtune")
    locked = lock_run(corner, "lock_seed0", nominal_source, load)
    print(f"note: vtune less half of vprop over the last {RIPPLE_PERIODS} periods of lock_seed0: "
          f"{divider_offset(corner, 'lock_seed0') * 1e3:.2f} mV")
    pfd_pump, points = pfd_pump_balance(corner, nominal_source, locked, load)
    kvco = oscillator_gain(corner, codes)
    runs = {seed: pool.submit(lock_run, corners[seed], f"lock_seed{seed}", balance[seed][0], load) for seed in seeds}
    if seed_currents:
        currents = {seed: pool.submit(dc_figures, corners[seed], f"pump_dc_seed{seed}", rests[seed]) for seed in seeds}
    amplitudes = {seed: run.result()[0] for seed, run in runs.items()}
    resets = {seed: run.result()[1] * 1e12 for seed, run in runs.items()}
    shortest_seed, shortest = pump_measure.worst(resets, larger=False)
    longest_seed, longest = pump_measure.worst(resets)
    spurs = {seed: pump_measure.spur_dbc(kvco, amplitudes[seed], F_REF) for seed in seeds}
    worst_seed, spur = pump_measure.worst(spurs)
    deviations = {seed: balance[seed][1] - balance[seed][2] for seed in seeds}
    print(f"note: BBPD balance at its inputs (ps): nominal {nominal * 1e12:.2f}, "
          + ", ".join(f"seed {seed} {balance[seed][1] * 1e12:.2f}" for seed in seeds))
    print(f"note: ripple fundamental (mV): nominal {locked[0] * 1e3:.3f}, "
          + ", ".join(f"seed {seed} {amplitudes[seed] * 1e3:.3f}" for seed in seeds))
    print("note: vprop above vcm against fdiv after ref at the inputs: "
          + ", ".join(f"{held * 1e3:.2f} mV at {delay * 1e12:.2f} ps" for delay, held in points))
    print(f"note: worst spur at seed {worst_seed}; lock runs, spur and icp at trim code {LOOP_CODE}")
    print(f"note: PFD reset pulse (ps): nominal {locked[1] * 1e12:.2f}, "
          + ", ".join(f"seed {seed} {resets[seed]:.2f}" for seed in seeds))
    print(f"note: reset pulse over the seeds from {shortest:.2f} ps at seed {shortest_seed} to {longest:.2f} ps "
          f"at seed {longest_seed}")

    figures = {
        "spur_dbc": spur,
        "kvco_mhz_per_v": kvco / 1e6,
        "bbpd_balance_ps": nominal * 1e12,
        "bbpd_offset_ps": pump_measure.three_rms(list(deviations.values())) * 1e12,
        "pfd_pump_balance_ps": pfd_pump * 1e12,
        "lock_vprop_offset_mv": resistance * dc["trim"][LOOP_CODE] * (nominal - pfd_pump) / PERIOD * 1e3,
        "pfd_reset_ps": locked[1] * 1e12,
        "pfd_reset_min_ps": shortest,
        "pfd_reset_max_ps": longest,
        "icp_loop_code": LOOP_CODE,
        "icp_at_loop_code_ua": dc["trim"][LOOP_CODE] * 1e6,
        "icp_r_mv": dc["trim"][LOOP_CODE] * resistance * 1e3,
        "icp_mismatch_pct": pump_measure.mismatch_pct(dc["up"], dc["net"]),
        "trim_ratio": ratio,
        "trim_step_max_pct": step,
        "vcm_v": dc["vcm"],
        "vcm_rest_v": dc["rest"],
        "vcm_seeds_sigma_mv": vcm_spread.sigma * 1e3,
        "vcm_seeds_min_v": vcm_spread.low,
        "vcm_seeds_max_v": vcm_spread.high,
        "icp_mismatch_vcm_pct": pump_measure.mismatch_pct([dc["rest_up"]], [dc["rest_net"]]),
        "cal_ua": dc["cal"] * 1e6,
        "cal_step_mv": dc["cal"] * resistance * 1e3,
        "cal_codes": kvco * dc["cal"] * resistance / unit,
        "restart_ns": restart_s * 1e9,
        **divider,
    }

    # FIGURES OVER THE SEEDS
    # The pump currents of each seed are for the mismatch run; CI's figures above are of the nominal pump alone.
    columns = {"balance_ps": {seed: balance[seed][1] * 1e12 for seed in seeds},
               "nominal_balance_ps": {seed: balance[seed][2] * 1e12 for seed in seeds},
               "ripple_mv": {seed: amplitudes[seed] * 1e3 for seed in seeds},
               "spur_dbc": spurs,
               "vcm_v": rests,
               "reset_ps": resets}
    if seed_currents:
        found = {seed: run.result() for seed, run in currents.items()}
        columns["icp_mismatch_pct"] = {seed: pump_measure.mismatch_pct(dc_seed["up"], dc_seed["net"])
                                       for seed, dc_seed in found.items()}
        columns["icp_mismatch_vcm_pct"] = {seed: pump_measure.mismatch_pct([dc_seed["rest_up"]], [dc_seed["rest_net"]])
                                           for seed, dc_seed in found.items()}
        worst_mismatch_seed, figures["icp_mismatch_seeds_pct"] = pump_measure.worst(columns["icp_mismatch_pct"])
        worst_rest_seed, figures["icp_mismatch_vcm_seeds_pct"] = pump_measure.worst(columns["icp_mismatch_vcm_pct"])
        print(f"note: largest up/down mismatch over the seeds at seed {worst_mismatch_seed}, trim code {LOOP_CODE}")
        print("note: up/down mismatch at each seed's own vcm (%): "
              + ", ".join(f"seed {seed} {columns['icp_mismatch_vcm_pct'][seed]:.2f} at {rests[seed]:.4f} V"
                          for seed in seeds))
        print(f"note: largest up/down mismatch at a seed's own vcm at seed {worst_rest_seed}")
    pool.shutdown()
    pump_measure.write_seeds(corner.folder / "seeds.csv", columns)
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
