# ==========================================================================
# cell_library.py   Reader of the library's one cell list
# ==========================================================================

import subprocess
import tempfile
from pathlib import Path

NAME = r"[A-Za-z_][A-Za-z0-9_]*"


class ListError(Exception):
    """A file whose cells can't be read."""


def tcl(root, script):
    """Lines tclsh prints running SCRIPT in ROOT; any Tcl error is a ListError."""
    # Run a script file: tclsh reading stdin goes on after an error and exits 0.
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "read.tcl"
        path.write_text(script)
        r = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, cwd=root)
    if r.returncode != 0:
        raise ListError((r.stderr.strip().splitlines() or [f"tclsh exit {r.returncode}"])[0])
    return r.stdout.splitlines()


def read_library(root):
    """Row cells and arrays of cells/library.tcl."""
    lines = tcl(root, """
        source cells/library.tcl
        foreach list {library_cells library_arrays} {
            if {![info exists $list]} { error "$list is not set" }
        }
        foreach name [concat $library_cells $library_arrays] {
            if {![regexp {^%s$} $name]} { error "\\"$name\\" is no cell name" }
        }
        puts $library_cells
        puts $library_arrays
    """ % NAME)
    if len(lines) != 2:
        raise ListError(f"printed {len(lines)} lines, not 2")
    cells, arrays = (line.split() for line in lines)
    everything = cells + arrays
    if not cells:
        raise ListError("library_cells is empty")
    if len(set(everything)) != len(everything):
        raise ListError(f"a cell named twice: {everything}")
    return cells, arrays
