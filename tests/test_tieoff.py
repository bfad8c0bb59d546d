# ==========================================================================
# test_tieoff.py   Tie-off check of extracted netlists
# ==========================================================================
import os
import subprocess
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(REPO, "tests", "cases", "tieoff")
SCRIPT = os.path.join(REPO, "checks", "tieoff.py")
sys.path.insert(0, os.path.join(REPO, "checks"))
import tieoff  # noqa: E402


# --- Helpers --------------------------------------------------------------
def cell(*lines, ports="A Y VDD VSS BIAS"):
    """A one-subckt netlist of the given element lines."""
    return "\n".join(["* written for the test", f".subckt t {ports}", *lines, ".ends t", ""])


def findings(text, **kw):
    (sub,) = tieoff.parse(text, "t.spice")
    return tieoff.check(sub, **kw)


def run(tmp_path, text, *args):
    """Run the command line on text written to a file; return (exit code, stdout, stderr)."""
    path = tmp_path / "t.spice"
    path.write_text(text)
    return cli(*args, str(path))


def cli(*args):
    r = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


INV_N = "X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
INV_P = "X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"


# --- Findings -------------------------------------------------------------

def test_gate_on_vdd(tmp_path):
    code, out, _ = run(tmp_path, cell(INV_N, "X2 Y VDD VSS VSS sg13_lv_nmos"))
    assert code == 1
    assert "tieoff: FAIL t: X2 sg13_lv_nmos gate on VDD" in out


def test_gate_on_vss(tmp_path):
    code, out, _ = run(tmp_path, cell(INV_P, "X2 Y VSS VDD VDD sg13_lv_pmos"))
    assert code == 1
    assert "tieoff: FAIL t: X2 sg13_lv_pmos gate on VSS" in out


def test_gate_joined_to_rail_through_resistor():
    f = findings(cell(INV_N, "X2 Y n5 VSS VSS sg13_lv_nmos", "XR1 n5 VDD VSS rppd w=0.5u l=1u"))
    assert f == ["X2 sg13_lv_nmos gate on n5 (joined to VDD)"]


def test_undriven_internal_gate(tmp_path):
    code, out, _ = run(tmp_path, cell(INV_N, "X2 Y n3 VSS VSS sg13_lv_nmos"))
    assert code == 1
    assert "tieoff: FAIL t: X2 sg13_lv_nmos gate net n3 has no driver and is no port" in out


def test_undriven_gate_joined_to_driver_through_r_passes():
    # n3 reaches drain Y
    assert findings(cell(INV_N, INV_P, "X2 VSS n3 VSS VSS sg13_lv_nmos", "R1 n3 Y 10")) == []


def test_diode_connected_mos_passes():
    # Gate on its own drain
    assert findings(cell(INV_N, "X2 n4 n4 VSS VSS sg13_lv_nmos")) == []


def test_body_off_rail_with_tied(tmp_path):
    text = cell(INV_N, "X0 Y A VDD w_n48_504# sg13_lv_pmos")
    code, out, _ = run(tmp_path, text, "--tied")
    assert code == 1
    assert "tieoff: FAIL t: X0 sg13_lv_pmos body on w_n48_504# reaches no rail" in out
    # Without --tied the same body passes: the row places the cell's ties.
    assert run(tmp_path, text)[0] == 0


def test_nmos_body_on_vdd_with_tied(tmp_path):
    text = cell(INV_P, "X1 Y A VSS VDD sg13_lv_nmos")
    code, out, _ = run(tmp_path, text, "--tied")
    assert code == 1
    assert "X1 sg13_lv_nmos body on VDD: an nmos body must reach a ground net" in out
    assert run(tmp_path, text)[0] == 0


def test_pmos_body_on_vss_with_tied(tmp_path):
    text = cell(INV_N, "X0 Y A VDD VSS sg13_lv_pmos")
    code, out, _ = run(tmp_path, text, "--tied")
    assert code == 1
    assert out.splitlines() == [
        "tieoff: FAIL t: X0 sg13_lv_pmos body on VSS: a pmos body must reach a power net"]
    assert run(tmp_path, text)[0] == 0


def test_pmos_body_joined_to_ground_through_tie_with_tied():
    text = cell(INV_N, "X0 Y A VDD w_n48_504# sg13_lv_pmos", "X9 w_n48_504# VSS ptap1")
    assert findings(text, tied=True) == [
        "X0 sg13_lv_pmos body on w_n48_504# (joined to VSS): a pmos body must reach a power net"]


def test_tie_joins_well_to_rail_with_tied():
    text = cell(INV_N, "X0 Y A VDD w_n48_504# sg13_lv_pmos", "X9 w_n48_504# VDD ntap1")
    assert findings(text, tied=True) == []


def test_two_findings_in_one_file_both_printed(tmp_path):
    code, out, _ = run(tmp_path, cell("X1 Y VDD VSS VSS sg13_lv_nmos",
                                      "X2 Y n3 VSS VSS sg13_lv_nmos"))
    assert code == 1
    assert "X1 sg13_lv_nmos gate on VDD" in out
    assert "X2 sg13_lv_nmos gate net n3 has no driver and is no port" in out


def test_raw_magic_netlist_fails():
    # Before renaming, Magic's netlist has no ports and its bodies are on w_n48_504# and sub.
    code, out, _ = cli("--tied", os.path.join(CASES, "inv_1_magic_raw.spice"))
    assert code == 1
    assert out.splitlines() == [
        "tieoff: FAIL flat: X0 sg13_lv_pmos gate net label0x has no driver and is no port",
        "tieoff: FAIL flat: X0 sg13_lv_pmos body on w_n48_504# reaches no rail",
        "tieoff: FAIL flat: X1 sg13_lv_nmos gate net label0x has no driver and is no port",
        "tieoff: FAIL flat: X1 sg13_lv_nmos body on sub reaches no rail",
    ]


# --- Clean netlists -------------------------------------------------------

def test_real_cells_pass():
    files = [os.path.join(CASES, f) for f in ("inv_1.spice", "tap.spice", "fill1.spice")]
    code, out, _ = cli("--tied", *files)
    assert code == 0
    assert out.splitlines() == ["tieoff: ok inv_1 (2 MOS)",
                                "tieoff: ok tap (0 MOS: no MOS to check)",
                                "tieoff: ok fill1 (0 MOS: no MOS to check)"]


def test_cross_coupled_tie_cell_passes():
    code, out, _ = cli("--tied", os.path.join(CASES, "tie_cross.spice"))
    assert (code, out) == (0, "tieoff: ok tie_cross (2 MOS)\n")


def test_power_and_ground_names_replaced(tmp_path):
    text = cell(INV_N, "X2 Y VPWR VSS VSS sg13_lv_nmos", ports="A Y VPWR VDD VSS BIAS")
    assert run(tmp_path, text)[0] == 0  # VPWR: a port, no rail
    code, out, _ = run(tmp_path, text, "--power", "VPWR")
    assert code == 1 and "X2 sg13_lv_nmos gate on VPWR" in out
    # Given names replace defaults
    assert findings(text, power=("VPWR",), ground=("VGND",)) == ["X2 sg13_lv_nmos gate on VPWR"]


def test_parsing_continuations_comments_and_params():
    text = "\n".join([
        "* written for the test", "",
        ".subckt t A Y VDD VSS BIAS m=1",
        "X0 Y A VDD VDD", "* a comment between continuation lines", "+ sg13_lv_pmos w = 1.12u",
        "X1 a/b.c[0] A VSS VSS sg13_hv_nmos l=0.45u $ inline comment",
        "C1 A sub 0.1f $ **FLOATING",
        "D1 A VSS dantenna_model",
        "X5 A VSS dantenna",
        ".ends", ".end"])
    (sub,) = tieoff.parse(text, "t.spice")
    assert sub.ports == ["A", "Y", "VDD", "VSS", "BIAS"]
    assert [m[:3] for m in sub.mos] == [("X0", "sg13_lv_pmos", "p"), ("X1", "sg13_hv_nmos", "n")]
    assert tieoff.check(sub, tied=True) == []


# --- Unreadable input: exit 2 ---------------------------------------------

BAD = {
    "empty":           ("", ":1: empty file"),
    "no_subckt":       ("* only a comment\n", "no .subckt"),
    "garbled":         ("* x\n.subckt t A\nthis is not spice\n.ends\n", ":3: unparsed line"),
    "unknown_model":   ("* x\n.subckt t A VSS\nX1 A VSS nokit_cap\n.ends\n",
                        ":3: X1: unknown model"),
    "mos_three_nodes": ("* x\n.subckt t A VSS\nX1 A A VSS sg13_lv_nmos w=1u\n.ends\n",
                        ":3: X1 sg13_lv_nmos: 3 nodes"),
    "capacitor_short": ("* x\n.subckt t A VSS\nC1 A 1f\n.ends\n", ":3: C1: needs two nodes"),
    "no_ends":         ("* x\n.subckt t A VSS\nX1 A A VSS VSS sg13_lv_nmos\n",
                        ":2: .subckt t has no .ends"),
    "binary":          (b"\x00\xff\xfe".decode("latin-1"), "not a text file"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_unreadable_exits_2(tmp_path, name):
    text, msg = BAD[name]
    path = tmp_path / "t.spice"
    path.write_bytes(text.encode("latin-1"))
    code, out, err = cli(str(path))
    assert code == 2
    assert out == ""  # never an ok line
    assert f"tieoff: ERROR {path}" in err and msg in err


def test_missing_file_exits_2(tmp_path):
    code, out, err = cli(os.path.join(CASES, "inv_1.spice"), str(tmp_path / "none.spice"))
    assert code == 2 and out == ""
    assert "none.spice: cannot read" in err
