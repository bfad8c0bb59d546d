# ==========================================================================
# test_decap_bench.py   Decap benches against hand values and faults
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from bench_runs import CORNERS, PDK_ROOT, run_bench, tools

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "decap.tcl"
CASES = ROOT / "tests" / "cases" / "decap"
KIT_LIB = Path(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
# The kit's Liberty of a corner, as the kit names its corners
KIT_CORNER = {"tt": "typ", "ss": "slow"}


def run_decap(tmp_path, args, netlist, corner="tt", env=None, unset=()):
    """Exit code, figures and stderr of benches/decap.tcl, run as signoff runs it."""
    return run_bench(BENCH, tmp_path, args, netlist, corner, env, unset)


def figures_of(tmp_path, args, netlist, corner="tt"):
    rc, f, err = run_decap(tmp_path, args, netlist, corner)
    assert rc == 0, err
    return f


def kit_leakage(corner, cell):
    """cell_leakage_power of CELL in the kit's Liberty of CORNER, pW."""
    process, temp, vdd = CORNERS[corner]
    corner_lib = f"sg13g2_stdcell_{KIT_CORNER[process]}_{vdd:.2f}V_{temp}C.lib".replace(".", "p", 1)
    text = (KIT_LIB / corner_lib).read_text()
    assert re.search(r'leakage_power_unit\s*:\s*"1pW"', text)
    m = re.search(r"cell \(%s\) \{.*?cell_leakage_power : ([0-9.eE+-]+);" % cell, text, re.S)
    assert m, f"{cell} has no cell_leakage_power in {corner_lib}"
    return float(m.group(1))


def stand_in(path, c_ff, r_ohm):
    """A decap4 of C_FF between VDD and VSS and R_OHM beside it."""
    path.write_text(f".subckt decap4 VDD VSS BIAS\nC1 VDD VSS {c_ff}f\nR1 VDD VSS {r_ohm}\n"
                    ".ends decap4\n")
    return path


# --- Supply decaps ----------------------------------------------------------
@pytest.mark.parametrize("cell,kitcell", [("decap4", "sg13g2_decap_4"),
                                          ("decap8", "sg13g2_decap_8")])
def test_decap_against_hand_values(tmp_path, cell, kitcell):
    f = figures_of(tmp_path, [cell, "VDD", kitcell], CASES / "decap_vdd.spice")
    assert f["c_ff"] == pytest.approx(10, rel=0.01)              # C1 alone, not BIAS's 3 fF
    assert f["leak_pw"] == pytest.approx(1440 + 180, rel=0.01)   # 1.2 V / 1 G, 0.6 V / 2 G
    assert f["ff_per_na"] == pytest.approx(10 / (1620 / 1.2 / 1000), rel=0.01)
    # Ratios are ours over the kit's
    assert f["c_ratio"] == pytest.approx(f["c_ff"] / f["kit_c_ff"], rel=1e-4)
    assert f["leak_ratio"] == pytest.approx(f["leak_pw"] / f["kit_leak_pw"], rel=1e-4)
    assert f["kit_ff_per_na"] == pytest.approx(
        f["kit_c_ff"] / (f["kit_leak_pw"] / 1.2 / 1000), rel=1e-4)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell,kitcell", [("decap4", "sg13g2_decap_4"),
                                          ("decap8", "sg13g2_decap_8")])
def test_kit_decap_leakage_against_its_liberty(tmp_path, corner, cell, kitcell):
    # Second opinion on the kit's side: its CDL re-simulated gives its Liberty's leakage. The
    # CDL's ng=2 junctions of sg13g2_decap_8 come out 1.5% above the Liberty, so 2%.
    f = figures_of(tmp_path, [cell, "VDD", kitcell], CASES / "decap_vdd.spice", corner)
    assert f["kit_leak_pw"] == pytest.approx(kit_leakage(corner, kitcell), rel=0.02)


def test_deck_options(tmp_path):
    figures_of(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], CASES / "decap_vdd.spice")
    deck = (tmp_path / "run_tt" / "decap.cir").read_text()
    assert ".option gmin=1e-15" in deck and "set num_threads=1" in deck
    # Kit cell: M lines as X lines, in the run folder only
    kit = (tmp_path / "run_tt" / "kit_cells.spice").read_text()
    assert re.search(r"^XMN0 VSS VDD VSS VSS sg13_lv_nmos", kit, re.M)
    assert not re.search(r"^M", kit, re.M | re.I)


def test_limits_just_past(tmp_path):
    # Stand-ins 1% either side of the kit's capacitance and leakage power
    kit = figures_of(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], CASES / "decap_vdd.spice")
    c_k, p_k = kit["kit_c_ff"], kit["kit_leak_pw"]
    r_k = 1.2 ** 2 / (p_k * 1e-12)                               # ohm giving the kit's power
    for scale in (0.99, 1.01):
        net = stand_in(tmp_path / f"s{scale}.spice", c_k * scale, r_k / scale)
        f = figures_of(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], net)
        assert f["c_ratio"] == pytest.approx(scale, rel=1e-3)
        assert f["leak_ratio"] == pytest.approx(scale, rel=1e-3)
        assert (f["c_ratio"] >= 1) == (scale > 1)                # min 1
        assert (f["leak_ratio"] <= 1) == (scale < 1)             # max 1


def test_a_cell_that_feeds_the_supply_gives_negative_leakage(tmp_path):
    net = tmp_path / "feeds.spice"
    net.write_text(".subckt decap4 VDD VSS BIAS\nC1 VDD VSS 10f\nI1 VSS VDD 1n\n.ends decap4\n")
    f = figures_of(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], net)
    assert f["leak_pw"] == pytest.approx(-1200, rel=0.01)
    assert f["leak_ratio"] < 0


# --- Bias decap -------------------------------------------------------------
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_biasdecap_against_hand_values(tmp_path, corner):
    vdd = CORNERS[corner][2]
    f = figures_of(tmp_path, ["biasdecap", "BIAS", "sg13g2_decap_4"],
                   CASES / "bias_node.spice", corner)
    i_bias = vdd / 2 / 2e9 * 1e12                                # BIAS at half the supply
    assert f["c_ff"] == pytest.approx(10, rel=0.01)              # C1 alone, not VDD's 5 fF
    assert f["i_bias_pa"] == pytest.approx(i_bias, rel=0.01)
    assert f["ff_per_na"] == pytest.approx(10 / (i_bias / 1000), rel=0.01)
    assert f["ff_per_na_ratio"] == pytest.approx(f["ff_per_na"] / f["kit_ff_per_na"], rel=1e-4)


def test_a_biasdecap_that_feeds_the_bias_line_gives_negative_current(tmp_path):
    net = tmp_path / "feeds.spice"
    net.write_text(".subckt biasdecap VDD VSS BIAS\nC1 BIAS VSS 10f\nI1 VSS BIAS 100p\n"
                   ".ends biasdecap\n")
    f = figures_of(tmp_path, ["biasdecap", "BIAS", "sg13g2_decap_4"], net)
    assert f["i_bias_pa"] == pytest.approx(-100, rel=0.01)
    assert f["ff_per_na_ratio"] < 0


def test_biasdecap_kit_figure_is_the_decap_benchs(tmp_path):
    a = figures_of(tmp_path, ["biasdecap", "BIAS", "sg13g2_decap_4"], CASES / "bias_node.spice")
    b = figures_of(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], CASES / "decap_vdd.spice")
    assert a["kit_ff_per_na"] == pytest.approx(b["kit_ff_per_na"], rel=1e-4)


# --- Faults -----------------------------------------------------------------
def fails(tmp_path, args, netlist, says, **kw):
    rc, f, err = run_decap(tmp_path, args, netlist, **kw)
    assert rc != 0 and f == {}, err
    lines = err.strip().splitlines()
    assert len(lines) == 1 and says in lines[0], err


DECAP4 = ["decap4", "VDD", "sg13g2_decap_4"]


@pytest.mark.parametrize("args,case,says,kw", [
    (DECAP4, None, "netlist", {}),
    (["decap8", "VDD", "sg13g2_decap_8"], "bias_node.spice", "no .subckt decap8", {}),
    (DECAP4, "decap_vdd.spice", "kit CDL", {"env": {"PDK_ROOT": "nokit"}}),
    (["decap4", "VDD", "sg13g2_decap_3"], "decap_vdd.spice", "no .subckt sg13g2_decap_3", {}),
    (DECAP4, "garbled.spice", "ngspice: Error: too few nodes", {}),
    (DECAP4, "signal_port.spice", "port A of decap4 is no rail", {}),
    (DECAP4, "no_leakage.spice", "decap4 leaks 0", {}),
    (DECAP4, "decap_vdd.spice", "SIGNOFF_HEADER is not set", {"unset": ["SIGNOFF_HEADER"]}),
    (["decap4", "VSS", "sg13g2_decap_4"], "decap_vdd.spice", "node VSS", {}),
    (DECAP4, "decap_vdd.spice", "ngspice", {"env": {"PATH": "empty"}}),
], ids=["missing-netlist", "netlist-without-the-cell", "missing-kit-cdl", "kit-cell-not-in-cdl",
        "garbled-netlist", "signal-port", "no-leakage", "no-header", "wrong-node", "no-ngspice"])
def test_fault_stops_with_one_line(tmp_path, args, case, says, kw):
    # Point env at folders under tmp_path that don't exist: a made-up kit, a PATH with no tool.
    kw = dict(kw)
    if "env" in kw:
        kw["env"] = {key: str(tmp_path / value) for key, value in kw["env"].items()}
    netlist = tmp_path / "none.spice" if case is None else CASES / case
    fails(tmp_path, args, netlist, says, **kw)


@pytest.mark.parametrize("value,says", [("nan", "printed im_k = nan"),
                                        ("inf", "printed im_k = inf"),
                                        (None, "printed no im_k")])
def test_unread_value(tmp_path, value, says):
    # A stand-in ngspice that prints every value but one as a number
    names = ["v_vdd_c", "v_bias_c", "i_vdd_c", "i_vbias_c", "v_vdd_k", "i_vdd_k", "im_c"]
    lines = [f"r_{n} = 1.0e-09" for n in names]
    if value is not None:
        lines.append(f"r_im_k = {value}")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join([*lines, "@done"]) + "\nEND\n")
    fake.chmod(0o755)
    fails(tmp_path, ["decap4", "VDD", "sg13g2_decap_4"], CASES / "decap_vdd.spice", says,
          env={"PATH": f"{fake.parent}:{os.environ['PATH']}"})


# --- Bias array deck ----------------------------------------------------------
def run_array(tmp_path, case, vdd=1.2):
    """Figures of benches/array_standby.sp on a stand-in, run as signoff runs it."""
    tools()
    lines = (ROOT / "benches" / "array_standby.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={vdd}", (CASES / case).read_text(), *lines[1:]])
    (tmp_path / "deck.sp").write_text(text + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_array_less_the_lone_biasdecap(tmp_path, vdd):
    f = run_array(tmp_path, "array.spice", vdd)
    i_own, i_decap = vdd / 2 / 2e9 * 1e12, vdd / 2 / 5e9 * 1e12
    assert f["i_bias_array_pa"] == pytest.approx(i_own + i_decap, rel=1e-3)
    assert f["i_bias_biasdecap_pa"] == pytest.approx(i_decap, rel=1e-3)
    assert f["i_bias_pa"] == pytest.approx(i_own, rel=1e-3)
    # The array's power alone: the lone biasdecap's rails are its own
    p = vdd ** 2 / 1e9 + vdd ** 2 / 4e9 + vdd / 2 * (i_own + i_decap) * 1e-12
    assert f["standby_pw"] == pytest.approx(p * 1e12, rel=1e-3)


def test_array_that_feeds_the_bias_line_gives_negative_current(tmp_path):
    f = run_array(tmp_path, "array_feeds_bias.spice")
    assert f["i_bias_biasdecap_pa"] == pytest.approx(120, rel=1e-3)
    assert f["i_bias_pa"] == pytest.approx(-1000, rel=1e-3)
