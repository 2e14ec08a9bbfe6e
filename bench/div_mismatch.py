import concurrent.futures
import resource
import sys

from bench import div, ngspice, pump
from bench.ngspice import BenchError

CELLS = ("div2", "divmod")
SEEDS = 8  # unless ANKTUNE_SEEDS says otherwise
# Half the count row's eight divided periods a ratio, which keeps 64 seeds near 40 minutes on two cores
PERIODS = 4


def count_run(corner, frequency, seed, ratio, clock):
    """Counts of one seed and ratio at frequency; the waveform is dropped once it is read."""
    name = f"seed{seed}_ratio{ratio}"
    result = div.divider_run(corner, frequency, ratio, PERIODS, name, clock)
    (corner.folder / f"{name}.txt").unlink()
    return result


def write_counts(path, results):
    """A CSV of one row a seed and ratio from {(seed, ratio): divider_run result}; a period that never came is none."""
    lines = ["seed,ratio,modulus,errors,counts"]
    for (seed, ratio), result in sorted(results.items()):
        if not result["counts"]:
            raise BenchError(f"seed {seed} at ratio {ratio} has no periods")
        counts = " ".join("none" if count is None else str(count) for count in result["counts"])
        lines.append(f"{seed},{ratio},{div.modulus(ratio)},{result['errors']},{counts}")
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = ngspice.Corner.from_env()
    seeds = list(range(1, ngspice.count_setting("ANKTUNE_SEEDS", SEEDS) + 1))
    workers = ngspice.count_setting("ANKTUNE_WORKERS", 1)

    # RING MAXIMUM
    ring_max, fastest = div.ring_maximum(corner)
    clock, _ = div.ring_clock(corner, fastest)
    print(f"note: ring maximum {ring_max / 1e9:.3f} GHz at coarse {div.RING_CODES.coarse}, fine {div.RING_CODES.fine}, "
          f"integral bank off, nominal devices")

    # COUNT AT THE RING MAXIMUM
    corners = pump.seed_corners(corner, seeds, CELLS)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        runs = {(seed, ratio): pool.submit(count_run, corners[seed], ring_max, seed, ratio, clock)
                for seed in [0, *seeds] for ratio in div.RATIOS}
        results = {key: run.result() for key, run in runs.items()}

    write_counts(corner.folder / "divider_seeds.csv", results)

    errors = {seed: sum(results[(seed, ratio)]["errors"] for ratio in div.RATIOS) for seed in [0, *seeds]}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.report({"ring_max_ghz": ring_max / 1e9, "periods": PERIODS, "seeds": len(seeds),
                    "nominal_count_errors": errors[0],
                    "count_errors": sum(errors[seed] for seed in seeds),
                    "seeds_miscounting": sum(1 for seed in seeds if errors[seed]),
                    "cpu_s": cpu.ru_utime + cpu.ru_stime})


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"divider mismatch bench: {error}", file=sys.stderr)
        sys.exit(1)
