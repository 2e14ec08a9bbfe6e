import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bench.ngspice import ROOT, BenchError


def save(figure, title, target, dpi):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=dpi)
    plt.close(figure)


def main(argv, description, table, prefix, read, plot):
    """Plot of one corner's table from a vco bench run folder, written to doc/plots/PREFIX_CORNER.png."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("corner")
    parser.add_argument("--folder", type=Path, help="run folder of the vco bench at that corner")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "signoff" / "anktune.sim.vco" / "spec" / "vco" / args.corner
    source = folder.resolve() / table
    target = ROOT / "doc" / "plots" / f"{prefix}_{args.corner}.png"
    plot(read(source), args.corner, source.relative_to(ROOT) if source.is_relative_to(ROOT) else source, target)
    print(f"generated {target.relative_to(ROOT)} from {source}")
    return 0


def run(main):
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAILED {error}")
        sys.exit(1)
