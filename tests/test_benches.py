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
ARRAY_PORTS = "VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X nand2_1_A nand2_1_B nand2_1_Y nor2_1_A nor2_1_B nor2_1_Y spare_1_LO ant_1f_A ant_2f_A ant_3f_A"

# Run each deck on this stand-in of resistors, not on the extracted cell: tap, fill1 and
# biasend hold only capacitors there, so every figure is 0 and a figure off by a factor of 2,
# taken from the wrong source or with the wrong sense would pass.
STAND_IN = ["R1 VDD VSS 1g", "R2 BIAS VSS 2g"]


def run_bench(tmp_path, deck, cell, ports, body, vdd, extra=()):
    """Figures of the deck, run as signoff runs it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # Title, corner vdd, stand-in cell
    lines = (BENCHES / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={vdd}", f".subckt {cell} {ports}", *body,
                      f".ends {cell}", *extra, *lines[1:]]) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    # Run and read the figures
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return {k: float(v) for k, v in figures.items()}


@pytest.mark.parametrize("cell", ["tap", "fill1", "fill2", "fill4", "biasend"])
def test_cell_bench_against_second_calculation(tmp_path, cell):
    f = run_bench(tmp_path, f"{cell}_standby.sp", cell, "VDD VSS BIAS",
                  STAND_IN, 1.2)
    assert f["i_vdd_pa"] == pytest.approx(1200, rel=1e-3)    # 1.2 V / 1 Gohm
    assert f["i_bias_pa"] == pytest.approx(300, rel=1e-3)    # 0.6 V / 2 Gohm
    assert f["i_vss_pa"] == pytest.approx(1500, rel=1e-3)    # I(VDD) + I(BIAS)
    assert f["standby_pw"] == pytest.approx(1620, rel=1e-3)  # 1.44 nW + 0.18 nW


def test_bias_follows_the_corner_supply(tmp_path):
    f = run_bench(tmp_path, "tap_standby.sp", "tap", "VDD VSS BIAS",
                  STAND_IN, 1.08)                             # ss_hot VDD
    assert f["i_bias_pa"] == pytest.approx(270, rel=1e-3)    # 0.54 V / 2 Gohm
    assert f["standby_pw"] == pytest.approx(1.08 * 1080 + 0.54 * 270, rel=1e-3)


def test_a_cell_that_feeds_the_supply_gives_negative_power(tmp_path):
    # Push 1 nA from VSS into VDD: the sense is kept, so the row's min (0) fails it.
    f = run_bench(tmp_path, "fill1_standby.sp", "fill1", "VDD VSS BIAS",
                  ["I1 VSS VDD 1n"], 1.2)
    assert f["standby_pw"] == pytest.approx(-1200, rel=1e-3)
    assert f["i_vdd_pa"] == pytest.approx(1000, rel=1e-3)


def test_array_bench_against_second_calculation(tmp_path):
    # Tie 1 Gohm from VDD to an input: VDD gives 1.2 nA more, which counts, and the input's
    # driver at 0 V sinks it, which adds no power. The lone biasdecap: an empty stand-in.
    f = run_bench(tmp_path, "array_standby.sp", "bias_array", ARRAY_PORTS,
                  [*STAND_IN, "R3 inv_1_A VDD 1g"], 1.2,
                  [".subckt biasdecap VDD VSS BIAS", ".ends biasdecap"])
    assert f["i_bias_pa"] == pytest.approx(300, rel=1e-3)
    assert f["standby_pw"] == pytest.approx(1620 + 1.2 * 1200, rel=1e-3)


@pytest.mark.parametrize("pin", ["ant_1f_A", "ant_2f_A", "ant_3f_A"])
def test_array_bench_drives_each_antenna_input_low(tmp_path, pin):
    # A dpantenna stand-in, 1 Gohm from VDD to A: the A source at 0 V sinks 1.2 nA, which VDD
    # gives and the power counts; BIAS gives none of it. An undriven A would carry only gmin's.
    f = run_bench(tmp_path, "array_standby.sp", "bias_array", ARRAY_PORTS,
                  [*STAND_IN, f"R3 {pin} VDD 1g"], 1.2,
                  [".subckt biasdecap VDD VSS BIAS", ".ends biasdecap"])
    assert f["i_bias_pa"] == pytest.approx(300, rel=1e-3)
    assert f["standby_pw"] == pytest.approx(1620 + 1.2 * 1200, rel=1e-3)
