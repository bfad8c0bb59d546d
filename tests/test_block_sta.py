# ==========================================================================
# test_block_sta.py   Proof block timing: OpenRCX, OpenSTA, timing page
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
LIMITS = ROOT / "signoff" / "isotap.limits.toml"
CORNERS = ("tt", "ss_hot")
sys.path.insert(0, str(ROOT / "block"))
import sta_report  # noqa: E402


# --- Helpers -------------------------------------------------------------

def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH: the block timing can't run", pytrace=False)
    return path


def run(args, env, cwd):
    result = subprocess.run(args, env=env, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def sta(env_extra, tmp):
    return run([need("sta"), "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")],
               {**os.environ, **env_extra}, tmp)


def rcx(env_extra, tmp):
    return run([need("openroad"), "-no_init", "-exit", str(ROOT / "block" / "rcx.tcl")],
               {**os.environ, **env_extra}, tmp)


def ok(code, out, marker):
    return code == 0 and re.search(rf"^{re.escape(marker)}", out, re.M) is not None


def page(out_dir, md, capsys):
    """The timing page in this process: exit code and error text."""
    code = sta_report.main([str(out_dir), str(md)])
    return code, capsys.readouterr().err


def copy_of(timed, tmp_path):
    """A copy of the reports, for a test to change."""
    out = tmp_path / "sta"
    shutil.copytree(timed, out)
    return out


def use_liberty(out, corner, text, tmp_path):
    """Point run.txt's Liberty of corner at a new file holding text."""
    path = tmp_path / f"{corner}.lib"
    path.write_text(text)
    run_txt = (out / "run.txt").read_text()
    run_txt = re.sub(rf"^liberty {corner} \S+", f"liberty {corner} {path}", run_txt, flags=re.M)
    (out / "run.txt").write_text(run_txt)


def liberty_of(out, corner):
    return re.search(rf"^liberty {corner} (\S+)", (out / "run.txt").read_text(), re.M)[1]


def scaled_table(text, cell, table, factor):
    """Liberty text with every value of cell's first table named table times factor."""
    start = text.index(f"cell ({cell})")
    start = text.index("values (", text.index(f"{table} (", start))
    end = text.index(");", start)
    values = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: repr(float(m[0]) * factor),
                    text[start:end])
    return text[:start] + values + text[end:]


# --- Runs ----------------------------------------------------------------

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The routed views, copied (flow runs may rewrite build/block), and their SPEF."""
    tmp = tmp_path_factory.mktemp("block_sta")
    for name in ("isotap_block.odb", "isotap_block.v"):
        source = BLOCK / name
        if not source.is_file():
            pytest.fail(f"{source} is missing: run `make block` first", pytrace=False)
        shutil.copy(source, tmp / name)
    # Extract the SPEF
    spef = tmp / "isotap_block.spef"
    code, out = rcx({"DB_IN": str(tmp / "isotap_block.odb"), "SPEF_OUT": str(spef)}, tmp)
    (tmp / "rcx.log").write_text(out)
    assert ok(code, out, "block/rcx.tcl: DONE"), f"rcx.tcl exit {code}:\n{out[-3000:]}"
    return tmp


@pytest.fixture(scope="module")
def timed(block):
    out_dir = block / "sta"
    code, out = sta({"VERILOG_IN": str(block / "isotap_block.v"),
                     "SPEF_IN": str(block / "isotap_block.spef"), "STA_OUT": str(out_dir)}, block)
    assert ok(code, out, "block/sta.tcl: DONE"), f"sta.tcl exit {code}:\n{out[-3000:]}"
    # Logs where sta_report.py reads them
    (out_dir / "sta.log").write_text(out)
    shutil.copy(block / "rcx.log", out_dir / "rcx.log")
    return out_dir


def worst_arrival(out_dir, corner):
    text = (out_dir / f"{corner}_max.rpt").read_text()
    assert f"Corner: {corner}" in text, f"{corner}_max.rpt names no corner {corner}"
    match = re.search(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)
    assert match, f"{corner}_max.rpt: no arrival"
    return float(match.group(1))


def test_both_corners(timed):
    arrivals = {c: worst_arrival(timed, c) for c in CORNERS}
    for c in CORNERS:
        assert (timed / f"{c}_min.rpt").read_text().count("Path Type: min") >= 1
    assert all(0.3 < a < 5.0 for a in arrivals.values()), arrivals  # 24 stages of 20-100 ps
    assert arrivals["ss_hot"] > arrivals["tt"], arrivals


def test_missing_liberty_fails(block, tmp_path):
    # Limits naming a missing Liberty
    limits = LIMITS.read_text().replace("lib/isotap_ss_1p08V_125C.lib",
                                        str(tmp_path / "missing.lib"))
    assert str(tmp_path / "missing.lib") in limits
    (tmp_path / "limits.toml").write_text(limits)
    code, out = sta({"VERILOG_IN": str(block / "isotap_block.v"),
                     "SPEF_IN": str(block / "isotap_block.spef"),
                     "STA_OUT": str(tmp_path / "sta"), "LIMITS": str(tmp_path / "limits.toml")},
                    tmp_path)
    assert code != 0 and "DONE" not in out, out
    assert "missing.lib" in out


@pytest.mark.parametrize("how", ["junk", "truncated"])
def test_garbled_spef_fails(block, tmp_path, how):
    text = (block / "isotap_block.spef").read_text()
    if how == "junk":
        # Garbled net mid-file
        i = text.index("*D_NET ", len(text) // 2)
        text = text[:i] + "*D_NET *x garbled { ]]\n" + text[i:]
    else:
        # Cut at a net's start: the syntax holds, the nets after it have no parasitics.
        text = text[:text.index("*D_NET ", len(text) // 2)]
    spef = tmp_path / "garbled.spef"
    spef.write_text(text)
    code, out = sta({"VERILOG_IN": str(block / "isotap_block.v"), "SPEF_IN": str(spef),
                     "STA_OUT": str(tmp_path / "sta")}, tmp_path)
    assert code != 0 and "DONE" not in out, out
    assert not (tmp_path / "sta" / "tt_max.rpt").exists()


def test_missing_database_fails(tmp_path):
    code, out = rcx({"DB_IN": str(tmp_path / "none.odb"), "SPEF_OUT": str(tmp_path / "x.spef")},
                    tmp_path)
    assert code != 0 and "DONE" not in out, out
    assert not (tmp_path / "x.spef").exists()


# --- Timing page ---------------------------------------------------------

def test_report_page(timed, tmp_path):
    md = tmp_path / "block-sta.md"
    result = subprocess.run([sys.executable, str(ROOT / "block" / "sta_report.py"), str(timed),
                             str(md)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = md.read_text()
    assert text.startswith("<!-- Generated by block/sta_report.py")
    # Numbered sections, design first
    sections = re.findall(r"^## (\d+)\. (.+)$", text, re.M)
    assert [int(n) for n, _ in sections] == list(range(1, len(sections) + 1))
    assert sections[0][1] == "Design" and len(sections) == 6
    for c, number in zip(CORNERS, ("4.1", "4.2")):
        assert f"### {number} {c}:" in text
    # Each table after its sentence
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("|") and not lines[i - 1].startswith("|"):
            assert lines[i - 1] == "" and lines[i - 2].endswith(":"), lines[i - 2]
    assert "`make block-sta`" in text and "hand" not in text.lower()
    # No absolute path of this machine
    assert str(ROOT) not in text and os.environ["PDK_ROOT"] not in text
    assert not re.findall(r"(?:^|[\s`(|\"'=])(/[A-Za-z][^\s`|)]*)", text, re.M)


def test_interpolation():
    slews, loads = [0.0, 1.0, 3.0], [0.0, 2.0]
    # Bilinear: exact beyond the grid too
    values = [[1 + 2 * s + 3 * c + s * c for c in loads] for s in slews]
    for slew, load in ((0.5, 1.0), (1.0, 2.0), (2.0, 0.5), (4.0, 3.0), (-1.0, -1.0)):
        value, around = sta_report.interpolate(slews, loads, values, slew, load)
        assert value == pytest.approx(1 + 2 * slew + 3 * load + slew * load)
    assert around["slews"] == (0.0, 1.0) and around["loads"] == (0.0, 2.0)
    assert sta_report.bracket(slews, 0.99) == 0 and sta_report.bracket(slews, 1.0) == 1
    assert sta_report.bracket(slews, 9.0) == 1


@pytest.mark.parametrize("target,fails", [(-0.051, True), (-0.049, False),
                                          (0.049, False), (0.051, True)])
def test_second_calculation_at_the_tolerance(timed, tmp_path, capsys, target, fails):
    # Scale the last stage's delay table so that OpenSTA's delay lies target off it.
    out = copy_of(timed, tmp_path)
    library = liberty_of(out, "tt")
    fine = sta_report.path_stages((out / "tt_max_fine.rpt").read_text(), "tt_max_fine.rpt")
    last, first = fine["stages"][-1], fine["stages"][0]
    assert last["cell"] != first["cell"], "the scaled table would move both stages"
    delay = sta_report.second_calculation(sta_report.Liberty(library), last)[0]
    factor = delay["sta"] / (delay["second"] * (1 + target))
    text = scaled_table(Path(library).read_text(), last["cell"], delay["table"], factor)
    # Page on the scaled Liberty
    use_liberty(out, "tt", text, tmp_path)
    code, err = page(out, tmp_path / "page.md", capsys)
    assert code == (1 if fails else 0), err
    if fails:
        assert f"tt {last['inst']} delay: sta" in err and f"({100 * target:+.1f} %)" in err


def test_liberty_of_another_corner_fails(timed, tmp_path, capsys):
    out = copy_of(timed, tmp_path)
    use_liberty(out, "tt", Path(liberty_of(out, "ss_hot")).read_text(), tmp_path)
    code, err = page(out, tmp_path / "page.md", capsys)
    assert code == 1 and "are not corner tt's 1.2 V, 25 C" in err


def test_garbled_liberty_fails(timed, tmp_path, capsys):
    out = copy_of(timed, tmp_path)
    text = Path(liberty_of(out, "tt")).read_text()
    use_liberty(out, "tt", text[:text.rindex("}")], tmp_path)
    code, err = page(out, tmp_path / "page.md", capsys)
    assert code == 1 and "tt.lib:" in err and "Liberty syntax" in err


@pytest.mark.parametrize("change,says", [
    (lambda out: (out / "tt_max_fine.rpt").unlink(), "tt_max_fine.rpt"),
    (lambda out: (out / "sta.log").write_text("sta stopped\n"), "no 'block/sta.tcl: DONE' line"),
    (lambda out: (out / "rcx.log").write_text("block/rcx.tcl: DONE\n"), "rcx.log: no database"),
    (lambda out: (out / "run.txt").write_text(re.sub(r"(?m)^spef .*$", "spef none: pin loads",
                                                     (out / "run.txt").read_text())), "no SPEF"),
    (lambda out: (out / "run.txt").write_text(re.sub(r"(?m)^date .*\n", "",
                                                     (out / "run.txt").read_text())), "no date"),
])
def test_missing_or_garbled_report_fails(timed, tmp_path, capsys, change, says):
    out = copy_of(timed, tmp_path)
    change(out)
    code, err = page(out, tmp_path / "page.md", capsys)
    assert code == 1 and says in err, err
    assert not (tmp_path / "page.md").exists()


def test_open_spare_outputs_are_named(timed):
    # spare_1's LO has no net in the block: named, not failed
    log = (timed / "sta.log").read_text()
    assert "4 driver pins with no net, none to annotate: s_0/LO s_1/LO s_2/LO s_3/LO" in log, log


@pytest.mark.parametrize("names,prose", [
    (["inv_1"], "inv_1"),
    (["buf_2", "inv_1"], "buf_2 and inv_1"),
    (["buf_2", "inv_1", "nand2_1", "nor2_1"], "buf_2, inv_1, nand2_1 and nor2_1"),
])
def test_cells_listed_as_prose(names, prose):
    assert sta_report.listed(names) == prose
