# ==========================================================================
# test_netlist.py   SPICE subcircuit reader: found, missing, garbled
# ==========================================================================

import subprocess
from pathlib import Path

import pytest

from cell_library import ListError, tcl

REPO = Path(__file__).resolve().parents[1]
READER = REPO / "char" / "netlist.tcl"


def subckt(tmp_path, text, name="cap"):
    """Ports and body lines of .subckt NAME in a netlist of TEXT (None: no file)."""
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    lines = tcl(REPO, f"""
        source {READER}
        lassign [netlist::subckt [netlist::lines {path}] {name} {path}] ports body
        puts $ports
        puts [llength $body]
        puts [netlist::names [netlist::lines {path}]]
    """)
    return lines


def test_found_with_continuation(tmp_path):
    text = "* title\n.subckt other A\n.ends other\n.subckt cap VDD\n+ VSS\nC1 VDD VSS 1f\n.ends cap\n"
    assert subckt(tmp_path, text) == ["VDD VSS", "3", "other cap"]


@pytest.mark.parametrize("text,says", [
    (None, "can't read"),
    (".subckt other A\n.ends other\n", "no .subckt cap"),
    (".subckt cap A\n.ends cap\n.subckt cap A\n.ends cap\n", "more than one .subckt cap"),
    (".subckt cap\n.ends cap\n", ".subckt cap has no port"),
    (".subckt cap A B\nC1 A B 1f\n", ".subckt cap has no .ends"),
])
def test_faults_raise(tmp_path, text, says):
    with pytest.raises(ListError, match=says):
        subckt(tmp_path, text)
