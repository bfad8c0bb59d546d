# ==========================================================================
# test_benches.py   Standby benches against a second calculation
# ==========================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
ARRAY_PORTS = "VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X"

# Stand-in cell of resistors
# Run each deck on resistors, not on the extracted cell: tap, fill1 and biasend hold only
# capacitors there, so every figure is 0 and a figure off by a factor of 2, taken from the
# wrong source or with the wrong sense would pass. The second calculation, for 1 Gohm
# VDD-VSS and 2 Gohm BIAS-VSS at VDD = 1.2 V, BIAS = 0.6 V:
#   I(VDD) = 1.2 nA, I(BIAS) = 0.3 nA, I(VSS) = 1.5 nA
#   P = 1.2 V x 1.2 nA + 0.6 V x 0.3 nA = 1.62 nW
STAND_IN = ["R1 VDD VSS 1g", "R2 BIAS VSS 2g"]


def run_bench(tmp_path, deck, cell, ports, body, vdd):
    """Figures of the deck run as signoff runs it: title first, the corner's vdd as a
    parameter, the cell (here the stand-in) supplied."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (BENCHES / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={vdd}", f".subckt {cell} {ports}", *body,
                      f".ends {cell}", *lines[1:]]) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return {k: float(v) for k, v in figures.items()}


@pytest.mark.parametrize("cell", ["tap", "fill1", "biasend"])
def test_cell_bench_against_second_calculation(tmp_path, cell):
    f = run_bench(tmp_path, f"{cell}_standby.sp", cell, "VDD VSS BIAS",
                  STAND_IN, 1.2)
    assert f["i_vdd_pa"] == pytest.approx(1200, rel=1e-3)
    assert f["i_bias_pa"] == pytest.approx(300, rel=1e-3)
    assert f["i_vss_pa"] == pytest.approx(1500, rel=1e-3)
    assert f["standby_pw"] == pytest.approx(1620, rel=1e-3)


def test_bias_follows_the_corner_supply(tmp_path):
    # ss_hot: VDD 1.08 V, so BIAS 0.54 V: 0.27 nA through 2 Gohm
    f = run_bench(tmp_path, "tap_standby.sp", "tap", "VDD VSS BIAS",
                  STAND_IN, 1.08)
    assert f["i_bias_pa"] == pytest.approx(270, rel=1e-3)
    assert f["standby_pw"] == pytest.approx(1.08 * 1080 + 0.54 * 270, rel=1e-3)


def test_a_cell_that_feeds_the_supply_gives_negative_power(tmp_path):
    # 1 nA pushed from VSS into VDD: the sense is kept, so the row's min (0) fails it
    f = run_bench(tmp_path, "fill1_standby.sp", "fill1", "VDD VSS BIAS",
                  ["I1 VSS VDD 1n"], 1.2)
    assert f["standby_pw"] == pytest.approx(-1200, rel=1e-3)
    assert f["i_vdd_pa"] == pytest.approx(1000, rel=1e-3)


def test_array_bench_against_second_calculation(tmp_path):
    # the input drivers sit at 0 V: 1 Gohm from VDD to an input draws 1.2 nA more from VDD,
    # which counts, and sinks it in the driver at 0 V, which adds no power
    f = run_bench(tmp_path, "array_standby.sp", "bias_array", ARRAY_PORTS,
                  [*STAND_IN, "R3 inv_1_A VDD 1g"], 1.2)
    assert f["i_bias_pa"] == pytest.approx(300, rel=1e-3)
    assert f["standby_pw"] == pytest.approx(1620 + 1.2 * 1200, rel=1e-3)
