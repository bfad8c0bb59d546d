# ==========================================================================
# test_antenna.py   Antenna cells: bench and pin capacitance by hand
# ==========================================================================

import re
import tomllib
from pathlib import Path

import pytest

from bench_runs import CORNERS, MODELS, run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "antenna.tcl"
CASES = ROOT / "tests" / "cases" / "antenna"
CELLS = ("ant_1f", "ant_2f", "ant_3f")
LIBERTY = {c["name"]: ROOT / c["lib"][0] for c in tomllib.loads(
    (ROOT / "signoff" / "isotap.limits.toml").read_text())["corner"]}

# Stand-in resistors across each diode, ohm
STAND_IN_R = 100e9


# --- Bench runs ------------------------------------------------------------
def run_antenna(tmp_path, cell, netlist, corner="tt", unset=()):
    """Exit code, figures and stderr of benches/antenna.tcl, run as signoff runs it."""
    return run_bench(BENCH, tmp_path, [cell], netlist, corner, unset=unset)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_bench_against_hand_values(tmp_path, corner):
    # The resistor's V / R rides on each diode's current, in the right state only: swapped
    # states or senses give -12 pA where 12 pA is due.
    rc, fig, err = run_antenna(tmp_path, "ant_x", CASES / "stand_in.spice", corner)
    assert rc == 0, err
    vdd = CORNERS[corner][2]
    i_r = vdd / STAND_IN_R * 1e12
    # dantenna's per-device reverse current, measured by the diode study at these voltages
    i_n = {"tt": 84.97, "ss_hot": 677.1}[corner]
    assert fig["i_reverse_n_pa"] == pytest.approx(i_n + i_r, rel=0.01)
    # dpantenna's reverse current lies far below the resistor's
    assert fig["i_reverse_p_pa"] == pytest.approx(i_r, rel=0.01)
    assert fig["i_n_per_device_pa"] == pytest.approx(fig["i_reverse_n_pa"], rel=1e-9)
    assert fig["dantenna_devices"] == 1 and fig["dpantenna_devices"] == 1
    # Power of each state: the A source and the rails
    assert fig["leak_a1_pw"] == pytest.approx(vdd * (i_n + i_r), rel=0.01)
    assert fig["leak_a0_pw"] == pytest.approx(vdd * i_r, rel=0.01)


@pytest.mark.parametrize("case,says,unset", [
    ("no_dpantenna.spice", "ant_x has no dpantenna", ()),
    ("no_pin.spice", "ant_x has no A port", ()),
    ("no_ends.spice", ".subckt ant_x has no .ends", ()),
    ("missing.spice", "can't read", ()),
    ("stand_in.spice", "SIGNOFF_HEADER is not set", ("SIGNOFF_HEADER",)),
])
def test_bench_fault_stops_with_one_line(tmp_path, case, says, unset):
    rc, fig, err = run_antenna(tmp_path, "ant_x", CASES / case, unset=unset)
    assert rc == 1 and not fig
    lines = err.strip().splitlines()
    assert len(lines) == 1 and says in lines[0], err


def test_bench_of_a_cell_not_in_the_netlist_fails(tmp_path):
    rc, fig, err = run_antenna(tmp_path, "ant_y", CASES / "stand_in.spice")
    assert rc == 1 and "no .subckt ant_y" in err


# --- Pin capacitance by hand ---------------------------------------------------
def model_cards():
    """Parameters of every .MODEL card of the kit's diodes.lib, by name."""
    text = (MODELS / "diodes.lib").read_text(errors="replace")
    cards = {}
    for name, body in re.findall(r"^\.MODEL\s+(\w+)\s+D\s*\((.*?)\)", text, re.M | re.I):
        params = dict((k.lower(), float(v)) for k, v in
                      re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
        cards[name.lower()] = params
    return cards


def junction_charge(card, scale, volts):
    """Depletion charge of a card, scale x cj, from 0 to volts of reverse bias, C."""
    cj = card.get("cj0", card.get("cj", 0.0)) * scale
    m, vj = card.get("m", 0.5), card.get("vj", 1.0)
    return cj * vj / (1 - m) * ((1 + volts / vj) ** (1 - m) - 1)


def diodes_of(cell):
    """(kind, w um, l um) of each diode in the cell's CDL schematic."""
    text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
    found = re.findall(r"^X\w+\s+\w+\s+\w+\s+(dantenna|dpantenna)\s+w=([0-9.]+)u\s+l=([0-9.]+)u",
                       text, re.M)
    assert found, f"{cell}: no diode in its schematic"
    return [(kind, float(w), float(l)) for kind, w, l in found]


def wiring_to_a(cell):
    """Extracted wiring capacitance of A to every other net, F."""
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    total = 0.0
    for a, b, value in re.findall(r"^C\w+\s+(\S+)\s+(\S+)\s+(\S+)", path.read_text(), re.M):
        if "A" in (a, b):
            total += float(value)
    return total


def liberty_capacitance(cell, corner):
    text = LIBERTY[corner].read_text()
    body = re.search(rf"cell \({cell}\) {{(.*?)\n  }}", text, re.S)
    assert body, f"{LIBERTY[corner]}: no cell {cell}"
    return float(re.search(r"pin \(A\) {\s*direction : input;\s*capacitance : (\S+);",
                           body.group(1)).group(1)) * 1e-12


@pytest.mark.parametrize("cell", CELLS)
def test_pin_capacitance_by_hand(cell):
    # A swing 0 to VDD reverses dantenna by V(A) and dpantenna by VDD - V(A): each junction
    # sweeps its full 0 to VDD once, so the charge over the swing is each card's depletion
    # charge at VDD, area and perimeter scaled as the kit's subcircuit scales them.
    cards = model_cards()
    vdd = CORNERS["tt"][2]
    charge = 0.0
    for kind, w, l in diodes_of(cell):
        area, perimeter = w * l, 2 * (w + l)
        parts = {"dantenna": ("darea", "dperim"), "dpantenna": ("dparea", "dpperim")}[kind]
        charge += junction_charge(cards[parts[0]], area, vdd)
        charge += junction_charge(cards[parts[1]], perimeter, vdd)
    hand_ff = (charge / vdd + wiring_to_a(cell)) * 1e15
    liberty_ff = liberty_capacitance(cell, "tt") * 1e15
    # The hand figure leaves out the transit-time charge and the cards' temperature shift
    # from 27 C to 25 C; a factor of 2 or a lost diode lies far outside 5%. Compare in fF
    # with no absolute tolerance: pytest.approx's default 1e-12 would pass any two capacitances.
    assert liberty_ff == pytest.approx(hand_ff, rel=0.05, abs=0)
