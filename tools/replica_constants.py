"""Fit the replica's alpha-power exponent and temperature curvature and write girtrim/constants.py.

The two constants are shared by every corner of the characterisation table.
Each corner's scale, threshold, threshold slope and mobility exponent come
from its rows at 27 and 85 C alone, as production finds them on a die, so
the curvature is fitted to what the die's fit then misses at -20 C.
"""

import argparse
import csv
import datetime
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from girtrim import law  # noqa: E402

NEEDED = ("corner", "temp_c", "target_v", "vout_v", "freq_mhz")
# Only rows from 100 to 300 MHz, half to one and a half times the trim's
# target, are fitted. Production reads a die from about 150 to 260 MHz and
# runs it near 200 MHz. Below the band the slow corner nears its threshold
# when cold, above it the fast corner flattens, and neither shape is one the
# law needs to follow.
FIT_BAND_MHZ = (100.0, 300.0)
ALPHA_RANGE = (0.8, 2.5)
CURVATURE_RANGE = (-5e-5, 5e-5)
RMS_LIMIT = 0.02
CORNER_PARAMS = ("log_scale", "threshold_27", "tempco", "mobility")


class TableError(ValueError):
    pass


def load(path):
    """{corner: (temp_c, vout_v, freq_hz) arrays} of the rows within FIT_BAND_MHZ."""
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
        table = table[(table[:, 3] >= FIT_BAND_MHZ[0]) & (table[:, 3] <= FIT_BAND_MHZ[1])]
        temps = np.unique(table[:, 0])
        if temps.size < 3:
            raise TableError(f"{path}: {temps.size} temperatures at {corner} in the band, 3 needed to separate "
                             "the threshold from mobility and curvature")
        for temp in law.MEASURE_TEMPS:
            if np.count_nonzero(table[:, 0] == temp) < 3:
                raise TableError(f"{path}: fewer than 3 VOUT points from {FIT_BAND_MHZ[0]:g} to "
                                 f"{FIT_BAND_MHZ[1]:g} MHz at {corner}, {temp:g} C")
        tables[corner] = (table[:, 0], table[:, 2], 1e6 * table[:, 3])
    return tables


def model(params, alpha, curvature, temp_c, vout):
    """log f of one corner; the stored alpha and curvature are shared by every corner."""
    return law.log_frequency(*params, alpha, curvature, temp_c, vout)


def corner_fit(alpha, temp_c, vout, freq):
    """The four parameters of one corner from its rows at the production temperatures."""
    chosen = np.isin(temp_c, law.MEASURE_TEMPS)
    temp_c, vout, freq = temp_c[chosen], vout[chosen], freq[chosen]
    ceiling = float(np.min(vout)) - 0.02
    start = [math.log(float(np.median(freq))) + 1.0, min(0.5, ceiling - 0.1), 1e-3, 1.5]

    def residuals(p):
        return model(p, alpha, 0.0, temp_c, vout) - np.log(freq)

    result = least_squares(residuals, start, bounds=([-np.inf, 0.0, -5e-3, -3.0], [np.inf, ceiling, 5e-3, 5.0]),
                           x_scale=[1.0, 0.1, 1e-3, 1.0], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise TableError(f"the corner fit did not converge: {result.message}")
    return result.x


def misses(alpha, tables):
    """Residuals of log f over every row without curvature, each corner fitted at 27 and 85 C, and the
    curvature shape of each row."""
    names = sorted(tables)
    params = {name: corner_fit(alpha, *tables[name]) for name in names}
    residual = np.concatenate([model(params[name], alpha, 0.0, tables[name][0], tables[name][1])
                               - np.log(tables[name][2]) for name in names])
    shape = np.concatenate([law.curvature_shape(tables[name][0]) for name in names])
    return residual, shape, params


def best_curvature(residual, shape):
    # the curvature is zero at 27 and 85 C, so it moves no corner's fit and enters linearly
    return float(-np.dot(residual, shape) / np.dot(shape, shape))


def fit(tables):
    """ALPHA by a search, CURVATURE by least squares for each ALPHA tried.

    Returns the shared alpha and curvature, the parameters of each corner and
    the rms error as a fraction."""
    def cost(alpha):
        residual, shape, _ = misses(alpha, tables)
        return float(np.sum((residual + best_curvature(residual, shape) * shape) ** 2))

    search = minimize_scalar(cost, bounds=ALPHA_RANGE, method="bounded", options={"xatol": 1e-5})
    alpha = float(search.x)
    if not ALPHA_RANGE[0] + 1e-3 < alpha < ALPHA_RANGE[1] - 1e-3:
        raise TableError(f"ALPHA {alpha:.3f} lies at the edge of {ALPHA_RANGE[0]} to {ALPHA_RANGE[1]}")
    residual, shape, params = misses(alpha, tables)
    curvature = best_curvature(residual, shape)
    if not CURVATURE_RANGE[0] <= curvature <= CURVATURE_RANGE[1]:
        raise TableError(f"CURVATURE {curvature:.3g} lies outside {CURVATURE_RANGE[0]:g} to {CURVATURE_RANGE[1]:g}")
    rms = float(np.sqrt(np.mean((residual + curvature * shape) ** 2)))
    if rms > RMS_LIMIT:
        raise TableError(f"the law misses the table by {100 * rms:.2f}% rms")
    corners = {name: dict(zip(CORNER_PARAMS, map(float, values))) for name, values in params.items()}
    return alpha, curvature, corners, rms


def constants_text(alpha, curvature, corners, rms, count, source, run):
    lines = [f"# Generated by tools/replica_constants.py from {source}, rows from {FIT_BAND_MHZ[0]:g} to "
             f"{FIT_BAND_MHZ[1]:g} MHz, {run}. Do not edit.",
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
