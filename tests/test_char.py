# ==========================================================================
# test_char.py   Characteriser: corners, states, Liberty writer, stops
# ==========================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import cell_library

ROOT = Path(__file__).resolve().parents[1]
SLEWS = [0.01, 0.025, 0.05, 0.12, 0.3, 0.8, 2.0]


def tree(tmp_path):
    """char/, signoff/, lef/ and cells/library.tcl in a temporary tree, build/ untouched."""
    for name in ("char", "signoff", "lef"):
        shutil.copytree(ROOT / name, tmp_path / name)
    (tmp_path / "cells").mkdir()
    shutil.copy2(ROOT / "cells" / "library.tcl", tmp_path / "cells")
    # Empty build/extracted
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    return tmp_path


def tcl(script, tmp_path):
    """Run a Tcl script from the repository's root."""
    # Run a script file: tclsh reading stdin exits 0 on an error, a file does not.
    path = tmp_path / "t.tcl"
    path.write_text(script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def run(t, *args):
    return subprocess.run(["tclsh", *args], cwd=t, capture_output=True, text=True, timeout=300)


# --- Corner reader ---------------------------------------------------------

def test_corners_match_the_locked_specification(tmp_path):
    spec = tomllib.loads((ROOT / "signoff/isotap.limits.toml").read_text())
    r = tcl("source char/corners.tcl\n"
            "foreach c [corners::read signoff/isotap.limits.toml] {\n"
            "  puts \"$c [corners::get $c vdd] [corners::get $c temp] [corners::model_lib $c]"
            " [corners::bias_v $c] [corners::get $c lib]\"\n}\n", tmp_path)
    assert r.returncode == 0, r.stderr
    got = [line.split() for line in r.stdout.splitlines()]
    assert [g[0] for g in got] == [c["name"] for c in spec["corner"]]
    for g, c in zip(got, spec["corner"]):
        assert float(g[1]) == c["vdd"] and float(g[2]) == c["temp"]
        assert g[3] == "mos_" + c["process"]
        assert float(g[4]) == pytest.approx(c["vdd"] / 2)
        assert g[5:] == c["lib"]


@pytest.mark.parametrize("old,new,says", [
    ('temp = 25\n', '', "has no temp"),
    ('vdd = 1.2\n', 'vdd = 1.2 V\n', "value 1.2 V"),
    ('vdd = 1.2\n', 'vdd 1.2\n', "can't read"),
    ('process = "tt"', 'process = "nokit"', "process nokit"),
])
def test_corner_reader_fails_on_bad_input(tmp_path, old, new, says):
    text = (ROOT / "signoff/isotap.limits.toml").read_text()
    assert old in text
    bad = tmp_path / "limits.toml"
    bad.write_text(text.replace(old, new, 1))
    r = tcl(f"source char/corners.tcl\ncorners::read {bad}\n"
            "foreach c $corners::names { corners::model_lib $c }\n", tmp_path)
    assert r.returncode != 0
    assert says in r.stderr


def test_corner_reader_fails_on_a_file_without_corners(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text('kind = "cells"\n')
    r = tcl(f"source char/corners.tcl\ncorners::read {bad}\n", tmp_path)
    assert r.returncode != 0 and "no [[corner]]" in r.stderr


def test_corner_reader_fails_on_a_missing_file(tmp_path):
    r = tcl(f"source char/corners.tcl\ncorners::read {tmp_path / 'none.toml'}\n", tmp_path)
    assert r.returncode != 0 and "can't read" in r.stderr


# --- Input states and Verilog pins -----------------------------------------

def states_tcl(tmp_path, verilog, cell="nand_2"):
    """Pins of a Verilog text (None: no file), then its input states, one a line."""
    path = tmp_path / f"{cell}.v"
    if verilog is not None:
        path.write_text(verilog)
    return tcl("source char/states.tcl\n"
               f"lassign [states::verilog_pins {path} {cell}] inputs outputs\n"
               "puts \"inputs $inputs outputs $outputs\"\n"
               "foreach s [states::enumerate $inputs] { puts $s }\n", tmp_path)


NAND = """// two inputs, declared B first in the port list, A first in the declarations
module nand_2 (Y, B, A);
  output Y;
  input A, B;  // A is the most significant bit
  nand (Y, A, B);
endmodule
"""


def test_two_inputs_give_four_states_in_liberty_order(tmp_path):
    r = states_tcl(tmp_path, NAND)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == [
        "inputs A B outputs Y",
        "!A&!B {A 0 B 0}",
        "!A&B {A 0 B 1}",
        "A&!B {A 1 B 0}",
        "A&B {A 1 B 1}"]


def test_inputs_follow_the_declaration_order(tmp_path):
    r = states_tcl(tmp_path, NAND.replace("input A, B;", "input B, A;"))
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[:3] == ["inputs B A outputs Y", "!B&!A {B 0 A 0}",
                                         "!B&A {B 0 A 1}"]


def test_ansi_ports_and_a_cell_without_input(tmp_path):
    r = states_tcl(tmp_path, "module tiehi (output HI);\n  buf (HI, 1'b1);\nendmodule\n",
                   cell="tiehi")
    assert r.returncode == 0, r.stderr
    # One state, no when
    assert r.stdout.splitlines() == ["inputs  outputs HI", "{} {}"]


def test_library_verilog_inputs_match_char_cells(tmp_path):
    # Compare the inputs both ways: the Liberty's states come from char/cells.tcl, the
    # study's from the Verilog, and both must name the same inputs in the same order.
    r = tcl("source char/cells.tcl\nsource char/states.tcl\n"
            "foreach c $char_cells {\n"
            "  set want [expr {[dict exists $char_cell($c) inputs] ? [dict get $char_cell($c) inputs] : {}}]\n"
            "  lassign [states::verilog_pins cells/$c/$c.v $c] inputs\n"
            "  puts \"$c [expr {$inputs eq $want}]\"\n}\n", tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() and all(line.endswith(" 1") for line in r.stdout.splitlines())


@pytest.mark.parametrize("verilog,says", [
    (None, "can't read"),
    (NAND.replace("input A, B;", "input [1:0] A;"), "bus input"),
    (NAND.replace("input A, B;", "input A, 2B;"), 'input "2B": can\'t read'),
    (NAND.replace("input A, B;", "input A, A;"), "pin A declared twice"),
    (NAND.replace("output Y;", "inout Y;"), "inout pin"),
    (NAND + "module other (Z);\nendmodule\n", "expected one module nand_2"),
    (NAND.replace("module nand_2", "module nand_3"), "expected one module nand_2"),
], ids=["missing", "bus", "garbled-name", "twice", "inout", "second-module", "other-module"])
def test_garbled_or_missing_verilog_fails(tmp_path, verilog, says):
    r = states_tcl(tmp_path, verilog)
    assert r.returncode != 0
    assert says in r.stderr
    assert "inputs" not in r.stdout


# --- Side inputs -----------------------------------------------------------

def side_tcl(tmp_path, inputs, arcs, source="A", target="Y"):
    """states::side and its sources for one arc of a made-up cell at 1.2 V."""
    return tcl("source char/states.tcl\n"
               f"set info [dict create inputs {{{inputs}}} arcs {{{arcs}}}]\n"
               f"set side [states::side $info {source} {target}]\n"
               "puts \"side $side\"\n"
               "puts -nonewline [states::side_sources $side 1.2]\n", tmp_path)


def test_nand_side_input_is_held_high(tmp_path):
    r = side_tcl(tmp_path, "A B", "{A Y negative_unate {B 1}} {B Y negative_unate {A 1}}")
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["side B 1", "vB B 0 1.2"]


def test_nor_side_input_is_held_low(tmp_path):
    r = side_tcl(tmp_path, "A B", "{A Y negative_unate {B 0}} {B Y negative_unate {A 0}}",
                 source="B")
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["side A 0", "vA A 0 0"]


def test_one_input_arc_needs_no_side(tmp_path):
    r = side_tcl(tmp_path, "A", "{A Y negative_unate}")
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["side "]


@pytest.mark.parametrize("arcs,says", [
    ("{A Y negative_unate}", "side inputs {} expected B"),
    ("{A Y negative_unate {B 1 C 0}}", "side inputs {B C} expected B"),
    ("{A Y negative_unate {A 1}}", "side inputs A expected B"),
    ("{A Y negative_unate {B 1 B 0}}", "side inputs B expected B"),
    ("{A Y negative_unate {B high}}", 'side input B at "high"'),
    ("{A Y negative_unate {B}}", "is not {FROM TO SENSE"),
    ("{B Y negative_unate {A 1}}", "arc A->Y: given 0 times"),
    ("{A Y negative_unate {B 1}} {A Y negative_unate {B 1}}", "arc A->Y: given 2 times"),
], ids=["missing", "extra", "self", "twice", "not-a-bit", "garbled", "no-arc", "arc-twice"])
def test_bad_side_inputs_stop(tmp_path, arcs, says):
    r = side_tcl(tmp_path, "A B", arcs)
    assert r.returncode != 0
    assert says.replace(" expected", ", expected") in r.stderr
    assert "side" not in r.stdout


# --- Characteriser runs that must stop -------------------------------------

def test_unknown_cell_stops(tmp_path):
    t = tree(tmp_path)
    r = run(t, "char/char.tcl", "nand9", "tt", "out.dat")
    assert r.returncode == 1 and "no cell nand9" in r.stderr


def test_unknown_corner_stops(tmp_path):
    t = tree(tmp_path)
    r = run(t, "char/char.tcl", "inv_1", "ff_cold", "out.dat")
    assert r.returncode == 1 and "ff_cold" in r.stderr


def test_missing_netlist_stops(tmp_path):
    t = tree(tmp_path)
    r = run(t, "char/char.tcl", "inv_1", "tt", "out.dat")
    assert r.returncode == 1 and "inv_1.spice missing" in r.stderr
    assert not (t / "out.dat").exists()


INV = """* written for the test
.subckt inv_1 {ports}
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 {y} A VSS VSS {nmodel} w=0.74u l=0.13u
{extra}
.ends inv_1
"""


def netlist(t, ports="A Y VDD VSS BIAS", nmodel="sg13_lv_nmos", y="Y", extra=""):
    (t / "build/extracted/inv_1.spice").write_text(
        INV.format(ports=ports, nmodel=nmodel, y=y, extra=extra))


def test_port_not_in_the_cell_description_stops(tmp_path):
    t = tree(tmp_path)
    netlist(t, ports="A B Y VDD VSS BIAS")
    r = run(t, "char/char.tcl", "inv_1", "tt", "out.dat")
    assert r.returncode == 1 and "port B" in r.stderr


def test_missing_pin_stops(tmp_path):
    t = tree(tmp_path)
    netlist(t, ports="A Y VDD VSS")
    r = run(t, "char/char.tcl", "inv_1", "tt", "out.dat")
    assert r.returncode == 1 and "pin BIAS" in r.stderr


def test_ngspice_error_stops(tmp_path):
    t = tree(tmp_path)
    netlist(t, nmodel="nokit_nmos")
    r = run(t, "char/char.tcl", "inv_1", "tt", "out.dat")
    assert r.returncode == 1 and "ngspice" in r.stderr
    assert not (t / "out.dat").exists()


def test_output_that_does_not_settle_stops(tmp_path):
    # Pull Y down through 40 kohm: with a few fF on Y the fall crosses 20% inside the first
    # window (about 1.1 ns at 10 ps slew and 1 fF) but is not within 1% of VSS by its end,
    # so every figure is measured and the settling test alone must stop it.
    t = tree(tmp_path)
    netlist(t, y="n1", extra="R1 n1 Y 40k")
    r = run(t, "char/char.tcl", "inv_1", "tt", "out.dat")
    assert r.returncode == 1, r.stdout
    assert "not settled" in r.stderr
    assert not (t / "out.dat").exists()


# --- Liberty writer --------------------------------------------------------

def logic_cells():
    """{cell: (inputs, [(from, to, sense)], loads)} of the logic cells of char/cells.tcl."""
    lines = cell_library.tcl(ROOT, """
        source char/cells.tcl
        foreach name $char_cells {
            set e $char_cell($name)
            if {[dict get $e kind] ne "logic"} continue
            set arcs [lmap a [dict get $e arcs] {join [lrange $a 0 2] :}]
            puts "$name|[dict get $e inputs]|$arcs|[dict get $e loads]"
        }
    """)
    cells = {}
    for line in lines:
        name, inputs, arcs, loads = line.split("|")
        cells[name] = (inputs.split(), [tuple(a.split(":")) for a in arcs.split()], loads)
    assert cells
    return cells


LOGIC = logic_cells()


def fake_dat(t, corner, cell, vdd, temp):
    """Figures whose entry for key k at slew i, load j is k * 100 + i * 10 + j; leakage
    10, 30 for one input, 10, 20, 30, 40 for two."""
    keys = ["d_ir", "d_if", "s_ir", "s_if", "e_ir", "e_if", "q_ir", "q_if"]
    tab = []
    for k, key in enumerate(keys, start=1):
        vals = [k * 100 + i * 10 + j for i in range(7) for j in range(7)]
        tab += [key, "{" + " ".join(str(v) for v in vals) + "}"]
    inputs, arcs, loads = LOGIC[cell]
    arcs = " ".join(f"{{{a} {b} {sense} {{{' '.join(tab)}}}}}" for a, b, sense in arcs)
    if len(inputs) == 1:
        leakage = f"!{inputs[0]} 10 {inputs[0]} 30"
    else:
        a, b = inputs
        leakage = f"!{a}&!{b} 10 !{a}&{b} 20 {a}&!{b} 30 {a}&{b} 40"
    text = (f"cell {cell} corner {corner} vdd {vdd} temp {temp} leakage {{{leakage}}} "
            f"arcs {{{arcs}}} slews {{{' '.join(str(s) for s in SLEWS)}}} loads {{{loads}}}\n")
    (t / "dat" / f"{cell}.dat").write_text(text)


def leakage_only_cells():
    """The physical and tie cells of char/cells.tcl."""
    names = cell_library.tcl(ROOT, """
        source char/cells.tcl
        foreach name $char_cells {
            if {[dict get $char_cell($name) kind] in {physical tie}} { puts $name }
        }
    """)
    assert names
    return names


LEAKAGE_ONLY = leakage_only_cells()


def antenna_cells():
    """The antenna cells of char/cells.tcl."""
    names = cell_library.tcl(ROOT, """
        source char/cells.tcl
        foreach name $char_cells {
            if {[dict get $char_cell($name) kind] eq "antenna"} { puts $name }
        }
    """)
    assert names
    return names


ANTENNA = antenna_cells()


def fake_antenna_dat(t, corner, cell, vdd, temp, pins="pins {A {rise 0.002 fall 0.004}}"):
    """Leakage 10 at !A, 30 at A; pin A 2 fF rising, 4 fF falling."""
    (t / "dat" / f"{cell}.dat").write_text(
        f"cell {cell} corner {corner} vdd {vdd} temp {temp} leakage {{!A 10 A 30}} {pins}\n")


def fake_dats(t, corner="tt", vdd=1.2, temp=25):
    (t / "dat").mkdir(exist_ok=True)
    # Physical and tie cells: leakage only
    for cell in LEAKAGE_ONLY:
        (t / "dat" / f"{cell}.dat").write_text(
            f"cell {cell} corner {corner} vdd {vdd} temp {temp} leakage {{{{}} 5}}\n")
    for cell in LOGIC:
        fake_dat(t, corner, cell, vdd, temp)
    for cell in ANTENNA:
        fake_antenna_dat(t, corner, cell, vdd, temp)


def group(lib, cell, name, start_pin=None):
    """values of the first group NAME inside cell CELL, as rows of floats"""
    body = lib[lib.index(f"cell ({cell})"):]
    body = body[:body.index("\n  }\n")]
    m = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                  r"\s*values \((.*?)\);", body, re.S)
    assert m, f"{cell}: no {name}"
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(3))]
    return [float(x) for x in m.group(1).split(",")], rows


@pytest.mark.parametrize("cell,mapping", [
    # inv_1: rising in, falling out
    ("inv_1", {"cell_fall": 1, "cell_rise": 2, "fall_transition": 3, "rise_transition": 4,
               "fall_power": 5, "rise_power": 6}),
    ("buf_2", {"cell_rise": 1, "cell_fall": 2, "rise_transition": 3, "fall_transition": 4,
               "rise_power": 5, "fall_power": 6}),
])
def test_writer_maps_edges_senses_and_grid(tmp_path, cell, mapping):
    t = tree(tmp_path)
    fake_dats(t)
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 0, r.stderr
    lib = (t / "out/isotap_tt_1p20V_25C.lib").read_text()
    # Each table on its grid
    for name, k in mapping.items():
        idx1, rows = group(lib, cell, name)
        assert idx1 == SLEWS
        assert rows == [[k * 100 + i * 10 + j for j in range(7)] for i in range(7)], name
    # Capacitance: 50 ps, 10 fF
    body = lib[lib.index(f"cell ({cell})"):]
    assert "rise_capacitance : 722;" in body and "fall_capacitance : 822;" in body
    # Leakage per state, and mean
    assert 'value : 10;\n      when : "!A";' in body and "cell_leakage_power : 20;" in body


def written_liberty(tmp_path):
    """The tt Liberty that char/liberty.tcl writes from every cell's fake figures."""
    t = tree(tmp_path)
    fake_dats(t)
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 0, r.stderr
    return (t / "out/isotap_tt_1p20V_25C.lib").read_text()


def cell_body(lib, cell):
    """Text of cell CELL's group, up to its closing brace."""
    body = lib[lib.index(f"cell ({cell})"):]
    return body[:body.index("\n  }\n")]


def test_writer_gives_two_input_cells_an_arc_a_pin_and_four_states(tmp_path):
    lib = written_liberty(tmp_path)
    two = [c for c, (inputs, _, _) in LOGIC.items() if len(inputs) == 2]
    assert two
    for cell in two:
        body = cell_body(lib, cell)
        # One timing group an input, each pin its capacitance
        assert re.findall(r'related_pin : "(\w+)";\s*timing_sense', body) == ["A", "B"], cell
        assert body.count("rise_capacitance : 722;") == 2, cell
        # States in Liberty order, and their mean
        states = re.findall(r'value : (\d+);\s*when : "([^"]+)";', body)
        assert states == [("10", "!A&!B"), ("20", "!A&B"), ("30", "A&!B"), ("40", "A&B")], cell
        assert "cell_leakage_power : 25;" in body, cell


def test_writer_gives_antenna_cells_a_pin_and_two_states(tmp_path):
    lib = written_liberty(tmp_path)
    for cell in ANTENNA:
        body = cell_body(lib, cell)
        # Input A: mean, rise and fall capacitance; no output, no timing
        assert re.search(r"pin \(A\) \{\s*direction : input;\s*capacitance : 0.003;\s*"
                         r"rise_capacitance : 0.002;\s*fall_capacitance : 0.004;", body), cell
        assert "direction : output" not in body and "timing" not in body, cell
        states = re.findall(r'value : (\d+);\s*when : "([^"]+)";', body)
        assert states == [("10", "!A"), ("30", "A")], cell
        assert "cell_leakage_power : 20;" in body and "dont_use : true;" in body, cell


def test_writer_stops_on_an_antenna_pin_with_no_capacitance(tmp_path):
    t = tree(tmp_path)
    fake_dats(t)
    fake_antenna_dat(t, "tt", ANTENNA[0], 1.2, 25, pins="pins {}")
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 1 and f"{ANTENNA[0]}: no capacitance of input A" in r.stderr
    assert not (t / "out/isotap_tt_1p20V_25C.lib").exists()


def test_writer_takes_area_from_the_lef(tmp_path):
    t = tree(tmp_path)
    fake_dats(t)
    lef = (t / "lef/buf_2.lef").read_text()
    w, h = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef).groups()
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 0, r.stderr
    lib = (t / "out/isotap_tt_1p20V_25C.lib").read_text()
    body = lib[lib.index("cell (buf_2)"):]
    area = float(re.search(r"area : ([0-9.]+);", body).group(1))
    assert area == pytest.approx(float(w) * float(h), rel=1e-6)


def test_writer_stops_on_a_missing_figure_file(tmp_path):
    t = tree(tmp_path)
    fake_dats(t)
    (t / "dat/tielo.dat").unlink()
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 1 and "tielo.dat" in r.stderr
    assert not (t / "out/isotap_tt_1p20V_25C.lib").exists()


def test_writer_stops_on_figures_of_another_corner(tmp_path):
    t = tree(tmp_path)
    fake_dats(t, corner="ss_hot", vdd=1.08, temp=125)
    r = run(t, "char/liberty.tcl", "tt", "out", "dat")
    assert r.returncode == 1 and "not the figures of" in r.stderr


# --- Grid probe: runs that stop before any simulation ----------------------

def probe(tmp_path, libdir):
    return subprocess.run(["tclsh", str(ROOT / "char/midpoints.tcl"), "-j", "1", "-lib",
                           str(libdir), str(tmp_path / "out")], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_probe_stops_on_a_missing_liberty(tmp_path):
    r = probe(tmp_path, tmp_path / "nolib")
    assert r.returncode == 1, r.stdout + r.stderr
    assert not (tmp_path / "out/char-midpoints.md").exists()


def test_probe_stops_on_a_garbled_liberty(tmp_path):
    libdir = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", libdir)
    p = libdir / "isotap_tt_1p20V_25C.lib"
    text = p.read_text()
    i = text.index("cell_rise (delay_7x7)")
    p.write_text(text[:i] + text[i:].replace('"', "", 1))
    r = probe(tmp_path, libdir)
    assert r.returncode == 1, r.stdout + r.stderr
    assert not (tmp_path / "out/char-midpoints.md").exists()


def test_probe_usage(tmp_path):
    # Without arguments
    r = subprocess.run(["tclsh", str(ROOT / "char/midpoints.tcl")], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 1
    assert r.stderr.splitlines() == ["midpoints: usage: tclsh char/midpoints.tcl [-j N] [-lib DIR] OUTDIR"]
    # With -help
    r = subprocess.run(["tclsh", str(ROOT / "char/midpoints.tcl"), "-help"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and r.stdout.startswith("usage: tclsh char/midpoints.tcl")
