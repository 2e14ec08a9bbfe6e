import dataclasses
import resource
import sys

import numpy as np

from bench import ngspice, pump_measure, waves
from bench.ngspice import BenchError

F_REF = 250e6
PERIOD = 1 / F_REF
EDGE = 20e-12
SEEDS = range(1, 9)
MISMATCH_CELLS = ("pfd", "charge_pump", "bbpd")
NOMINAL_CODE = 7
PROVISIONAL_KVCO = 400e6
VPROP_LEVELS = (0.15, 0.25, 0.35, 0.45, 0.55)
SEARCH_LOW, SEARCH_HIGH, SEARCH_RESOLUTION = -15e-12, 25e-12, 0.05e-12
SEARCH_EDGE = 0.1e-9
SEARCH_READ = 0.45e-9
LOCK_CYCLES = 5
RIPPLE_PERIODS = 2

# A stand-in for the kit's INVx2 (two fingers of three fins a type); the netlist holds only the kit cells
# that the bench's own cells use, so the drivers are written out here. With 2 kOhm ahead of it, the 10 fF
# on the input gives a 20 ps time constant; with less, trap lost the time step at edges at the fast corner.
DRIVER = """.subckt pump_driver vdd vss in out
Cin in vss 10f
Nn out in vss vss nmos_rvt l=20n nfin=6
Np out in vdd vdd pmos_rvt l=20n nfin=6
.ends pump_driver
"""


def wire(nets):
    return [f"Cw_{net} {net} vss {{wire_ff*cap_scale*1f}}" for net in nets]


def clock(name, delay):
    """A 250 MHz clock with 20 ps edges through 2 kOhm and two driver stages, as the reference buffer gives it.

    A pulse source straight on the driver's gates lost the time step at an edge at the fast corner.
    """
    width = PERIOD / 2 - EDGE
    return [f"V{name} {name}_pulse 0 pulse(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {PERIOD:.6g})",
            f"R{name}_source {name}_pulse {name}_source 2k",
            f"X{name}_first vdd vss {name}_source {name}_mid pump_driver",
            f"X{name}_second vdd vss {name}_mid {name} pump_driver"]


def code_lines(code, pump_en=1, pump_cal=0):
    """Pump code pins at the rails through 2 kOhm, as the logic's bridges drive them."""
    pins = {f"icp{k}": (code >> k) & 1 for k in range(4)}
    pins.update(pump_en=pump_en, pump_cal=pump_cal)
    return [f"Rcode_{pin} {pin} {'vdd' if bit else 'vss'} 2k" for pin, bit in pins.items()]


# DC BENCH

def dc_body(wave, vdd):
    """Pump and bias with vprop forced, stepping through the mismatch levels and then the trim codes.

    At each vprop level the pump idles with both sources steered into dump, then both are switched to
    vprop (the net current is up minus down), then up alone (the up current). The trim part holds up on
    at vcm and steps the code every 3 ns. Returns the deck's body and its averaging windows.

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
    stop = trim + 16 * step
    codes = {k: [(0, (NOMINAL_CODE >> k) & 1), (trim, (NOMINAL_CODE >> k) & 1)] for k in range(4)}
    for code in range(16):
        windows.append(("trim", code, trim + (code + 1) * step - 1e-9, trim + (code + 1) * step))
        for k in range(4):
            codes[k] += [(trim + code * step + EDGE, (code >> k) & 1), (trim + (code + 1) * step, (code >> k) & 1)]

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
    lines += ["Rcode_pump_en pump_en vdd 2k", "Rcode_pump_cal pump_cal vss 2k", "",
              "* BLOCKS",
              "Xbias vdd vss vcm ibias vstn bias",
              "Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4",
              "Vstarve_load vstn_load 0 0.35",
              "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
              f"Vprop vprop 0 {pwl(prop, 1)}", ""]
    lines += wire(["up_source", "up_mid", "up", "upb", "dn_source", "dn_mid", "dn", "dnb", "vcm", "ibias",
                   "vstn", "icp0", "icp1", "icp2", "icp3", "icp0_source", "icp1_source", "icp2_source",
                   "icp3_source", "pump_en", "pump_cal"])
    lines += ["", ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.6g} 0 5p",
              "let iprop = i(vprop)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} iprop v(vcm)", ".endc"]
    return "\n".join(lines) + "\n", windows


def dc_figures(corner):
    wave = "pump_dc.txt"
    body, windows = dc_body(wave, corner.vdd)
    ngspice.run(corner, "pump_dc", body)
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
    trim_idle = idle[0.35]
    trim = [found[("trim", code)] - trim_idle for code in range(16)]
    vcm = mean(*[(start, stop) for kind, key, start, stop in windows if kind == "idle" and key == 0.35][0],
               signal=data["v(vcm)"])
    ratio, step = pump_measure.trim_figures(trim)
    print(f"note: pump current by code (uA, vprop 0.35 V): {' '.join(f'{i * 1e6:.1f}' for i in trim)}")
    for level, i_up, i_net in zip(VPROP_LEVELS, up, net):
        print(f"note: vprop {level:.2f} V: up {i_up * 1e6:.2f} uA, up minus down {i_net * 1e6:.3f} uA")
    return {"icp_ua": trim[NOMINAL_CODE] * 1e6, "icp_mismatch_pct": pump_measure.mismatch_pct(up, net),
            "trim_ratio": ratio, "trim_step_max_pct": step, "vcm_v": vcm}


# MISMATCH NETLISTS

def seed_corners(corner):
    """{seed: corner whose netlist is a copy of the signoff netlist with this seed's threshold shifts}; seed 0 is nominal."""
    text = corner.netlist.read_text()
    corners = {0: corner}
    for seed in SEEDS:
        rewritten, shifts = pump_measure.draw_mismatch(text, MISMATCH_CELLS, seed)
        path = corner.folder / f"netlist_seed{seed}.sp"
        path.write_text(rewritten)
        corners[seed] = dataclasses.replace(corner, netlist=path)
    count = sum(len(devices) for devices in shifts.values())
    print(f"note: delvtrand drawn for {count} transistors of {', '.join(MISMATCH_CELLS)} per seed, seeds {SEEDS[0]} to {SEEDS[-1]}")
    return corners


# BBPD BALANCE POINT

def search_body(probes, wave):
    """One BBPD per seed, each fed its own reference and div, div delayed by that seed's probe."""
    lines = [DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    for seed, delay in probes.items():
        lines += [f"* SEED {seed}"]
        lines += [line.replace("ref", f"ref{seed}") for line in clock("ref", SEARCH_EDGE)]
        lines += [line.replace("div", f"div{seed}") for line in clock("div", SEARCH_EDGE + delay)]
        lines += [f"Xbbpd{seed} vdd vss ref{seed} div{seed} late{seed} bbpd_seed{seed}",
                  f"Clate{seed} late{seed} vss 1f"]
        lines += wire([f"ref{seed}_source", f"ref{seed}_mid", f"ref{seed}", f"div{seed}_source", f"div{seed}_mid",
                       f"div{seed}", f"late{seed}"])
    stop = SEARCH_EDGE + SEARCH_READ
    lines += ["", ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.4g} 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} " + " ".join(f"v(late{seed})" for seed in probes), ".endc"]
    return "\n".join(lines) + "\n"


def renamed_netlist(corner, seeded):
    """One netlist holding every seed's bbpd under its own name, for the shared search deck."""
    parts = [corner.netlist.read_text()]
    for seed, each in seeded.items():
        text = each.netlist.read_text()
        start = text.lower().index(".subckt bbpd ")
        stop = text.lower().index(".ends", start)
        block = text[start:stop].replace(".subckt bbpd ", f".subckt bbpd_seed{seed} ", 1)
        parts.append(block + f".ends bbpd_seed{seed}\n")
    path = corner.folder / "netlist_search.sp"
    path.write_text("\n".join(parts))
    return dataclasses.replace(corner, netlist=path)


def balance_points(corner, seeded):
    """Delay of div after ref, in seconds, at which each seed's BBPD flips from early to late."""
    search_corner = renamed_netlist(corner, seeded)
    searches = {seed: pump_measure.Bisection(SEARCH_LOW, SEARCH_HIGH, SEARCH_RESOLUTION) for seed in seeded}
    for run in range(40):
        if all(search.done for search in searches.values()):
            break
        probes = {seed: search.probe() for seed, search in searches.items() if not search.done}
        wave = f"search_{run}.txt"
        ngspice.run(search_corner, f"search_{run}", search_body(probes, wave))
        data = waves.read(search_corner.folder / wave)
        for seed in probes:
            level = data[f"v(late{seed})"][-1]
            if abs(level - corner.vdd / 2) < 0.3 * corner.vdd:
                searches[seed].undecided()
            else:
                searches[seed].update(level > corner.vdd / 2)
    else:
        raise BenchError("the balance search did not converge in 40 runs")
    return {seed: search.value for seed, search in searches.items()}


# LOCK POINT RIPPLE

def lock_body(delay, wave):
    """PFD, pump, BBPD and bias at the balance point, with a stand-in for the ring's varactors on vprop."""
    start = 1e-9
    stop = start + LOCK_CYCLES * PERIOD
    lines = [DRIVER, "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* CLOCKS"]
    lines += clock("ref", start) + clock("div", start + delay)
    lines += ["", "* CODES"] + code_lines(NOMINAL_CODE)
    lines += ["", "* BLOCKS",
              "Xbias vdd vss vcm ibias vstn bias",
              "Nstarve vstn_load vstn vss vss nmos_rvt l=20n nfin=4",
              "Vstarve_load vstn_load 0 0.35",
              "Xpfd vdd vss ref div up upb dn dnb pfd",
              "Xpump vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pump_en pump_cal ibias vcm vprop charge_pump",
              "Xbbpd vdd vss ref div late bbpd",
              "Clate late vss 1f",
              "* 30 fF in place of the ring's three split varactors: with the ring nodes held still the cells",
              "* stalled the operating point at the fast corner and showed only about 3 fF, far below their",
              "* capacitance averaged over the swing",
              "Cvaractors vprop vss 30f", ""]
    lines += wire(["ref_source", "ref_mid", "ref", "div_source", "div_mid", "div", "up", "upb", "dn", "dnb",
                   "vcm", "ibias", "vstn", "vprop", "late", "icp0", "icp1", "icp2", "icp3", "pump_en", "pump_cal"])
    # The PFD's idle state as a starting guess: one seed's operating point at the fast corner did not solve
    # without it, the reset loop having no settled state with both outputs high.
    lines += [".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xpfd.upbar)={vdd} v(xpfd.dnbar)={vdd} "
              "v(xpfd.rst)=0 v(xpfd.uhold)={vdd} v(xpfd.dhold)={vdd}"]
    # Ceilings of 5 and 3 ps lost the time step at a clock edge; 1 ps runs clean.
    # xmu=0.45 adds a little damping to trap, without which a search run at the fast corner stopped at an edge.
    # A 10 GOhm shunt on every node lets the operating point solve with the latches of the PFD and BBPD.
    lines += ["", ".options method=trap xmu=0.45 rshunt=1e10", ".control", f"tran 1p {stop:.6g} 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} v(vprop) v(up) v(dn)", ".endc"]
    return "\n".join(lines) + "\n"


def lock_run(corner, seed, delay):
    wave = f"lock_seed{seed}.txt"
    ngspice.run(corner, f"lock_seed{seed}", lock_body(delay, wave))
    data = waves.read(corner.folder / wave)
    amplitude = pump_measure.fundamental(data["time"], data["v(vprop)"], PERIOD, RIPPLE_PERIODS)
    reset = pump_measure.overlap(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2)
    return amplitude, reset


# KVCO

def oscillator_gain(corner):
    """Kvco_p in Hz/V at vcm, from the ring's own runs at the band that holds 6.0 GHz."""
    try:
        from bench import ring
    except ImportError:
        print(f"note: kvco_mhz_per_v is provisional, {PROVISIONAL_KVCO / 1e6:.0f} MHz/V assumed: bench.ring is missing")
        return PROVISIONAL_KVCO
    found = ring.find_codes(corner, 6.0e9, name="pump_find")
    codes = ring.Codes(found["coarse"], found["fine"], found["integ"])
    gain = ring.kvco(corner, codes, name="pump_kvco")
    print(f"note: Kvco_p from ring runs at codes {codes.coarse}/{codes.fine}/{codes.integ}, vprop 0.35 V")
    return gain


def main():
    corner = ngspice.Corner.from_env()
    figures = dc_figures(corner)
    corners = seed_corners(corner)
    balance = balance_points(corner, corners)
    nominal = balance.pop(0)

    # Spur: the vprop ripple's fundamental at 250 MHz, from an FFT over whole reference periods in
    # lock, frequency-modulates the oscillator with beta = Kvco_p A1 / f_ref; each sideband is beta/2.
    amplitude, reset = lock_run(corner, 0, nominal)
    amplitudes = {}
    for seed in SEEDS:
        amplitudes[seed], _ = lock_run(corners[seed], seed, balance[seed])
    kvco = oscillator_gain(corner)
    spurs = {seed: pump_measure.spur_dbc(kvco, amplitudes[seed], F_REF) for seed in SEEDS}
    worst_seed, spur = pump_measure.worst(spurs)
    offset_seed, _ = pump_measure.worst({seed: abs(value) for seed, value in balance.items()})
    deviations = np.array([balance[seed] - nominal for seed in SEEDS])
    print(f"note: balance points (ps): nominal {nominal * 1e12:.2f}, "
          + ", ".join(f"seed {seed} {balance[seed] * 1e12:.2f}" for seed in SEEDS))
    print(f"note: ripple fundamental (mV): nominal {amplitude * 1e3:.3f}, "
          + ", ".join(f"seed {seed} {amplitudes[seed] * 1e3:.3f}" for seed in SEEDS))
    print(f"note: worst spur at seed {worst_seed}")
    figures.update({
        "spur_dbc": spur,
        "kvco_mhz_per_v": kvco / 1e6,
        "static_offset_ps": abs(balance[offset_seed]) * 1e12,
        "pfd_reset_ps": reset * 1e12,
        "bbpd_offset_ps": 3 * float(np.sqrt(np.mean(deviations ** 2))) * 1e12,
    })
    ngspice.report(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
