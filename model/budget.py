import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import control
import numpy as np
from scipy import optimize

from bench.noise_measure import figure_of_merit, ring_bound_fom

F_REF = 250e6
F_OUT = 6.0e9
RATIOS = (20, 22, 24, 26)
JITTER_BAND = (10e3, 100e6)
TARGET_BANDWIDTH = 9.2e6
NOMINAL_RATIO = 24
KI_SHIFT = 11
TRIM_CODES = 16
TRIM_BASE = 6          # Icp = (6 + code) steps
INTEGRAL_UNITS = 63
ZERO_RULE = 12         # fz at most fc/12
TARGET_BITS = 16       # trim target register, 14.2
TARGET_FRACTION_BITS = 2
DITHER_DIVIDE = 4      # the sigma-delta's clock, two TSPC /2 cells after the ring

# The PFD and pump act once a cycle, which costs half a period of delay on average. The BBPD decides at
# the rising edge, the codes change at the falling one and reach the banks two to three dither periods
# later, and the held code adds another half period.
PFD_DELAY = 0.5 / F_REF
INTEGRAL_LATENCY = 1.0 / F_REF + 2.5 * DITHER_DIVIDE / F_OUT

# Share of a decision's variance that is not correlated with the phase error, for a Gaussian error
# of the sigma that linearises the detector
BBPD_NOISE_VARIANCE = 1 - 2 / math.pi

# Grid for the error's rms and the jitter; the error is sampled at the reference, so its rms stops at
# the Nyquist frequency
GRID = np.logspace(3, math.log10(F_REF / 2), 3000)

KINDS = ("tune_voltage", "pump_current", "input_time", "output_phase")


class BudgetError(RuntimeError):
    pass


# BLOCK FIGURES

REQUIRED = {
    "": ("corner", "vdd", "temp_c", "ring", "pump", "bbpd", "div", "noise"),
    "ring": ("bands", "unit_hz", "fine_step_hz", "kvco_static_hz_per_v", "kvco_loop_hz_per_v", "kvco_points",
             "drift", "power_w"),
    "pump": ("icp_a", "r_ohm", "c2_f", "cal_a", "vcm_v", "reset_pulse_s", "pfd_pump_offset_s", "mismatch_pct",
             "restart_s"),
    "bbpd": ("offset_s",),
    "div": ("duty", "delay_s"),
    "noise": ("ring", "sources"),
}
BAND_KEYS = ("coarse", "fine", "f_integ0_hz", "f_integ63_hz", "temp_c")
STEP_KEYS = ("coarse", "fine_from", "fine_to", "step_codes")
DRIFT_KEYS = ("coarse", "fine", "integ", "temp_c", "f_hz")
SOURCE_KEYS = ("name", "kind", "freq_hz", "psd")
RING_SOURCE_KEYS = ("name", "phase", "h_s_per_c", "freq_hz", "s_i_a2_hz")


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} is not a number: {value!r}")
    if positive and value <= 0:
        raise BudgetError(f"{where} must be positive, not {value!r}")
    return float(value)


def _rows(items, keys, where):
    if not isinstance(items, list) or not items:
        raise BudgetError(f"{where} must be a non-empty list")
    for k, item in enumerate(items):
        if not isinstance(item, dict):
            raise BudgetError(f"{where}[{k}] is not an object")
        missing = [key for key in keys if key not in item]
        if missing:
            raise BudgetError(f"{where}[{k}] lacks {', '.join(missing)}")
    return items


def _kvco_value(value, where):
    """A gain given as a number or as an object holding it under 'value' with the codes it was taken at."""
    if isinstance(value, dict):
        if "value" not in value:
            raise BudgetError(f"{where} lacks value")
        value = value["value"]
    return _number(value, where)


def check(blocks):
    """Fail on a missing key, a wrong shape or a figure that cannot be physical; return blocks."""
    if not isinstance(blocks, dict):
        raise BudgetError("blocks.json does not hold an object")
    for part, keys in REQUIRED.items():
        table = blocks if not part else blocks.get(part)
        if not isinstance(table, dict):
            raise BudgetError(f"blocks.json lacks {part}")
        missing = [key for key in keys if key not in table]
        if missing:
            raise BudgetError(f"blocks.json lacks {', '.join(f'{part}.{key}' if part else key for key in missing)}")
    ring, pump = blocks["ring"], blocks["pump"]
    _number(blocks["vdd"], "vdd", positive=True)
    _number(blocks["temp_c"], "temp_c")
    for row in _rows(ring["bands"], BAND_KEYS, "ring.bands"):
        if _number(row["f_integ0_hz"], "ring.bands f_integ0_hz", True) <= _number(row["f_integ63_hz"],
                                                                                   "ring.bands f_integ63_hz", True):
            raise BudgetError(f"band {row['coarse']}/{row['fine']} is not slower at integral 63 than at 0")
    _rows(ring["fine_step_hz"], STEP_KEYS, "ring.fine_step_hz")
    _rows(ring["drift"], DRIFT_KEYS, "ring.drift")
    _number(ring["unit_hz"], "ring.unit_hz", positive=True)
    _number(ring["power_w"], "ring.power_w", positive=True)
    static = _kvco_value(ring["kvco_static_hz_per_v"], "ring.kvco_static_hz_per_v")
    loop = _kvco_value(ring["kvco_loop_hz_per_v"], "ring.kvco_loop_hz_per_v")
    if static <= 0 or loop <= 0:
        raise BudgetError("Kvco_p must be positive: the ring must speed up as vprop rises, or the loop's sign is reversed")
    points = np.asarray(ring["kvco_points"], float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3 or not np.all(np.diff(points[:, 0]) > 0):
        raise BudgetError("ring.kvco_points must be at least three [vprop_v, f_hz] pairs in rising vprop")
    icp = np.asarray(pump["icp_a"], float)
    if icp.shape != (TRIM_CODES,) or not np.all(icp > 0) or not np.all(np.diff(icp) > 0):
        raise BudgetError("pump.icp_a must hold 16 positive currents rising with the code")
    for key in ("r_ohm", "c2_f", "cal_a", "vcm_v", "reset_pulse_s", "restart_s"):
        _number(pump[key], f"pump.{key}", positive=True)
    for key in ("pfd_pump_offset_s", "mismatch_pct"):
        _number(pump[key], f"pump.{key}")
    _number(blocks["bbpd"]["offset_s"], "bbpd.offset_s")
    duty = _number(blocks["div"]["duty"], "div.duty")
    if not 0 < duty < 1:
        raise BudgetError(f"div.duty must lie between 0 and 1, not {duty}")
    _number(blocks["div"]["delay_s"], "div.delay_s")
    ring_noise = blocks["noise"]["ring"]
    if not isinstance(ring_noise, dict) or "f0_hz" not in ring_noise or "sources" not in ring_noise:
        raise BudgetError("noise.ring must hold f0_hz and sources")
    _number(ring_noise["f0_hz"], "noise.ring.f0_hz", positive=True)
    _rows(ring_noise["sources"], RING_SOURCE_KEYS, "noise.ring.sources")
    sources = blocks["noise"]["sources"]
    if not isinstance(sources, list):
        raise BudgetError("noise.sources must be a list")
    for source in _rows(sources, SOURCE_KEYS, "noise.sources") if sources else []:
        if source["kind"] not in KINDS:
            raise BudgetError(f"noise source {source['name']}: unknown kind {source['kind']!r}")
    return blocks


def load(path):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} does not exist")
    try:
        blocks = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not valid JSON: {error}") from None
    return check(blocks)


# RING PHASE NOISE

def fit_device_noise(freq, psd):
    """W, K and a of S(f) = W + K / f^a, fitted to a device noise spectrum on a log scale.

    An all-zero spectrum gives no noise. The exponent is held between 0.5 and 1.5.
    """
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.shape != psd.shape or freq.size < 3 or np.any(freq <= 0) or not np.all(np.isfinite(psd)):
        raise BudgetError("device noise needs at least three positive frequencies, each with a finite PSD")
    if np.any(psd < 0):
        raise BudgetError("device noise PSD is negative")
    if not np.any(psd > 0):
        return 0.0, 0.0, 1.0
    if np.any(psd == 0):
        raise BudgetError("device noise PSD is zero at some frequencies only")
    floor = float(psd.min())

    def residual(x):
        white, flicker, slope = np.exp(x[0]), np.exp(x[1]), x[2]
        return np.log(white + flicker / freq ** slope) - np.log(psd)

    start = [math.log(floor), math.log(max(psd[0] - floor, floor * 1e-3) * freq[0]), 1.0]
    low = [math.log(floor) - 40, start[1] - 60, 0.5]
    high = [math.log(floor) + 5, start[1] + 60, 1.5]
    start = np.clip(start, low, high)
    found = optimize.least_squares(residual, start, bounds=(low, high), x_scale=[1, 1, 0.1], xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise BudgetError(f"device noise fit failed: {found.message}")
    return float(np.exp(found.x[0])), float(np.exp(found.x[1])), float(found.x[2])


def ring_phase_noise(ring_noise, freq):
    """One-sided phase noise of the free-running ring at 6.0 GHz, rad^2/Hz, from its ISF and device noise.

    S_phi(f) = f0^2/f^2 * sum over groups [mean(h^2 W) + mean(h sqrt(K/f^a))^2], scaled by (6 GHz / f0)^2.
    """
    freq = np.asarray(freq, float)
    f0 = _number(ring_noise["f0_hz"], "noise.ring.f0_hz", positive=True)
    total = np.zeros_like(freq)
    for group in _rows(ring_noise["sources"], RING_SOURCE_KEYS, "noise.ring.sources"):
        name = group["name"]
        phase = np.asarray(group["phase"], float)
        isf = np.asarray(group["h_s_per_c"], float)
        device_freq = np.asarray(group["freq_hz"], float)
        device_psd = np.asarray(group["s_i_a2_hz"], float)
        if phase.ndim != 1 or phase.size < 2 or isf.shape != phase.shape:
            raise BudgetError(f"ring group {name}: phase and h_s_per_c must be equal lists")
        if np.any(phase < 0) or np.any(phase >= 1) or np.any(np.diff(phase) <= 0):
            raise BudgetError(f"ring group {name}: phases must rise within 0 to 1")
        if device_psd.shape != (phase.size, device_freq.size) or not np.all(np.isfinite(isf)):
            raise BudgetError(f"ring group {name}: s_i_a2_hz must be {phase.size} x {device_freq.size}")
        fits = np.array([fit_device_noise(device_freq, row) for row in device_psd])
        white = float(np.mean(isf ** 2 * fits[:, 0]))
        flicker = np.mean(isf[:, None] * np.sqrt(fits[:, 1][:, None] / freq[None, :] ** fits[:, 2][:, None]), axis=0)
        total += white + flicker ** 2
    return f0 ** 2 / freq ** 2 * total * (F_OUT / f0) ** 2


def interpolate_psd(source, freq):
    """A source's PSD on the grid, interpolated on log scales and held flat beyond its ends."""
    points = np.asarray(source["freq_hz"], float)
    psd = np.asarray(source["psd"], float)
    if points.ndim != 1 or points.size < 2 or psd.shape != points.shape or np.any(np.diff(points) <= 0):
        raise BudgetError(f"noise source {source['name']}: freq_hz must rise, with one psd value each")
    if np.any(points <= 0) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise BudgetError(f"noise source {source['name']}: frequencies must be positive and PSDs finite, not negative")
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(freq), np.log(points), np.log(floor)))


def ring_at_bound(blocks, ring_jitter, total):
    """(FoM, bound FoM, ring line, total) with the ring line moved to the thermal bound at 1 MHz.

    The ring's whole line, flicker part included, is scaled by the one factor that brings its L(1 MHz) to
    the bound. Jitter is in seconds.
    """
    level = 10 * math.log10(ring_phase_noise(blocks["noise"]["ring"], np.array([1e6]))[0] / 2)
    power = _number(blocks["ring"]["power_w"], "ring.power_w", positive=True)
    fom = figure_of_merit(level, F_OUT, 1e6, power)
    bound = ring_bound_fom(_number(blocks["temp_c"], "temp_c"))
    moved = ring_jitter * 10 ** ((fom - bound) / 20)
    return fom, bound, moved, math.sqrt(total ** 2 - ring_jitter ** 2 + moved ** 2)


# LINEAR LOOP

@dataclasses.dataclass(frozen=True)
class Loop:
    """Hybrid loop in the time units of the output edges.

    Proportional path: Icp f_ref R / (1 + s R C2) Kvco e^(-s PFD_DELAY) / (f0 s). Integral path: one
    decision a cycle of K_bb per second of error, KI codes a decision, the unit in Hz, after the latency.
    """
    kvco: float            # Hz/V through the vtune divider
    icp: float             # A
    r: float               # Ohm
    c2: float              # F
    unit: float            # Hz an integral code
    ki: float              # codes a decision
    ratio: int
    sigma: float           # s, linearises the BBPD
    f_ref: float = F_REF
    pfd_delay: float = PFD_DELAY
    latency: float = INTEGRAL_LATENCY

    @property
    def f0(self):
        return self.ratio * self.f_ref

    @property
    def k_bb(self):
        return math.sqrt(2 / math.pi) / self.sigma

    @property
    def crossover(self):
        """fc = Icp R Kvco / (2 pi N), in Hz."""
        return self.icp * self.r * self.kvco / (2 * math.pi * self.ratio)

    @property
    def zero(self):
        """Integral zero fz = KI f_unit sqrt(2/pi) / (4 pi^2 sigma N fc), in Hz."""
        return self.ki * self.unit * self.k_bb / (4 * math.pi ** 2 * self.ratio * self.crossover)

    def paths(self, scale=1.0):
        """Rational parts of the two paths (control transfer functions) without their delays, in s / scale."""
        proportional = control.tf([self.icp * self.f_ref * self.r * self.kvco / self.f0 / scale],
                                  [self.r * self.c2 * scale, 1, 0])
        integral = control.tf([self.ki * self.k_bb * self.unit * self.f_ref / self.f0 / scale ** 2], [1, 0, 0])
        return proportional, integral

    def open_loop(self, freq):
        s = 2j * math.pi * np.asarray(freq, float)
        proportional, integral = self.paths()
        return (proportional(s) * np.exp(-s * self.pfd_delay) + integral(s) * np.exp(-s * self.latency))

    def integral_gain(self, freq):
        """Integral path per decision, in output seconds, with its latency: the BBPD's own noise enters here."""
        s = 2j * math.pi * np.asarray(freq, float)
        _, integral = self.paths()
        return integral(s) * np.exp(-s * self.latency) / self.k_bb

    def closed(self, freq):
        gain = self.open_loop(freq)
        return gain / (1 + gain)


def stable(loop):
    """True when the closed loop with its delays has no root in the right half plane (Pade order 6).

    The characteristic polynomial s^2 (tau s + 1) dp di + A s np di + B (tau s + 1) ni dp is formed in s over
    2 pi 10 MHz, which keeps its coefficients near one, with A/(s (tau s + 1)) and B/s^2 the two paths.
    """
    scale = 2 * math.pi * 10e6
    proportional, integral = loop.paths(scale)
    gain_p = proportional.num[0][0][-1]
    gain_i = integral.num[0][0][-1]
    tau = loop.r * loop.c2 * scale
    num_p, den_p = control.pade(loop.pfd_delay * scale, 6)
    num_i, den_i = control.pade(loop.latency * scale, 6)
    pole = np.array([tau, 1.0])
    terms = [np.polymul(np.polymul([1, 0, 0], pole), np.polymul(den_p, den_i)),
             gain_p * np.polymul([1, 0], np.polymul(num_p, den_i)),
             gain_i * np.polymul(pole, np.polymul(num_i, den_p))]
    size = max(len(term) for term in terms)
    characteristic = sum(np.pad(np.asarray(term, float), (size - len(term), 0)) for term in terms)
    if gain_i == 0:
        # without the integral path one integrator is cancelled
        characteristic = characteristic[:-1]
    return bool(np.all(np.real(np.roots(characteristic)) < 0))


def bandwidth(loop):
    """Closed-loop -3 dB frequency in Hz: the first frequency above the peak where |T| falls below 1/sqrt(2)."""
    if not stable(loop):
        raise BudgetError(f"loop at N = {loop.ratio} is unstable")
    freq = np.logspace(4, math.log10(loop.f_ref / 2), 4000)
    level = np.abs(loop.closed(freq))
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise BudgetError(f"no -3 dB point between 10 kHz and {loop.f_ref / 2e6:.0f} MHz at N = {loop.ratio}")
    k = below[0]
    return float(optimize.brentq(lambda f: abs(loop.closed(f)) - 1 / math.sqrt(2), freq[k - 1], freq[k]))


def peaking(loop):
    """Largest closed-loop gain in dB above its DC value of one."""
    if not stable(loop):
        raise BudgetError(f"loop at N = {loop.ratio} is unstable")
    freq = np.logspace(3, math.log10(loop.f_ref / 2), 6000)
    level = np.abs(loop.closed(freq))
    k = int(level.argmax())
    if 0 < k < freq.size - 1:
        found = optimize.minimize_scalar(lambda x: -abs(loop.closed(10 ** x)),
                                         bounds=(math.log10(freq[k - 1]), math.log10(freq[k + 1])), method="bounded")
        level_max = max(level[k], -found.fun)
    else:
        level_max = level[k]
    return float(max(0.0, 20 * math.log10(level_max)))


# NOISE THROUGH THE LOOP

def ring_kvco(blocks):
    return _kvco_value(blocks["ring"]["kvco_loop_hz_per_v"], "ring.kvco_loop_hz_per_v")


def source_lines(blocks, loop, freq):
    """{name: (kind, output phase noise in rad^2/Hz at 6 GHz, error in s^2/Hz at the detectors)}.

    Output phase is in the loop's own output; the error is what the BBPD sees, reference less divided clock.
    Sources inside the loop (ring, tune voltage, pump current, integral path) are high-passed by 1 - T.
    """
    freq = np.asarray(freq, float)
    gain = loop.open_loop(freq)
    high = 1 / (1 + gain)
    low = gain / (1 + gain)
    to_phase = (2 * math.pi * F_OUT) ** 2
    kvco = ring_kvco(blocks)
    impedance = loop.r / (1 + 2j * math.pi * freq * loop.r * loop.c2)
    lines = {}

    # ring and sources that modulate its frequency: open-loop phase in rad^2/Hz at 6 GHz
    open_ring = ring_phase_noise(blocks["noise"]["ring"], freq)
    lines["ring"] = ("ring", open_ring)
    for source in blocks["noise"]["sources"]:
        psd = interpolate_psd(source, freq)
        kind = source["kind"]
        if kind == "tune_voltage":
            lines[source["name"]] = (kind, kvco ** 2 * psd / freq ** 2)
        elif kind == "pump_current":
            duty = _number(source.get("duty", 1.0), f"noise source {source['name']} duty")
            lines[source["name"]] = (kind, kvco ** 2 * np.abs(impedance) ** 2 * duty * psd / freq ** 2)
        else:
            lines[source["name"]] = (kind, psd)

    # sigma-delta: the phase sawtooth of a unit dithered on the ring over 4, white in phase up to half that
    # clock, variance (2 pi U Td)^2 / 12
    dither = DITHER_DIVIDE / loop.f0
    sawtooth = (2 * math.pi * loop.unit * dither) ** 2 / 12 * 2 * dither * np.sinc(freq * dither) ** 2
    lines["sigma_delta"] = ("integral", sawtooth)

    result = {}
    for name, (kind, psd) in lines.items():
        if kind == "input_time":
            output = to_phase * psd * np.abs(low) ** 2
            error = psd * np.abs(high) ** 2
        elif kind == "output_phase":
            output = psd
            error = np.zeros_like(psd)
        else:
            output = psd * np.abs(high) ** 2
            error = output / to_phase
        result[name] = (kind, output, error)

    # BBPD decisions: each is +-1 with a mean of K_bb times the error, the rest is white noise at the
    # accumulator's input
    decisions = BBPD_NOISE_VARIANCE * 2 / loop.f_ref
    through = np.abs(loop.integral_gain(freq) * high) ** 2 * decisions
    result["bbpd"] = ("integral", to_phase * through, through)
    return result


def integrate(freq, psd, low, high):
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 10:
        raise BudgetError(f"too few grid points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(psd[inside], freq[inside]))


def jitter(lines, freq):
    """{name: rms jitter in s over 10 kHz to 100 MHz at 6 GHz} and the root sum of squares."""
    each = {name: math.sqrt(integrate(freq, output, *JITTER_BAND)) / (2 * math.pi * F_OUT)
            for name, (_, output, _) in lines.items()}
    return each, math.sqrt(sum(value ** 2 for value in each.values()))


def error_sigma(lines, freq):
    """rms of the detectors' error in s, up to f_ref/2."""
    return math.sqrt(sum(integrate(freq, error, freq[0], freq[-1]) for _, _, error in lines.values()))


def make_loop(blocks, ratio, code, sigma, ki_shift=KI_SHIFT):
    """The loop at ratio N. Kvco and the unit are measured in the band for 6.0 GHz, and both are taken as
    shares of the frequency, as the varactors' share of the ring's capacitance sets them."""
    pump = blocks["pump"]
    scale = ratio * F_REF / F_OUT
    return Loop(kvco=ring_kvco(blocks) * scale, icp=float(pump["icp_a"][code]), r=float(pump["r_ohm"]),
                c2=float(pump["c2_f"]), unit=float(blocks["ring"]["unit_hz"]) * scale, ki=2.0 ** -ki_shift,
                ratio=ratio, sigma=sigma)


def solve_sigma(blocks, code, ki_shift=KI_SHIFT, ratio=NOMINAL_RATIO, freq=GRID):
    """The error sigma that linearises the BBPD and equals the rms error its own loop leaves.

    Fixed-point iteration from 2 ps; failure to settle within 1% in 60 steps is an error.
    """
    sigma = 2e-12
    for _ in range(60):
        loop = make_loop(blocks, ratio, code, sigma, ki_shift)
        found = error_sigma(source_lines(blocks, loop, freq), freq)
        if not math.isfinite(found) or found <= 0:
            raise BudgetError("the detectors' error has no finite rms")
        if abs(found - sigma) < 0.01 * sigma:
            return found
        sigma = math.sqrt(sigma * found)
    raise BudgetError("the BBPD's linearising sigma did not settle in 60 steps")


# TRIM

def chosen_codes(blocks, sigma, ki_shift=KI_SHIFT, ratios=RATIOS):
    """{N: trim code} whose closed-loop bandwidth lies nearest 9.2 MHz, as the gain trim aims."""
    codes = {}
    for ratio in ratios:
        found = {code: bandwidth(make_loop(blocks, ratio, code, sigma, ki_shift)) for code in range(TRIM_CODES)}
        codes[ratio] = min(found, key=lambda code: abs(found[code] - TARGET_BANDWIDTH))
    return codes


def trim_target(blocks, sigma, ki_shift=KI_SHIFT):
    """Crossover that gives 9.2 MHz of closed-loop bandwidth at N = 24, and the logic's trim constant.

    The gain trim reads the accumulator's shift d (codes) for the calibration current, and the unit U (Hz).
    Then Kvco R = d U / I_cal, and the code with 6 + code = constant N / (d U) puts the crossover on target,
    where constant = 2 pi fc I_cal / I_step (Hz) and I_step is the pump's current a trim step.
    """
    pump = blocks["pump"]
    icp = np.asarray(pump["icp_a"], float)
    base = make_loop(blocks, NOMINAL_RATIO, 0, sigma, ki_shift)

    def error(current):
        return bandwidth(dataclasses.replace(base, icp=current)) - TARGET_BANDWIDTH

    low, high = 0.2 * icp[0], 3 * icp[-1]
    if error(low) > 0 or error(high) < 0:
        raise BudgetError("no pump current gives 9.2 MHz of closed-loop bandwidth")
    current = optimize.brentq(error, low, high, xtol=1e-10)
    crossover = dataclasses.replace(base, icp=current).crossover
    step = icp[8] / (TRIM_BASE + 8)
    return crossover, 2 * math.pi * crossover * float(pump["cal_a"]) / step


def target_register(constant, f_ref=F_REF):
    """The trim target as the logic holds it: the shift in codes times the unit count over 1024 cycles
    times (6 + code), which is constant x 64512 / f_ref at any N, in 14.2 fixed point."""
    value = constant * 63 * 1024 / f_ref
    code = round(value * (1 << TARGET_FRACTION_BITS))
    if not 0 < code < 1 << TARGET_BITS:
        raise BudgetError(f"trim target {value:.1f} does not fit its register")
    return value, code


def jitter_register(sigma):
    """The BBPD's sigma as the logic holds it, in sixteenths of a picosecond."""
    code = round(sigma * 1e12 * 16)
    if not 0 < code < 256:
        raise BudgetError(f"jitter estimate {sigma * 1e12:.2f} ps does not fit its register")
    return code


def tracking_rule(loop):
    """fz over fc / 12: at most one where the integral zero keeps its distance from the crossover."""
    return loop.zero / (loop.crossover / ZERO_RULE)


# PARAMETER FILE

def parameters(blocks, noise, ki_shift=KI_SHIFT):
    """(name, value, comment) rows of the loop model's parameter file."""
    ring, pump = blocks["ring"], blocks["pump"]
    rows = [("corner_temp_c", blocks["temp_c"], "corner temperature, where the band table holds"),
            ("vdd_v", blocks["vdd"], None), ("ref_hz", F_REF, None)]

    rows.append(("band_count", len(ring["bands"]), "bands at integral 0 and 63"))
    for k, band in enumerate(ring["bands"]):
        if abs(band["temp_c"] - blocks["temp_c"]) > 0.5:
            raise BudgetError(f"band {band['coarse']}/{band['fine']} was measured at {band['temp_c']} C, but the "
                              f"band table holds the corner temperature {blocks['temp_c']} C")
        rows += [(f"band_{k}_coarse", band["coarse"], None), (f"band_{k}_fine", band["fine"], None),
                 (f"band_{k}_f0_hz", band["f_integ0_hz"], None), (f"band_{k}_f63_hz", band["f_integ63_hz"], None)]
    steps = ring["fine_step_hz"]
    rows.append(("step_count", len(steps), "fine carries in integral codes"))
    for k, step in enumerate(steps):
        if step["fine_to"] != step["fine_from"] + 1:
            raise BudgetError(f"fine step {step['fine_from']} to {step['fine_to']} is not a carry")
        rows += [(f"step_{k}_coarse", step["coarse"], None), (f"step_{k}_fine", step["fine_from"], None),
                 (f"step_{k}_codes", step["step_codes"], None)]

    points = np.asarray(ring["kvco_points"], float)
    vcm = float(pump["vcm_v"])
    centre = float(np.interp(vcm, points[:, 0], points[:, 1]))
    static = _kvco_value(ring["kvco_static_hz_per_v"], "ring.kvco_static_hz_per_v")
    rows.append(("kvco_count", len(points), "static tuning curve as a share of the frequency at vcm"))
    for k, (vprop, frequency) in enumerate(points):
        rows += [(f"kvco_{k}_v", vprop, None), (f"kvco_{k}_share", frequency / centre - 1, None)]
    rows.append(("kvco_loop_scale", ring_kvco(blocks) / static, "Kvco through the divider over the static one"))

    drift = ring["drift"]
    rows.append(("drift_count", len(drift), "frequency over that at the corner temperature, fixed codes"))
    at_corner = {(row["coarse"], row["fine"], row["integ"]): row["f_hz"] for row in drift
                 if abs(row["temp_c"] - blocks["temp_c"]) < 0.5}
    for k, row in enumerate(drift):
        key = (row["coarse"], row["fine"], row["integ"])
        if key not in at_corner:
            raise BudgetError(f"drift at codes {key} has no entry at the corner temperature")
        rows += [(f"drift_{k}_coarse", row["coarse"], None), (f"drift_{k}_fine", row["fine"], None),
                 (f"drift_{k}_integ", row["integ"], None), (f"drift_{k}_temp_c", row["temp_c"], None),
                 (f"drift_{k}_ratio", row["f_hz"] / at_corner[key], None)]

    for code, current in enumerate(pump["icp_a"]):
        rows.append((f"icp_{code}_a", current, None))
    rows += [("mismatch", pump["mismatch_pct"] / 100, "up over down, less one"),
             ("r_ohm", pump["r_ohm"], None), ("c2_f", pump["c2_f"], None), ("cal_a", pump["cal_a"], None),
             ("vcm_v", vcm, None), ("reset_pulse_s", pump["reset_pulse_s"], None),
             ("pfd_pump_offset_s", pump["pfd_pump_offset_s"], None), ("restart_s", pump["restart_s"], None),
             ("bbpd_offset_s", blocks["bbpd"]["offset_s"], None),
             ("div_duty", blocks["div"]["duty"], None), ("div_delay_s", blocks["div"]["delay_s"], None)]
    rows += [(f"noise_{name}_s", value, None) for name, value in noise.items()]
    rows.append(("ki_shift", ki_shift, "tracking gain"))
    return rows


def write_parameters(path, rows, comment):
    lines = [f"# {comment}"]
    for name, value, note in rows:
        text = f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}"
        lines.append(text + (f"  # {note}" if note else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def time_noise(blocks, loop, freq=GRID):
    """Per-cycle time errors for the loop model, in s, from the budget's spectra.

    reference: white rms of the input_time sources up to f_ref/2, on every reference edge; bbpd: the same for
    sources whose name holds 'bbpd', on the BBPD's sampling instant only; ring and pump: rms growth a cycle of
    the random walk that their white frequency noise gives, from S_phi f^2 at 1 MHz, open loop.
    """
    reference = bbpd = ring_walk = pump_walk = 0.0
    period = 1 / loop.f_ref
    at = np.array([1e6])
    for source in blocks["noise"]["sources"]:
        psd = interpolate_psd(source, freq)
        if source["kind"] == "input_time":
            variance = integrate(freq, psd, freq[0], freq[-1])
            if "bbpd" in source["name"].lower():
                bbpd += variance
            else:
                reference += variance
    kvco = ring_kvco(blocks)
    # white frequency noise of one-sided S_phi = A / f^2 walks by A T / (2 f0^2) in s^2 a period
    ring_a = float(ring_phase_noise(blocks["noise"]["ring"], at)[0]) * 1e12
    for source in blocks["noise"]["sources"]:
        psd = float(interpolate_psd(source, at)[0])
        if source["kind"] == "tune_voltage":
            ring_a += kvco ** 2 * psd
        elif source["kind"] == "pump_current":
            duty = _number(source.get("duty", 1.0), f"noise source {source['name']} duty")
            pump_walk += kvco ** 2 * loop.r ** 2 * duty * psd
    return {"reference": math.sqrt(reference), "bbpd": math.sqrt(bbpd),
            "ring": math.sqrt(ring_a * period / 2) / F_OUT, "pump": math.sqrt(pump_walk * period / 2) / F_OUT}


# REPORT

def plot(path, freq, lines):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    total = np.zeros_like(freq)
    for name, (_, output, _) in lines.items():
        total += output
        axes.semilogx(freq, 10 * np.log10(np.maximum(output / 2, 1e-30)), label=name, lw=1)
    axes.semilogx(freq, 10 * np.log10(total / 2), "k", label="total", lw=2)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 6.0 GHz (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def write_table(path, freq, lines):
    names = list(lines)
    with open(path, "w") as table:
        table.write("freq_hz," + ",".join(f"{name}_rad2_hz" for name in names) + "\n")
        for k, f in enumerate(freq):
            table.write(f"{f:.6e}," + ",".join(f"{lines[name][1][k]:.6e}" for name in names) + "\n")


def run(blocks, trims=None, ki_shift=KI_SHIFT, params=None, table=None, figure=None):
    """Every figure of the budget as {name: value}; trims maps N to the code the logic chose."""
    figures = {}
    nominal_code = 8
    sigma = solve_sigma(blocks, nominal_code, ki_shift)
    if trims is None:
        trims = chosen_codes(blocks, sigma, ki_shift)
        figures["trim_source_budget"] = 1
    missing = [ratio for ratio in RATIOS if ratio not in trims]
    if missing:
        raise BudgetError(f"no trim code for N = {', '.join(map(str, missing))}")

    # jitter at 6.0 GHz with the code chosen for N = 24
    sigma = solve_sigma(blocks, trims[NOMINAL_RATIO], ki_shift)
    loop = make_loop(blocks, NOMINAL_RATIO, trims[NOMINAL_RATIO], sigma, ki_shift)
    lines = source_lines(blocks, loop, GRID)
    each, total = jitter(lines, GRID)
    figures["jitter_ps"] = total * 1e12
    figures["sigma_ps"] = sigma * 1e12
    for name, value in each.items():
        figures[f"jitter_{name.replace(' ', '_')}_ps"] = value * 1e12
    fom, bound, ring, whole = ring_at_bound(blocks, each["ring"], total)
    figures.update(ring_fom_1mhz_db=fom, ring_fom_bound_db=bound, jitter_ring_at_bound_ps=ring * 1e12,
                   jitter_at_ring_bound_ps=whole * 1e12)

    # bandwidth and peaking at every ratio and at half, one and twice the sigma
    bandwidths, peaks = {}, {}
    for ratio in RATIOS:
        for scale in (0.5, 1.0, 2.0):
            each_loop = make_loop(blocks, ratio, trims[ratio], scale * sigma, ki_shift)
            bandwidths[(ratio, scale)] = bandwidth(each_loop)
            peaks[(ratio, scale)] = peaking(each_loop)
        figures[f"trim_n{ratio}"] = trims[ratio]
        figures[f"bw_n{ratio}_mhz"] = bandwidths[(ratio, 1.0)] / 1e6
        figures[f"peaking_n{ratio}_db"] = peaks[(ratio, 1.0)]
        figures[f"zero_rule_n{ratio}"] = tracking_rule(make_loop(blocks, ratio, trims[ratio], 0.5 * sigma, ki_shift))
    figures["bw_min_mhz"] = min(bandwidths.values()) / 1e6
    figures["bw_max_mhz"] = max(bandwidths.values()) / 1e6
    figures["peaking_db"] = max(peaks.values())
    crossover, constant = trim_target(blocks, sigma, ki_shift)
    figures["trim_crossover_mhz"] = crossover / 1e6
    figures["trim_constant_hz"] = constant
    figures["trim_target"], target_code = target_register(constant)
    figures["zero_rule"] = max(figures[f"zero_rule_n{ratio}"] for ratio in RATIOS)

    if params:
        noise = time_noise(blocks, loop)
        rows = parameters(blocks, noise, ki_shift)
        rows += [("target_code", target_code, "trim target register, 14.2"),
                 ("jitter_code", jitter_register(sigma), "BBPD sigma register, sixteenths of a ps")]
        comment = f"loop model parameters for corner {blocks['corner']}, written by model/budget.py from blocks.json"
        write_parameters(params, rows, comment)
    if table:
        write_table(table, GRID, lines)
    if figure:
        plot(figure, GRID, lines)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget and linear loop of anktune")
    parser.add_argument("blocks", help="blocks.json of one corner")
    parser.add_argument("--params", help="write the loop model's parameter file here")
    parser.add_argument("--table", help="write phase noise by source (CSV) here")
    parser.add_argument("--plot", help="write a plot of phase noise by source (PNG) here")
    parser.add_argument("--trim", action="append", default=[], metavar="N=CODE",
                        help="trim code that the logic chose at ratio N; all four ratios or none")
    parser.add_argument("--ki-shift", type=int, default=KI_SHIFT)
    args = parser.parse_args(argv)
    try:
        trims = None
        if args.trim:
            trims = {}
            for item in args.trim:
                ratio, _, code = item.partition("=")
                if not ratio.isdigit() or not code.isdigit() or not 0 <= int(code) < TRIM_CODES:
                    raise BudgetError(f"--trim {item!r} is not N=CODE")
                trims[int(ratio)] = int(code)
        figures = run(load(args.blocks), trims, args.ki_shift, args.params, args.table, args.plot)
    except BudgetError as error:
        print(f"FAILED {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
