# ==========================================================================
# test_diode_order.py   Diode order check: perimeter, floor, bad inputs
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CLI = ROOT / "checks" / "diode_order.py"
CASES = ROOT / "tests" / "cases" / "diode_order"
FIT = CASES / "fit.csv"
TAG = "diode order"


# --- Helpers ----------------------------------------------------------------
def check(study, fit=FIT, diode="dantenna", *more):
    r = subprocess.run([sys.executable, CLI, "--study", str(study), "--fit", str(fit),
                        "--diode", diode, *more], capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def case(name):
    return CASES / f"{name}.csv"


def edited(tmp_path, name, edit):
    """A copy of a case with edit applied to its text."""
    path = tmp_path / Path(name).name
    path.write_text(edit(Path(name).read_text()))
    return path


def fails(out):
    return [line for line in out.splitlines() if line.startswith(f"{TAG}: FAIL ")]


def last(out):
    return out.splitlines()[-1]


def row(text, start, column, value):
    """text with the field column (0-based) of the line starting with start set to value."""
    lines = text.splitlines(True)
    (index,) = [i for i, line in enumerate(lines) if line.startswith(start)]
    fields = lines[index].rstrip("\n").split(",")
    fields[column] = value
    lines[index] = ",".join(fields) + "\n"
    return "".join(lines)


def drop(text, *starts):
    return "".join(line for line in text.splitlines(True) if not line.startswith(starts))


# --- Passing group ----------------------------------------------------------
def test_passing_group_in_either_row_order():
    code_a, out_a, err_a = check(case("pass_a"))
    code_b, out_b, _ = check(case("pass_b"))
    assert code_a == 0 and code_b == 0, out_a + err_a
    assert out_a == out_b
    assert (f"{TAG}: PASS dantenna tt: ant_3f (P 11.52 um, 3 devices) leaks most, 255.0 pA, of 3 "
            f"variants") in out_a
    assert ("PASS dantenna tt: ant_3f (P 11.52 um, 3 devices) leaks more than ant_1f (P 6.72 um, "
            "1 device), 255.0 pA against 85.01 pA; decided by the per-device term Jd (3 devices "
            "against 1), not the perimeter;") in out_a
    assert last(out_a) == f"{TAG}: pass: dantenna cell groups, 2 passed, 0 failed"


def test_perimeter_term_decides_where_jd_is_not_derived():
    code, out, _ = check(case("pass_a"))
    assert code == 0
    assert ("PASS dantenna ss_hot: ant_3f (P 11.52 um, 3 devices) leaks more than ant_1f (P 6.72 "
            "um, 1 device), 49.39 pA against 29.23 pA; decided by the perimeter term Jp (P 11.52 "
            "um against 6.72 um); ant_3f less ant_1f by term: Ja 0.000 pA, Jp 20.16 pA, Jd not "
            "derived") in out


def test_probes_and_other_diode_stay_out_of_the_group():
    # probe_100um2 leaks 203 pA at ss_hot, and dpantenna's rows lie at the floor
    code, out, _ = check(case("pass_a"))
    assert code == 0 and "probe" not in out and "dpantenna" not in out


# --- Largest perimeter not the largest leaker -------------------------------
@pytest.mark.parametrize("name", ["leaker_a", "leaker_b"])
def test_largest_perimeter_not_largest_leaker_fails_in_either_order(name):
    code, out, _ = check(case(name))
    assert code == 1
    assert fails(out) == [
        f"{TAG}: FAIL dantenna ss_hot: ant_2f (P 9.12 um, 2 devices) leaks more than ant_3f (P "
        f"11.52 um, 3 devices), the largest perimeter, 52.30 pA against 49.39 pA; decided by the "
        f"area term Ja (A 40 um2 against 2.88 um2), not the perimeter; ant_3f less ant_2f by "
        f"term: Ja -12.99 pA, Jp 10.08 pA, Jd not derived"]
    assert last(out) == f"{TAG}: fail: dantenna cell groups, 1 passed, 1 failed"


def test_leaker_report_alike_in_either_order():
    assert check(case("leaker_a"))[1] == check(case("leaker_b"))[1]


def test_more_devices_less_perimeter_fails_on_the_per_device_term():
    code, out, _ = check(case("devices"))
    assert code == 1
    found = fails(out)
    assert len(found) == 2
    assert found[1].startswith(
        f"{TAG}: FAIL dantenna tt: ANTN_1B (P 6.72 um, 3 devices) leaks more than ANTN_1 (P "
        f"11.52 um, 1 device), the largest perimeter, 255.0 pA against 85.01 pA; decided by the "
        f"per-device term Jd (3 devices against 1), not the perimeter;")
    assert "ANTN_1A (P 9.12 um, 2 devices) leaks more than ANTN_1" in found[0]
    assert f"{TAG}: PASS dantenna ss_hot: ANTN_1 (P 11.52 um, 1 device) leaks most" in out


# --- Ties -------------------------------------------------------------------
def test_perimeter_tie_fails_naming_both():
    code, out, _ = check(case("tie"))
    assert code == 1
    assert fails(out) == [f"{TAG}: FAIL dantenna tt: ant_2f and ant_3f tie for the largest "
                          f"perimeter, P 11.52 um: undecided"]


def test_perimeter_one_step_apart_passes(tmp_path):
    study = edited(tmp_path, case("tie"), lambda t: row(t, "ant_3f,cell,dantenna,tt", 7, "11.53"))
    code, out, _ = check(study)
    assert code == 0, out
    assert "PASS dantenna tt: ant_3f (P 11.53 um, 3 devices) leaks most" in out


@pytest.mark.parametrize("current,code", [("255.0127", 1), ("255.0126", 0)])
def test_current_tie_fails_one_step_apart_passes(tmp_path, current, code):
    # ant_2f raised to ant_3f's 255.0127 pA, and to one step below it
    edit = lambda t: row(t, "ant_2f,cell,dantenna,tt", 11, current)
    got, out, _ = check(edited(tmp_path, case("pass_a"), edit))
    assert got == code, out
    if code:
        assert fails(out) == [f"{TAG}: FAIL dantenna tt: ant_3f (P 11.52 um, 3 devices) and "
                              f"ant_2f (P 9.12 um, 2 devices) leak alike, 255.0 pA: undecided"]


# --- Gmin floor -------------------------------------------------------------
def test_group_all_at_the_floor_fails():
    code, out, _ = check(case("floor"), FIT, "dpantenna")
    assert code == 1
    assert fails(out) == [
        f"{TAG}: FAIL dpantenna tt: every current lies at the gmin floor, none larger than its "
        f"gmin term: ant_1f 0.0001000 pA (gmin term 0.003600 pA), ant_2f 0.0002000 pA (gmin "
        f"term 0.007200 pA), ant_3f 0.01080 pA (gmin term 0.01080 pA): undecided"]


def test_one_step_above_the_floor_passes():
    code, out, _ = check(case("floor_step"), FIT, "dpantenna")
    assert code == 0, out
    assert (f"{TAG}: PASS dpantenna tt: ant_3f (P 11.52 um, 3 devices) leaks more than ant_1f (P "
            f"6.72 um, 1 device), 0.01090 pA against 0.0001000 pA; decided by the perimeter term "
            f"Jp") in out


def test_largest_perimeter_alone_at_the_floor_fails(tmp_path):
    # ant_3f leads with 0.0108 pA at the floor; ant_1f and ant_2f lie above theirs
    def edit(text):
        text = row(text, "ant_1f,cell,dpantenna,tt", 9, "0.0037")
        text = row(text, "ant_1f,cell,dpantenna,tt", 11, "0.0036")
        text = row(text, "ant_2f,cell,dpantenna,tt", 9, "0.0074")
        return row(text, "ant_2f,cell,dpantenna,tt", 11, "0.0070")
    code, out, _ = check(edited(tmp_path, case("floor"), edit), FIT, "dpantenna")
    assert code == 1
    assert len(fails(out)) == 2
    assert ("FAIL dpantenna tt: ant_3f (P 11.52 um, 3 devices) leads ant_1f with 0.01080 pA, a "
            "current at the gmin floor (gmin term 0.01080 pA): undecided") in out


# --- Fit --------------------------------------------------------------------
def test_no_derived_term_fails(tmp_path):
    edit = lambda t: re.sub(r"^(dpantenna,tt,jp,)0\.001,(pA/um,)yes$", r"\1,\2no", t, flags=re.M)
    fit = edited(tmp_path, FIT, edit)
    code, out, _ = check(case("floor_step"), fit, "dpantenna")
    assert code == 1
    assert len(fails(out)) == 2
    assert "no term derived; ant_3f less ant_1f by term: Ja not derived, Jp not derived" in out


def test_fit_against_the_order_fails(tmp_path):
    # A negative Jp at ss_hot predicts ant_1f above ant_3f, where the study finds the reverse
    fit = edited(tmp_path, FIT, lambda t: t.replace("dantenna,ss_hot,jp,4.2,",
                                                    "dantenna,ss_hot,jp,-4.2,"))
    code, out, _ = check(case("pass_a"), fit)
    assert code == 1
    assert ("FAIL dantenna ss_hot: ant_3f (P 11.52 um, 3 devices) leaks more than ant_1f (P 6.72 "
            "um, 1 device), 49.39 pA against 29.23 pA; no derived term accounts for the order;"
            in out)


def test_missing_fit_row_fails(tmp_path):
    fit = edited(tmp_path, FIT, lambda t: drop(t, "dantenna,tt,jd,"))
    code, out, _ = check(case("pass_a"), fit)
    assert code == 1
    assert fails(out) == [f"{TAG}: FAIL dantenna tt: no fit row for jd"]


# --- Groups -----------------------------------------------------------------
def test_one_variant_fails(tmp_path):
    study = edited(tmp_path, case("pass_a"),
                   lambda t: drop(t, "ant_1f,cell,dantenna,tt", "ant_2f,cell,dantenna,tt"))
    code, out, _ = check(study)
    assert code == 1
    assert fails(out) == [f"{TAG}: FAIL dantenna tt: one variant only, ant_3f: no order to judge"]


def test_corner_without_group_fails(tmp_path):
    study = edited(tmp_path, case("pass_a"), lambda t: drop(t, "ant_1f,cell,dantenna,ss_hot",
                                                            "ant_2f,cell,dantenna,ss_hot",
                                                            "ant_3f,cell,dantenna,ss_hot"))
    code, out, _ = check(study)
    assert code == 1
    assert fails(out) == [f"{TAG}: FAIL dantenna ss_hot: no cell structure of dantenna in the "
                          f"study"]
    assert last(out) == f"{TAG}: fail: dantenna cell groups, 1 passed, 1 failed"


def test_probe_kind_groups_the_probes():
    code, out, _ = check(case("pass_a"), FIT, "dantenna", "--kind", "probe")
    assert code == 0, out
    assert "PASS dantenna ss_hot: probe_100um2 (P 40 um, 1 device) leaks most, 203.0 pA" in out


# --- Missing and garbled inputs ---------------------------------------------
def one_failure(out, says):
    """The input's one FAIL line, then the verdict."""
    lines = out.splitlines()
    assert len(lines) == 2, out
    assert lines[0].startswith(f"{TAG}: FAIL ") and says in lines[0], out
    assert lines[1] == f"{TAG}: fail: dantenna cell groups, input not read, none judged"


@pytest.mark.parametrize("which", ["study", "fit", "limits"])
def test_missing_file_fails(tmp_path, which):
    gone = tmp_path / "nofile.csv"
    study, fit = (gone if which == "study" else case("pass_a")), (gone if which == "fit" else FIT)
    more = ["--limits", str(gone)] if which == "limits" else []
    code, out, _ = check(study, fit, "dantenna", *more)
    assert code == 1
    one_failure(out, "nofile.csv: ")
    assert "can't read (FileNotFoundError)" in out


def test_missing_column_fails():
    code, out, _ = check(case("missing_column"))
    assert code == 1
    one_failure(out, "missing_column.csv:1: study: header is not structure,kind,diode,corner,"
                     "vdd,temp,")
    assert "(missing column temp)" in out


def test_garbled_number_fails():
    code, out, _ = check(case("garbled_number"))
    assert code == 1
    one_failure(out, 'garbled_number.csv:4: current_pa: "255.O127" is not a number')


# ant_2f's tt row: column, value, finding
FIELD_EDITS = [
    (6,  "-2.88",    "area_um2 -2.88 is negative"),
    (7,  "-9.12",    "perimeter_um -9.12 is negative"),
    (8,  "2.5",      'devices "2.5" is no positive integer'),
    (8,  "0",        'devices "0" is no positive integer'),
    (11, "1e999",    'current_pa: "1e999" is not finite'),
    (9,  "-170.018", "i_gmin1_pa -170.018 is negative"),
    (4,  "1.08",     "vdd 1.08, corner tt of the limits gives 1.2"),
    (1,  "cells",    'kind "cells" is not cell or probe'),
    (3,  "nokit",    'corner "nokit" is no corner'),
]


@pytest.mark.parametrize("column,value,says", FIELD_EDITS)
def test_garbled_field_fails(tmp_path, column, value, says):
    edit = lambda t: row(t, "ant_2f,cell,dantenna,tt", column, value)
    code, out, _ = check(edited(tmp_path, case("pass_a"), edit))
    assert code == 1
    one_failure(out, says)


STUDY_EDITS = [
    (lambda t: "".join(line.rstrip("\n") + (",x\n" if i else ",note\n")
                       for i, line in enumerate(t.splitlines(True))), "(extra column note)"),
    (lambda t: t + t.splitlines()[1] + "\n", "ant_1f dantenna tt given twice"),
    (lambda t: t.replace("ant_2f,cell,dantenna,tt,", "ant_2f,cell,dantenna,tt,,", 1),
     "13 fields, expected 12"),
]


@pytest.mark.parametrize("edit,says", STUDY_EDITS)
def test_garbled_study_fails(tmp_path, edit, says):
    code, out, _ = check(edited(tmp_path, case("pass_a"), edit))
    assert code == 1
    one_failure(out, says)


FIT_EDITS = [
    (lambda t: t.replace("derived\n", "derived,source\n", 1), "(extra column source)"),
    (lambda t: t.replace("dantenna,tt,jd,85.0,", "dantenna,tt,jd,85,0,", 1),
     "7 fields, expected 6"),
    (lambda t: t.replace("dantenna,tt,jd,85.0,", "dantenna,tt,jd,eighty,", 1),
     'value: "eighty" is not a number'),
    (lambda t: t.replace("dantenna,tt,jd,85.0,pA/device", "dantenna,tt,jd,85.0,pA/um", 1),
     'dantenna tt jd: unit "pA/um", expected pA/device'),
    (lambda t: t.replace("dantenna,ss_hot,jd,,pA/device,no", "dantenna,ss_hot,jd,7,pA/device,no"),
     'derived no, but value "7"'),
    (lambda t: t.replace("dantenna,tt,jd,85.0,pA/device,yes", "dantenna,tt,jd,85.0,pA/device,y"),
     'derived "y" is not yes or no'),
    (lambda t: t.replace("dantenna,tt,jd,", "dantenna,tt,jn,", 1), 'term "jn" is not ja, jp, jd'),
    (lambda t: t + "dantenna,tt,jd,85.0,pA/device,yes\n", "dantenna tt jd given twice"),
]


@pytest.mark.parametrize("edit,says", FIT_EDITS)
def test_garbled_fit_fails(tmp_path, edit, says):
    code, out, _ = check(case("pass_a"), edited(tmp_path, FIT, edit))
    assert code == 1
    one_failure(out, says)
