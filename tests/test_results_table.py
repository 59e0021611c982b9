import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current | at most 120 | 89.047 | uA | tt | 89.047 | 89.047 | met on the schematic |
| Output noise | at most 80 | 131.8 | uV | tt | 118.6 | 131.8 | missed on the schematic |
"""


def test_rows_and_sources():
    rows = results_table.parse_table(TABLE)
    assert [row["worst"] for row in rows] == ["89.047", "131.8"]
    block = results_table.render(rows, "signoff run, today")
    assert "| Output noise | at most 80 | 131.8 | uV | tt | missed on the schematic | schematic |" in block


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        results_table.parse_table("no table here\n")


def test_drawn_cells_named_in_the_source(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text('[library]\ncells = ["a", "b"]\n\n[[cell]]\nname = "b"\nlayout = "b.gds"\n\n'
                      '[[cell]]\nname = "a"\nlayout = ""\n')
    drawn = results_table.drawn_cells(config)
    assert drawn == ["b"]
    rows = results_table.parse_table(TABLE)
    block = results_table.render(rows, "signoff run, today", drawn)
    assert "| met on the schematic | schematic, extracted b |" in block
    assert "| met on the schematic | schematic |" not in block


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "chip.toml"
    config.write_text("[[cell]\nname = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        results_table.drawn_cells(config)
