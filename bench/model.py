import concurrent.futures
import importlib
import json
import sys

from bench import cpu, ngspice
from bench.ngspice import BenchError
from model import budget, run
from model.budget import BudgetError
from model.measure import MeasureError
from model.run import RunError


def provider(module, name):
    """A function of another bench module; a missing one stops the bench, never a stand-in value."""
    try:
        found = getattr(importlib.import_module(f"bench.{module}"), name)
    except (ImportError, AttributeError):
        raise BenchError(f"bench.{module}.{name} is not available, so the model has no {module} figures") from None
    return found


# fdiv's duty and delay at tt repeat from one period to the next within 1e-7 of a period and 1e-4 ps, so the
# model's divider entries are taken over two periods where the divider bench counts eight
DIVIDER_PERIODS = 2


def measure_blocks(corner):
    """blocks.json of this corner from the block benches' own functions.

    The pump, the BBPD and the dividers need nothing from the ring, so they run in a side thread while the
    ring's entries run, and those start the noise bench's decks in a second side thread once the band search
    has found the codes for 6.0 GHz. No more than three ngspice runs are then under way at once.
    """
    ring_entries = provider("vco", "ring_entries")
    pump_figures, divider_figures = provider("pump", "block_figures"), provider("div", "block_figures")
    ring_sources, sources = provider("noise", "ring_sources"), provider("noise", "sources")
    loop_capacitance = provider("noise", "loop_capacitance")

    def side_blocks():
        return pump_figures(corner), divider_figures(corner, DIVIDER_PERIODS)

    with concurrent.futures.ThreadPoolExecutor(1) as side:
        others = side.submit(side_blocks)
        ring = ring_entries(corner)
        pump, divider = others.result()
    gain = ring.get("kvco_static_hz_per_v")
    if not isinstance(gain, dict) or not all(key in gain for key in ("coarse", "fine", "integ")):
        raise BenchError("ring entries give no codes with the static Kvco, so the noise has no operating point")
    codes = {key: gain[key] for key in ("coarse", "fine", "integ")}
    noise = {"ring": ring_sources(corner, codes), "sources": sources(corner, codes)}

    # The loop's C2 is all the capacitance on vprop, which holds the ring's vtune divider and the varactor
    # gates behind it as well as the pump's own capacitor, so it is measured on the node.
    pump["pump"]["c2_cell_f"] = pump["pump"]["c2_f"]
    pump["pump"]["c2_f"] = loop_capacitance(corner, codes)
    blocks = {"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temp, "ring": ring, **pump, **divider,
              "noise": noise}
    path = corner.folder / "blocks.json"
    path.write_text(json.dumps(blocks, indent=1))
    return budget.load(path)


def inputs(blocks, parameters):
    """The block figures that the rows rest on, for the report."""
    ring, pump = blocks["ring"], blocks["pump"]
    return {"kvco_loop_mhz_per_v": budget.ring_kvco(blocks) / 1e6,
            "unit_mhz": ring["unit_hz"] / 1e6,
            "bands_measured": len(ring["bands"]),
            "carries_measured": len(ring["fine_step_hz"]),
            "drift_rows": len(ring["drift"]),
            "icp_code8_ua": pump["icp_a"][8] * 1e6,
            "r_kohm": pump["r_ohm"] / 1e3,
            "c2_ff": pump["c2_f"] * 1e15,
            "c2_pump_ff": pump["c2_cell_f"] * 1e15,
            "cal_ua": pump["cal_a"] * 1e6,
            "vcm_v": pump["vcm_v"],
            "reset_pulse_ps": pump["reset_pulse_s"] * 1e12,
            "pfd_pump_offset_ps": pump["pfd_pump_offset_s"] * 1e12,
            "restart_ns": pump["restart_s"] * 1e9,
            "bbpd_offset_ps": blocks["bbpd"]["offset_s"] * 1e12,
            "fdiv_duty": blocks["div"]["duty"],
            "noise_sources": len(blocks["noise"]["sources"]),
            "ring_noise_groups": len(blocks["noise"]["ring"]["sources"]),
            "target_code": parameters["target_code"],
            "jitter_code": parameters["jitter_code"]}


def main():
    corner = ngspice.Corner.from_env()
    # ANKTUNE_WORKERS caps the child processes at once, the block benches' ngspice runs and the model's runs
    # alike; unset, they are not capped
    cpu.limit(ngspice.count_setting("ANKTUNE_WORKERS", None))
    blocks = measure_blocks(corner)

    # The budget first gives the jitter estimate and the trim target that the logic is loaded with
    params = corner.folder / "model_params.txt"
    first = budget.run(blocks, params=params)
    parameters = run.read_params(params)
    model, notes = run.everything(corner.folder / "model", str(params), int(parameters["ki_shift"]))

    # then bandwidth and peaking at the trim that the logic chose at each ratio; without a trim at
    # every ratio those rows are left out, and jitter is taken at the budget's own trim
    trims = {ratio: int(model[f"trim_n{ratio}"]) for ratio in run.RATIOS if f"trim_n{ratio}" in model}
    if len(trims) == len(run.RATIOS):
        figures = budget.run(blocks, trims=trims, table=corner.folder / "phase_noise.csv",
                             figure=corner.folder / "phase_noise.png")
    else:
        figures = budget.run(blocks, table=corner.folder / "phase_noise.csv", figure=corner.folder / "phase_noise.png")
        for name in ("bw_min_mhz", "bw_max_mhz", "peaking_db"):
            figures.pop(name)
        notes.append("no trim from the logic at every ratio, so bandwidth and peaking are not given, and the "
                     "jitter is taken at the trim that the budget chose")
    figures.update(model)
    figures["sigma_first_ps"] = first["sigma_ps"]
    figures.update(inputs(blocks, parameters))
    figures["cpu_min"] = ngspice.cpu_minutes()
    ngspice.report(figures)
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, BudgetError, RunError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
