import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from lvs_netlist import without_probes  # noqa: E402

CELL = """.subckt core VIN VSS PG
XML2 AMP_OUT PD VIN VIN sky130_fd_pr__pfet_01v8 L=5 W=20
XMP1 DA PG VIN VIN sky130_fd_pr__pfet_01v8 L=5 W=40
XAMP_OUTX AMP_OUTX PG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
Vloop PG AMP_OUT 0
.ends
"""


def test_probe_becomes_a_wire():
    text = without_probes(CELL)
    assert "Vloop" not in text
    assert "XML2 PG PD VIN VIN" in text
    # only whole net names are renamed
    assert "XAMP_OUTX AMP_OUTX PG" in text
    assert ".subckt core VIN VSS PG" in text


def test_netlist_without_probe_is_unchanged():
    plain = CELL.replace("Vloop PG AMP_OUT 0\n", "")
    assert without_probes(plain) == plain


def test_probe_on_a_port_or_with_a_value_fails():
    with pytest.raises(ValueError):
        without_probes(CELL.replace("Vloop PG AMP_OUT 0", "Vloop AMP_OUT PG 0"))
    with pytest.raises(ValueError):
        without_probes(CELL.replace("Vloop PG AMP_OUT 0", "Vloop PG AMP_OUT 1m"))
