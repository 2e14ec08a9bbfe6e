import concurrent.futures
import sys

import numpy as np

from bench import div_measure, ngspice, ring, ring_shape
from bench.ngspice import BenchError
from bench.waves import crossings

COUNT_FREQUENCIES = (5.0e9, 6.5e9)
RATIOS = (0, 1, 2, 3)
COUNT_PERIODS = 8
SEARCH_PERIODS = 2
SEARCH_STEPS = 5
SEARCH_RATIO = 3
SEARCH_SPAN = 2.0
RING_CODES = ring.Codes(coarse=7, fine=0, integ=0)
RING_VPROP = (0.15, 0.55)
# periods of a ring run that are start-up, before its node shape is taken
RING_SKIP = 3
POINTS_PER_CYCLE = 50
# Step ceilings tried in turn; None is POINTS_PER_CYCLE alone
COUNT_STEPS = (None, 2e-12, 1e-12)
COLD_COUNT_STEPS = (2e-12, 1e-12)
DELAY_STEPS = (2e-12, 1e-12)
COLD = -40.0  # C, at and below which the count runs start at 2 ps
WORKERS = 4  # ngspice runs at once (ANKTUNE_WORKERS), one thread each

# The loop's ratio and frequency, at which the model's duty and delay are taken
LOOP_FREQUENCY = 6.0e9
LOOP_RATIO = 2


def modulus(ratio):
    return 2 * (10 + ratio)


def count_params(frequency, ratio, periods, step):
    """Parameters of the div_count deck for one run."""
    return {"frequency": frequency, "ratio": ratio, "periods": periods, "step": step}


def divider_run(corner, frequency, ratio, periods, name, clock, duty=False, delay=False):
    """Count errors, and if asked the duty cycles and divmod power, and fdiv's delay, of one run from reset release.

    clock is the line of the deck's ring node section, from ring_clock.
    """
    # Counts, duty and power take 50 points a cycle, which at tt and slow costs a third less than a 2 ps
    # ceiling for the same counts, duty within 0.01% and power within 1%. At -40 C that step loses the clock
    # driver at the reset release, within the first nanosecond; the simulator's error voids the run in the
    # sign-off even when a smaller step then finishes it, so runs at -40 C start at 2 ps. The rest of each
    # ladder serves a run by hand. fdiv's delay after the input edge moved 1.2 ps at tt between the two, so
    # runs that give it keep 2 ps.
    steps = DELAY_STEPS if delay else COLD_COUNT_STEPS if corner.temp <= COLD else COUNT_STEPS
    for limit in steps:
        step = 1 / (POINTS_PER_CYCLE * frequency)
        step = step if limit is None else min(limit, step)
        try:
            log = ngspice.run_deck(corner, "div_count.sp", name, count_params(frequency, ratio, periods, step),
                                   {"wave": f"{name}.txt"}, {"RING NODE": [clock]})
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or limit == steps[-1]:
                raise
            print(f"{name}: {error}; repeated with a smaller step", file=sys.stderr, flush=True)
    figures = ngspice.values(log)
    if "release" not in figures:
        raise BenchError(f"deck {name}: no reset release time")
    release = figures["release"]
    time, clock, divided = div_measure.read_divider(corner.folder / f"{name}.txt", "v(in)", "v(fdiv)")
    level = corner.vdd / 2
    counts = div_measure.divided_periods(crossings(time, clock, level), crossings(time, divided, level), release, periods)
    result = {"errors": div_measure.count_errors(counts, modulus(ratio)), "counts": counts}
    if duty:
        result["duties"] = div_measure.period_duties(time, divided, level, release, periods)
        if "divmod_current" not in figures:
            raise BenchError(f"deck {name}: no divmod supply current")
        result["power"] = figures["divmod_current"] * corner.vdd
    if delay:
        half = div_measure.read_divider(corner.folder / f"{name}.txt", "v(in)", "v(half)")[2]
        # fdiv follows a rising edge of half, which follows a rising edge of the input
        result["delay"] = div_measure.chain_delay(crossings(time, clock, level), crossings(time, half, level),
                                                  crossings(time, divided, level),
                                                  (0.45 * 2 / frequency, 0.9 / frequency))
    return result


def block_figures(corner, periods=COUNT_PERIODS, clock=None):
    """div.* entries of blocks.json: fdiv's high share of its period and its delay after the divider input's
    rising edge, at 6.0 GHz and the loop's ratio, over periods of fdiv.

    clock is the ring node's source line from ring_clock, which runs the ring for it when None.
    """
    if clock is None:
        clock = ring_clock(corner, ring_maximum(corner)[1])[0]
    result = divider_run(corner, LOOP_FREQUENCY, LOOP_RATIO, periods, "loop_ratio", clock, duty=True, delay=True)
    if result["errors"]:
        raise BenchError(f"the dividers miscount at {LOOP_FREQUENCY / 1e9:g} GHz: {result['counts']}")
    return {"div": {"duty": float(np.mean(result["duties"])), "delay_s": result["delay"]}}


def ring_maximum(corner):
    """Highest ring frequency and its run: coarse 7, fine 0, integral bank off, at whichever end of vprop is
    faster."""
    guess = 8e9
    best = None
    for k, vprop in enumerate(RING_VPROP):
        run = ring.measure(corner, RING_CODES, vprop, f"ring_max{k}", guess=guess)
        if best is None or run.frequency > best.frequency:
            best = run
        guess = best.frequency
    return best.frequency, best


def ring_clock(corner, run):
    """The count deck's clock line, p2's shape from a ring run repeated at the deck's frequency, and the shape.

    The shape of the fastest band serves every count frequency, scaled in time, so its edges keep their share
    of the period.
    """
    shape = ring_shape.read(run.wave, "p2", ("p2",), corner.vdd / 2, start=RING_SKIP / run.frequency)
    return shape.source("clock", "p2", "in", "0", frequency="frequency"), shape


def main():
    corner = ngspice.Corner.from_env()

    # RING MAXIMUM AND ITS NODE SHAPE
    ring_max, fastest = ring_maximum(corner)
    clock, shape = ring_clock(corner, fastest)
    rise, fall = shape.edges("p2", corner.vdd)
    print(f"note: the dividers are clocked with the shape of p2 at codes {RING_CODES.coarse}/{RING_CODES.fine}/"
          f"{RING_CODES.integ}, vprop {fastest.vprop:.2f} V ({ring_max / 1e9:.3f} GHz, rise {rise * 1e12:.1f} ps, "
          f"fall {fall * 1e12:.1f} ps, 20/80); at 6.5 GHz rise "
          + " and fall ".join(f"{edge * 1e12:.1f}" for edge in ring_shape.scaled_edges(shape, "p2", corner.vdd, 6.5e9))
          + " ps", file=sys.stderr, flush=True)

    # COUNT AT 5.0 AND 6.5 GHZ
    # The count decks and the loop ratio's deck are independent, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(ngspice.count_setting("ANKTUNE_WORKERS", WORKERS)) as pool:
        runs = {(frequency, ratio): pool.submit(divider_run, corner, frequency, ratio, COUNT_PERIODS,
                                                f"count_{frequency / 1e9:.1f}_{ratio}".replace(".", "p"), clock,
                                                duty=True)
                for frequency in COUNT_FREQUENCIES for ratio in RATIOS}
        at_loop = pool.submit(block_figures, corner, COUNT_PERIODS, clock)
        results = {key: run.result() for key, run in runs.items()}
        # The detector samples the fdiv level at the reference edge, so fdiv must stay high
        # for about half its period at every ratio; a short pulse gives the wrong sign.
        loop = at_loop.result()["div"]
    errors = 0
    duties = []
    power = 0.0
    clean = []
    for frequency in COUNT_FREQUENCIES:
        wrong = 0
        for ratio in RATIOS:
            result = results[(frequency, ratio)]
            print(f"count at {frequency / 1e9:.1f} GHz, ratio {ratio}: counts {result['counts']} against "
                  f"{modulus(ratio)}", file=sys.stderr, flush=True)
            wrong += result["errors"]
            duties += result["duties"]
            power = max(power, result["power"])
        errors += wrong
        if wrong == 0:
            clean.append(frequency)

    ngspice.report({"count_errors": errors, "duty_error_pct": div_measure.duty_error_pct(duties),
                    "divmod_power_mw": power * 1e3, "fdiv_duty_loop_ratio": loop["duty"],
                    "fdiv_delay_ps": loop["delay_s"] * 1e12})
    sys.stdout.flush()

    # HIGHEST COUNTING FREQUENCY
    # The search reports a frequency that was seen to count right, so it can only understate the limit.
    # A counter that miscounts at every count frequency leaves no passing point to search from. The
    # counts are already printed, so the bench ends there and the headroom row is left without a figure.
    if not clean:
        print("div bench: the dividers miscount at every count frequency, so no headroom is measured", file=sys.stderr)
        ngspice.report({"cpu_min": ngspice.cpu_minutes()})
        return
    search = div_measure.Bisection(max(clean), SEARCH_SPAN * ring_max)
    for step in range(SEARCH_STEPS):
        frequency = search.next()
        result = divider_run(corner, frequency, SEARCH_RATIO, SEARCH_PERIODS, f"search_{step}", clock)
        print(f"search_{step}: {frequency / 1e9:.3f} GHz, counts {result['counts']}", file=sys.stderr, flush=True)
        search.record(frequency, result["errors"] == 0)

    ngspice.report({"f_max_ghz": search.highest_pass / 1e9, "ring_max_ghz": ring_max / 1e9,
                    "headroom_pct": (search.highest_pass / ring_max - 1) * 100,
                    "cpu_min": ngspice.cpu_minutes()})


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"div bench: {error}", file=sys.stderr)
        sys.exit(1)
