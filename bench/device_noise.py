import sys

import numpy as np

from bench import ngspice, noise, noise_measure, ring
from bench.ngspice import BenchError

CELL = "ring_stage"
INSTANCE = "xstage"
PORTS = ("vdd", "vss", "vstn", "in", "out", "coarse0_b", "coarse1_b", "coarse2_b", "leg0_bias", "leg1_bias",
         "leg2_bias")
# device of the stage, and whether its edge is a falling output (input at vdd) or a rising one
DEVICES = {"footer": ("nfoot", True), "nmos": ("nbase_n", True), "pmos": ("nbase_p", False)}
SENSE_OHMS = 1e-3
LONG_CHANNEL_GAMMA = 2 / 3
# the probe copies its original's current to this share, or its levels were not those of the stage
LEVEL_TOLERANCE = 1e-3


def node(name):
    return name if name in PORTS or name == "0" else f"{INSTANCE}.{name}"


def sections(netlist, device):
    """The deck's probe device and the control lines that read its original's levels and operating point."""
    drain, gate, source, body, model = noise_measure.device_line(netlist, CELL, device)
    levels = [f"let {terminal}_level = v({node(net)})"
              for terminal, net in (("drain", drain), ("gate", gate), ("source", source), ("body", body))]
    levels += [f"let stage_gm = @n.{INSTANCE}.{device}[gm]", f"let stage_ids = @n.{INSTANCE}.{device}[ids]"]
    return {"PROBE": [f"Nprobe probe_drain probe_gate probe_source probe_body {model}"], "LEVELS": levels}


def read_point(log, raw, temp_c):
    """Operating point, white drain current noise and gamma of the probe from its deck's log and spectrum."""
    found = ngspice.values(log)
    names = ("drain_level", "gate_level", "source_level", "body_level", "stage_gm", "stage_ids", "probe_gm",
             "probe_gds", "probe_ids")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the device deck printed no {', '.join(missing)}")
    for kind in ("gm", "ids"):
        stage, probe = found[f"stage_{kind}"], found[f"probe_{kind}"]
        if abs(probe - stage) > LEVEL_TOLERANCE * abs(stage):
            raise BenchError(f"the probe's {kind} is {probe:.6g} against {stage:.6g} in the stage")
    vectors = noise_measure.read_raw(raw)
    if "onoise_nprobe" not in vectors:
        raise BenchError(f"{raw} holds no noise of the probe")
    psd = np.asarray(vectors["onoise_nprobe"], float) ** 2 / SENSE_OHMS ** 2
    white, _, _ = noise_measure.fit_flicker(vectors["frequency"], psd)
    gm = abs(found["probe_gm"])
    return {"gm": gm, "gds": abs(found["probe_gds"]), "ids": abs(found["probe_ids"]),
            "vgs": found["gate_level"] - found["source_level"], "vds": found["drain_level"] - found["source_level"],
            "white": white, "gamma": noise_measure.channel_gamma(white, gm, temp_c)}


def figures_of(label, point, temp_c):
    thermal = 4 * noise_measure.BOLTZMANN * (temp_c + 273.15) * LONG_CHANNEL_GAMMA * point["gm"]
    return {f"{label}_id_ua": point["ids"] * 1e6, f"{label}_vgs_mv": point["vgs"] * 1e3,
            f"{label}_vds_mv": point["vds"] * 1e3, f"{label}_gm_ms": point["gm"] * 1e3,
            f"{label}_gds_ms": point["gds"] * 1e3,
            f"{label}_sid_pa2_hz": point["white"] * 1e24,
            f"{label}_long_channel_pa2_hz": thermal * 1e24,
            f"{label}_sid_over_long_channel": point["white"] / thermal,
            f"{label}_gamma": point["gamma"]}


def main():
    corner = ngspice.Corner.from_env()
    netlist = corner.netlist.read_text()
    codes = noise.band_codes(corner)
    vstn = ring.bias_point(corner)["vstn"]
    figures = {}
    for label, (device, falling) in DEVICES.items():
        name = f"device_noise_{label}"
        params = {"vstn_level": vstn, "input_high": 1 if falling else 0, "coarse": codes.coarse}
        log = ngspice.run_deck(corner, "device_noise.sp", name, params, {"raw_file": f"{name}.raw"},
                               sections(netlist, device))
        figures.update(figures_of(label, read_point(log, corner.folder / f"{name}.raw", corner.temp), corner.temp))
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)
    print(f"note: coarse code {codes.coarse}, vstn {vstn * 1e3:.1f} mV, output held at mid-rail; "
          f"S_id is the white part of each probe's drain current noise, gamma is S_id / (4 k T gm)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAILED {error}")
        sys.exit(1)
