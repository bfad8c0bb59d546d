# ==========================================================================
# test_routed_db.py   Supply and bias nets of the routed block
# ==========================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "routed_db.py"
DUMP_TCL = ROOT / "block" / "db_dump.tcl"
MUTATE = ROOT / "tests" / "block_mutate.tcl"
BLOCK_DB = ROOT / "build" / "block" / "isotap_block.odb"
sys.path.insert(0, str(ROOT / "checks"))
import routed_db as rd  # noqa: E402


# --- The routed block -----------------------------------------------------
def openroad(script, tmp, **env):
    exe = shutil.which("openroad")
    assert exe, "openroad not on PATH: the routed database cannot be read"
    return subprocess.run([exe, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120, cwd=tmp, env=dict(os.environ, **env))


def dump_db(db, out):
    r = openroad(DUMP_TCL, out.parent, DB_IN=str(db), DUMP_OUT=str(out))
    lines = r.stdout.strip().splitlines()
    assert r.returncode == 0 and lines and lines[-1].startswith("db_dump: wrote"), \
        r.stdout[-2000:] + r.stderr[-2000:]
    return out


def check(*args):
    return subprocess.run([sys.executable, str(CHECK), *map(str, args)], capture_output=True,
                          text=True, timeout=120)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    # Copy the database first, so a flow rewriting build/block meanwhile can't tear the read.
    assert BLOCK_DB.is_file(), f"{BLOCK_DB.relative_to(ROOT)} missing: run make block"
    tmp = tmp_path_factory.mktemp("routed_db")
    db = tmp / "isotap_block.odb"
    shutil.copyfile(BLOCK_DB, db)
    return db, dump_db(db, tmp / "isotap_block.dump")


def dump_rows(dump):
    return [line.split()[1] for line in dump.read_text().splitlines() if line.startswith("row ")]


def mutated(block, mutation):
    db, dump = block
    tag = mutation.replace(" ", "_")
    out = db.parent / f"{tag}.odb"
    r = openroad(MUTATE, db.parent, DB_IN=str(db), DB_OUT=str(out), MUTATION=mutation)
    assert r.returncode == 0 and r.stdout.strip().endswith("block_mutate: done"), \
        r.stdout[-2000:] + r.stderr[-2000:]
    return check(dump_db(out, db.parent / f"{tag}.dump"))


def findings(run):
    """The finding lines: everything before the summary's first line."""
    lines = run.stdout.splitlines()
    return lines[:next(i for i, line in enumerate(lines) if line.startswith("instances: "))]


def test_routed_block_passes(block):
    r = check(block[1])
    assert r.returncode == 0, r.stdout + r.stderr
    for net in rd.NETS:
        assert re.search(rf"^{net}: 1 piece ", r.stdout, re.M), r.stdout
    assert r.stdout.rstrip().endswith("routed_db: ok")


def test_every_vdd_strap_removed_splits_vdd(block):
    r = mutated(block, "vdd_straps")
    assert r.returncode == 1, r.stdout + r.stderr
    f = findings(r)
    assert len(f) == 1 and re.match(r"VDD: \d+ pieces; the largest, rail Metal1 ", f[0]), f
    assert "others: rail Metal1 y=" in f[0]
    assert re.search(r"^VSS: 1 piece ", r.stdout, re.M)
    assert re.search(r"^BIAS: 1 piece ", r.stdout, re.M)


def test_strap_pin_boxes_are_metal(block):
    # Remove only the strap wires: pdngen lays a block-pin box over each strap (-pins Metal4)
    # and the kit's stream map writes pin shapes to Metal4 drawing, so those boxes alone
    # still join every rail.
    r = mutated(block, "vdd_strap_wires")
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^VDD: 1 piece \(4 wires, ", r.stdout, re.M), r.stdout


def test_one_rows_bias_stacks_removed_leaves_its_bias_line_alone(block):
    row = dump_rows(block[1])[3]
    r = mutated(block, f"biasend_nostack {row}")
    assert r.returncode == 1, r.stdout + r.stderr
    f = findings(r)
    assert len(f) == 1 and f[0].startswith("BIAS: 2 pieces; "), f
    # Metal1 joins the piece where the row holds biasdecap, whose BIAS pin has Metal1 too
    assert re.search(rf"others: (Metal1/)?Metal2 x [\d.]+\.\.[\d.]+ y [\d.]+\.\.[\d.]+ in {row} "
                     r"\(\d+ instance pins", f[0]), f[0]
    assert re.search(r"^VDD: 1 piece ", r.stdout, re.M)
    assert re.search(r"^VSS: 1 piece ", r.stdout, re.M)


def test_dump_without_its_database_fails(tmp_path):
    out = tmp_path / "x.dump"
    r = openroad(DUMP_TCL, tmp_path, DB_IN=str(tmp_path / "none.odb"), DUMP_OUT=str(out))
    assert r.returncode != 0 and not out.exists() and "db_dump: wrote" not in r.stdout


def test_unknown_mutation_fails(block, tmp_path):
    r = openroad(MUTATE, tmp_path, DB_IN=str(block[0]), DB_OUT=str(tmp_path / "m.odb"),
                 MUTATION="nothing")
    assert r.returncode != 0 and "block_mutate: done" not in r.stdout


# --- Small dumps ----------------------------------------------------------
DBU = 1000
RAIL_Y = {"VDD": 5040, "VSS": 0, "BIAS": 840}  # rail centres
LAYERS = [("Metal1", "ROUTING"), ("Via1", "CUT"), ("Metal2", "ROUTING"), ("Via2", "CUT"),
          ("Metal3", "ROUTING")]


def rail(net, x0, x1):
    y = RAIL_Y[net]
    return (x0, y - 240, x1, y + 240)


def inst(name, master, x0, x1, row=0):
    return (name, master, x0, x1, row)


def write_dump(path, insts, row_w=4800, rows=1, extra=None, nets=rd.NETS, nonets=(),
               no_bpin=(), no_rail=(), end=True):
    """Dump of rows on Metal1 rails; extra: {net: [(kind, id, label, layer, rect), ...]}."""
    extra = extra or {}
    lines = ["isotap_db_dump 2", f"dbu {DBU}"]
    lines += [f"layer {n} {t}" for n, t in LAYERS]
    for r in range(rows):
        lines.append(f"row ROW_{r} 0 {r * 5040} {row_w} {r * 5040 + 5040}")
    lines += [f"inst {name} {master}" for name, master, *_ in insts]
    number = 0
    for net in nets:
        # Net absent from the block
        if net in nonets:
            lines.append(f"nonet {net}")
            continue
        lines.append(f"net {net}")
        start = len(lines)
        # Rail wire across each row
        for r in range(rows if net not in no_rail else 0):
            dy = r * 5040
            x0, y0, x1, y1 = rail(net, 0, row_w)
            number += 1
            lines.append(f"wire {net} {number} FOLLOWPIN Metal1 {x0} {y0 + dy} {x1} {y1 + dy}")
        if rows > 1:  # strap joining the rows
            number += 1
            lines.append(f"wire {net} {number} STRIPE Metal1 0 -240 100 {rows * 5040 + 240}")
        # Block pin at the left end
        if net not in no_bpin:
            number += 1
            x0, y0, x1, y1 = rail(net, 0, 100)
            lines.append(f"bpin {net} {number} {net} Metal1 {x0} {y0} {x1} {y1}")
        # Each instance's pin on the rail
        for name, master, ix0, ix1, r in insts:
            number += 1
            x0, y0, x1, y1 = rail(net, ix0, ix1)
            dy = r * 5040
            lines.append(f"ipin {net} {number} {name} {net} Metal1 {x0} {y0 + dy} {x1} {y1 + dy}")
        for kind, i, label, layer, rect in extra.get(net, ()):
            label = " ".join(label) if isinstance(label, tuple) else label
            lines.append(f"{kind} {net} {i} {label} {layer} {' '.join(map(str, rect))}")
        lines.append(f"endnet {net} {len(lines) - start}")
    if end:
        lines.append(f"end isotap_db_dump {len(lines)}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Row: biasend, inv_1, tap, biasend
GOOD = [inst("E0", "biasend", 0, 480), inst("C0", "inv_1", 480, 1920),
        inst("T0", "tap", 1920, 2400), inst("E1", "biasend", 4320, 4800)]
RAIL = rail("VDD", 0, 4800)  # (0, 4800, 4800, 5280)


def run_main(capsys, path):
    rc = rd.main([str(path)])
    out, err = capsys.readouterr()
    return rc, out, err


def vdd_extra(tmp_path, *records):
    return write_dump(tmp_path / "d", GOOD, extra={"VDD": list(records)})


def test_small_good_block_passes(tmp_path, capsys):
    rc, out, err = run_main(capsys, write_dump(tmp_path / "d", GOOD))
    assert rc == 0, out + err
    assert out.splitlines() == [
        "instances: 4 in 1 rows",
        "VDD: 1 piece (1 wires, 0 vias, 1 block-pin shapes, 4 instance pins)",
        "VSS: 1 piece (1 wires, 0 vias, 1 block-pin shapes, 4 instance pins)",
        "BIAS: 1 piece (1 wires, 0 vias, 1 block-pin shapes, 4 instance pins)",
        "routed_db: ok"], out


@pytest.mark.parametrize("rect, joined", [
    ((4800, 4800, 6000, 5280), True),     # shares the rail's right edge
    ((4800, 5280, 6000, 5760), False),    # a corner only
    ((4801, 4800, 6000, 5280), False),    # one dbu apart
    ((1000, 5280, 2000, 6000), True),     # part of its top edge
    ((1000, 5281, 2000, 6000), False),    # one dbu above it
])
def test_metal_joins_at_an_edge_not_a_corner_or_gap(tmp_path, capsys, rect, joined):
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, ("wire", 900, "STRIPE", "Metal1", rect)))
    assert rc == (0 if joined else 1), out
    if not joined:
        assert out.startswith("VDD: 2 pieces; the largest, rail Metal1 y=5.04 x 0..4.8, holds 4 "
                              "of 4 instance pins and 1 of 1 block-pin shapes; others: strap "
                              "Metal1"), out


def test_layers_overlapping_without_a_via_do_not_join(tmp_path, capsys):
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, ("wire", 900, "STRIPE", "Metal2", RAIL)))
    assert rc == 1 and out.startswith("VDD: 2 pieces; "), out


def test_overlapping_cuts_of_two_conductors_do_not_join(tmp_path, capsys):
    # Two stubs, Via1 boxes stacked
    lower = [("via", 901, "half1", "Metal1", (2000, 4900, 2400, 5180)),
             ("via", 901, "half1", "Via1", (2100, 4950, 2300, 5130))]
    upper = [("via", 902, "half2", "Via1", (2100, 4950, 2300, 5130)),
             ("via", 902, "half2", "Metal2", (2000, 4900, 2400, 5180))]
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, *lower, *upper))
    assert rc == 1 and out.startswith("VDD: 2 pieces; "), out
    assert "others: Metal2 x 2..2.4 y 4.9..5.18 (no instance pin)" in out


def test_a_via_joins_its_two_layers(tmp_path, capsys):
    via = [("via", 901, "via1", "Metal1", (2000, 4900, 2400, 5180)),
           ("via", 901, "via1", "Via1", (2100, 4950, 2300, 5130)),
           ("via", 901, "via1", "Metal2", (2000, 4900, 2400, 5180))]
    strap = ("wire", 900, "STRIPE", "Metal2", (2000, 0, 2400, 10000))
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, strap, *via))
    assert rc == 0, out
    # Via without its Metal1 box
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, strap, *via[1:]))
    assert rc == 1 and out.startswith("VDD: 2 pieces; "), out


def test_an_instance_pins_shapes_are_one_conductor(tmp_path, capsys):
    # Metal2 island on a pin
    pin = [("ipin", 902, ("C0", "VDD"), "Metal1", (500, 4800, 700, 5280)),
           ("ipin", 902, ("C0", "VDD"), "Metal2", (500, 4800, 700, 5280))]
    island = ("wire", 900, "STRIPE", "Metal2", (600, 5000, 3000, 5200))
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, island, *pin))
    assert rc == 0, out
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, island, pin[0]))
    assert rc == 1 and out.startswith("VDD: 2 pieces; "), out


@pytest.mark.parametrize("order", [1, -1])
def test_largest_piece_is_the_one_with_most_pins_in_either_order(tmp_path, capsys, order):
    # Split the rail in two, each half with a block pin: the half holding 3 of 4 instance
    # pins is the largest whichever half comes first, in the dump and in conductor IDs.
    ins = [inst("E0", "biasend", 0, 480), inst("C0", "inv_1", 480, 1440),
           inst("C1", "inv_1", 1440, 1920), inst("E1", "biasend", 4320, 4800)][::order]
    halves = [[("wire", "FOLLOWPIN", "Metal1", (0, 4800, 2000, 5280)),
               ("bpin", "VDD", "Metal1", (0, 4800, 100, 5280))],
              [("wire", "FOLLOWPIN", "Metal1", (3000, 4800, 4800, 5280)),
               ("bpin", "VDD", "Metal1", (4700, 4800, 4800, 5280))]][::order]
    extra = {"VDD": [(k, 900 + n, label, layer, r)
                     for n, (k, label, layer, r) in enumerate(halves[0] + halves[1])]}
    path = write_dump(tmp_path / "d", ins, extra=extra, no_bpin=("VDD",), no_rail=("VDD",))
    rc, out, _ = run_main(capsys, path)
    assert rc == 1
    assert out.startswith("VDD: 2 pieces; the largest, rail Metal1 y=5.04 x 0..2, holds 3 of 4 "
                          "instance pins and 1 of 2 block-pin shapes; others: rail Metal1 "
                          "y=5.04 x 3..4.8 (1 instance pins, e.g. E1/VDD)"), out


@pytest.mark.parametrize("strays", [rd.MAX_LISTED, rd.MAX_LISTED + 1])
def test_stray_pieces_listed_up_to_the_limit(tmp_path, capsys, strays):
    islands = [("wire", 900 + k, "STRIPE", "Metal2", (500 * k, 100, 500 * k + 200, 300))
               for k in range(strays)]
    rc, out, _ = run_main(capsys, vdd_extra(tmp_path, *islands))
    line = out.splitlines()[0]
    assert rc == 1 and line.startswith(f"VDD: {strays + 1} pieces; "), out
    assert line.count("strap Metal2") == rd.MAX_LISTED
    assert line.endswith("; and 1 more") == (strays > rd.MAX_LISTED), line


def test_net_missing_from_the_block(tmp_path, capsys):
    rc, out, _ = run_main(capsys, write_dump(tmp_path / "d", GOOD, nonets=("BIAS",)))
    assert rc == 1 and out.splitlines()[0] == "BIAS: no such net in the block", out


def test_block_pin_missing(tmp_path, capsys):
    rc, out, _ = run_main(capsys, write_dump(tmp_path / "d", GOOD, no_bpin=rd.NETS))
    assert rc == 1
    assert [line for line in out.splitlines() if "block pin" in line] == [
        "VDD: no block pin", "VSS: no block pin", "BIAS: no block pin"], out


def test_instance_without_a_pin_on_the_net(tmp_path, capsys):
    path = write_dump(tmp_path / "d", GOOD)
    text = path.read_text().splitlines()
    drop = next(i for i, line in enumerate(text)
                if line.startswith("ipin BIAS ") and " T0 " in line)
    del text[drop]
    text = [re.sub(r"^endnet BIAS (\d+)$", lambda m: f"endnet BIAS {int(m.group(1)) - 1}", line)
            for line in text[:-1]]
    text.append(f"end isotap_db_dump {len(text)}")
    path.write_text("\n".join(text) + "\n")
    rc, out, _ = run_main(capsys, path)
    assert rc == 1 and "BIAS: T0 (tap) has no pin on the net" in out.splitlines(), out


# --- Unreadable input -----------------------------------------------------
def cannot(capsys, path):
    rc = rd.main([str(path)])
    out, err = capsys.readouterr()
    assert rc == 2 and out == "" and err.startswith("routed_db: cannot check: "), (rc, out, err)
    return err


def rewrite(path, edit):
    """The dump at path with its lines edited, the end marker counted again."""
    text = path.read_text().splitlines()[:-1]
    text = edit(text)
    path.write_text("\n".join(text + [f"end isotap_db_dump {len(text)}"]) + "\n")
    return path


def test_missing_file_exits_2(tmp_path):
    r = check(tmp_path / "none.dump")
    assert r.returncode == 2 and "file not found" in r.stderr, r.stderr


def test_old_format_exits_2(tmp_path, capsys):
    path = write_dump(tmp_path / "d", GOOD)
    path.write_text(path.read_text().replace("isotap_db_dump 2\n", "isotap_db_dump 1\n", 1))
    assert "not an isotap database dump" in cannot(capsys, path)


def test_truncated_dump_exits_2(tmp_path, capsys):
    path = write_dump(tmp_path / "d", GOOD, end=False)
    assert "no end marker" in cannot(capsys, path)
    # Cut inside a net's section
    full = write_dump(tmp_path / "f", GOOD).read_text().splitlines()
    (tmp_path / "cut").write_text("\n".join(full[:len(full) // 2]) + "\n")
    cannot(capsys, tmp_path / "cut")


def test_end_marker_count_must_match(tmp_path, capsys):
    text = write_dump(tmp_path / "d", GOOD).read_text().splitlines()
    del text[3]  # a layer line lost
    (tmp_path / "d").write_text("\n".join(text) + "\n")
    assert "does not match" in cannot(capsys, tmp_path / "d")


@pytest.mark.parametrize("bad", [
    "ipin VDD 99 C0 VDD Metal1 a 4800 1920 5280",    # not a number
    "ipin VDD 99 C0 VDD Metal1 1920 4800 480 5280",  # not a rectangle
    "ipin VDD 99 C0 VDD Metal9 480 4800 1920 5280",  # an unknown layer
    "wire VDD 99 STRIPE Metal1 480 4800 1920",       # a field short
    "shape VDD 99 STRIPE Metal1 480 4800 1920 5280", # an unknown record
    "wire VDD 1 STRIPE Metal1 480 4800 1920 5280",   # the rail's conductor ID again
    "ipin VSS 99 C0 VSS Metal1 480 -240 1920 240",   # VSS shape in VDD's section
])
def test_garbled_line_exits_2(tmp_path, capsys, bad):
    def edit(text):
        at = next(i for i, line in enumerate(text) if line.startswith("endnet VDD"))
        return text[:at] + [bad, f"endnet VDD {int(text[at].split()[2]) + 1}"] + text[at + 1:]
    cannot(capsys, rewrite(write_dump(tmp_path / "d", GOOD), edit))


@pytest.mark.parametrize("record", ["row ", "inst ", "layer "])
def test_dump_without_a_kind_of_record_exits_2(tmp_path, capsys, record):
    path = rewrite(write_dump(tmp_path / "d", GOOD),
                   lambda text: [line for line in text if not line.startswith(record)])
    cannot(capsys, path)


def test_net_section_count_must_match(tmp_path, capsys):
    text = write_dump(tmp_path / "d", GOOD).read_text()
    n = int(re.search(r"^endnet VSS (\d+)$", text, re.M).group(1))
    text = text.replace(f"endnet VSS {n}\n", f"endnet VSS {n + 1}\n")
    (tmp_path / "d").write_text(text)
    assert "endnet says" in cannot(capsys, tmp_path / "d")


def test_net_section_missing_exits_2(tmp_path, capsys):
    path = write_dump(tmp_path / "d", GOOD, nets=("VDD", "VSS"))
    assert "no section for net BIAS" in cannot(capsys, path)
