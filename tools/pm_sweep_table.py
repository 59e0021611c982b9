"""Table of phase margin and boost loop gain from a make pm-sweep run."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("pm_deg", "ugf_mhz", "boost_gain")
FOLDER = re.compile(r"^(?P<corner>\w+?)_iload_(?P<load>[0-9.e+-]+)$")


def read_runs(root):
    """Figures of every run under root/spec/loop_sweep, keyed by (corner, load in A)."""
    runs = {}
    for post in sorted(Path(root, "spec", "loop_sweep").glob("*/post.log")):
        found = FOLDER.match(post.parent.name)
        if not found:
            raise ValueError(f"unexpected run folder {post.parent.name}")
        figures = {}
        for line in post.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name in FIGURES:
                figures[name] = float(value)
        runs[found["corner"], float(found["load"])] = figures
    if not runs:
        raise ValueError(f"no runs under {root}")
    return runs


def table(runs, corners):
    """reStructuredText list-table, one row a load, margin and boost gain for each corner."""
    loads = sorted({load for _, load in runs})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Load (mA)"]
    lines += [f"     - {corner} PM (deg)\n     - {corner} boost gain" for corner in corners]
    for load in loads:
        lines.append(f"   * - {load * 1e3:.3f}")
        for corner in corners:
            figures = runs.get((corner, load), {})
            margin = f"{figures['pm_deg']:.1f}" if "pm_deg" in figures else "no figure"
            boost = f"{figures['boost_gain']:.3f}" if "boost_gain" in figures else "no figure"
            lines.append(f"     - {margin}\n     - {boost}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="output folders of the sweep")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()
    runs = {}
    try:
        for root in args.runs:
            runs.update(read_runs(root))
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(table(runs, args.corners.split(",")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
