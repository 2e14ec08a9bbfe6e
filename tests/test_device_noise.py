from pathlib import Path

import numpy as np
import pytest

from bench import device_noise, ngspice, noise_measure
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
BOLTZMANN = 1.380649e-23
HOT = 125.0
GM = 2e-3  # the case log's transconductance


def write_raw(path, freq, onoise):
    """An ASCII raw file of a noise spectrum as ngspice writes it, with the probe's noise in V/rtHz."""
    lines = ["Title: * device noise case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(freq)}", "Variables:", "\t0\tfrequency\tfrequency",
             "\t1\tonoise_nprobe\tvoltage", "\t2\tonoise_spectrum\tvoltage", "Values:"]
    for k, (f, value) in enumerate(zip(freq, onoise)):
        lines += [f" {k}\t{f:.15e}", f"\t{value:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def spectrum(white, flicker=1e-17):
    freq = np.logspace(4, 9, 51)
    return freq, np.sqrt(white + flicker / freq) * device_noise.SENSE_OHMS


def long_channel(gm=GM, temp=HOT):
    return 4 * BOLTZMANN * (temp + 273.15) * 2 / 3 * gm


def test_a_long_channel_device_shows_two_thirds(tmp_path):
    raw = tmp_path / "probe.raw"
    write_raw(raw, *spectrum(long_channel()))
    point = device_noise.read_point((CASES / "device_noise_footer.log").read_text(), raw, HOT)
    assert point["gamma"] == pytest.approx(2 / 3, rel=0.01)
    assert point["white"] == pytest.approx(long_channel(), rel=0.01)
    assert point["vds"] == pytest.approx(0.0946733) and point["ids"] == pytest.approx(431.818e-6)
    figures = device_noise.figures_of("footer", point, HOT)
    assert figures["footer_sid_over_long_channel"] == pytest.approx(1.0, rel=0.01)
    assert figures["footer_long_channel_pa2_hz"] == pytest.approx(long_channel() * 1e24)


def test_twice_the_noise_amplitude_is_four_times_gamma(tmp_path):
    raw = tmp_path / "probe.raw"
    freq, onoise = spectrum(long_channel())
    write_raw(raw, freq, 2 * onoise)
    point = device_noise.read_point((CASES / "device_noise_footer.log").read_text(), raw, HOT)
    assert point["gamma"] == pytest.approx(8 / 3, rel=0.01)


def test_gamma_falls_as_the_device_gets_hotter_at_equal_noise():
    white = long_channel(temp=25.0)
    assert noise_measure.channel_gamma(white, GM, 25.0) == pytest.approx(2 / 3)
    assert noise_measure.channel_gamma(white, GM, HOT) == pytest.approx(2 / 3 * 298.15 / 398.15)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("probe_ids = 4.318180e-04", "probe_ids = 4.418180e-04"),
    lambda log: log.replace("stage_gm = 2.000000e-03", "stage_gm = 1.000000e-03"),
    lambda log: log.replace("gate_level = 4.589460e-01\n", ""),
])
def test_a_probe_off_its_stage_or_a_missing_level_fails(tmp_path, edit):
    raw = tmp_path / "probe.raw"
    write_raw(raw, *spectrum(long_channel()))
    with pytest.raises(BenchError):
        device_noise.read_point(edit((CASES / "device_noise_footer.log").read_text()), raw, HOT)


def test_missing_or_foreign_spectrum_fails(tmp_path):
    log = (CASES / "device_noise_footer.log").read_text()
    with pytest.raises(BenchError):
        device_noise.read_point(log, tmp_path / "absent.raw", HOT)
    raw = tmp_path / "other.raw"
    write_raw(raw, *spectrum(long_channel()))
    raw.write_text(raw.read_text().replace("onoise_nprobe", "onoise_nother"))
    with pytest.raises(BenchError):
        device_noise.read_point(log, raw, HOT)


def test_sections_copy_the_device_and_read_its_terminals_in_the_stage():
    netlist = (ROOT / "spice" / "ring_stage.sp").read_text()
    footer = device_noise.sections(netlist, "nfoot")
    assert footer["PROBE"] == ["Nprobe probe_drain probe_gate probe_source probe_body nmos_rvt l=20n nfin=88"]
    assert footer["LEVELS"][:4] == ["let drain_level = v(xstage.foot)", "let gate_level = v(vstn)",
                                    "let source_level = v(vss)", "let body_level = v(vss)"]
    assert "let stage_gm = @n.xstage.nfoot[gm]" in footer["LEVELS"]
    pmos = device_noise.sections(netlist, "nbase_p")
    assert pmos["LEVELS"][:4] == ["let drain_level = v(out)", "let gate_level = v(in)",
                                  "let source_level = v(vdd)", "let body_level = v(vdd)"]
    with pytest.raises(BenchError):
        device_noise.sections(netlist, "nmissing")


def test_deck_takes_the_sections_and_parameters(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=0.665\n")
    cells.write_text((ROOT / "spice" / "ring_stage.sp").read_text())
    corner = ngspice.Corner("slow", "ss", 0.665, 125.0, 1.2, 1.2, 0.15, header, cells, tmp_path)
    text = ngspice.deck_text(corner, "device_noise.sp", {"vstn_level": 0.4589, "input_high": 0, "coarse": 3},
                             {"raw_file": "device_noise_pmos.raw"},
                             device_noise.sections(cells.read_text(), "nbase_p"))
    assert ".param vstn_level = 0.4589" in text and ".param input_high = 0" in text
    assert "Nprobe probe_drain probe_gate probe_source probe_body pmos_rvt l=40n nfin=56" in text
    assert "let stage_ids = @n.xstage.nbase_p[ids]" in text
    assert "set raw_file = device_noise_pmos.raw" in text
    assert "nmos_rvt l=20n nfin=88\n" not in text
