import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from pm_sweep_table import read_runs, table  # noqa: E402


def write_run(root, corner, text):
    run = root / "spec" / "loop_sweep" / corner
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def figures(index, load_ma, margin, crossing):
    return f"load_ma_{index} = {load_ma}\npm_deg_{index} = {margin}\nugf_mhz_{index} = {crossing}\n"


def test_runs_are_read_and_tabled_by_load(tmp_path):
    write_run(tmp_path, "tt", figures(1, 3, 75.6, 22.15) + figures(0, 0, 63.5, 0.59))
    write_run(tmp_path, "ss_cold", figures(0, 0.125, 59.9, 2.95))
    runs = read_runs(tmp_path)
    assert runs["tt", 3.0]["pm_deg"] == pytest.approx(75.6)
    assert runs["ss_cold", 0.125]["ugf_mhz"] == pytest.approx(2.95)
    text = table(runs, ["tt", "ss_cold"])
    rows = text.split("   * - ")[2:]
    assert [row.splitlines()[0] for row in rows] == ["0.000", "0.125", "3.000"]
    assert "75.6" in rows[2] and "22.15" in rows[2]
    assert "no figure" in rows[1]


def test_a_load_without_figures_has_none(tmp_path):
    write_run(tmp_path, "ff_hot", figures(0, 0, 54.0, 0.64) + "loop_sweep: state (5): VOUT 1.2 V\n")
    text = table(read_runs(tmp_path), ["ff_hot", "tt"])
    assert text.count("no figure") == 2


def test_missing_runs_or_loads_fail(tmp_path):
    with pytest.raises(ValueError):
        read_runs(tmp_path)
    write_run(tmp_path, "tt", "pm_deg_3 = 50\n")
    with pytest.raises(ValueError):
        read_runs(tmp_path)
