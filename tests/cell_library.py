# ==========================================================================
# cell_library.py   Reader of the library's one cell list
# ==========================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
import library_files  # noqa: E402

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
    """Row cells and arrays of cells/library.tcl, through the checks' one reader."""
    try:
        library = library_files.read_library(Path(root) / "cells" / "library.tcl")
    except library_files.ReadError as e:
        raise ListError(str(e)) from None
    return library.cells, library.arrays
