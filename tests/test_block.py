# ==========================================================================
# test_block.py   Proof block netlist, logic and GDS stream
# ==========================================================================
import os
import re
import subprocess
import sys

from cell_library import read_library

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = read_library(REPO)[0]
BENCH = os.path.join(REPO, "tests", "cases", "block", "tb.v")
ROUTED = os.path.join(REPO, "build", "block", "isotap_block")
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "lef", "sg13g2_tech.lef")


# --- Helpers --------------------------------------------------------------
def run(*cmd, cwd=REPO):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd)


def models():
    return [os.path.join(REPO, "cells", c, f"{c}.v") for c in CELLS]


# --- Netlist --------------------------------------------------------------
def test_committed_netlist_is_the_generators(tmp_path):
    out = tmp_path / "isotap_block.v"
    r = run("tclsh", "block/netlist.tcl", str(out))
    assert r.returncode == 0, r.stderr
    with open(os.path.join(REPO, "block", "isotap_block.v")) as f:
        assert out.read_text() == f.read()


def test_generator_refuses_bad_arguments(tmp_path):
    assert run("tclsh", "block/netlist.tcl").returncode == 2


def instances(path):
    """master -> count, from a structural netlist's instance lines."""
    counts = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) >= 2 and w[0] in CELLS:
                counts[w[0]] = counts.get(w[0], 0) + 1
    return counts


def test_netlist_holds_the_logic_cells_and_one_of_each_other():
    n = instances(os.path.join(REPO, "block", "isotap_block.v"))
    assert n == {"buf_2": 96, "inv_1": 64, "nand2_1": 32, "nor2_1": 32, "tiehi": 8, "tielo": 8,
                 "spare_1": 4, "ant_1f": 4, "ant_2f": 3, "ant_3f": 3, "fill1": 1, "fill2": 1,
                 "fill4": 1, "decap4": 1, "decap8": 1, "biasdecap": 1}
    assert sum(n.values()) < 400  # a few hundred at most


# --- Antenna cells --------------------------------------------------------
def antenna_masters():
    """Library cells whose committed LEF gives CLASS CORE ANTENNACELL, in library order."""
    found = []
    for c in CELLS:
        with open(os.path.join(REPO, "lef", f"{c}.lef")) as f:
            if re.search(r"^\s*CLASS\s+CORE\s+ANTENNACELL\s*;", f.read(), re.M):
                found.append(c)
    return found


def inputs_and_antennas(path):
    """(inputs in port order, {input: [(master, instance)]}) of a structural netlist."""
    with open(path) as f:
        text = f.read()
    ports = re.search(r"module\s+\w+\s*\(([^)]*)\)", text).group(1)
    declared = set(re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M))
    inputs = [p.strip() for p in ports.split(",") if p.strip() in declared]
    masters = antenna_masters()
    on = {}
    for master, inst, net in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(\s*\.A\((\w+)\)", text, re.M):
        if master in masters:
            on.setdefault(net, []).append((master, inst))
    return inputs, on


def test_library_has_three_antenna_forms():
    assert antenna_masters() == ["ant_1f", "ant_2f", "ant_3f"]


def test_each_input_takes_its_antenna_cell_in_turn():
    # Input k of the port order takes ant_{k mod 3 + 1}f
    inputs, on = inputs_and_antennas(os.path.join(REPO, "block", "isotap_block.v"))
    masters = antenna_masters()
    assert inputs == ["en", "hold", *[f"a{c}" for c in range(8)]]
    for k, name in enumerate(inputs):
        assert [m for m, _ in on.get(name, [])] == [masters[k % len(masters)]], name
    assert set(on) == set(inputs)


def test_routed_block_keeps_each_antenna_cell_placed_on_its_input():
    # No step of the flow may add, drop, swap or leave unplaced an antenna cell: compare the
    # routed DEF's components and nets with the netlist's.
    def_file = ROUTED + ".def"
    assert os.path.isfile(def_file), "build/block/isotap_block.def missing: run make block"
    with open(def_file) as f:
        text = f.read()
    _, on = inputs_and_antennas(os.path.join(REPO, "block", "isotap_block.v"))
    want = {inst: (master, net) for net, cells in on.items() for master, inst in cells}
    masters = antenna_masters()
    components = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    placed = {inst: (master, status) for inst, master, status in re.findall(
        r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(PLACED|FIXED|UNPLACED|COVER)", components, re.M)}
    got = {inst: master for inst, (master, _) in placed.items() if master in masters}
    assert got == {inst: master for inst, (master, _) in want.items()}
    assert all(placed[inst][1] in ("PLACED", "FIXED") for inst in want)
    # Each on its input's net
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S).group(1)
    for inst, (_, net) in want.items():
        entry = re.search(rf"^\s*-\s+{re.escape(net)}\s(.*?);\s*$", nets, re.M | re.S)
        assert entry and re.search(rf"\(\s*{re.escape(inst)}\s+A\s*\)", entry.group(1)), inst


# --- Logic ----------------------------------------------------------------
def simulate(tmp_path, netlist):
    vvp = tmp_path / "tb.vvp"
    r = run("iverilog", "-Wall", "-o", str(vvp), BENCH, netlist, *models())
    assert r.returncode == 0, r.stdout + r.stderr
    r = run("vvp", "-n", str(vvp))
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_netlist_logic(tmp_path):
    out = simulate(tmp_path, os.path.join(REPO, "block", "isotap_block.v"))
    assert "PASS 24 vectors" in out and "FAIL" not in out, out


def test_routed_netlist_logic(tmp_path):
    # Take the BIAS joins out before simulating: OpenROAD's netlist, taps, row ends and
    # fillers included, joins every instance's BIAS pin (in each cell's LEF, in no logic
    # model) to the block's BIAS.
    routed = ROUTED + ".v"
    assert os.path.isfile(routed), "build/block/isotap_block.v missing: run make block"
    with open(routed) as f:
        text = f.read()
    n = instances(routed)
    # One BIAS join per instance
    assert text.count(".BIAS(BIAS)") == sum(n.values())
    # Strip the joins
    logic = re.sub(r",\s*\.BIAS\(BIAS\)", "", text).replace("(.BIAS(BIAS))", "()")
    logic = re.sub(r",\s*BIAS\)", ")", logic)  # block pin, last port
    logic = re.sub(r"^\s*(inout|wire) BIAS;\n", "", logic, flags=re.M)
    assert "BIAS" not in logic
    p = tmp_path / "routed_logic.v"
    p.write_text(logic)
    out = simulate(tmp_path, str(p))
    assert "PASS 24 vectors" in out and "FAIL" not in out, out


def test_bench_catches_a_chain_with_an_odd_inversion(tmp_path):
    # u0_0 swapped to an inv_1
    with open(os.path.join(REPO, "block", "isotap_block.v")) as f:
        text = f.read()
    bad = text.replace("buf_2 u0_0 (.A(a0), .X(n0_0));", "inv_1 u0_0 (.A(a0), .Y(n0_0));")
    assert bad != text
    p = tmp_path / "bad.v"
    p.write_text(bad)
    assert "FAIL a=" in simulate(tmp_path, str(p))


def test_bench_catches_a_gate_on_the_wrong_control(tmp_path):
    # The last nand2_1 of chain 3 gated by hold, not en
    with open(os.path.join(REPO, "block", "isotap_block.v")) as f:
        text = f.read()
    bad = text.replace("nand2_1 u3_19 (.A(n3_18), .B(en), .Y(n3_19));",
                       "nand2_1 u3_19 (.A(n3_18), .B(hold), .Y(n3_19));")
    assert bad != text
    p = tmp_path / "bad.v"
    p.write_text(bad)
    assert "FAIL a=" in simulate(tmp_path, str(p))


# --- GDS stream -----------------------------------------------------------
def stream(tmp_path, cells, def_file=None):
    out = tmp_path / "out.gds"
    r = run(sys.executable, "block/stream.py", def_file or ROUTED + ".def", str(out),
            "--lef", TECH_LEF, "lef/isotap_site.lef", *[f"lef/{c}.lef" for c in CELLS],
            "--cells", *[f"build/gds/{c}.gds" for c in cells])
    return r, out


def test_stream_refuses_a_placed_cell_without_gds(tmp_path):
    r, out = stream(tmp_path, [c for c in CELLS if c != "inv_1"])
    assert r.returncode == 1 and "inv_1" in r.stderr, r.stderr
    assert not out.exists()


def test_stream_refuses_a_missing_def(tmp_path):
    r, _ = stream(tmp_path, CELLS, def_file=str(tmp_path / "none.def"))
    assert r.returncode == 1 and "not found" in r.stderr


def test_stream_refuses_a_garbled_def(tmp_path):
    bad = tmp_path / "bad.def"
    bad.write_text("VERSION 5.8 ;\nDESIGN isotap_block ;\nCOMPONENTS 1 ;\n"
                   " - x inv_1 + PLACED ( 1 2 ) Q ;\n")
    r, _ = stream(tmp_path, CELLS, def_file=str(bad))
    assert r.returncode != 0

