"""Tests of checks/leakage_agreement.py on Liberty files, a study csv and Verilog models written
for the test: each limit just inside and just past, the worst picked in both orders, and every
input that can't be read exiting 2."""

import os
import subprocess
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPO, "checks", "leakage_agreement.py")
LIMITS = os.path.join(REPO, "signoff", "isotap.limits.toml")
sys.path.insert(0, os.path.join(REPO, "checks"))
import leakage_agreement as la  # noqa: E402

# Liberty names of the specification's corners (the limits file's lib lists)
LIBNAME = {"tt": "isotap_tt_1p20V_25C.lib", "ss_hot": "isotap_ss_1p08V_125C.lib"}
NOM = {"tt": (1.2, 25), "ss_hot": (1.08, 125)}

VERILOG = {
    "inv_1": "module inv_1 (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n",
    "nand2_1": "// two inputs\nmodule nand2_1 (Y, A, B);\n  output Y;\n  input A, B;\n"
               "  nand (Y, A, B);\nendmodule\n",
    "tiehi": "module tiehi (HI);\n  output HI;\n  buf (HI, 1'b1);\nendmodule\n",
    "tap": "module tap ();\nendmodule\n",
}

# The study's power per cell, corner and state (pW); round figures so a deviation is exact
STUDY = {
    ("inv_1", "tt"): {"!A": 50.0, "A": 80.0},
    ("inv_1", "ss_hot"): {"!A": 130.0, "A": 475.0},
    ("nand2_1", "tt"): {"!A&!B": 47.2, "!A&B": 20.0, "A&!B": 38.3, "A&B": 90.0},
    ("nand2_1", "ss_hot"): {"!A&!B": 150.0, "!A&B": 100.0, "A&!B": 400.0, "A&B": 600.0},
    ("tiehi", "tt"): {"": 32.0},
    ("tiehi", "ss_hot"): {"": 7.6},
    ("tap", "tt"): {"": 0.0},
    ("tap", "ss_hot"): {"": 0.0},
}


def study_csv(study=STUDY):
    lines = [",".join(la.CSV_HEADER)]
    for (cell, corner), states in study.items():
        for state, p in states.items():
            lines.append(f"{cell},{corner},{state},{p!r},{-p / 1.2!r},{p / 1.2!r},0,0")
    return "\n".join(lines) + "\n"


def entries_of(cell, corner):
    """The Liberty entries that agree with STUDY: (when or None, value) and the mean."""
    states = STUDY[(cell, corner)]
    ents = [(s or None, p) for s, p in states.items()]
    return {"entries": ents, "total": sum(states.values()) / len(states)}


def liberty(corner, cells=None, unit="1pW", nom=None):
    """A Liberty of the given cells ({name: {"entries": [(when, value)], "total": x}}) with
    the other groups a characteriser writes around them, for the parser to read past."""
    if cells is None:
        cells = {c: entries_of(c, k) for (c, k) in STUDY if k == corner}
    v, t = nom or NOM[corner]
    out = [f"/* isotap {corner}, written for the test */",
           f"library (isotap_{corner}) {{",
           '  delay_model : "table_lookup" ;',
           f'  leakage_power_unit : "{unit}" ;',
           "  capacitive_load_unit (1, ff) ;",
           f"  nom_voltage : {v} ;",
           f"  nom_temperature : {t} ;",
           "  nom_process : 1 ;",
           '  lu_table_template (delay_7x7) {',
           '    variable_1 : input_net_transition ;',
           '    index_1 ("0.01, 0.05, \\',
           '              0.1") ;',
           "  }"]
    for name, c in cells.items():
        out.append(f"  cell ({name}) {{")
        out.append("    area : 1.68 ;")
        if c.get("total") is not None:
            out.append(f"    cell_leakage_power : {c['total']!r} ;")
        for when, val in c["entries"]:
            out.append("    leakage_power () {")
            out.append(f"      value : {val!r} ;")
            if when is not None:
                out.append(f'      when : "{when}" ;')
            out.append('      related_pg_pin : "VDD" ;')
            out.append("    }")
        out.append("    pin (Y) {")
        out.append('      direction : output ;')
        out.append('      timing () { values ("1, 2", \\')
        out.append('        "3, 4") ; }')
        out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def setup(tmp_path, libs, study=None, pending="", verilog=VERILOG):
    """Write the inputs; libs is {corner: text}. Return the command-line arguments."""
    vdir = tmp_path / "cells"
    for cell, text in verilog.items():
        (vdir / cell).mkdir(parents=True, exist_ok=True)
        (vdir / cell / f"{cell}.v").write_text(text)
    (tmp_path / "leakage.csv").write_text(study_csv() if study is None else study)
    (tmp_path / "pending").write_text(pending)
    paths = []
    for corner, text in libs.items():
        p = tmp_path / "lib" / LIBNAME[corner]
        p.parent.mkdir(exist_ok=True)
        p.write_text(text)
        paths.append(str(p))
    return ["--study", str(tmp_path / "leakage.csv"), "--pending", str(tmp_path / "pending"),
            "--verilog-dir", str(vdir), "--limits", LIMITS, *paths]


def cli(args):
    r = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def with_entry(corner, cell, when, factor=None, value=None, total=None):
    """The agreeing Liberty of corner with one entry of cell changed."""
    cells = {c: entries_of(c, k) for (c, k) in STUDY if k == corner}
    ents = []
    for w, v in cells[cell]["entries"]:
        if w == when:
            v = value if value is not None else v * factor
        ents.append((w, v))
    cells[cell]["entries"] = ents
    if total is not None:
        cells[cell]["total"] = total
    return liberty(corner, cells)


def last(out):
    return out.strip().splitlines()[-1]


# ----------------------------------------------------------------------------- agreement

def test_agreeing_liberty_passes(tmp_path):
    code, out, err = cli(setup(tmp_path, {"tt": liberty("tt"), "ss_hot": liberty("ss_hot")}))
    assert code == 0, out + err
    assert "leakage agreement: ok nand2_1 tt (4 states, and cell_leakage_power)" in out
    assert "leakage agreement: ok tiehi ss_hot (no input: 1 entry without when" in out
    # 4 cells x 2 corners: 2+4+1+1 states and 4 cell_leakage_power a corner
    assert last(out) == ("leakage agreement: worst deviation 0.0% (inv_1 tt !A), 24 entries, "
                         "0 failed, 0 listed")


def test_doubled_entry_fails(tmp_path):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 2.0)}))
    assert code == 1
    assert ("leakage agreement: FAIL nand2_1 tt A&B: liberty 180 pW, study 90 pW, +100.0% "
            "(a factor of 2 fails, listed or not)") in out
    assert "worst deviation 100.0% (nand2_1 tt A&B)" in last(out)


def test_halved_entry_fails(tmp_path):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 0.5)}))
    assert code == 1
    assert "FAIL inv_1 tt A: liberty 40 pW, study 80 pW, -50.0% (a factor of 2" in out


def test_doubled_entry_fails_even_when_listed(tmp_path):
    pending = "plan:leakage:nand2_1/tt/A&B  the B input's gate current (test)\n"
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 2.0)},
                             pending=pending))
    assert code == 1
    assert "FAIL nand2_1 tt A&B" in out and "factor of 2" in out


def test_nearly_doubled_fails_by_the_bar(tmp_path):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 1.99)}))
    assert code == 1
    assert ("FAIL nand2_1 tt A&B: liberty 179.1 pW, study 90 pW, +99.0% (beyond 20%, not "
            "listed in pending as plan:leakage:nand2_1/tt/A&B)") in out


def test_nearly_doubled_is_listable(tmp_path):
    pending = "# test\nplan:leakage:nand2_1/tt/A&B  the B input's gate current (test)\n"
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", "A&B", 1.99)},
                             pending=pending))
    assert code == 0, out
    assert ("LISTED nand2_1 tt A&B: liberty 179.1 pW, study 90 pW, +99.0% "
            "(plan:leakage:nand2_1/tt/A&B: the B input's gate current (test))") in out
    assert last(out).endswith("0 failed, 1 listed")


def test_halved_is_not_listable(tmp_path):
    pending = "plan:leakage:inv_1/tt/A  test\n"
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 0.5)},
                             pending=pending))
    assert code == 1


@pytest.mark.parametrize("value", [60.0, 40.0])
def test_twenty_percent_passes(tmp_path, value):
    # study 50 pW: 60 and 40 are +20% and -20% exactly, the bar itself
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "!A", value=value)}))
    assert code == 0, out
    assert "worst deviation 20.0% (inv_1 tt !A)" in last(out)


@pytest.mark.parametrize("value,shown", [(60.05, "+20.1%"), (39.95, "-20.1%")])
def test_just_past_twenty_percent_fails(tmp_path, value, shown):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "!A", value=value)}))
    assert code == 1
    assert f"FAIL inv_1 tt !A: liberty {value:g} pW, study 50 pW, {shown} (beyond 20%" in out


def test_listed_twenty_five_percent_passes_as_listed(tmp_path):
    pending = "plan:leakage:inv_1/ss_hot/A\tthe ss model's junction tail (test)\n"
    code, out, _ = cli(setup(tmp_path, {"ss_hot": with_entry("ss_hot", "inv_1", "A", 1.25)},
                             pending=pending))
    assert code == 0, out
    assert ("leakage agreement: LISTED inv_1 ss_hot A: liberty 593.75 pW, study 475 pW, +25.0% "
            "(plan:leakage:inv_1/ss_hot/A: the ss model's junction tail (test))") in out
    assert "worst deviation 25.0% (inv_1 ss_hot A)" in last(out)


def test_listed_entry_of_another_state_does_not_cover(tmp_path):
    pending = "plan:leakage:inv_1/tt/!A  test\n"
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", 1.25)},
                             pending=pending))
    assert code == 1
    assert "note: plan:leakage:inv_1/tt/!A (pending line 1) lists no entry beyond 20%" in out


@pytest.mark.parametrize("first", ["inv_1", "nand2_1"])
def test_worst_is_the_larger_in_both_orders(tmp_path, first):
    # inv_1 !A +10%, nand2_1 !A&B -15%: the worst is nand2_1's whichever comes first
    cells = {c: entries_of(c, "tt") for c in (first, "inv_1", "nand2_1", "tiehi", "tap")}
    cells["inv_1"]["entries"] = [("!A", 55.0), ("A", 80.0)]
    cells["nand2_1"]["entries"] = [(w, 17.0 if w == "!A&B" else v)
                                   for w, v in cells["nand2_1"]["entries"]]
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "worst deviation 15.0% (nand2_1 tt !A&B)" in last(out)


@pytest.mark.parametrize("order", [(1.1, 0.85), (0.85, 1.1)])
def test_worst_within_one_cell_both_orders(tmp_path, order):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["inv_1"]["entries"] = [("!A", 50.0 * order[0]), ("A", 80.0 * order[1])]
    cells["inv_1"]["total"] = (50.0 * order[0] + 80.0 * order[1]) / 2
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    where = "inv_1 tt A" if order[1] < order[0] else "inv_1 tt !A"
    assert f"worst deviation 15.0% ({where})" in last(out)


def test_doubled_cell_leakage_power_fails(tmp_path):
    mean = sum(STUDY[("nand2_1", "tt")].values()) / 4
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "nand2_1", None, total=2 * mean)}))
    assert code == 1
    assert "FAIL nand2_1 tt cell_leakage_power: liberty 97.75 pW, study 48.875 pW, +100.0%" in out


def test_missing_cell_leakage_power_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["inv_1"]["total"] = None
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: no cell_leakage_power" in out


# ----------------------------------------------------------------------------- states

def test_missing_state_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["nand2_1"]["entries"] = [e for e in cells["nand2_1"]["entries"] if e[0] != "A&!B"]
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL nand2_1 tt: no leakage_power for state A&!B" in out


def test_duplicate_state_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["inv_1"]["entries"].append(("A", 80.0))
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: two leakage_power groups for state A (lines" in out


@pytest.mark.parametrize("when,why", [
    ("A&C", "pin C is no input"),
    ("A", "not a full state: no B"),
    ("A|B", "'|' is not a product of input literals"),
    ("A&!A&B", "pin A appears twice"),
    ("A&", "ends without a pin"),
])
def test_unknown_state_fails(tmp_path, when, why):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["nand2_1"]["entries"].append((when, 10.0))
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert f'FAIL nand2_1 tt: leakage_power when "{when}" (line' in out and why in out


def test_states_in_another_order_match(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    spelled = {"!A&!B": "!B & !A", "!A&B": "B*!A", "A&!B": "A B'", "A&B": "B&A"}
    cells["nand2_1"]["entries"] = [(spelled[w], v) for w, v in cells["nand2_1"]["entries"]]
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "ok nand2_1 tt (4 states" in out


def test_state_spellings():
    assert la.parse_state("!A&B", ["A", "B"]) == "!A&B"
    assert la.parse_state("B & !A", ["A", "B"]) == "!A&B"
    assert la.parse_state("A' * B", ["A", "B"]) == "!A&B"
    assert la.all_states(["A", "B"]) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    with pytest.raises(la.WhenError):
        la.parse_state("", ["A"])
    with pytest.raises(la.WhenError):
        la.parse_state("(A)", ["A"])


def test_no_input_cell_with_when_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["tiehi"]["entries"] = [("HI", 32.0)]
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert 'FAIL tiehi tt: leakage_power with when "HI" (line' in out
    assert "FAIL tiehi tt: no leakage_power for the cell (without when)" in out


def test_no_input_cell_with_two_entries_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["tiehi"]["entries"] = [(None, 32.0), (None, 32.0)]
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL tiehi tt: two leakage_power groups for state (no when)" in out


def test_input_cell_entry_without_when_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["inv_1"]["entries"].append((None, 65.0))
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL inv_1 tt: leakage_power without when (line" in out


def test_study_cell_missing_from_liberty_fails(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt" and c != "tiehi"}
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "cell tiehi of the study at corner tt is not in the Liberty" in out


# ----------------------------------------------------------------------------- values

def test_floor_near_zero(tmp_path):
    # tap leaks nothing in the study: 0.005 pW agrees (below the floor), 0.02 pW does not
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["tap"] = {"entries": [(None, 0.005)], "total": 0.005}
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    cells["tap"] = {"entries": [(None, 0.02)], "total": 0.0}
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 1
    assert "FAIL tap tt -: liberty 0.02 pW, study 0 pW, inf (a factor of 2" in out


def test_worst_is_a_real_cell_and_keeps_its_digits(tmp_path):
    # a deviation of 0.0008% is printed as such, not as 0.0%; the tap's 0.005 pW against 0
    # agrees within the floor and is no measure of agreement, so it is never the worst
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    cells["inv_1"] = {"entries": [("!A", 50.0004), ("A", 80.0)], "total": 65.0}
    cells["tap"] = {"entries": [(None, 0.005)], "total": 0.005}
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells)}))
    assert code == 0, out
    assert "worst deviation 0.0008% (inv_1 tt !A)" in last(out)


def test_negative_liberty_leakage_fails(tmp_path):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", value=-80.0)}))
    assert code == 1
    assert "FAIL inv_1 tt A: liberty leakage -80 pW is negative or not finite" in out


def test_negative_study_leakage_fails(tmp_path):
    study = {k: dict(v) for k, v in STUDY.items()}
    study[("inv_1", "tt")]["A"] = -80.0
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 1
    assert "FAIL inv_1 tt A: study leakage -80 pW is negative or not finite" in out


def test_nan_liberty_leakage_fails(tmp_path):
    code, out, _ = cli(setup(tmp_path, {"tt": with_entry("tt", "inv_1", "A", value=float("nan"))}))
    assert code == 1
    assert "liberty leakage nan pW is negative or not finite" in out


def test_power_unit_is_applied(tmp_path):
    cells = {c: entries_of(c, "tt") for (c, k) in STUDY if k == "tt"}
    for c in cells.values():
        c["entries"] = [(w, v / 1000) for w, v in c["entries"]]
        c["total"] = c["total"] / 1000
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells, unit="1nW")}))
    assert code == 0, out
    # the same numbers read as pW are 1000 times too small
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", cells, unit="1pW")}))
    assert code == 1


def test_liberty_of_another_corner_fails(tmp_path):
    # the tt file name with ss_hot's voltage and temperature
    code, out, _ = cli(setup(tmp_path, {"tt": liberty("tt", nom=(1.08, 125))}))
    assert code == 1
    assert "are not corner tt's 1.2 V, 25 C" in out


# ----------------------------------------------------------------------------- unreadable

def test_missing_study_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    os.remove(tmp_path / "leakage.csv")
    code, out, err = cli(args)
    assert code == 2 and out == ""
    assert "leakage.csv: study: can't read" in err


def test_missing_pending_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    os.remove(tmp_path / "pending")
    assert cli(args)[0] == 2


def test_pending_row_without_reason_exits_2(tmp_path):
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, pending="plan:leakage:inv_1/tt/A\n"))
    assert code == 2
    assert "plan:leakage:inv_1/tt/A listed without its reason" in err


@pytest.mark.parametrize("old,new,says", [
    ("  }\n}\n", "  }\n", "never closed: unbalanced braces"),
    ("}\n", "}\n}\n", "'}' without a group: unbalanced braces"),
    ("      value : 80.0 ;\n", "", "leakage_power has no value"),
    ("      value : 80.0 ;\n", "      value : 8O.0 ;\n", "is not a number"),
    ("      value : 80.0 ;\n", "      value : 80.0\n", "unexpected"),
    ("      value : 80.0 ;\n", "      value : 80.0 ;\n      value : 80.0 ;\n", "value given twice"),
    ("  nom_voltage : 1.2 ;\n", "", "has no nom_voltage"),
    ('  leakage_power_unit : "1pW" ;\n', '  leakage_power_unit : "1pJ" ;\n', "leakage_power_unit"),
    (" */\nlibrary", "\nlibrary", "comment /* never closed"),
    ('      direction : output ;\n', '      direction : output ;\n      leakage_power () '
     '{ value : 1 ; }\n', "leakage_power inside pin"),
])
def test_garbled_liberty_exits_2(tmp_path, old, new, says):
    text = liberty("tt")
    assert old in text
    code, out, err = cli(setup(tmp_path, {"tt": text.replace(old, new, 1)}))
    assert code == 2, out
    assert says in err


def test_liberty_with_no_cell_exits_2(tmp_path):
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt", {})}))
    assert code == 2 and "library holds no cell" in err


def test_liberty_cell_absent_from_study_exits_2(tmp_path):
    study = {k: v for k, v in STUDY.items() if k != ("nand2_1", "tt")}
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 2
    assert "cell nand2_1 absent from the study at corner tt" in err


def test_study_state_missing_exits_2(tmp_path):
    study = {k: dict(v) for k, v in STUDY.items()}
    del study[("nand2_1", "tt")]["A&B"]
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, study=study_csv(study)))
    assert code == 2
    assert 'nand2_1 tt: state "A&B" absent from the study' in err


@pytest.mark.parametrize("edit,says", [
    (lambda t: t.replace("inv_1,tt,A,80.0", "inv_1,tt,A,eighty", 1), "is not a number"),
    (lambda t: t.replace("inv_1,tt,A,80.0,", "inv_1,tt,A,80.0,,", 1), "9 fields"),
    (lambda t: t.replace("cell,corner", "cell;corner", 1), "header"),
    (lambda t: t.replace("inv_1,tt,A,", "inv_1,nokit,A,", 1), "at corner \"nokit\""),
    (lambda t: t + "inv_1,tt,A,80.0,0,0,0,0\n", "given twice"),
    (lambda t: t.replace("inv_1,tt,A,", "inv_1,tt,C,", 1), "no state of inv_1's inputs"),
])
def test_garbled_study_exits_2(tmp_path, edit, says):
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, study=edit(study_csv())))
    assert code == 2
    assert says in err


def test_missing_verilog_exits_2(tmp_path):
    verilog = {k: v for k, v in VERILOG.items() if k != "nand2_1"}
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, verilog=verilog))
    assert code == 2
    assert "nand2_1.v: Verilog: can't read" in err


def test_bus_input_exits_2(tmp_path):
    verilog = dict(VERILOG, inv_1="module inv_1 (Y, A);\n output Y;\n input [1:0] A;\nendmodule\n")
    code, _, err = cli(setup(tmp_path, {"tt": liberty("tt")}, verilog=verilog))
    assert code == 2 and "bus input" in err


def test_liberty_of_no_corner_exits_2(tmp_path):
    args = setup(tmp_path, {"tt": liberty("tt")})
    other = tmp_path / "lib" / "nokit_tt.lib"
    os.rename(args[-1], other)
    code, _, err = cli(args[:-1] + [str(other)])
    assert code == 2
    assert "lists a Liberty named nokit_tt.lib" in err


def test_verilog_inputs_in_declaration_order(tmp_path):
    p = tmp_path / "x.v"
    p.write_text("// input Z; in a comment\nmodule x (Y, B, A);\n  output Y;\n  input B;\n"
                 "  input A; /* input C; */\nendmodule\n")
    assert la.verilog_inputs(str(p), "x") == ["B", "A"]
    p.write_text("module x (input wire B, A, output Y);\nendmodule\n")
    assert la.verilog_inputs(str(p), "x") == ["B", "A"]
    p.write_text("module x ();\nendmodule\n")
    assert la.verilog_inputs(str(p), "x") == []
