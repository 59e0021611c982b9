"""Table of phase margin from a make pm-sweep run."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(?P<name>load_ma|pm_deg|ugf_mhz)_(?P<index>\d+) = (?P<value>\S+)$")


def read_runs(root):
    """Figures of every corner's run under root/spec/loop_sweep, keyed by (corner, load in mA)."""
    runs = {}
    for post in sorted(Path(root, "spec", "loop_sweep").glob("*/post.log")):
        corner = post.parent.name
        by_index = {}
        for line in post.read_text().splitlines():
            found = FIGURE.match(line.strip())
            if found:
                by_index.setdefault(int(found["index"]), {})[found["name"]] = float(found["value"])
        for index, figures in by_index.items():
            if "load_ma" not in figures:
                raise ValueError(f"{post}: load {index} has figures but no load")
            runs[corner, round(figures.pop("load_ma"), 6)] = figures
    if not runs:
        raise ValueError(f"no runs under {root}")
    return runs


def table(runs, corners):
    """reStructuredText list-table, one row a load, margin and crossing for each corner."""
    loads = sorted({load for _, load in runs})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Load (mA)"]
    lines += [f"     - {corner} PM (deg)\n     - {corner} crossing (MHz)" for corner in corners]
    for load in loads:
        lines.append(f"   * - {load:.3f}")
        for corner in corners:
            figures = runs.get((corner, load), {})
            margin = f"{figures['pm_deg']:.1f}" if "pm_deg" in figures else "no figure"
            crossing = f"{figures['ugf_mhz']:.2f}" if "ugf_mhz" in figures else "no figure"
            lines.append(f"     - {margin}\n     - {crossing}")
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
