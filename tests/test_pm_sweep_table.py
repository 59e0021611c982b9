import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from pm_sweep_table import read_runs, table  # noqa: E402


def write_run(root, folder, text):
    run = root / "spec" / "loop_sweep" / folder
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_runs_are_read_and_tabled_by_load(tmp_path):
    write_run(tmp_path, "tt_iload_0.003", "pm_deg = 75.6\nugf_mhz = 21.8\nboost_gain = 0.071\n")
    write_run(tmp_path, "tt_iload_0.0", "pm_deg = 63.5\nugf_mhz = 0.59\nboost_gain = 2e-05\n")
    write_run(tmp_path, "ss_cold_iload_0.000125", "pm_deg = 59.9\nugf_mhz = 2.9\nboost_gain = 0.002\n")
    runs = read_runs(tmp_path)
    assert runs["tt", 0.003]["pm_deg"] == pytest.approx(75.6)
    assert runs["ss_cold", 1.25e-4]["boost_gain"] == pytest.approx(0.002)
    text = table(runs, ["tt", "ss_cold"])
    rows = text.split("   * - ")[2:]
    assert [row.splitlines()[0] for row in rows] == ["0.000", "0.125", "3.000"]
    assert "75.6" in rows[2] and "0.071" in rows[2]
    assert "no figure" in rows[1]


def test_a_failed_run_has_no_figure(tmp_path):
    write_run(tmp_path, "ff_hot_iload_0.001", "loop_sweep: state (neg): VOUT 1.2 V\n")
    text = table(read_runs(tmp_path), ["ff_hot"])
    assert text.count("no figure") == 2


def test_missing_or_strange_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        read_runs(tmp_path)
    write_run(tmp_path, "strange", "pm_deg = 50\n")
    with pytest.raises(ValueError):
        read_runs(tmp_path)
