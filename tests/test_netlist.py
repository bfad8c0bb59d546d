# ==========================================================================
# test_netlist.py   SPICE subcircuit reader and the M-to-X conversion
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


def test_m_lines_become_x_lines(tmp_path):
    """M lines of either case, indented or not, call the kit's subcircuit models; no other changes."""
    text = ("* title\n.SUBCKT inv Y A VDD VSS\n*.PININFO A:I Y:O\nMN0 Y A VSS VSS sg13_lv_nmos w=1u\n"
            "  mp0 Y A VDD VDD sg13_lv_pmos w=2u\nC1 Y VSS 1f\n.ENDS\n")
    path = tmp_path / "kit.cdl"
    path.write_text(text)
    lines = tcl(REPO, f"""
        source {READER}
        lassign [netlist::subckt [netlist::lines {path}] inv {path}] ports body
        puts [join [netlist::m_to_x $body] \\n]
    """)
    assert lines == [".SUBCKT inv Y A VDD VSS", "*.PININFO A:I Y:O",
                     "XMN0 Y A VSS VSS sg13_lv_nmos w=1u", "Xmp0 Y A VDD VDD sg13_lv_pmos w=2u",
                     "C1 Y VSS 1f", ".ENDS"]
