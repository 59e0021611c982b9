import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from vspan_codes import HOLD, deck_lines, walk  # noqa: E402

from girtrim import figures  # noqa: E402


def test_walk_levels_of_known_settings():
    holds = walk()
    assert len(holds) == 32 * figures.SETTING_HOLDS
    first = holds[:figures.SETTING_HOLDS]
    assert [h[2] for h in first[:17]] == [48, 48] + list(range(49, 64))
    assert first[figures.LOAD_HOLD][2:4] == (63, 3e-3)
    assert first[-1][2:4] == (0, 0.0)
    # slope 15 rising starts one code up from zero; every falling setting starts at 48
    top = holds[15 * figures.SETTING_HOLDS:16 * figures.SETTING_HOLDS]
    assert (top[0][0], top[0][1], top[0][2], top[16][2]) == (0, 15, 1, 16)
    falling = holds[31 * figures.SETTING_HOLDS]
    assert falling[:3] == (1, 15, 48)
    assert sum(1 for h in holds if h[3] > 0) == 32


def evaluate(points, time):
    times = np.array([float(t) for t in points[0::2]])
    values = np.array([1.0 if v == "{vdd}" else float(v) for v in points[1::2]])
    return np.interp(time, times, values)


def test_sources_hold_each_code_mid_hold():
    lines = {line.split()[0]: line for line in deck_lines(walk()) if not line.startswith(("*", "."))}
    holds = walk()
    middle = (np.arange(len(holds)) + 0.5) * HOLD
    decoded = np.zeros(len(holds))
    for n, pin in enumerate(("l5", "l4", "l3", "l2", "l1", "l0")):
        points = re.search(r"pwl\((.*)\)", lines[f"v{pin}"]).group(1).split()
        decoded += evaluate(points, middle) * (1 << (5 - n))
    assert np.array_equal(decoded, [h[2] for h in holds])
    index = evaluate(re.search(r"pwl\((.*)\)", lines["vj"]).group(1).split(), middle)
    assert np.array_equal(index, [h[4] for h in holds])
    load = evaluate(re.search(r"pwl\((.*)\)", lines["iload"]).group(1).split(), middle)
    assert np.allclose(load, [h[3] for h in holds])
