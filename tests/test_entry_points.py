# ==========================================================================
# test_entry_points.py   One-line failures of the build's entry points
# ==========================================================================
import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GRID_FAULT = "is off the kit's 0.005 um grid"


# --- Helpers ---------------------------------------------------------------
def run(command, cwd=ROOT, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=900)


def lines(text):
    return [line for line in text.splitlines() if line.strip()]


def cause(stderr):
    """The last line before make's own closing '*** ... Error' line."""
    own = [line for line in lines(stderr) if not line.startswith("make")]
    return own[-1] if own else ""


def without_kit():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    return env


def tree(tmp_path, copies=(), links=()):
    """A repository copy: files and folders copied, or linked where the test only reads them."""
    top = tmp_path / "repo"
    top.mkdir()
    for part in copies:
        source, target = ROOT / part, top / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    for part in links:
        target = top / part
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(ROOT / part)
    return top


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path}: '{old}' not found"
    path.write_text(text.replace(old, new, 1))


def apply(top, patch):
    result = run(["patch", "-p1", "-d", str(top), "-i", str(CASES / patch)])
    assert result.returncode == 0, result.stdout + result.stderr


# --- PDK_ROOT --------------------------------------------------------------
@pytest.mark.parametrize("goal", ["all", "views", "liberty", "study", "block", "test"])
def test_make_without_kit_names_the_cause(goal):
    result = run(["make", "--no-print-directory", goal], env=without_kit())
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in lines(result.stderr)[-1]
    assert result.stdout == ""


def test_make_with_a_wrong_kit_names_it(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(["make", "--no-print-directory", "views"], env=env)
    assert result.returncode == 2
    assert "holds no ihp-sg13g2 kit" in lines(result.stderr)[-1]


def test_help_needs_no_kit():
    result = run(["make", "--no-print-directory", "help"], env=without_kit())
    assert result.returncode == 0, result.stderr
    assert "make test" in result.stdout


@pytest.mark.parametrize("command", [
    ["tclsh", "char/char.tcl", "inv_1", "tt", "{out}/inv_1.dat"],
    ["tclsh", "study/leakage.tcl", "{out}", "inv_1"],
    ["tclsh", "template/grid.tcl"],
    ["openroad", "-no_init", "-exit", "block/flow.tcl"],
], ids=["char", "study", "template", "block"])
def test_script_without_kit_names_the_cause(tmp_path, command):
    env = dict(without_kit(), BLOCK_OUT=str(tmp_path))
    result = run([part.format(out=tmp_path) for part in command], env=env)
    assert result.returncode != 0
    # openroad: stderr on stdout
    assert "PDK_ROOT is not set" in (lines(result.stderr) or lines(result.stdout))[-1]
    assert not (tmp_path / "isotap_block.odb").exists()


# --- Template on the kit's grid --------------------------------------------
def grid(tmp_path, old=None, new=None):
    top = tree(tmp_path, copies=["template/isotap.tcl", "template/grid.tcl"])
    if old is not None:
        edit(top / "template/isotap.tcl", old, new)
    return run(["tclsh", "template/grid.tcl"], cwd=top)


def test_template_on_grid_passes(tmp_path):
    result = grid(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("value,ok", [("0.485", True), ("0.4851", False), ("0.4849", False)])
def test_template_key_just_past_the_grid(tmp_path, value, ok):
    result = grid(tmp_path, "set tpl(rail_w)         0.48", f"set tpl(rail_w)         {value}")
    assert (result.returncode == 0) == ok, result.stderr
    if not ok:
        assert f"key rail_w = {value} {GRID_FAULT}" in result.stderr


@pytest.mark.parametrize("old,new,says", [
    ("set tpl(bias_w)         0.30", "", "key bias_w missing or not a number"),
    ("set tpl(bias_w)         0.30", "set tpl(bias_w)         0.3x", "key bias_w missing or not a number"),
    ("set tpl(bias_y)         0.84", "set tpl(bias_y)         {0.84", "template/isotap.tcl: "),
], ids=["missing", "garbled-value", "garbled-file"])
def test_template_garbled_fails(tmp_path, old, new, says):
    result = grid(tmp_path, old, new)
    assert result.returncode == 1
    assert says in result.stderr


def test_make_stops_at_the_template_with_that_line_last(tmp_path):
    top = tree(tmp_path, copies=["Makefile", "template", "cells/library.tcl"])
    edit(top / "template/isotap.tcl", "set tpl(rail_w)         0.48", "set tpl(rail_w)         0.483")
    result = run(["make", "--no-print-directory", "views"], cwd=top)
    assert result.returncode == 2
    assert f"key rail_w = 0.483 {GRID_FAULT}" in lines(result.stderr)[-1]
    assert result.stdout == ""
    assert not (top / "build").exists()


# --- Errors in a cell's layout script --------------------------------------
LAYOUT = ["Makefile", "template", "cells/common.tcl", "cells/run.tcl", "cells/library.tcl",
          "cells/tie_pair.tcl", "cells/tap", "scripts/magic_run.sh"]
TAP = "cells/tap/tap.tcl"


@pytest.mark.parametrize("file,old,new,says", [
    (TAP, "row_ties $w\n", "row_ties $w\nif {1 {\n", "cells/tap/tap.tcl:{line}: missing close-brace"),
    (TAP, "row_ties $w\n", "rowties $w\n", 'cells/tap/tap.tcl:{line}: invalid command name "rowties"'),
    (TAP, "row_cell_begin tap 1", "row_cell_begin tap 0", "cells/tap/tap.tcl: tap: bad site count '0'"),
    (TAP, "row_ties $w\n", "row_ties $w\nrect metalx 0 0 1 1\n",
     "cells/tap/tap.tcl: magic reported: Unrecognized layer: metalx"),
    (TAP, "row_cell_end tap $w {CORE WELLTAP}\n", "", "cells/tap/tap.tcl: wrote no tap.gds"),
    ("cells/common.tcl", "proc rect {", "set broken $undefined\nproc rect {",
     'cells/common.tcl:{line}: can\'t read "undefined"'),
], ids=["syntax", "command", "stop", "magic-error", "no-view", "frame"])
def test_layout_script_error_names_the_script(tmp_path, file, old, new, says):
    top = tree(tmp_path, copies=LAYOUT)
    edit(top / file, old, new)
    # First line the edit changes
    added = [text for text in new.splitlines() if text not in old.splitlines()]
    line = 1 + (top / file).read_text().splitlines().index(added[0]) if "{line}" in says else 0
    result = run(["make", "--no-print-directory", "build/gds/tap.gds"], cwd=top)
    assert result.returncode != 0
    assert says.format(line=line) in cause(result.stderr), result.stderr
    if file != TAP:
        assert "(sourced by cells/tap/tap.tcl)" in cause(result.stderr)
    assert "exit 0" not in result.stdout + result.stderr
    assert not (top / "build/gds/tap.gds").exists()


# --- Proof block outputs ---------------------------------------------------
FLOW_INPUTS = ["template", "cells", "lef", "lib"]


def flow_tree(tmp_path, patch):
    top = tree(tmp_path, copies=["block/flow.tcl", "block/isotap_block.v"], links=FLOW_INPUTS)
    apply(top, patch)
    out = tmp_path / "out"
    out.mkdir()
    return top, out


def outputs(out):
    return sorted(p.name for p in out.iterdir() if p.name.startswith(("isotap_block", "drt")))


def test_flow_stopped_before_the_violation_check_leaves_no_database(tmp_path):
    top, out = flow_tree(tmp_path, "flow_stops_before_violation_check.patch")
    result = run(["openroad", "-no_init", "-exit", str(top / "block/flow.tcl")], cwd=out,
                 env=dict(os.environ, BLOCK_OUT=str(out)))
    assert "block/flow.tcl: wrote" not in result.stdout
    # Temporary database only
    assert (out / "isotap_block.odb.tmp").exists(), result.stdout[-2000:]
    for name in ("isotap_block.odb", "isotap_block.def", "isotap_block.v", "drt.rpt"):
        assert not (out / name).exists(), outputs(out)


def test_flow_with_a_router_violation_fails_and_leaves_no_database(tmp_path):
    top, out = flow_tree(tmp_path, "flow_router_violation.patch")
    result = run(["openroad", "-no_init", "-exit", str(top / "block/flow.tcl")], cwd=out,
                 env=dict(os.environ, BLOCK_OUT=str(out)))
    assert result.returncode == 1
    assert "block/flow.tcl: detailed routing left 1 violations, see" in \
        (lines(result.stderr) or lines(result.stdout))[-1]
    # Report kept, no views
    assert (out / "drt.rpt").exists()
    for name in ("isotap_block.odb", "isotap_block.def", "isotap_block.v"):
        assert not (out / name).exists(), outputs(out)


def test_interrupted_block_leaves_nothing_behind(tmp_path):
    top = tree(tmp_path, copies=["Makefile", "block/flow.tcl", "block/isotap_block.v"],
               links=FLOW_INPUTS + ["scripts"])
    apply(top, "flow_stalls_after_routing.patch")
    block = top / "build/block"
    # Build in its own session
    make = subprocess.Popen(["make", "--no-print-directory", "build/block/isotap_block.odb"], cwd=top,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    # Count polls, not time: the awaited line ends them, the count stops a lost run.
    def wait_for(text):
        for _ in range(6000):
            log = block / "flow.log"
            if log.exists() and text in log.read_text():
                return True
            if make.poll() is not None:
                return False
            time.sleep(0.05)
        return False

    # Press control+C twice, as a user at a terminal would: OpenROAD stops at the second.
    stalled = wait_for("flow: stalled before the violation check")
    os.killpg(make.pid, signal.SIGINT)
    warned = wait_for("OpenROAD will terminate after the next control+C")
    os.killpg(make.pid, signal.SIGINT)
    make.communicate(timeout=120)
    assert warned
    assert stalled, (block / "flow.log").read_text()[-2000:] if (block / "flow.log").exists() else ""
    assert make.returncode != 0
    # Nothing left behind
    left = sorted(p.name for p in block.iterdir() if p.name != "flow.log")
    assert left == [], left


# --- OpenROAD and OpenSTA script runs --------------------------------------
@pytest.mark.parametrize("body,says", [
    ('puts "Error: probe.tcl, 3 invalid command name \\"frobnicate\\""', 'Error: probe.tcl, 3 invalid command'),
    ('puts stderr "probe.tcl: DB_IN is not set"; exit 1', "probe.tcl: DB_IN is not set"),
    ("", "probe.tcl: ended without its closing line"),
    ("exit 3", "probe.tcl: stopped with exit 3"),
    ('puts "probe: done"', None),
], ids=["tool-error", "script-stop", "no-closing-line", "exit-code", "closing-line"])
def test_tool_run_names_the_cause(tmp_path, body, says):
    top = tree(tmp_path, copies=["Makefile", "template", "cells/library.tcl"])
    # Probe script through tool_run
    (top / "probe.tcl").write_text(body + "\n")
    recipe = "probe: ; $(call tool_run,tclsh,probe.tcl,probe.log,probe: done)"
    result = run(["make", "--no-print-directory", "--eval", recipe, "probe"], cwd=top)
    if says is None:
        assert result.returncode == 0, result.stderr
        return
    assert result.returncode != 0
    assert says in cause(result.stderr), result.stderr
    assert "exit 0" not in result.stderr
