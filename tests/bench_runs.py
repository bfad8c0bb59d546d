# ==========================================================================
# bench_runs.py   Command benches run as signoff runs them
# ==========================================================================

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")

# Corners of the locked specification: process, temperature, supply
CORNERS = {c["name"]: (c["process"], c["temp"], c["vdd"]) for c in tomllib.loads(
    (ROOT / "signoff" / "isotap.limits.toml").read_text())["corner"]}


def tools():
    for tool in ("ngspice", "tclsh"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not PDK_ROOT:
        pytest.fail("PDK_ROOT is not set")


def header(tmp_path, corner):
    """Header of signoff's form for CORNER: MOS and diode models, temperature, supply."""
    process, temp, vdd = CORNERS[corner]
    path = tmp_path / f"header_{corner}.spice"
    path.write_text(f"* {corner}\n.lib {MODELS / 'cornerMOSlv.lib'} mos_{process}\n"
                    f".lib {MODELS / 'cornerDIO.lib'} dio_{process}\n"
                    f".temp {temp}\n.param vdd={vdd}\n")
    return path


def run_bench(script, tmp_path, args, netlist, corner="tt", env=None, unset=()):
    """Exit code, figures and stderr of a command bench, in a run folder of its own."""
    tools()
    rundir = tmp_path / f"run_{corner}"
    rundir.mkdir(exist_ok=True)
    e = dict(os.environ, SIGNOFF_DIR=str(rundir), SIGNOFF_HEADER=str(header(tmp_path, corner)),
             SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=corner)
    e.update(env or {})
    for var in unset:
        e.pop(var)
    r = subprocess.run([shutil.which("tclsh"), str(script), *args], cwd=ROOT, env=e,
                       capture_output=True, text=True, timeout=120)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) += (\S+)$", r.stdout, re.M)}
    return r.returncode, figures, r.stderr
