import concurrent.futures
import dataclasses
import resource
import sys

import numpy as np

from bench import ngspice, pump_measure, ring, waves
from bench.ngspice import BenchError

F_REF = 250e6
PERIOD = 1 / F_REF
EDGE = 20e-12
SEEDS = 8  # CI's count; the mismatch run sets ANKTUNE_SEEDS
MISMATCH_CELLS = ("pfd", "charge_pump", "bbpd")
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

# pump_en rises here in the restart deck, which then runs until both sources have long settled
RESTART_AT = 2e-9
RESTART_RUN = 150e-9
RESTART_SETTLED = 10e-9

# A stand-in for the kit's INVx2 (two fingers of three fins a type); the netlist holds only the kit cells
# that the bench's own cells use, so the drivers are written out here. With 2 kOhm ahead of it, the 10 fF
# on the input gives a 20 ps time constant; with less, trap lost the time step at edges at the fast corner.
DRIVER = """.subckt pump_driver vdd vss in out
Cin in vss 10f
Nn out in vss vss nmos_rvt l=20n nfin=6
Np out in vdd vdd pmos_rvt l=20n nfin=6
.ends pump_driver
"""


# The divider's drive of fdiv: the counter's last output stage (one-fin pull-up, two fins twice stacked
# down), its three-fin fdiv inverter, and the feedback gate's two devices on fdiv, made an inverter of their
# own. With drain and source on one rail those two left the fast corner's operating point singular.
FDIV_DRIVER = """.subckt fdiv_driver vdd vss in out
Nstate_p state in vdd vdd pmos_lvt l=20n nfin=1
Nstate_na state in foot vss nmos_lvt l=20n nfin=2
Nstate_nb foot in vss vss nmos_lvt l=20n nfin=2
Nout_p out state vdd vdd pmos_lvt l=20n nfin=3
Nout_n out state vss vss nmos_lvt l=20n nfin=3
Nfeedback_n feedback out vss vss nmos_lvt l=20n nfin=1
Nfeedback_p feedback out vdd vdd pmos_lvt l=20n nfin=2
Cw_state state vss {wire_ff*cap_scale*1f}
Cw_foot foot vss {wire_ff*cap_scale*1f}
Cw_feedback feedback vss {wire_ff*cap_scale*1f}
.ends fdiv_driver
"""


def wire(nets):
    return [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}" for net in nets]


def clock(name, delay):
    """A 250 MHz clock with 20 ps edges through 2 kOhm and two driver stages.

    A pulse source straight on the driver's gates lost the time step at an edge at the fast corner.
    """
    width = PERIOD / 2 - EDGE
    return [f"V{name} {name}_pulse 0 pulse(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {PERIOD:.6g})",
            f"R{name}_source {name}_pulse {name}_source 2k",
            f"X{name}_first vdd vss {name}_source {name}_mid pump_driver",
            f"X{name}_second vdd vss {name}_mid {name} pump_driver"]


def reference(name, delay):
    """The reference as the top buffers it, with two INVx2-sized stages in place of the kit's INVx2 and INVx4.

    With the kit cells themselves and the divider's drive of fdiv, the search deck had no operating point
    at the fast corner (gmin and source stepping and the transient start all failed), while either one alone
    solved.
    """
    return clock(name, delay)


def divided(name, delay):
    """fdiv as the divider drives it, from an inverted pulse through 2 kOhm and one inverting driver stage."""
    width = PERIOD / 2 - EDGE
    return [f"V{name} {name}_pulse 0 pulse({{vdd}} 0 {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {PERIOD:.6g})",
            f"R{name}_source {name}_pulse {name}_source 2k",
            f"X{name}_first vdd vss {name}_source {name}_mid pump_driver",
            f"X{name}_second vdd vss {name}_mid {name} fdiv_driver"]


def skew(data, ref, div, level, start=0.0):
    """Mean delay of div's rising edges after ref's, at level, for edges after start."""
    ref_edges = waves.crossings(data["time"], data[ref], level)
    div_edges = waves.crossings(data["time"], data[div], level)
    ref_edges, div_edges = ref_edges[ref_edges > start], div_edges[div_edges > start]
    return pump_measure.edge_delay(ref_edges, div_edges, PERIOD)


def code_lines(code, pump_en=1, pump_cal=0):
    """Pump code pins at the rails through 2 kOhm, as the logic's bridges drive them."""
    pins = {f"icp{k}": (code >> k) & 1 for k in range(4)}
    pins.update(pump_en=pump_en, pump_cal=pump_cal)
    return [f"Rcode_{pin} {pin} {'vdd' if bit else 'vss'} 2k" for pin, bit in pins.items()]


# DC BENCH

def dc_body(wave, vdd, nodeset=()):
    """Pump and bias with vprop forced, stepping through the mismatch levels and then the trim codes.

    At each vprop level the pump idles with both sources steered into dump, then both are switched to
    vprop (the net current is up minus down), then up alone (the up current). The trim part holds up on
    at vcm and steps the code every 3 ns. The last part idles at the loop's code with pump_cal low and
    then high. nodeset holds the bias cell's .nodeset lines. Returns the deck's body and its averaging windows.

    The net current is read 0.15 to 0.35 ns after the switch-over. While both sources feed vprop, dump is
    cut off and the amplifier integrates whatever step the switches left on it, so later readings drift;
    in lock the two sources feed vprop together for only the reset pulse.
    """
    settle, both, alone, step = 20e-9, 1e-9, 3e-9, 3e-9
    up, dn, prop, windows = [(0, 0)], [(0, 0)], [(0, VPROP_LEVELS[0])], []
    now = 0.0
    for level in VPROP_LEVELS:
        on = now + settle
        off = on + both + alone
        prop += [(now + 1e-9, level), (off + EDGE, level)]
        up += [(on, 0), (on + EDGE, 1), (off, 1), (off + EDGE, 0)]
        dn += [(on, 0), (on + EDGE, 1), (on + both, 1), (on + both + EDGE, 0)]
        windows += [("idle", level, on - 2e-9, on), ("both", level, on + 0.15e-9, on + 0.35e-9),
                    ("up", level, off - 1e-9, off)]
        now = off + EDGE
    trim = now + 1e-9
    up += [(trim, 0), (trim + EDGE, 1)]
    prop += [(trim - 0.5e-9, 0.35)]
    codes = {k: [(0, (LOOP_CODE >> k) & 1), (trim, (LOOP_CODE >> k) & 1)] for k in range(4)}
    for code in range(16):
        windows.append(("trim", code, trim + (code + 1) * step - 1e-9, trim + (code + 1) * step))
        for k in range(4):
            codes[k] += [(trim + code * step + EDGE, (code >> k) & 1), (trim + (code + 1) * step, (code >> k) & 1)]
    # calibration current: idle at the loop's code, pump_cal low and then high, 5 ns each
    calibrate = trim + 16 * step
    up += [(calibrate, 1), (calibrate + EDGE, 0)]
    for k in range(4):
        codes[k] += [(calibrate + EDGE, (LOOP_CODE >> k) & 1)]
    cal = [(0, 0), (calibrate + 5e-9, 0), (calibrate + 5e-9 + EDGE, 1)]
    windows += [("cal", 0, calibrate + 3e-9, calibrate + 5e-9), ("cal", 1, calibrate + 8e-9, calibrate + 10e-9)]
    stop = calibrate + 10e-9

    def pwl(points, scale):
        return "pwl(" + " ".join(f"{t:.6g} {v * scale:.6g}" for t, v in points) + ")"

    lines = [DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* SWITCH DRIVE", f"Vup up_pulse 0 {pwl(up, vdd)}", "Rup_source up_pulse up_source 2k",
             f"Vdn dn_pulse 0 {pwl(dn, vdd)}", "Rdn_source dn_pulse dn_source 2k",
             "Xup_first vdd vss up_source up_mid pump_driver", "Xup_second vdd vss up_mid up pump_driver",
             "Xupb vdd vss up upb pump_driver",
             "Xdn_first vdd vss dn_source dn_mid pump_driver", "Xdn_second vdd vss dn_mid dn pump_driver",
             "Xdnb vdd vss dn dnb pump_driver", "", "* CODES"]
    for k in range(4):
        lines += [f"Vicp{k} icp{k}_source 0 {pwl(codes[k], vdd)}", f"Rcode_icp{k} icp{k}_source icp{k} 2k"]
    lines += ["Rcode_pump_en pump_en vdd 2k", f"Vpump_cal pump_cal_source 0 {pwl(cal, vdd)}",
              "Rcode_pump_cal pump_cal_source pump_cal 2k", "",
              "* BLOCKS",
              "Xbias vdd vss vcm ibias vstn bias",
              "Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4",
              "Vstarve_load vstn_load 0 0.35",
              "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
              f"Vprop vprop 0 {pwl(prop, 1)}", ""]
    lines += wire(["up_source", "up_mid", "up", "upb", "dn_source", "dn_mid", "dn", "dnb", "vcm", "ibias",
                   "vstn", "icp0", "icp1", "icp2", "icp3", "icp0_source", "icp1_source", "icp2_source",
                   "icp3_source", "pump_en", "pump_cal", "pump_cal_source"])
    lines += ["", *nodeset, ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.6g} 0 5p",
              "let iprop = i(vprop)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} iprop v(vcm)", ".endc"]
    return "\n".join(lines) + "\n", windows


def dc_figures(corner, name="pump_dc"):
    """Pump currents with vprop forced: trim, up/down mismatch, vcm and the calibration current."""
    wave = f"{name}.txt"
    body, windows = dc_body(wave, corner.vdd, ring.bias_start(corner))
    ngspice.run(corner, name, body)
    data = waves.read(corner.folder / wave)
    time, current = data["time"], data["iprop"]

    def mean(start, stop, signal=current):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"too few points between {start:g} and {stop:g} s")
        return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # iprop is the current that the pump and the loop filter push into the forcing source
    found = {(kind, key): mean(start, stop) for kind, key, start, stop in windows}
    idle = {level: found[("idle", level)] for level in VPROP_LEVELS}
    up = [found[("up", level)] - idle[level] for level in VPROP_LEVELS]
    net = [found[("both", level)] - idle[level] for level in VPROP_LEVELS]
    trim = [found[("trim", code)] - idle[0.35] for code in range(16)]
    vcm = mean(*[(start, stop) for kind, key, start, stop in windows if kind == "idle" and key == 0.35][0],
               signal=data["v(vcm)"])
    return {"trim": trim, "up": up, "net": net, "vcm": vcm, "cal": found[("cal", 1)] - found[("cal", 0)]}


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


# BBPD BALANCE POINT

def search_body(probes, wave):
    """One BBPD per seed, each fed its own buffered reference and fdiv, fdiv delayed by that seed's probe.

    The PFD's inputs load both clocks as in the top.
    """
    lines = [DRIVER, FDIV_DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* PFD RESET, let go well before the edges",
             f"Vpfd_rst pfd_rst_source 0 pwl(0 {{vdd}} 10p {{vdd}} {10e-12 + EDGE:.6g} 0)",
             "Rpfd_rst pfd_rst_source pfd_rst 2k", ""] + wire(["pfd_rst", "pfd_rst_source"])
    probed = []
    for seed, delay in probes.items():
        lines += [f"* SEED {seed}"]
        lines += reference(f"ref{seed}", SEARCH_EDGE) + divided(f"div{seed}", SEARCH_EDGE + delay)
        lines += [f"Xbbpd{seed} vdd vss ref{seed} div{seed} late{seed} bbpd_seed{seed}",
                  f"Clate{seed} late{seed} vss 1f",
                  f"Xpfd{seed} vdd vss ref{seed} div{seed} up{seed} upb{seed} dn{seed} dnb{seed} pfd_rst pfd"]
        lines += wire([f"ref{seed}_source", f"ref{seed}_mid", f"ref{seed}", f"div{seed}_source", f"div{seed}_mid",
                       f"div{seed}", f"late{seed}", f"up{seed}", f"upb{seed}", f"dn{seed}", f"dnb{seed}"])
        probed += [f"v(late{seed})", f"v(ref{seed})", f"v(div{seed})"]
    stop = SEARCH_EDGE + SEARCH_READ
    lines += ["", ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.4g} 0 1p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} " + " ".join(probed), ".endc"]
    return "\n".join(lines) + "\n"


def renamed_netlist(corner, seeded, tag=""):
    """One netlist holding every seed's bbpd under its own name, for the shared search deck."""
    parts = [corner.netlist.read_text()]
    for seed, each in seeded.items():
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
        ngspice.run(search_corner, f"{tag}search_{run}", search_body(probes, wave))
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


# LOCK RUNS

def lock_body(delay, wave, code=LOOP_CODE, nodeset=()):
    """PFD, pump, BBPD and bias with fdiv's source delay fixed, and a stand-in for the ring's varactors on vprop.
    nodeset holds the bias cell's .nodeset lines."""
    start = 1e-9
    stop = start + LOCK_CYCLES * PERIOD
    lines = [DRIVER, FDIV_DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* CLOCKS"]
    lines += reference("ref", start) + divided("div", start + delay)
    lines += ["", "* CODES"] + code_lines(code)
    lines += ["", "* BLOCKS",
              "Xbias vdd vss vcm ibias vstn bias",
              "Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4",
              "Vstarve_load vstn_load 0 0.35",
              "Xpfd vdd vss ref div up upb dn dnb pfd_rst pfd",
              "* the logic lets the PFD go in the low half of the reference before the first edge",
              f"Vpfd_rst pfd_rst_source 0 pwl(0 {{vdd}} {start / 2:.6g} {{vdd}} {start / 2 + EDGE:.6g} 0)",
              "Rpfd_rst pfd_rst_source pfd_rst 2k",
              "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
              "Xbbpd vdd vss ref div late bbpd",
              "Clate late vss 1f",
              "* 30 fF in place of the ring's three split varactors: with the ring nodes held still the cells",
              "* stalled the operating point at the fast corner and showed only about 3 fF, far below their",
              "* capacitance averaged over the swing",
              "Cvaractors vprop vss 30f", ""]
    lines += wire(["ref_source", "ref_mid", "ref", "div_source", "div_mid", "div", "up", "upb", "dn", "dnb",
                   "vcm", "ibias", "vstn", "vprop", "late", "icp0", "icp1", "icp2", "icp3", "pump_en", "pump_cal",
                   "pfd_rst", "pfd_rst_source"])
    # Ceilings of 5 and 3 ps lost the time step at a clock edge; 1 ps runs clean.
    # xmu=0.45 adds a little damping to trap, without which a search run at the fast corner stopped at an edge.
    # A 10 GOhm shunt on every node lets the operating point solve with the latches of the PFD and BBPD.
    lines += ["", *nodeset, ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.6g} 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} v(vprop) v(vcm) v(up) v(dn) v(ref) v(div)", ".endc"]
    return "\n".join(lines) + "\n"


def lock_run(corner, name, delay):
    """One lock run: (ripple fundamental on vprop, reset pulse, vprop above vcm, fdiv after ref at the inputs)."""
    wave = f"{name}.txt"
    ngspice.run(corner, name, lock_body(delay, wave, nodeset=ring.bias_start(corner)))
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


def pfd_pump_balance(corner, first, first_run):
    """Delay of fdiv after ref at the PFD's inputs at which vprop holds at vcm, by secant steps of lock runs.

    first is a source delay already run, and first_run its lock_run result.
    """
    points = [(first_run[3], first_run[2])]
    delay = first + BALANCE_PROBE
    for step in range(BALANCE_STEPS):
        result = lock_run(corner, f"balance_{step}", delay)
        points.append((result[3], result[2]))
        estimate = pump_measure.zero_crossing(points[-2:])
        # the source delay that puts the inputs at the estimate, through the last two runs' chain skew
        delay = delay + (estimate - result[3])
    return pump_measure.zero_crossing(points[-2:]), points


# PUMP RESTART

def restart_body(wave, nodeset=()):
    """Pump at the loop's code with both sources idle and vprop forced to 0.35 V; pump_en rises at RESTART_AT.
    nodeset holds the bias cell's .nodeset lines."""
    lines = [DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* IDLE SWITCH DRIVE",
             "Rup up vss 2k", "Rupb upb vdd 2k", "Rdn dn vss 2k", "Rdnb dnb vdd 2k", "", "* CODES"]
    lines += [line for line in code_lines(LOOP_CODE) if "pump_en" not in line]
    lines += [f"Vpump_en pump_en_source 0 pwl(0 0 {RESTART_AT:.6g} 0 {RESTART_AT + EDGE:.6g} {{vdd}})",
              "Rcode_pump_en pump_en_source pump_en 2k", "",
              "* BLOCKS",
              "Xbias vdd vss vcm ibias vstn bias",
              "Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4",
              "Vstarve_load vstn_load 0 0.35",
              "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
              "Vprop vprop 0 0.35", ""]
    lines += wire(["up", "upb", "dn", "dnb", "vcm", "ibias", "vstn", "icp0", "icp1", "icp2", "icp3", "pump_en",
                   "pump_en_source", "pump_cal"])
    lines += ["", *nodeset, ".options method=trap xmu=0.45 rshunt=1e10", ".control",
              "save v(pump_en) @n.xpump.nup_src[ids] @n.xpump.ndn_src[ids]",
              f"tran 5p {RESTART_AT + RESTART_RUN:.6g} 0 5p",
              "let iup = abs(@n.xpump.nup_src[ids])", "let idn = abs(@n.xpump.ndn_src[ids])",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} v(pump_en) iup idn", ".endc"]
    return "\n".join(lines) + "\n"


def restart(corner):
    """Time from pump_en's rise at mid-rail until the slower of the up and down sources holds 90% of its current."""
    wave = "pump_restart.txt"
    ngspice.run(corner, "pump_restart", restart_body(wave, ring.bias_start(corner)))
    data = waves.read(corner.folder / wave)
    enable = waves.crossings(data["time"], data["v(pump_en)"], corner.vdd / 2)
    if enable.size != 1:
        raise BenchError(f"pump_en crossed mid-rail {enable.size} times in the restart deck, not once")
    times = {source: pump_measure.restart_time(data["time"], data[source], enable[0], RESTART_SETTLED)
             for source in ("iup", "idn")}
    return pump_measure.worst(times)


# KVCO

def oscillator_gain(corner):
    """Kvco_p in Hz/V at vcm and the integral unit in Hz, from the ring's own runs in the band that holds 6.0 GHz."""
    found = ring.find_codes(corner, 6.0e9, name="pump_find")
    codes = ring.Codes(found["coarse"], found["fine"], found["integ"])
    gain = ring.kvco(corner, codes, name="pump_kvco")
    unit = found["f_at_integ"] - found["f_at_next"]
    print(f"note: Kvco_p and the integral unit from ring runs at codes {codes.coarse}/{codes.fine}/{codes.integ}, "
          f"vprop 0.35 V")
    return gain, unit


# FIGURES FOR THE LOOP MODEL

def block_figures(corner):
    """pump.* and bbpd.* entries of blocks.json at this corner, nominal devices, SI units."""
    dc = dc_figures(corner)
    resistance, capacitance = filter_values(corner)
    balance = balance_points(corner, {0: corner})[0]
    nominal = lock_run(corner, "lock_seed0", balance[0])
    pfd_pump, _ = pfd_pump_balance(corner, balance[0], nominal)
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

    # BBPD BALANCE OVER THE SEEDS
    pool = concurrent.futures.ThreadPoolExecutor(workers)
    corners = seed_corners(corner, seeds)
    balance, (nominal_source, nominal) = grouped_balance_points(corner, corners, seeds, pool)

    # LOCK RUNS
    # Spur: the vprop ripple's fundamental at 250 MHz, from an FFT over whole reference periods in
    # lock, frequency-modulates the oscillator with beta = Kvco_p A1 / f_ref; each sideband is beta/2.
    # The nominal runs finish before the seeds' runs start, so no more than the pool's workers run at once.
    locked = lock_run(corner, "lock_seed0", nominal_source)
    pfd_pump, points = pfd_pump_balance(corner, nominal_source, locked)
    kvco, unit = oscillator_gain(corner)
    runs = {seed: pool.submit(lock_run, corners[seed], f"lock_seed{seed}", balance[seed][0]) for seed in seeds}
    if seed_currents:
        currents = {seed: pool.submit(dc_figures, corners[seed], f"pump_dc_seed{seed}") for seed in seeds}
    amplitudes = {seed: run.result()[0] for seed, run in runs.items()}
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

    figures = {
        "spur_dbc": spur,
        "kvco_mhz_per_v": kvco / 1e6,
        "bbpd_balance_ps": nominal * 1e12,
        "bbpd_offset_ps": pump_measure.three_rms(list(deviations.values())) * 1e12,
        "pfd_pump_balance_ps": pfd_pump * 1e12,
        "lock_vprop_offset_mv": resistance * dc["trim"][LOOP_CODE] * (nominal - pfd_pump) / PERIOD * 1e3,
        "pfd_reset_ps": locked[1] * 1e12,
        "icp_loop_code": LOOP_CODE,
        "icp_at_loop_code_ua": dc["trim"][LOOP_CODE] * 1e6,
        "icp_r_mv": dc["trim"][LOOP_CODE] * resistance * 1e3,
        "icp_mismatch_pct": pump_measure.mismatch_pct(dc["up"], dc["net"]),
        "trim_ratio": ratio,
        "trim_step_max_pct": step,
        "vcm_v": dc["vcm"],
        "cal_ua": dc["cal"] * 1e6,
        "cal_step_mv": dc["cal"] * resistance * 1e3,
        "cal_codes": kvco * dc["cal"] * resistance / unit,
        "restart_ns": restart_s * 1e9,
    }

    # FIGURES OVER THE SEEDS
    # The pump currents of each seed are for the mismatch run; CI's figures above are of the nominal pump alone.
    columns = {"balance_ps": {seed: balance[seed][1] * 1e12 for seed in seeds},
               "nominal_balance_ps": {seed: balance[seed][2] * 1e12 for seed in seeds},
               "ripple_mv": {seed: amplitudes[seed] * 1e3 for seed in seeds},
               "spur_dbc": spurs}
    if seed_currents:
        columns["icp_mismatch_pct"] = {seed: pump_measure.mismatch_pct(run.result()["up"], run.result()["net"])
                                       for seed, run in currents.items()}
        worst_mismatch_seed, figures["icp_mismatch_seeds_pct"] = pump_measure.worst(columns["icp_mismatch_pct"])
        print(f"note: largest up/down mismatch over the seeds at seed {worst_mismatch_seed}, trim code {LOOP_CODE}")
    pool.shutdown()
    pump_measure.write_seeds(corner.folder / "seeds.csv", columns)
    ngspice.report(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
