# ==========================================================================
# test_cell_list.py   Every list of row cells against the library's
# ==========================================================================

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

from cell_library import NAME, ListError, read_library, tcl

REPO = Path(__file__).resolve().parent.parent
COPIED = ("Makefile", "README.md", "block", "cells", "char", "lef", "signoff", "template")


# --- Readers, one per file kind --------------------------------------------

def read_template(root):
    """The cells tapcell places: tpl(tap_cell) and tpl(endcap_cell)."""
    lines = tcl(root, "source template/isotap.tcl\nputs $tpl(tap_cell)\nputs $tpl(endcap_cell)\n")
    if len(lines) != 2:
        raise ListError(f"printed {len(lines)} lines, not 2")
    return lines[0].strip(), lines[1].strip()


def read_char(root):
    """Kind of each char_cell entry of char/cells.tcl."""
    lines = tcl(root, """
        source char/cells.tcl
        foreach name [array names char_cell] { puts "$name [dict get $char_cell($name) kind]" }
    """)
    kinds = {}
    for line in lines:
        w = line.split()
        if len(w) != 2:
            raise ListError(f"can't read {line!r}")
        kinds[w[0]] = w[1]
    return kinds


def read_signoff(root):
    """[library], [[cell]] entries by name and [[bench]] cells by name of signoff/isotap.toml."""
    with open(root / "signoff" / "isotap.toml", "rb") as f:
        doc = tomllib.load(f)
    try:
        entries = {}
        for entry in doc.get("cell", []):
            if entry["name"] in entries:
                raise ListError(f"[[cell]] {entry['name']} twice")
            entries[entry["name"]] = entry
        benches = {bench["name"]: bench.get("cell") for bench in doc.get("bench", [])}
        return doc["library"], entries, benches
    except KeyError as e:
        raise ListError(f"no key {e}") from None


def read_cdl(path, subckt):
    """Masters of the X instances of SUBCKT in a CDL netlist."""
    masters, inside = [], False
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() in (".subckt", ".ends"):
            inside = w[0].lower() == ".subckt" and w[1] == subckt
        elif inside and w[0][0] in "xX":
            masters.append([word for word in w if "=" not in word][-1])
    if not masters:
        raise ListError(f"{path.name}: no instance in subckt {subckt}")
    return masters


def read_verilog(path):
    """Masters instantiated in a structural Verilog netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    masters = set(re.findall(rf"^\s*({NAME})\s+{NAME}\s*\(", text, flags=re.M)) - {"module"}
    if not masters:
        raise ListError(f"{path.name}: no instance")
    return masters


def read_makefile(root):
    """CELLS as make reads the Makefile."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile",
                        "--eval", "isotap-cells: ; @echo $(CELLS)", "isotap-cells"],
                       capture_output=True, text=True, cwd=root, env=env)
    if r.returncode != 0:
        raise ListError(r.stderr.strip() or f"make exit {r.returncode}")
    return r.stdout.split()


def read_flow(root):
    """Row cells block/flow.tcl reads: cells/library.tcl's, never a list of its own."""
    text = (root / "block" / "flow.tcl").read_text()
    if re.search(r"^\s*set cells\s", text, flags=re.M):
        raise ListError("holds a list of cells of its own")
    if not (re.search(r"^\s*source .*cells library\.tcl\]", text, flags=re.M) and "$library_cells" in text):
        raise ListError("does not read cells/library.tcl's library_cells")


def read_makefile_source(root):
    """The Makefile takes CELLS from cells/library.tcl, never from a list of its own."""
    assignments = re.findall(r"^CELLS\s*:?=(.*)$", (root / "Makefile").read_text(), flags=re.M)
    if len(assignments) != 1 or "cells/library.tcl" not in assignments[0]:
        raise ListError("CELLS is not read from cells/library.tcl")


def read_readme(root):
    """Rows of the README's cell table: name, sites and area as written."""
    text = (root / "README.md").read_text()
    section = re.search(r"^## 4\. Cells\n(.*?)(?=^## )", text, flags=re.M | re.S)
    if not section:
        raise ListError("no section '4. Cells'")
    rows = {}
    for line in section.group(1).splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cols[0] in ("cell", "") or set(cols[0]) <= set("-"):
            continue
        if len(cols) != 5:
            raise ListError(f"can't read {line!r}")
        rows[cols[0]] = (cols[3], cols[4])
    if not rows:
        raise ListError("section '4. Cells' has no table")
    return rows


def read_lef_size(path):
    """Width and height of a LEF macro's SIZE."""
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), flags=re.M)
    if not size:
        raise ListError(f"{path.name}: no SIZE")
    return float(size.group(1)), float(size.group(2))


# --- Disagreements ---------------------------------------------------------

def disagreements(root):
    """Each place under ROOT that names other cells than cells/library.tcl."""
    root = Path(root)
    found = []

    def read(what, reader, *args):
        try:
            return reader(*args)
        except (ListError, OSError, tomllib.TOMLDecodeError) as e:
            found.append(f"{what}: can't read: {e}")
            return None

    def differ(what, got, want):
        if got is not None and got != want:
            found.append(f"{what}: {got}, cells/library.tcl {want}")

    library = read("cells/library.tcl", read_library, root)
    if library is None:
        return found
    cells, arrays = library
    everything = cells + arrays

    # Tapcell's cells
    placed = read("template/isotap.tcl", read_template, root)
    for key, name in zip(("tap_cell", "endcap_cell"), placed or ()):
        if name not in cells:
            found.append(f"template/isotap.tcl: tpl({key}) {name} is not a library cell")

    # Build lists
    differ("Makefile CELLS", read("Makefile", read_makefile, root), cells)
    read("block/flow.tcl", read_flow, root)
    read("Makefile", read_makefile_source, root)

    # Cell folders and views
    for folder in sorted(p for p in (root / "cells").iterdir() if p.is_dir()):
        if (folder / f"{folder.name}.tcl").is_file() and folder.name not in everything:
            found.append(f"cells/{folder.name}/{folder.name}.tcl: {folder.name} is not in cells/library.tcl")
    views = ("cells/{0}/{0}.tcl", "cells/{0}/{0}.spice", "cells/{0}/{0}.v", "lef/{0}.lef")
    for name in everything:
        for view in views if name in cells else views[:2]:
            if not (root / view.format(name)).is_file():
                found.append(f"{name}: {view.format(name)} missing")

    # Sign-off
    signoff = read("signoff/isotap.toml", read_signoff, root)
    entries, benches = {}, {}
    if signoff:
        library_table, entries, benches = signoff
        differ("signoff/isotap.toml [library] cells", library_table.get("cells"), everything)
        differ("signoff/isotap.toml [[cell]] names", sorted(entries), sorted(everything))
        if placed:
            differ("signoff/isotap.toml [library] tap, endcap",
                   [library_table.get("tap"), library_table.get("endcap")], list(placed))
        for name in arrays:
            if entries.get(name, {}).get("row", True) is not False:
                found.append(f"signoff/isotap.toml [[cell]] {name}: an array without row = false")

    # Characteriser
    kinds = read("char/cells.tcl", read_char, root)
    if kinds is not None:
        differ("char/cells.tcl char_cell entries", sorted(kinds), sorted(cells))
        for name in cells:
            if kinds.get(name) != "physical" or name not in entries:
                continue
            bench = entries[name].get("bench")
            if not bench:
                found.append(f"signoff/isotap.toml [[cell]] {name}: no signal pin and no bench")
            elif benches.get(bench) != name:
                found.append(f"signoff/isotap.toml [[cell]] {name}: bench {bench} is no [[bench]] of {name}")

    # Bias array and proof block
    if placed:
        endcap = placed[1]
        row = [endcap] + [name for name in cells if name != endcap] + [endcap]
        path = root / "cells" / "bias_array" / "bias_array.spice"
        instances = read("cells/bias_array/bias_array.spice", read_cdl, path, "bias_array")
        if instances is not None:
            differ("cells/bias_array/bias_array.spice instances", sorted(instances), sorted(row))
        used = read("block/isotap_block.v", read_verilog, root / "block" / "isotap_block.v")
        if used is not None:
            unused = [name for name in cells if name not in used and name not in placed]
            unknown = sorted(used - set(cells))
            if unused:
                found.append(f"block/isotap_block.v (block/netlist.tcl): no instance of {unused}")
            if unknown:
                found.append(f"block/isotap_block.v (block/netlist.tcl): {unknown} not in cells/library.tcl")

    # README cell table
    readme = read("README.md", read_readme, root)
    if readme is not None:
        differ("README.md cell table", list(readme), everything)
        site = read("lef/isotap_site.lef", read_lef_size, root / "lef" / "isotap_site.lef")
        for name in cells:
            if name not in readme or site is None or not (root / "lef" / f"{name}.lef").is_file():
                continue
            size = read(f"lef/{name}.lef", read_lef_size, root / "lef" / f"{name}.lef")
            if size is None:
                continue
            want = (f"{round(size[0] / site[0])}", f"{size[0] * size[1]:.3f}")
            if readme[name] != want:
                found.append(f"README.md cell table {name}: sites, area {readme[name]}, LEF {want}")
    return found


# --- Tests -----------------------------------------------------------------

def test_repository_lists_agree():
    assert disagreements(REPO) == []


def edit(path, old, new=""):
    text = path.read_text()
    assert old in text, f"{path}: no {old!r}"
    path.write_text(text.replace(old, new, 1))


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"{path}: not one line starting {start!r}"
    path.write_text("".join(kept))


def stray_folder(root):
    (root / "cells" / "nand2").mkdir()
    (root / "cells" / "nand2" / "nand2.tcl").write_text("# nand2\n")


CASES = [
    pytest.param(lambda t: edit(t / "cells/library.tcl", "biasend}", "biasend nand2}"),
                 "nand2", id="cell-only-in-library"),
    pytest.param(lambda t: edit(t / "signoff/isotap.toml", '"tielo", '),
                 "[library] cells", id="signoff-library-drops-cell"),
    pytest.param(lambda t: edit(t / "signoff/isotap.toml", '[[cell]]\nname = "tiehi"\n', "[[spare]]\n"),
                 "[[cell]] names", id="signoff-cell-entry-missing"),
    pytest.param(lambda t: drop_line(t / "char/cells.tcl", "set char_cell(tielo)"),
                 "library cell tielo has no char_cell entry", id="char-entry-missing"),
    pytest.param(lambda t: edit(t / "char/cells.tcl", "set char_cell(tap)",
                                "set char_cell(nand2) [dict create kind logic]\nset char_cell(tap)"),
                 "char_cell(nand2)", id="char-entry-extra"),
    pytest.param(lambda t: drop_line(t / "cells/bias_array/bias_array.spice", "XF "),
                 "bias_array.spice instances", id="array-instance-missing"),
    pytest.param(lambda t: drop_line(t / "block/isotap_block.v", "  fill1 "),
                 "no instance of ['fill1']", id="block-cell-unused"),
    pytest.param(stray_folder, "cells/nand2/nand2.tcl", id="cell-folder-not-listed"),
    pytest.param(lambda t: (t / "cells/tielo/tielo.tcl").unlink(), "cells/tielo/tielo.tcl missing",
                 id="layout-script-missing"),
    pytest.param(lambda t: (t / "cells/tielo/tielo.spice").unlink(), "cells/tielo/tielo.spice missing",
                 id="schematic-missing"),
    pytest.param(lambda t: (t / "cells/tielo/tielo.v").unlink(), "cells/tielo/tielo.v missing",
                 id="verilog-missing"),
    pytest.param(lambda t: (t / "lef/tielo.lef").unlink(), "lef/tielo.lef missing", id="lef-missing"),
    pytest.param(lambda t: edit(t / "signoff/isotap.toml", 'bench = "fill1_standby"\n'),
                 "fill1: no signal pin and no bench", id="physical-cell-without-bench"),
    pytest.param(lambda t: edit(t / "block/flow.tcl", "foreach c $library_cells",
                                "set cells {tap fill1 inv_1 tiehi tielo buf_2 biasend}\nforeach c $cells"),
                 "block/flow.tcl: can't read: holds a list of cells of its own", id="flow-own-list"),
    pytest.param(lambda t: edit(t / "Makefile", "CELLS := $(shell",
                                "CELLS := tap fill1 inv_1 tiehi tielo buf_2 biasend\nCELLS_UNUSED := $(shell"),
                 "Makefile: can't read: CELLS is not read from cells/library.tcl", id="makefile-own-list"),
    pytest.param(lambda t: drop_line(t / "README.md", "| tielo |"), "README.md cell table",
                 id="readme-row-missing"),
    pytest.param(lambda t: edit(t / "README.md", "| 5 | 12.096 |", "| 4 | 12.096 |"),
                 "README.md cell table buf_2: sites, area", id="readme-sites-wrong"),
    pytest.param(lambda t: (t / "cells/library.tcl").unlink(), "cells/library.tcl: can't read",
                 id="library-missing"),
    pytest.param(lambda t: edit(t / "cells/library.tcl", "{bias_array}", "{bias_array"),
                 "cells/library.tcl: can't read", id="library-garbled"),
    pytest.param(lambda t: edit(t / "cells/library.tcl", "set library_arrays", "set library_array"),
                 "library_arrays is not set", id="library-list-misnamed"),
]


@pytest.mark.parametrize("plant, says", CASES)
def test_one_edit_is_found(tmp_path, plant, says):
    for name in COPIED:
        source = REPO / name
        copy = shutil.copytree if source.is_dir() else shutil.copy2
        copy(source, tmp_path / name)
    assert disagreements(tmp_path) == [], "the copy disagrees before the edit"
    plant(tmp_path)
    found = disagreements(tmp_path)
    assert any(says in line for line in found), found
