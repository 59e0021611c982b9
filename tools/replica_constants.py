"""Fit the replica's alpha-power exponent and temperature curvature and write girtrim/constants.py.

The two constants are shared by every corner of the characterisation table;
each corner keeps its own scale, threshold, threshold slope and mobility
exponent, which production measures on every die.
"""

import argparse
import csv
import datetime
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from girtrim import law  # noqa: E402

NEEDED = ("corner", "temp_c", "target_v", "vout_v", "freq_mhz")
# Rows where the ring runs below 100 MHz, half the trim's target, are left
# out. No die is read or trimmed there (the slow corner at -20 C below 1.3 V,
# and every corner's lowest rows when cold), and near its threshold the ring
# bends away from the law and would pull ALPHA for rows that never matter.
FIT_FLOOR_MHZ = 100.0
ALPHA_RANGE = (0.8, 2.5)
CURVATURE_RANGE = (-5e-5, 5e-5)
RMS_LIMIT = 0.02
CORNER_PARAMS = ("log_scale", "threshold_27", "tempco", "mobility")


class TableError(ValueError):
    pass


def load(path):
    """{corner: (temp_c, vout_v, freq_hz) arrays} of the rows from FIT_FLOOR_MHZ up."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in NEEDED if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path}: no column {', '.join(missing)}")
            rows = list(reader)
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from error

    corners = {}
    for row in rows:
        try:
            values = [float(row[name]) for name in ("temp_c", "target_v", "vout_v", "freq_mhz")]
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: {error}") from error
        corners.setdefault(row["corner"], []).append(values)
    if not corners:
        raise TableError(f"{path}: no rows")

    tables = {}
    for corner, values in corners.items():
        table = np.array(values)
        if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
            raise TableError(f"{path}: a VOUT or a frequency at {corner} is not a positive number")
        table = table[table[:, 3] >= FIT_FLOOR_MHZ]
        temps = np.unique(table[:, 0])
        if temps.size < 3:
            raise TableError(f"{path}: {temps.size} temperatures at {corner}, 3 needed to separate "
                             "the threshold from mobility and curvature")
        for temp in temps:
            if np.count_nonzero(table[:, 0] == temp) < 3:
                raise TableError(f"{path}: fewer than 3 VOUT points from {FIT_FLOOR_MHZ:g} MHz at {corner}, {temp:g} C")
        tables[corner] = (table[:, 0], table[:, 2], 1e6 * table[:, 3])
    return tables


def model(params, alpha, curvature, temp_c, vout):
    """log f of one corner; the stored alpha and curvature are shared by every corner."""
    return law.log_frequency(*params, alpha, curvature, temp_c, vout)


def fit(tables):
    """Least squares on log f over every corner at once.

    Returns the shared alpha and curvature, the parameters of each corner and
    the rms error as a fraction."""
    names = sorted(tables)
    start, lower, upper, scale = [1.3, 0.0], [0.5, -1e-4], [3.0, 1e-4], [0.3, 1e-6]
    for name in names:
        _, vout, freq = tables[name]
        ceiling = float(np.min(vout)) - 0.02
        start += [math.log(float(np.median(freq))) + 1.0, min(0.5, ceiling - 0.1), 1e-3, 1.5]
        lower += [-np.inf, 0.0, -5e-3, -3.0]
        upper += [np.inf, ceiling, 5e-3, 5.0]
        scale += [1.0, 0.1, 1e-3, 1.0]

    def residuals(p):
        return np.concatenate([
            model(p[2 + 4 * i:6 + 4 * i], p[0], p[1], tables[name][0], tables[name][1]) - np.log(tables[name][2])
            for i, name in enumerate(names)])

    result = least_squares(residuals, start, bounds=(lower, upper), x_scale=scale,
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise TableError(f"the fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    alpha, curvature = float(result.x[0]), float(result.x[1])
    if not ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1]:
        raise TableError(f"ALPHA {alpha:.3f} lies outside {ALPHA_RANGE[0]} to {ALPHA_RANGE[1]}")
    if not CURVATURE_RANGE[0] <= curvature <= CURVATURE_RANGE[1]:
        raise TableError(f"CURVATURE {curvature:.3g} lies outside {CURVATURE_RANGE[0]:g} to {CURVATURE_RANGE[1]:g}")
    if rms > RMS_LIMIT:
        raise TableError(f"the law misses the table by {100 * rms:.2f}% rms")
    corners = {name: dict(zip(CORNER_PARAMS, map(float, result.x[2 + 4 * i:6 + 4 * i])))
               for i, name in enumerate(names)}
    return alpha, curvature, corners, rms


def constants_text(alpha, curvature, corners, rms, count, source, run):
    lines = [f"# Generated by tools/replica_constants.py from {source}, rows from {FIT_FLOOR_MHZ:g} MHz, {run}. "
             "Do not edit.",
             f"# Fit over {count} runs of {', '.join(sorted(corners))}, rms error {100 * rms:.3f}% of f"]
    for name, params in sorted(corners.items()):
        lines.append(f"# {name}: threshold {params['threshold_27']:.4f} V at 27 C falling "
                     f"{1e3 * params['tempco']:.3f} mV/C, mobility exponent {params['mobility']:.3f}")
    lines += [f"ALPHA = {alpha:.4f}", f"CURVATURE = {curvature:.4e}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "girtrim" / "constants.py")
    parser.add_argument("--run", default=f"make replica-char on {datetime.date.today().isoformat()}")
    args = parser.parse_args(argv)

    try:
        tables = load(args.table)
        alpha, curvature, corners, rms = fit(tables)
    except TableError as error:
        print(f"replica_constants: {error}", file=sys.stderr)
        return 1

    try:
        source = args.table.resolve().relative_to(ROOT)
    except ValueError:
        source = args.table
    count = sum(len(freq) for _, _, freq in tables.values())
    args.out.write_text(constants_text(alpha, curvature, corners, rms, count, source, args.run))
    print(f"ALPHA = {alpha:.4f}, CURVATURE = {curvature:.4e} from {count} runs, rms error {100 * rms:.3f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
