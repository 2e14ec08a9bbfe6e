"""Writes tests/cases/model_params_<corner>.txt, test inputs of the loop model made from landed bench figures.

Run from the repository root: python3 tests/cases/make_model_params.py
"""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VCM_SWEEP = np.round(np.linspace(0.15, 0.55, 9), 3)

# FIGURES OF THE SIGNOFF RUN OF COMMIT bc5fb50 (vco and pump benches, schematic)
CORNERS = {
    "tt": dict(vdd=0.70, temp=25.0, res=1.0, cap=1.0, covered=(3.46e9, 10.41e9),
               bands={5.0e9: (1, 5), 5.5e9: (2, 7), 6.0e9: (3, 8), 6.5e9: (3, 5)},
               fine_step=0.0203, unit=4.94e6, kvco=432e6, kvco_ratio=1.27,
               drift={-40.0: 1.111, 25.0: 1.0, 125.0: 0.899},
               icp7=70.8e-6, trim_ratio=3.27, mismatch=1.65, vcm=0.3514, reset=36.9e-12, bbpd=0.76e-12,
               duty_error=4.30),
    "slow": dict(vdd=0.665, temp=125.0, res=1.2, cap=1.2, covered=(2.49e9, 7.60e9),
                 bands={5.0e9: (4, 7), 5.5e9: (5, 7), 6.0e9: (6, 6), 6.5e9: (7, 6)},
                 fine_step=0.0209, unit=5.13e6, kvco=417e6, kvco_ratio=1.17,
                 drift={-40.0: 1.198, 125.0: 1.0},
                 icp7=57.0e-6, trim_ratio=3.09, mismatch=4.95, vcm=0.3449, reset=55.1e-12, bbpd=1.26e-12,
                 duty_error=4.15),
    "fast": dict(vdd=0.735, temp=-40.0, res=0.8, cap=0.8, covered=(4.66e9, 14.12e9),
                 bands={5.0e9: (0, 13), 5.5e9: (0, 8), 6.0e9: (0, 4), 6.5e9: (1, 7)},
                 fine_step=0.0248, unit=5.90e6, kvco=544e6, kvco_ratio=1.33,
                 drift={-40.0: 1.0, 125.0: 0.795},
                 icp7=90.7e-6, trim_ratio=3.32, mismatch=1.91, vcm=0.3545, reset=25.7e-12, bbpd=0.71e-12,
                 duty_error=4.38),
}

HEADER = """# Test input of the loop model for the {corner} corner, made by tests/cases/make_model_params.py from the
# landed bench figures (signoff run of commit bc5fb50, schematic): band codes chosen for 5.0 to 6.5 GHz, covered
# range, fine step, integral unit, Kvco and its ratio, drift at fixed codes, pump current at code 7, trim ratio,
# mismatch, vcm, PFD reset pulse and BBPD offset. Bands between the measured ones are interpolated, with every
# carry at the measured fine step. Not measured there and assumed here: the pump's restart (27 ns to 90%, the
# slow corner's figure in the first loop's review, at every corner), the PFD-pump offset (12 ps, the behavioural
# loop at tt), the calibration current (0.63 uA at tt over res_scale), C2 with the divider's series capacitance
# (120 fF times cap_scale), Kvco through the divider equal to the static one, no divider delay, and the noise
# (the plan's budget lines turned into per-cycle time errors). Not a measurement of the design.
"""


def coarse_centres(figures):
    """f(coarse, fine 8, integral 32) for every coarse code: the measured ones from the chosen bands, the rest
    by a constant ratio a code on each side, set so that the coarse ends meet the covered range."""
    step = figures["fine_step"]
    known = {}
    for target, (coarse, fine) in figures["bands"].items():
        known.setdefault(coarse, target * (1 - step) ** (8 - fine))
    codes = sorted(known)
    span_low = 15 - 8
    low_end = known[codes[0]] * (1 - step) ** span_low * (1 - 31 * figures["unit"] / known[codes[0]])
    high_end = known[codes[-1]] / (1 - step) ** 8 * (1 + 32 * figures["unit"] / known[codes[-1]])
    below = (low_end / figures["covered"][0]) ** (1 / codes[0]) if codes[0] > 0 else 1.0
    above = (figures["covered"][1] / high_end) ** (1 / (7 - codes[-1])) if codes[-1] < 7 else 1.0
    centres = {}
    for coarse in range(8):
        if coarse in known:
            centres[coarse] = known[coarse]
        elif coarse < codes[0]:
            centres[coarse] = known[codes[0]] / below ** (codes[0] - coarse)
        elif coarse > codes[-1]:
            centres[coarse] = known[codes[-1]] * above ** (coarse - codes[-1])
        else:
            lower = max(code for code in codes if code < coarse)
            upper = min(code for code in codes if code > coarse)
            share = (coarse - lower) / (upper - lower)
            centres[coarse] = known[lower] * (known[upper] / known[lower]) ** share
    return centres


def rows(corner, figures):
    lines = [HEADER.format(corner=corner).rstrip("\n"), ""]

    def put(name, value, note=None):
        text = f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}"
        lines.append(text + (f"  # {note}" if note else ""))

    put("corner_temp_c", figures["temp"])
    put("vdd_v", figures["vdd"])
    put("ref_hz", 250e6)

    # BANDS
    centres = coarse_centres(figures)
    put("band_count", 8, "fine 8 of every coarse code")
    for coarse, centre in centres.items():
        unit = figures["unit"] * centre / 6.0e9
        put(f"band_{coarse}_coarse", coarse)
        put(f"band_{coarse}_fine", 8)
        put(f"band_{coarse}_f0_hz", centre + 32 * unit)
        put(f"band_{coarse}_f63_hz", centre - 31 * unit)
    put("step_count", 8 * 15, "every carry at the measured fine step")
    k = 0
    for coarse, centre in centres.items():
        unit = figures["unit"] * centre / 6.0e9
        for fine in range(15):
            put(f"step_{k}_coarse", coarse)
            put(f"step_{k}_fine", fine)
            put(f"step_{k}_codes", figures["fine_step"] * centre / unit)
            k += 1

    # TUNING
    # slope falls linearly across 0.15 to 0.55 V with the measured max/min and the measured slope at vcm
    spread = (figures["kvco_ratio"] - 1) / (figures["kvco_ratio"] + 1)
    centre = 6.0e9

    def share(v):
        a = 0.35
        integral = (v - a) - spread * (v - a) ** 2 / (2 * 0.2)
        return figures["kvco"] * integral / centre

    put("kvco_count", len(VCM_SWEEP))
    for k, v in enumerate(VCM_SWEEP):
        put(f"kvco_{k}_v", float(v))
        put(f"kvco_{k}_share", share(float(v)) - share(figures["vcm"]))
    put("kvco_loop_scale", 1.0)

    # DRIFT
    put("drift_count", 8 * len(figures["drift"]), "fine 8 of every coarse code")
    k = 0
    for coarse in range(8):
        for temp, ratio in figures["drift"].items():
            put(f"drift_{k}_coarse", coarse)
            put(f"drift_{k}_fine", 8)
            put(f"drift_{k}_integ", 32)
            put(f"drift_{k}_temp_c", temp)
            put(f"drift_{k}_ratio", ratio)
            k += 1

    # PUMP
    # Icp = (6 + code) steps, compressed linearly with the code to the measured trim ratio
    compression = 1 - figures["trim_ratio"] * 6 / 21
    shape = [(6 + code) * (1 - compression * code / 15) for code in range(16)]
    scale = figures["icp7"] / shape[7]
    for code in range(16):
        put(f"icp_{code}_a", shape[code] * scale)
    put("mismatch", figures["mismatch"] / 100)
    put("r_ohm", 34e3 * figures["res"])
    put("c2_f", 120e-15 * figures["cap"])
    put("cal_a", 0.63e-6 / figures["res"])
    put("vcm_v", figures["vcm"])
    put("reset_pulse_s", figures["reset"])
    put("pfd_pump_offset_s", 12e-12)
    put("restart_s", 27e-9)
    put("bbpd_offset_s", figures["bbpd"])
    put("div_duty", 0.5 - figures["duty_error"] / 100)
    put("div_delay_s", 0.0)

    # NOISE
    # ring and pump as a random walk of the edges a cycle (-95 dBc/Hz at 1 MHz), reference and BBPD white
    walk = math.sqrt(2 * 10 ** -9.5 * 1e12 * 4e-9 / 2) / 6e9
    put("noise_reference_s", 0.3e-12)
    put("noise_bbpd_s", 0.2e-12)
    put("noise_ring_s", walk)
    put("noise_pump_s", 0.05e-12)
    put("ki_shift", 11)
    put("target_code", 0x1200, "the logic's design target, 1152.0 in 14.2")
    put("jitter_code", 32, "the logic's design jitter, 2.0 ps")
    return "\n".join(lines) + "\n"


def main():
    for corner, figures in CORNERS.items():
        (HERE / f"model_params_{corner}.txt").write_text(rows(corner, figures))


if __name__ == "__main__":
    main()
