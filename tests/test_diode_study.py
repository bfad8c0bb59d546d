# ==========================================================================
# test_diode_study.py   Antenna diode study: reader, fit, limits, runs
# ==========================================================================

import csv
import os
import subprocess

import pytest

from cell_library import ListError, tcl

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUDY = os.path.join(REPO, "study", "diodes.tcl")
CASES = os.path.join(REPO, "tests", "cases", "diode_study")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
DIODES_LIB = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "diodes.lib")
CELLS = ("ant_1f", "ant_2f", "ant_3f")
OUTPUTS = ("diodes.csv", "diodes-fit.csv", "diode-table.md")
HEADER = ("structure,kind,diode,corner,vdd,temp,area_um2,perimeter_um,devices,"
          "i_gmin1_pa,i_gmin2_pa,current_pa")


def study(outdir, *cells, netlists=CASES):
    return subprocess.run(["tclsh", STUDY, "-netlists", str(netlists), str(outdir), *cells],
                          capture_output=True, text=True, cwd=REPO)


def procs(script):
    """Lines printed by SCRIPT run after the study's procedures are sourced."""
    return tcl(REPO, f"source {STUDY}\n{script}\n")


def fit(rows):
    """Ja, Jp, Jd and residuals of rows (name, A, P, N, I)."""
    text = " ".join("{" + " ".join(str(v) for v in r) + "}" for r in rows)
    lines = procs(f"lassign [diodes::fit {{{text}}}] x r\nputs $x\nputs $r")
    return [float(v) for v in lines[0].split()], [float(v) for v in lines[1].split()]


# --- Fit -------------------------------------------------------------------
# Structures of the cells and probes: A um2, P um, N
SHAPES = [("ant_1f", 1.536, 5.12, 1), ("ant_2f", 1.536, 8.32, 2), ("ant_3f", 1.536, 11.52, 3),
          ("probe_1um2", 1, 4, 1), ("probe_100um2", 100, 40, 1)]


def test_fit_recovers_known_terms():
    ja, jp, jd = 0.0116, 0.00137, 85.0
    rows = [(n, a, p, k, ja * a + jp * p + jd * k) for n, a, p, k in SHAPES]
    (fa, fp, fd), res = fit(rows)
    assert fa == pytest.approx(ja, rel=1e-9)
    assert fp == pytest.approx(jp, rel=1e-9)
    assert fd == pytest.approx(jd, rel=1e-9)
    assert max(abs(r) for r in res) < 1e-9


def test_fit_least_squares_residuals():
    """A disturbed structure leaves residuals that sum to zero against every column."""
    rows = [(n, a, p, k, 2 * a + 0.5 * p + 10 * k + (0.3 if n == "ant_2f" else 0))
            for n, a, p, k in SHAPES]
    _, res = fit(rows)
    for col in (1, 2, 3):
        assert abs(sum(r * row[col] for r, row in zip(res, rows))) < 1e-9
    assert abs(res[1]) > 0.1


@pytest.mark.parametrize("rows,says", [
    # Cells alone: one area, perimeter rising with the finger count
    ([(n, a, p, k, 85.0 * k) for n, a, p, k in SHAPES[:3]], "singular"),
    ([(n, a, p, k, 85.0 * k) for n, a, p, k in SHAPES[3:]], "2 structures for three terms"),
])
def test_fit_singular_fails(rows, says):
    with pytest.raises(ListError, match=says):
        fit(rows)


# --- Netlist reader --------------------------------------------------------
def read(path, cell):
    return procs(f"""
        set info [diodes::read_netlist {path} {cell}]
        puts [dict get $info ports]
        foreach d [dict get $info devices] {{ puts $d }}
        foreach k {{dantenna dpantenna}} {{
            puts [lmap v [diodes::size [dict get $info devices] $k] {{format %.6g $v}}]
        }}
    """)


def test_reader_good_netlists():
    lines = read(os.path.join(CASES, "ant_3f.spice"), "ant_3f")
    assert lines[0] == "A VDD VSS BIAS"
    # Plain numbers, n suffix across a continuation, u suffix: one size
    assert [line.split()[:2] for line in lines[1:7]] == [
        ["dantenna", "X0"], ["dantenna", "X1"], ["dantenna", "X2"],
        ["dpantenna", "X3"], ["dpantenna", "X4"], ["dpantenna", "X5"]]
    assert lines[7:] == ["1.536 11.52 3", "1.536 11.52 3"]
    # Areas and perimeters given beside w and l
    assert read(os.path.join(CASES, "ant_2f.spice"), "ant_2f")[-2:] == ["1.536 8.32 2",
                                                                         "1.536 8.32 2"]


@pytest.mark.parametrize("line,says", [
    ("X0 VSS A dantenna w=0.96u l=", "can't read"),
    ("X0 A VSS dantenna w=0.96u l=1.6u", "not VSS A"),
    ("X0 VSS A dantenna w=0.96u", "no l"),
    ("X0 VSS A dantenna w=0.96u l=1.6u m=2", "parameter m"),
    ("X0 VSS A dantenna w=0.96u l=1.6x", "is no number"),
    ("X0 VSS A dantenna w=0.96 l=1.6", "not 1 nm to 1 mm"),
    ("X0 VSS A dantenna w=0.96u w=0.96u l=1.6u", "w given twice"),
    ("X0 VSS A dantenna w=0.96u l=1.6u a=2p", "the kit's dantenna takes its size from w and l"),
    ("X0 VSS A dantenna w=0.96u l=1.6u p=5.2u", "p is 5.2 um"),
    ("D0 VSS A dantenna area=1", "not X NAME"),
    ("X0 VSS A dantennas w=0.96u l=1.6u", "not X NAME"),
])
def test_reader_bad_line_fails(tmp_path, line, says):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell A VDD VSS\n{line}\nX1 A VDD dpantenna w=1u l=1u\n.ends cell\n")
    with pytest.raises(ListError, match=says):
        read(path, "cell")


def test_reader_areas_just_inside_limit(tmp_path):
    """a within 1% of w x l is read; 1.1% off fails."""
    path = tmp_path / "cell.spice"
    for a, ok in ((1.536 * 1.0099, True), (1.536 * 1.011, False)):
        path.write_text(f".subckt cell A VDD VSS\nX0 VSS A dantenna w=0.96u l=1.6u a={a}p\n"
                        ".ends cell\n")
        if ok:
            assert read(path, "cell")[-2:] == ["1.536 5.12 1", "0 0 0"]
        else:
            with pytest.raises(ListError, match="a is 1.553 um2"):
                read(path, "cell")


@pytest.mark.parametrize("name,says", [
    ("garbled", r"garbled.spice: can't read \"X0 VSS A dantenna w=0.96u l=\""),
    ("no_diode", "has no dantenna and no dpantenna"),
])
def test_reader_case_files_fail(name, says):
    with pytest.raises(ListError, match=says):
        read(os.path.join(CASES, f"{name}.spice"), name)


# --- Extrapolation and floor -----------------------------------------------
def test_zero_gmin_against_hand():
    """Straight line through two gmin points: I0 + 3 x gmin x V x 1e12 pA at 1.08 V."""
    i0, slope = 0.0196, 3 * 1.08 * 1e12
    i1, i2 = i0 + 1e-15 * slope, i0 + 1e-14 * slope
    # By hand: (g2 I1 - g1 I2) / (g2 - g1)
    hand = (1e-14 * i1 - 1e-15 * i2) / (1e-14 - 1e-15)
    got = float(procs(f"puts [diodes::zero_gmin 1e-15 {i1!r} 1e-14 {i2!r}]")[0])
    assert got == pytest.approx(hand, rel=1e-12)
    assert got == pytest.approx(i0, rel=1e-9)
    with pytest.raises(ListError, match="equal"):
        procs("diodes::zero_gmin 1e-15 1 1e-15 2")


@pytest.mark.parametrize("i0,floor", [(0.00359, 1), (0.00361, 0), (-0.00359, 1), (-0.00361, 0)])
def test_floor_just_past_the_gmin_term(i0, floor):
    """At the floor when |I0| is no larger than the gmin term, I1 - I0 = 0.0036 pA."""
    assert procs(f"puts [diodes::at_floor {i0 + 0.0036!r} {i0!r}]") == [str(floor)]


# --- Derivable terms -------------------------------------------------------
def derive(rows, coeffs, residuals):
    text = " ".join("{" + " ".join(str(v) for v in r) + "}" for r in rows)
    lines = procs(f"""
        set d [diodes::derive {{{text}}} {{{' '.join(map(str, coeffs))}}} {{{' '.join(map(str, residuals))}}}]
        foreach t {{ja jp jd}} {{ puts [dict get $d $t] }}
    """)
    return lines


@pytest.mark.parametrize("share,derived", [(0.0099, "no"), (0.0101, "yes")])
def test_term_share_just_past_one_percent(share, derived):
    """The area term's share at the 100 um2 probe just under and just over 1%."""
    ja = share * 85.0 / (100 * (1 - share))
    rows = [("probe_1um2", 1, 4, 1, 85.0 + ja, 0), ("probe_100um2", 100, 40, 1, 85.0 + 100 * ja, 0)]
    ja_line = derive(rows, [ja, 0, 85.0], [0, 0])[0]
    assert ja_line.split()[0] == derived
    assert "probe_100um2" in ja_line
    if derived == "no":
        assert "below the per-device term's resolution" in ja_line


@pytest.mark.parametrize("order", [1, -1])
def test_term_share_greatest_in_either_order(order):
    """The structure with the greater share is picked whatever the row order."""
    rows = [("small", 1, 4, 1, 10.0, 0), ("large", 100, 40, 1, 30.0, 0)][::order]
    line = derive(rows, [0.2, 0, 10.0], [0, 0])[0]
    assert line.startswith("yes 0.666") and "large" in line


@pytest.mark.parametrize("residual,derived", [(0.2001, "no"), (0.1999, "yes")])
def test_term_against_largest_residual(residual, derived):
    """A term of 0.2 pA at its structure against the largest residual, in either place."""
    rows = [("a", 1, 4, 1, 10.2, 0), ("b", 2, 4, 1, 10.4, 0)]
    for residuals in ([residual, 0.01], [-0.01, -residual]):
        line = derive(rows[:1], [0.2, 0, 10.0], residuals)[0]
        assert line.split()[0] == derived
        if derived == "no":
            assert "largest residual" in line


def test_terms_all_at_floor():
    rows = [("a", 1, 4, 1, 1e-7, 1), ("b", 100, 40, 1, 6e-6, 1)]
    for line in derive(rows, [6e-8, 0, 1e-7], [0, 0]):
        assert line.startswith("no") and "no reverse current above the gmin floor" in line


@pytest.mark.parametrize("ratio,words", [
    (1.0, "not at all"), (1.09, "not at all"), (1.11, "with perimeter and a per-device part"),
    (9.1, "with perimeter"), (10.9, "with perimeter"), (11.1, "with area and perimeter"),
    (62.1, "with area and perimeter"), (91.0, "with area"), (120.0, "faster than area"),
    (0.5, "against size"),
])
def test_scaling_words(ratio, words):
    assert procs(f"puts [diodes::scaling_words {ratio} 100.0 10.0]")[0].startswith(words)


@pytest.mark.parametrize("pairs,key", [("tt 0.1 ss_hot 1.2", "ss_hot"), ("ss_hot 1.2 tt 0.1", "ss_hot"),
                                       ("tt 2 ss_hot 1.2", "tt"), ("tt 1 ss_hot 1", "tt")])
def test_greatest_in_either_order(pairs, key):
    assert procs(f"puts [diodes::greatest {{{pairs}}}]") == [key]


# --- Limits ----------------------------------------------------------------
@pytest.mark.parametrize("simulated,ok", [(85.0 * 1.0099, True), (85.0 * 1.0101, False),
                                          (85.0 * 0.9901, True), (85.0 * 0.9899, False)])
def test_kit_fact_just_past_one_percent(simulated, ok):
    script = f'puts [diodes::check_fact "dantenna 0.6 um2" 85.0 {simulated!r}]'
    if ok:
        procs(script)
    else:
        with pytest.raises(ListError, match=r"^study/diodes.tcl: kit fact dantenna 0.6 um2: "
                                            r"simulated .* stated 85.00 pA"):
            procs(script)


@pytest.mark.parametrize("hand,simulated,ok", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False),
    (2.0, 1.0, False), (-1.0, 1.0, False),
])
def test_hand_factor_both_ways(hand, simulated, ok):
    script = f'puts [diodes::check_hand "x" {hand} {simulated}]'
    if ok:
        procs(script)
    else:
        with pytest.raises(ListError, match="hand calculation x"):
            procs(script)


def test_hand_tail_reproduces_85pa():
    """dantenna's breakdown tail from the kit's card at 1.2 V, 25 C: 85 pA within 2%."""
    assert os.path.isfile(DIODES_LIB), f"the kit's diodes.lib not found under PDK_ROOT ({DIODES_LIB})"
    got = float(procs(f"""
        set cards [diodes::cards {DIODES_LIB}]
        set el [diodes::elements {DIODES_LIB} dantenna $cards]
        set model [lindex [lsearch -inline -index 1 $el area] 0]
        puts [expr {{[diodes::tail_current $cards $model 1.2 25] * 1e12}}]
    """)[0])
    assert got == pytest.approx(85.0, rel=0.02)


# --- Runs ------------------------------------------------------------------
def test_missing_netlist_fails_with_one_line(tmp_path):
    r = study(tmp_path, "ant_1f", "ant_9f")
    assert r.returncode == 1
    assert r.stderr.splitlines() == [
        "study/diodes.tcl: ant_9f: netlist tests/cases/diode_study/ant_9f.spice missing"]
    assert not any((tmp_path / name).exists() for name in OUTPUTS)


@pytest.mark.parametrize("cell,says", [("garbled", "can't read"), ("no_diode", "no dantenna")])
def test_bad_netlist_stops_the_study(tmp_path, cell, says):
    r = study(tmp_path, "ant_1f", cell)
    assert r.returncode == 1 and len(r.stderr.splitlines()) == 1 and says in r.stderr


def test_no_kit_fails_with_one_line(tmp_path):
    r = subprocess.run(["tclsh", STUDY, "-netlists", CASES, str(tmp_path), "ant_1f"],
                       capture_output=True, text=True, cwd=REPO,
                       env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert r.returncode == 1
    assert len(r.stderr.splitlines()) == 1 and "diodes.lib" in r.stderr and "can't read" in r.stderr


def test_no_ngspice_fails_with_one_line(tmp_path):
    """A PATH that holds tclsh but no ngspice."""
    tclsh = tmp_path / "bin" / "tclsh"
    tclsh.parent.mkdir()
    tclsh.symlink_to(subprocess.run(["sh", "-c", "command -v tclsh"], capture_output=True,
                                    text=True).stdout.strip())
    r = subprocess.run([str(tclsh), STUDY, "-netlists", CASES, str(tmp_path / "out"), "ant_1f"],
                       capture_output=True, text=True, cwd=REPO,
                       env=dict(os.environ, PATH=str(tclsh.parent)))
    assert r.returncode == 1
    assert r.stderr.splitlines() == ["study/diodes.tcl: ngspice: not on PATH"]


@pytest.mark.parametrize("process,says", [("sf", "not in cornerDIO.lib"), (None, "can't read")])
def test_limits_fault_fails_with_one_line(tmp_path, process, says):
    """A corner whose process has no diode section, and a missing limits file."""
    limits = tmp_path / "limits.toml"
    if process:
        text = open(os.path.join(REPO, "signoff", "isotap.limits.toml")).read()
        limits.write_text(text.replace('process = "tt"', f'process = "{process}"'))
    r = subprocess.run(["tclsh", STUDY, "-limits", str(limits), "-netlists", CASES,
                        str(tmp_path / "out"), "ant_1f"], capture_output=True, text=True, cwd=REPO)
    assert r.returncode == 1
    assert len(r.stderr.splitlines()) == 1 and says in r.stderr


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    out = tmp_path_factory.mktemp("diodes")
    r = study(out, *CELLS)
    assert r.returncode == 0, r.stdout + r.stderr
    with open(out / "diodes.csv") as f:
        rows = list(csv.DictReader(f))
    with open(out / "diodes-fit.csv") as f:
        fits = list(csv.DictReader(f))
    return out, rows, fits


def test_rows_and_fit(result):
    out, rows, fits = result
    assert (out / "diodes.csv").read_text().splitlines()[0] == HEADER
    assert (out / "diodes-fit.csv").read_text().splitlines()[0] == "diode,corner,term,value,unit,derived"
    structures = list(CELLS) + ["probe_1um2", "probe_100um2"]
    assert len(rows) == 20
    assert {(r["structure"], r["diode"], r["corner"]) for r in rows} == {
        (s, d, c) for s in structures for d in ("dantenna", "dpantenna") for c in ("tt", "ss_hot")}
    got = {(r["structure"], r["diode"], r["corner"]): r for r in rows}
    # Cells: one area, perimeter rising with the fingers
    for n, cell in enumerate(CELLS, 1):
        r = got[(cell, "dantenna", "tt")]
        assert (r["kind"], float(r["area_um2"]), r["devices"]) == ("cell", 1.536, str(n))
        # dantenna: 85 pA a device
        assert float(r["current_pa"]) == pytest.approx(85.0 * n, rel=0.01)
    # Zero gmin is the line through the two
    for r in rows:
        i1, i2, i0 = (float(r[k]) for k in ("i_gmin1_pa", "i_gmin2_pa", "current_pa"))
        assert i0 == pytest.approx(i1 - (i2 - i1) / 9, rel=1e-5, abs=1e-9)
    # dpantenna at tt: at the floor; at ss_hot: above it
    for s in structures:
        r = got[(s, "dpantenna", "tt")]
        assert abs(float(r["current_pa"])) <= float(r["i_gmin1_pa"]) - float(r["current_pa"])
    assert float(got[("probe_100um2", "dpantenna", "ss_hot")]["current_pa"]) > 1.0
    fit_rows = {(f["diode"], f["corner"], f["term"]): f for f in fits}
    assert len(fits) == 12
    assert fit_rows[("dantenna", "tt", "jd")]["derived"] == "yes"
    assert float(fit_rows[("dantenna", "tt", "jd")]["value"]) == pytest.approx(85.0, rel=0.01)
    for term in ("ja", "jp"):
        assert fit_rows[("dantenna", "tt", term)]["derived"] == "no"
        assert fit_rows[("dantenna", "tt", term)]["value"] == ""
    for term in ("ja", "jp", "jd"):
        assert fit_rows[("dpantenna", "tt", term)]["derived"] == "no"
        assert fit_rows[("dpantenna", "ss_hot", term)]["derived"] == "yes"


def test_document(result):
    out, rows, fits = result
    table = (out / "diode-table.md").read_text()
    assert [line for line in table.splitlines() if line.startswith("## ")] == [
        "## 1 Kit facts", "## 2 Scaling probe", "## 3 Currents at two gmin values", "## 4 Fit",
        "## 5 Leakage by structure", "## 6 Hand calculation", "## 7 Sources"]
    assert f"`tclsh study/diodes.tcl -netlists tests/cases/diode_study {out} ant_1f ant_2f ant_3f`" in table
    assert "| tests/cases/diode_study/ant_1f.spice | " in table
    assert "| $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib | " in table
    assert "not derivable: the model gives no reverse current above the gmin floor" in table
    assert "- dantenna at tt scales not at all: a per-device current." in table
    assert "Test Structures for Benchmarking the ESD Robustness of CMOS" in table
    # No date, no commit, no machine path beyond the output folder
    assert PDK_ROOT not in table.replace(str(out), "")
    # Run folders with .spiceinit and one thread
    for run in ("ant_1f-tt", "probe_100um2-ss_hot", "kit_0p6um2-1p20V-25C"):
        assert (out / "run" / run / ".spiceinit").is_file()
        assert "set num_threads=1" in (out / "run" / run / "diodes.cir").read_text()


def test_same_bytes_twice(result):
    out, rows, fits = result
    before = {name: (out / name).read_bytes() for name in OUTPUTS}
    r = study(out, *CELLS)
    assert r.returncode == 0, r.stderr
    assert {name: (out / name).read_bytes() for name in OUTPUTS} == before
