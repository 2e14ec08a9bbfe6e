from pathlib import Path

import numpy as np
import pytest

from bench import cosim, ngspice
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 4e-9
FIRST_FALL = 3e-9

# The sigma-delta's clock at 2 GHz, so that each code reaches the banks within 1.5 ns of its falling edge
DITHER = f"""vdither dither_source 0 pulse(0 {VDD} 0.13n 20p 20p 230p 500p)
rdither dither_source dither_clk 2k"""


def corner(folder):
    header = folder / "header.sp"
    header.write_text(f".param vdd={VDD}\n")
    netlist = folder / "netlist.sp"
    netlist.write_text("\n")
    return ngspice.Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, 0.15, header, netlist, folder)


def run_logic(folder, preset, late_cycles, cycles, edit=None, first_fall=FIRST_FALL, pfd_rst=False):
    """Drive the logic with bb_late = 1 for the first late_cycles decisions and 0 after, for cycles decisions."""
    sample_nets = cosim.driven(pfd_rst)
    stop = first_fall + (cycles - 0.5) * PERIOD
    switch = first_fall + (late_cycles - 0.5) * PERIOD
    ref_levels = (0, VDD) if first_fall == FIRST_FALL else (VDD, 0)
    late = VDD if late_cycles > 0 else 0.0
    lines = cosim.netlist(folder, preset, VDD, pfd_rst=pfd_rst)
    if edit:
        lines = edit(lines)
    probes = [f"meas tran {net}_start find v({net}) at=1p" for net in sample_nets]
    probes += [f"meas tran {net}_end find v({net}) at={stop - 10e-12:.6g}" for net in sample_nets]
    probes = "\n".join(probes)
    body = f"""vref ref_source 0 pulse({ref_levels[0]} {ref_levels[1]} 1n 20p 20p 1.98n {PERIOD})
rref ref_source ref_clk 2k
vlate late_source 0 pwl(0 {late} {switch:.6g} {late} {switch + 20e-12:.6g} 0)
rlate late_source bb_late 2k
vdiv div_source 0 pulse(0 {VDD} 1.1n 20p 20p 1.98n {PERIOD})
rdiv div_source fdiv 2k
{DITHER}
{lines}
.control
tran 20p {stop:.6g}
{probes}
.endc
"""
    log = ngspice.run(corner(folder), "cosim_demo", body, timeout=120)
    levels = ngspice.values(log)
    missing = [net for net in sample_nets for when in ("start", "end") if f"{net}_{when}" not in levels]
    if missing:
        raise BenchError(f"no level measured for {missing[:4]}")
    trace = cosim.read_run(folder, log)
    return trace, {when: {net: levels[f"{net}_{when}"] for net in sample_nets} for when in ("start", "end")}


def codes(levels):
    """Decode analog levels into codes, with every level at a rail and integ a thermometer code."""
    bits = {}
    for net, volts in levels.items():
        assert volts < 0.05 * VDD or volts > 0.95 * VDD, f"{net} sits at {volts} V"
        bits[net] = int(volts > VDD / 2)
    integ = [bits[f"integ{k}"] for k in range(64)]
    units = sum(integ)
    assert integ == [1] * units + [0] * (64 - units), "integ is not a thermometer code"
    word = lambda name, width: sum(bits[f"{name}{k}"] << k for k in range(width))
    decoded = {"units": units, "fine": word("fine", 4), "coarse": word("coarse", 3), "icp": word("icp", 4),
               "ratio": word("ratio", 2), "pump_en": bits["pump_en"], "pump_cal": bits["pump_cal"],
               "div_rst": bits["div_rst"]}
    if "pfd_rst" in bits:
        decoded["pfd_rst"] = bits["pfd_rst"]
    return decoded


def expected(preset, units, fine):
    return {"units": units, "fine": fine, "coarse": preset.coarse, "icp": preset.icp, "ratio": preset.ratio,
            "pump_en": 1, "pump_cal": 0, "div_rst": 0}


def dithered(trace):
    """Units that the bank may hold at the end: the last accumulator's integer part, or one more."""
    return {int(trace["accumulator"][-1]), int(trace["accumulator"][-1]) + 1}


def end_codes(trace, levels, preset, fine):
    found = codes(levels["end"])
    assert found["units"] in dithered(trace)
    return found == expected(preset, found["units"], fine)


def test_late_decisions_lower_the_code_at_the_fast_gain(tmp_path):
    preset = cosim.Preset(coarse=6, fine=9, accumulator=40.0, icp=11, ki_shift=4)
    trace, levels = run_logic(tmp_path, preset, late_cycles=40, cycles=52)
    steps = np.diff(trace["accumulator"])
    assert len(steps) == 52
    assert steps[:40] == pytest.approx(np.full(40, -1 / 16), abs=1e-9)
    assert steps[40:] == pytest.approx(np.full(12, 1 / 16), abs=1e-9)
    assert trace["accumulator"][40] == pytest.approx(37.5, abs=1e-9)
    assert trace["time"][1] == pytest.approx(FIRST_FALL, abs=30e-12)
    assert codes(levels["start"]) == expected(preset, 40, 9)
    assert end_codes(trace, levels, preset, 9)
    assert np.all(np.abs(trace["units"] - np.floor(trace["accumulator"])) <= 1)


def test_underflow_steps_fine_down_with_the_preload(tmp_path):
    preset = cosim.Preset(coarse=3, fine=5, accumulator=0.125, icp=8, ki_shift=4, ratio=1, step=20.5)
    trace, levels = run_logic(tmp_path, preset, late_cycles=6, cycles=6)
    assert list(trace["fine"]) == [5, 5, 5, 4, 4, 4, 4]
    assert trace["accumulator"][2] == pytest.approx(0.0, abs=1e-9)
    assert trace["accumulator"][3] == pytest.approx(20.5 - 1 / 16, abs=1e-9)
    assert codes(levels["start"]) == expected(preset, 0, 5)
    assert end_codes(trace, levels, preset, 4)


def test_overflow_steps_fine_up_with_the_preload(tmp_path):
    preset = cosim.Preset(coarse=3, fine=5, accumulator=63.875, icp=8, ki_shift=4, ratio=3, step=20.5)
    trace, levels = run_logic(tmp_path, preset, late_cycles=0, cycles=4)
    assert list(trace["fine"]) == [5, 5, 6, 6, 6]
    assert trace["accumulator"][1] == pytest.approx(63.9375, abs=1e-9)
    assert trace["accumulator"][2] == pytest.approx(64.0 - 20.5, abs=1e-9)
    assert codes(levels["start"]) == expected(preset, 63, 5)
    assert end_codes(trace, levels, preset, 6)


def test_a_reference_high_at_the_operating_point_loses_no_edge(tmp_path):
    preset = cosim.Preset(coarse=3, fine=5, accumulator=10.0, icp=8, ki_shift=4)
    trace, _ = run_logic(tmp_path, preset, late_cycles=3, cycles=3, first_fall=1e-9)
    assert trace["time"][1:] == pytest.approx(1e-9 + PERIOD * np.arange(3), abs=30e-12)
    assert trace["accumulator"][-1] == pytest.approx(10.0 - 3 / 16, abs=1e-9)


def test_a_wrong_preset_mask_stops_the_deck(tmp_path):
    preset = cosim.Preset(coarse=2, fine=5, accumulator=10.0, icp=8)
    right = f"+mask_codes:{(1 << 17 | 2 << 14 | 5 << 10 | 8 << 6 | 1 << 5 | 2 << 2):x}"

    def wrong(lines):
        assert right in lines
        return lines.replace(right, "+mask_codes:0")

    with pytest.raises(BenchError, match="cosim_harness"):
        run_logic(tmp_path, preset, late_cycles=0, cycles=2, edit=wrong)


def test_preset_levels_known_answer():
    levels = cosim.Preset(coarse=5, fine=12, accumulator=2.5, icp=3, ratio=1).levels()
    assert [levels[f"integ{k}"] for k in range(4)] == [1, 1, 0, 0]
    assert [levels[f"coarse{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"fine{k}"] for k in range(4)] == [0, 0, 1, 1]
    assert [levels[f"icp{k}"] for k in range(4)] == [1, 1, 0, 0]
    assert [levels["ratio0"], levels["ratio1"]] == [1, 0]
    assert (levels["pump_en"], levels["pump_cal"], levels["div_rst"], levels["pfd_rst"]) == (1, 0, 0, 0)
    assert levels["stn_settle"] == 1
    held = cosim.Preset(coarse=5, fine=12, accumulator=2.5, icp=3, ratio=1, release_ps=500).levels()
    assert (held["div_rst"], held["pfd_rst"]) == (1, 1)


def test_preset_out_of_range_or_off_grid_fails():
    with pytest.raises(BenchError):
        cosim.Preset(coarse=8, fine=0, accumulator=1.0, icp=0)
    with pytest.raises(BenchError):
        cosim.Preset(coarse=0, fine=0, accumulator=64.0, icp=0)
    with pytest.raises(BenchError):
        cosim.Preset(coarse=0, fine=0, accumulator=1.0 + 2 ** -14, icp=0)
    with pytest.raises(BenchError):
        cosim.Preset(coarse=0, fine=0, accumulator=1.0, icp=0, step=2 ** -12)


def test_cosim_trouble_in_a_log_fails(tmp_path):
    (tmp_path / "logic_trace.txt").write_text((CASES / "cosim_trace.txt").read_text())
    assert len(cosim.read_run(tmp_path, "Circuit: demo\n")["time"]) == 3
    with pytest.raises(BenchError, match="mismatched"):
        cosim.read_run(tmp_path, "Warning: mismatched XSPICE/co-simulator output counts: 97/98.\n")


def test_trace_reader_known_answer_and_bad_input(tmp_path):
    trace = cosim.read_trace(CASES / "cosim_trace.txt")
    assert trace["time"] == pytest.approx([0, 3.015e-9, 7.015e-9])
    assert trace["accumulator"] == pytest.approx([40.0, 40.0625, 39.9375])
    assert list(trace["fine"]) == [7, 7, 8]
    with pytest.raises(BenchError, match="not a trace line"):
        cosim.read_trace(CASES / "cosim_trace_garbled.txt")
    with pytest.raises(BenchError, match="does not exist"):
        cosim.read_trace(tmp_path / "absent.txt")


def test_dividers_are_held_until_release(tmp_path):
    preset = cosim.Preset(coarse=2, fine=7, accumulator=30.0, icp=8, ki_shift=10, release_ps=2000)
    _, levels = run_logic(tmp_path, preset, late_cycles=0, cycles=3)
    assert codes(levels["start"])["div_rst"] == 1
    assert codes(levels["end"])["div_rst"] == 0
    assert "pfd_rst" not in levels["start"]


def pfd_rst_level(folder, release_ps, stop):
    """pfd_rst on its analog net at stop, with the divided clock first rising 5.1 ns into the run."""
    preset = cosim.Preset(coarse=2, fine=7, accumulator=30.0, icp=8, release_ps=release_ps)
    body = f"""vref ref_source 0 pulse(0 {VDD} 1n 20p 20p 1.98n {PERIOD})
rref ref_source ref_clk 2k
vlate late_source 0 0
rlate late_source bb_late 2k
vdiv div_source 0 pulse(0 {VDD} 5.1n 20p 20p 1.98n {PERIOD})
rdiv div_source fdiv 2k
{DITHER}
{cosim.netlist(folder, preset, VDD, pfd_rst=True)}
.control
tran 20p {stop:.6g}
meas tran pfd_start find v(pfd_rst) at=1p
meas tran pfd_end find v(pfd_rst) at={stop - 10e-12:.6g}
.endc
"""
    log = ngspice.run(corner(folder), "cosim_pfd", body, timeout=120)
    cosim.read_run(folder, log)
    levels = ngspice.values(log)
    return levels["pfd_start"], levels["pfd_end"]


def test_pfd_is_held_past_release_until_a_falling_reference_edge_after_fdiv(tmp_path):
    # Release at 2 ns, first fdiv edge at 5.1 ns, next falling reference edge at 7 ns
    start, before = pfd_rst_level(tmp_path, 2000, 6.9e-9)
    assert start > 0.95 * VDD and before > 0.95 * VDD
    start, after = pfd_rst_level(tmp_path, 2000, 7.2e-9)
    assert after < 0.05 * VDD
    start, running = pfd_rst_level(tmp_path, 0, 2e-9)
    assert start < 0.05 * VDD and running < 0.05 * VDD


def test_settle_switch_is_bridged_closed_only_where_asked(tmp_path):
    preset = cosim.Preset(coarse=2, fine=7, accumulator=30.0, icp=8)
    assert "stn_settle" not in cosim.driven(pfd_rst=True)
    assert cosim.driven(stn_settle=True)[64] == "stn_settle"
    body = f"""vref ref_source 0 pulse(0 {VDD} 1n 20p 20p 1.98n {PERIOD})
rref ref_source ref_clk 2k
vlate late_source 0 0
rlate late_source bb_late 2k
vdiv div_source 0 pulse(0 {VDD} 1.1n 20p 20p 1.98n {PERIOD})
rdiv div_source fdiv 2k
{cosim.netlist(tmp_path, preset, VDD, stn_settle=True)}
.control
tran 20p 10n
meas tran settle_start find v(stn_settle) at=1p
meas tran settle_end find v(stn_settle) at=9.99n
.endc
"""
    log = ngspice.run(corner(tmp_path), "cosim_settle", body, timeout=120)
    cosim.read_run(tmp_path, log)
    levels = ngspice.values(log)
    assert levels["settle_start"] > 0.95 * VDD and levels["settle_end"] > 0.95 * VDD


def test_logic_ahead_is_counted_and_a_dropped_event_fails(tmp_path):
    (tmp_path / "logic_trace.txt").write_text((CASES / "cosim_trace.txt").read_text())
    ahead = "Instance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 1.0985e-08\nCosim  1.0986e-08\n"
    assert cosim.steps_ahead(ahead * 2) == 2
    assert cosim.steps_ahead("anktune_deck_complete\n") == 0
    assert cosim.read_run(tmp_path, ahead)["time"].size > 0
    with pytest.raises(BenchError):
        cosim.read_run(tmp_path, ahead + "Warning simulated event is in the past:\n")
