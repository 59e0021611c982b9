import os

import pytest

from tools.cpu_table import bench_times, render


def write_log(path, seconds, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Circuit: x\nTotal elapsed time (seconds) = {seconds} \nTotal analysis time (seconds) = 1\n")
    os.utime(path, (stamp, stamp))


def test_sums_each_bench_and_its_span(tmp_path):
    write_log(tmp_path / "vspan" / "tt" / "run.log", 300.5, 1000)
    write_log(tmp_path / "vspan" / "ss_cold" / "run.log", 200.0, 1400)
    write_log(tmp_path / "trim" / "tt" / "a" / "a.log", 50.0, 2000)
    write_log(tmp_path / "trim" / "tt" / "b" / "b.log", 70.0, 2090)
    table = bench_times(tmp_path)
    assert table["vspan"] == pytest.approx((500.5, 400.0, 2))
    assert table["trim"] == pytest.approx((120.0, 90.0, 2))
    text = render(table, "a run")
    # heaviest bench first, and the sum of both
    assert text.index("| vspan |") < text.index("| trim |")
    assert "| all | 4 | 620 (10.3 min) |" in text


def test_a_bench_without_ngspice_log_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "post.log").write_text("vout_noise_uv = 70\n")
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times(tmp_path / "none")
    with pytest.raises(ValueError):
        bench_times(tmp_path)
