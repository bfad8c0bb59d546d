"""Read-back of the committed Liberty files: OpenSTA reads each with no warning or error,
Yosys reads each and resolves a small netlist of the logic cells against it, every cell of
the library is there (names as the readers report them), and the Verilog models parse with
iverilog and have the Liberty's pins with the same directions.

Negative cases: a Liberty with a brace removed, a missing file, a table OpenSTA only warns
about, a cell left out, a netlist pin no cell has, a Verilog model whose ports differ, a
Verilog file that does not parse. A missing tool fails, never skips. About 2 s."""

import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "isotap.limits.toml"
# The cells every Liberty holds, in char/cells.tcl's order
CELLS = ("tap", "fill1", "biasend", "tiehi", "tielo", "inv_1", "buf_2")
PROBLEM = re.compile(r"warning|error", re.IGNORECASE)


def liberty_files():
    """The Liberty of each corner, as the locked specification names it."""
    with open(LIMITS, "rb") as f:
        spec = tomllib.load(f)
    libs = [(c["name"], ROOT / lib) for c in spec["corner"] for lib in c["lib"]]
    assert libs, f"{LIMITS}: no corner with a lib"
    return libs


LIBS = liberty_files()


class ReadbackError(Exception):
    """A reader refused the input, warned about it, or printed no figures."""


def need(tool, what):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} ({what}) is not on PATH: the Liberty read-back can't run",
                    pytrace=False)
    return path


def run(args, cwd):
    r = subprocess.run(args, cwd=cwd, capture_output=True, text=True)
    out = r.stdout + r.stderr
    bad = [line for line in out.splitlines() if PROBLEM.search(line)]
    if r.returncode != 0 or bad:
        raise ReadbackError(f"{Path(args[0]).name} exit {r.returncode}: "
                            + ("\n".join(bad) or out[-2000:]))
    return r.stdout


def sta_read(lib, tmp):
    """{cell: {pin: direction}} as OpenSTA reads LIB."""
    sta = need("sta", "OpenSTA")
    script = tmp / "readback.tcl"
    script.write_text(
        f"read_liberty {{{lib}}}\n"
        "foreach c [get_lib_cells */*] {\n"
        "  set pins {}\n"
        "  foreach p [get_lib_pins -of_objects $c] {\n"
        "    lappend pins \"[get_name $p]=[get_property $p direction]\"\n"
        "  }\n"
        "  puts \"CELL [get_name $c] $pins\"\n"
        "}\n"
        "puts READBACK_END\n")
    out = run([sta, "-no_init", "-no_splash", "-exit", str(script)], tmp)
    if "READBACK_END" not in out.splitlines():
        raise ReadbackError(f"sta stopped before the end of its script:\n{out}")
    cells = {}
    for line in out.splitlines():
        if line.startswith("CELL "):
            name, *pins = line.split()[1:]
            cells[name] = dict(p.split("=", 1) for p in pins)
    return cells


def yosys_json(commands, tmp):
    """Yosys's JSON of the design after COMMANDS: {module: {port: direction}}."""
    yosys = need("yosys", "Yosys")
    out = tmp / "design.json"
    out.unlink(missing_ok=True)
    run([yosys, "-q", "-p", f"{commands}; write_json {out}"], tmp)
    if not out.is_file():
        raise ReadbackError("yosys wrote no JSON")
    mods = json.loads(out.read_text())["modules"]
    return {m: {p: v["direction"] for p, v in d["ports"].items()} for m, d in mods.items()}


def yosys_read(lib, tmp):
    return yosys_json(f"read_liberty -lib {lib}", tmp)


NETLIST = """// every logic and tie cell once, by named pins
module top (a, x, hi, lo);
  input a;
  output x, hi, lo;
  wire n1;
  inv_1 u0 (.A(a), .Y(n1));
  buf_2 u1 (.A(n1), .X(x));
  tiehi u2 (.HI(hi));
  tielo u3 (.LO(lo));
endmodule
"""


def yosys_hierarchy(lib, netlist, tmp):
    v = tmp / "top.v"
    v.write_text(netlist)
    return yosys_json(f"read_liberty -lib {lib}; read_verilog {v}; hierarchy -check -top top",
                      tmp)


def verilog_files():
    return [ROOT / "cells" / c / f"{c}.v" for c in CELLS]


def iverilog_parse(files, tmp):
    iverilog = need("iverilog", "Icarus Verilog")
    for f in files:
        if not Path(f).is_file():
            raise ReadbackError(f"{f}: no such file")
    # -Wall: a model with no `timescale takes another file's, by file order
    run([iverilog, "-Wall", "-o", str(tmp / "models.vvp"), *map(str, files)], tmp)


def verilog_ports(files, tmp):
    return yosys_json("read_verilog " + " ".join(map(str, files)), tmp)


def mismatches(lib_cells, models):
    """What differs between the Liberty's cells and the Verilog modules: names, pins, directions."""
    out = []
    for cell in sorted(set(lib_cells) | set(models)):
        if cell not in models:
            out.append(f"{cell}: in the Liberty, no Verilog module")
        elif cell not in lib_cells:
            out.append(f"{cell}: a Verilog module, not in the Liberty")
        elif lib_cells[cell] != models[cell]:
            out.append(f"{cell}: Liberty pins {lib_cells[cell]}, Verilog ports {models[cell]}")
    return out


def broken(lib, tmp, edit):
    text = lib.read_text()
    new = edit(text)
    assert new != text, "the edit changed nothing"
    path = tmp / lib.name
    path.write_text(new)
    return path


def drop_brace(text):
    """The closing brace of inv_1's first pin group removed."""
    i = text.index("cell (inv_1)")
    j = text.index("}", i)
    return text[:j] + text[j + 1:]


# ---- the committed files ----

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("verilog")
    iverilog_parse(verilog_files(), tmp)
    return verilog_ports(verilog_files(), tmp)


@pytest.mark.parametrize("corner,lib", LIBS, ids=[c for c, _ in LIBS])
def test_opensta_reads_clean(tmp_path, corner, lib, models):
    cells = sta_read(lib, tmp_path)
    assert sorted(cells) == sorted(CELLS), f"{lib.name}: OpenSTA read {sorted(cells)}"
    assert mismatches(cells, models) == []


@pytest.mark.parametrize("corner,lib", LIBS, ids=[c for c, _ in LIBS])
def test_yosys_reads_and_resolves(tmp_path, corner, lib, models):
    cells = yosys_read(lib, tmp_path)
    assert sorted(cells) == sorted(CELLS), f"{lib.name}: Yosys read {sorted(cells)}"
    assert mismatches(cells, models) == []
    design = yosys_hierarchy(lib, NETLIST, tmp_path)
    assert design["top"] == {"a": "input", "x": "output", "hi": "output", "lo": "output"}


def test_verilog_models(models):
    assert sorted(models) == sorted(CELLS)
    assert models["inv_1"] == {"A": "input", "Y": "output"}
    assert models["tap"] == {}


# ---- what must fail ----

@pytest.mark.parametrize("reader", [sta_read, yosys_read], ids=["opensta", "yosys"])
def test_brace_removed_fails(tmp_path, reader):
    lib = broken(LIBS[0][1], tmp_path, drop_brace)
    with pytest.raises(ReadbackError, match="(?i)error"):
        reader(lib, tmp_path)


@pytest.mark.parametrize("reader", [sta_read, yosys_read], ids=["opensta", "yosys"])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(ReadbackError):
        reader(tmp_path / "nokit.lib", tmp_path)


def test_opensta_warning_fails(tmp_path):
    # a table with 7 rows on a 6-point axis: OpenSTA warns and reads on
    def drop_last_slew(t):
        # the first table's index_1 (after the templates' placeholder indices) loses its
        # last point, whatever the grid is
        i = t.index("cell_rise (delay_7x7)")
        m = re.compile(r'index_1 \("([^"]*), [^",]*"\);').search(t, i)
        return t[:m.start()] + f'index_1 ("{m.group(1)}");' + t[m.end():]
    lib = broken(LIBS[0][1], tmp_path, drop_last_slew)
    with pytest.raises(ReadbackError, match="Warning"):
        sta_read(lib, tmp_path)


def test_cell_left_out_is_seen(tmp_path):
    def drop_tielo(t):
        i = t.index("  cell (tielo) {")
        return t[:i] + t[t.index("  cell (inv_1) {"):]
    lib = broken(LIBS[0][1], tmp_path, drop_tielo)
    cells = sta_read(lib, tmp_path)
    assert sorted(cells) == sorted(set(CELLS) - {"tielo"})
    assert sorted(yosys_read(lib, tmp_path)) == sorted(cells)


@pytest.mark.parametrize("edit", [lambda n: n.replace(".Y(n1)", ".Z(n1)"),
                                  lambda n: n.replace("buf_2 u1", "buf_4 u1")],
                         ids=["no-such-pin", "no-such-cell"])
def test_netlist_against_liberty_fails(tmp_path, edit):
    with pytest.raises(ReadbackError, match="ERROR"):
        yosys_hierarchy(LIBS[0][1], edit(NETLIST), tmp_path)


def test_port_mismatch_is_seen(tmp_path, models):
    lib_cells = sta_read(LIBS[0][1], tmp_path)
    v = tmp_path / "inv_1.v"
    v.write_text("module inv_1 (Y, A, B);\n  output Y;\n  input A, B;\n  nor (Y, A, B);\nendmodule\n")
    w = tmp_path / "buf_2.v"
    w.write_text("module buf_2 (X, A);\n  input X;\n  output A;\n  buf (A, X);\nendmodule\n")
    other = [f for f in verilog_files() if f.stem not in ("inv_1", "buf_2")]
    got = mismatches(lib_cells, verilog_ports([*other, v, w], tmp_path))
    assert len(got) == 2 and got[0].startswith("buf_2:") and got[1].startswith("inv_1:"), got
    got = mismatches(lib_cells, verilog_ports(other, tmp_path))
    assert got == ["buf_2: in the Liberty, no Verilog module",
                   "inv_1: in the Liberty, no Verilog module"]


def test_verilog_that_does_not_parse_fails(tmp_path):
    v = tmp_path / "inv_1.v"
    v.write_text("module inv_1 (Y, A);\n  output Y\n  input A;\n  not (Y, A);\nendmodule\n")
    with pytest.raises(ReadbackError):
        iverilog_parse([v], tmp_path)
    with pytest.raises(ReadbackError):
        iverilog_parse([tmp_path / "nokit.v"], tmp_path)


def test_verilog_model_without_timescale_fails(tmp_path):
    # inv_1's own model first, then a copy of tap's without its `timescale line
    tap = (ROOT / "cells/tap/tap.v").read_text()
    assert "`timescale" in tap
    v = tmp_path / "tap.v"
    v.write_text("\n".join(l for l in tap.splitlines() if "`timescale" not in l) + "\n")
    with pytest.raises(ReadbackError, match="(?i)warning"):
        iverilog_parse([ROOT / "cells/inv_1/inv_1.v", v], tmp_path)
