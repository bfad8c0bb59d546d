# ==========================================================================
# test_template.py   Row template check: limits and unreadable inputs
# ==========================================================================

# Take every mutated value from the kit (rule deck, LEF) or the template: type no rule
# value here.

import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "template"))
sys.path.insert(0, os.path.join(REPO, "checks"))
import check_template as ct  # noqa: E402
import layout_files as files  # noqa: E402

TEMPLATE = os.path.join(REPO, "template", "isotap.tcl")


@pytest.fixture(scope="module")
def rules():
    return files.read_rules(ct.RULES)


@pytest.fixture(scope="module")
def kit():
    return ct.read_kit()


@pytest.fixture(scope="module")
def tpl():
    return files.read_template(TEMPLATE)


@pytest.fixture(scope="module")
def baseline(tpl, rules, kit):
    return ct.check(tpl, rules, kit)


def failures_with(tpl, rules, kit, **changes):
    t = dict(tpl)
    t.update(changes)
    return ct.check(t, rules, kit)


def new_failures(tpl, rules, kit, baseline, **changes):
    """Failures the change adds to those of the real template."""
    return [f for f in failures_with(tpl, rules, kit, **changes) if f not in baseline]


def first_free_track(t, kit):
    """The first Metal1 track whose wire lies wholly above the VSS rail."""
    half = kit["Metal1_width"] / 2
    return next(y for y in ct.metal1_tracks(t) if y - half > t["rail_w"] / 2)


# --- The real template -----------------------------------------------------

def test_real_template_passes(baseline):
    assert baseline == []


def test_widest_rail_that_clears_the_first_signal_track(tpl, rules, kit):
    """The widest rail whose first signal track clears it by M1.e passes; a step wider fails."""
    half = kit["Metal1_width"] / 2
    grid = rules["grid"]
    y = first_free_track(tpl, kit)
    # Widest rail passes
    wide = 2 * (y - half - rules["M1_e"])
    f = failures_with(tpl, rules, kit, rail_w=round(wide, 6))
    assert not [x for x in f if x.startswith("[M1_e]")], f
    # Step wider fails both rails
    f = failures_with(tpl, rules, kit, rail_w=round(wide + grid, 6))
    hits = [x for x in f if x.startswith("[M1_e]")]
    assert any("VSS" in x for x in hits) and any("VDD" in x for x in hits), f


def test_track_partly_under_a_rail_is_the_rails(tpl, rules, kit):
    """The track at m1_offset, blocked by the rail pin, is no signal track: the next one is."""
    half = kit["Metal1_width"] / 2
    # Partly under the rail
    assert tpl["m1_offset"] - half < tpl["rail_w"] / 2 < tpl["m1_offset"] + half
    assert first_free_track(tpl, kit) == pytest.approx(tpl["m1_offset"] + tpl["track"])


# --- One case per key -------------------------------------------------------

def _pin_bias_y(t, kit, rules, track_y):
    """bias_y at which a Via1 pad on track_y clears the bias line by exactly Mn.b."""
    return track_y - kit["via1_m2_half_h"] - rules["Mn_b"] - t["bias_w"] / 2


# name: (changes, failure tag)
MUTATIONS = {
    "tracks_per_row_fraction": (lambda t, r, k: {"tracks_per_row": t["tracks_per_row"] + 0.5},
                                "[tracks_per_row]"),
    "tracks_per_row_kit_row": (lambda t, r, k: {
        "tracks_per_row": round(k["coresite_h"] / t["track"]),
        "row_h": round(round(k["coresite_h"] / t["track"]) * t["track"], 6)}, "[CoreSite]"),
    "row_h_not_tracks": (lambda t, r, k: {"row_h": t["row_h"] + t["track"]}, "[row_h]"),
    "track_off_pitch": (lambda t, r, k: {"track": k["Metal1_pitch"] + r["grid"]}, "[Metal1 PITCH]"),
    "site_w_off_pitch": (lambda t, r, k: {"site_w": k["Metal2_pitch"] + r["grid"]},
                         "[Metal2 PITCH]"),
    "m2_pitch_off_pitch": (lambda t, r, k: {"m2_pitch": k["Metal2_pitch"] + r["grid"]},
                           "[Metal2 PITCH]"),
    "m2_offset_off_centre": (lambda t, r, k: {"m2_offset": t["site_w"] / 2 + r["grid"]},
                             "[m2_offset]"),
    "m1_offset_flip": (lambda t, r, k: {"m1_offset": t["m1_offset"] + r["grid"]}, "[flip]"),
    "m1_offset_range": (lambda t, r, k: {"m1_offset": t["track"]}, "[m1_offset]"),
    "rail_w_M1_e": (lambda t, r, k: {"rail_w": round(
        2 * (first_free_track(t, k) - k["Metal1_width"] / 2 - r["M1_e"]) + 2 * r["grid"], 6)},
        "[M1_e]"),
    "bias_w_Mn_a": (lambda t, r, k: {"bias_w": r["Mn_a"] - r["grid"]}, "[Mn_a]"),
    "bias_y_Mn_b_at_pin": (lambda t, r, k: {
        "bias_y": round(_pin_bias_y(t, k, r, t["pin_track_min"]) + r["grid"], 6)}, "[Mn_b]"),
    "bias_y_track_below_clears": (lambda t, r, k: {
        "bias_y": round(_pin_bias_y(t, k, r, t["pin_track_min"] - t["track"]), 6)}, "[Mn_b]"),
    "bias_y_outside_row": (lambda t, r, k: {"bias_y": t["bias_w"] / 2}, "[bias]"),
    "pin_track_min_off_track": (lambda t, r, k: {"pin_track_min": t["pin_track_min"] + r["grid"]},
                                "[pin track]"),
    "pin_track_min_low": (lambda t, r, k: {"pin_track_min": t["pin_track_min"] - t["track"]},
                          "[Mn_b]"),
    "pin_track_min_not_lowest": (lambda t, r, k: {
        "pin_track_min": t["pin_track_min"] + t["track"]}, "[Mn_b]"),
    "nwell_y1_NW_e": (lambda t, r, k: {"nwell_y1": t["ntie_y1"] + r["NW_e"] - r["grid"]}, "[NW_e]"),
    "nwell_x_ext_NW_e": (lambda t, r, k: {"nwell_x_ext": r["NW_e"] - r["grid"]}, "[NW_e]"),
    "nwell_y1_below_row": (lambda t, r, k: {"nwell_y1": t["row_h"] - r["grid"]}, "[shared]"),
    "nwell_y0_NW_c": (lambda t, r, k: {"nwell_y0": t["pmos_y0"] - r["NW_c"] + r["grid"]}, "[NW_c]"),
    "nwell_y0_NW_d": (lambda t, r, k: {"nwell_y0": t["nmos_y1"] + r["NW_d"] - r["grid"]}, "[NW_d]"),
    "psd_vss_y0_pSD_c1": (lambda t, r, k: {"psd_vss_y0": t["ptie_y0"] - r["pSD_c1"] + r["grid"]},
                          "[pSD_c1]"),
    "psd_vss_y0_pSD_a": (lambda t, r, k: {"psd_vss_y0": t["psd_vss_y1"] - r["pSD_a"] + r["grid"]},
                         "[pSD_a]"),
    "psd_vss_y0_shared": (lambda t, r, k: {"psd_vss_y0": t["psd_vss_y0"] - r["grid"]}, "[shared]"),
    "psd_vss_y1_pSD_c1": (lambda t, r, k: {"psd_vss_y1": t["ptie_y1"] + r["pSD_c1"] - r["grid"]},
                          "[pSD_c1]"),
    "psd_vss_y1_pSD_d": (lambda t, r, k: {"psd_vss_y1": t["nmos_y0"] - r["pSD_d"] + r["grid"]},
                         "[pSD_d]"),
    "psd_p_y0_pSD_c": (lambda t, r, k: {"psd_p_y0": t["pmos_y0"] - r["pSD_c"] + r["grid"]},
                       "[pSD_c]"),
    "psd_p_y0_pSD_d": (lambda t, r, k: {"psd_p_y0": t["nmos_y1"] + r["pSD_d"] - r["grid"]},
                       "[pSD_d]"),
    "psd_p_y1_pSD_d1": (lambda t, r, k: {"psd_p_y1": t["ntie_y0"] - r["pSD_d1"] + r["grid"]},
                        "[pSD_d1]"),
    "psd_p_y1_pSD_c": (lambda t, r, k: {"psd_p_y1": t["pmos_y1"] + r["pSD_c"] - r["grid"]},
                       "[pSD_c]"),
    "psd_p_y1_pSD_a": (lambda t, r, k: {"psd_p_y1": t["psd_p_y0"] + r["pSD_a"] - r["grid"]},
                       "[pSD_a]"),
    "ptie_y0_pSD_c1": (lambda t, r, k: {"ptie_y0": t["psd_vss_y0"] + r["pSD_c1"] - r["grid"]},
                       "[pSD_c1]"),
    "ptie_y0_shared": (lambda t, r, k: {"ptie_y0": t["ptie_y0"] + r["grid"]}, "[shared]"),
    "ptie_y1_Act_b": (lambda t, r, k: {"ptie_y1": t["nmos_y0"] - r["Act_b"] + r["grid"]},
                      "[Act_b]"),
    "ntie_y0_pSD_d1": (lambda t, r, k: {"ntie_y0": t["psd_p_y1"] + r["pSD_d1"] - r["grid"]},
                       "[pSD_d1]"),
    "ntie_y0_Act_b": (lambda t, r, k: {"ntie_y0": t["pmos_y1"] + r["Act_b"] - r["grid"]},
                      "[Act_b]"),
    "ntie_y1_NW_e": (lambda t, r, k: {"ntie_y1": t["nwell_y1"] - r["NW_e"] + r["grid"]}, "[NW_e]"),
    "nmos_y0_Act_b": (lambda t, r, k: {"nmos_y0": t["ptie_y1"] + r["Act_b"] - r["grid"]},
                      "[Act_b]"),
    "nmos_y0_pSD_d": (lambda t, r, k: {"nmos_y0": t["psd_vss_y1"] + r["pSD_d"] - r["grid"]},
                      "[pSD_d]"),
    "nmos_y1_NW_d": (lambda t, r, k: {"nmos_y1": t["nwell_y0"] - r["NW_d"] + r["grid"]}, "[NW_d]"),
    "nmos_y1_pSD_d": (lambda t, r, k: {"nmos_y1": t["psd_p_y0"] - r["pSD_d"] + r["grid"]},
                      "[pSD_d]"),
    "pmos_y0_NW_c": (lambda t, r, k: {"pmos_y0": t["nwell_y0"] + r["NW_c"] - r["grid"]}, "[NW_c]"),
    "pmos_y0_pSD_c": (lambda t, r, k: {"pmos_y0": t["psd_p_y0"] + r["pSD_c"] - r["grid"]},
                      "[pSD_c]"),
    "pmos_y1_pSD_c": (lambda t, r, k: {"pmos_y1": t["psd_p_y1"] - r["pSD_c"] + r["grid"]},
                      "[pSD_c]"),
    "pmos_y1_order": (lambda t, r, k: {"pmos_y1": t["pmos_y0"]}, "[order]"),
    "tap_distance_below_tap": (lambda t, r, k: {"tap_distance": t["site_w"] / 2 - r["grid"]},
                               "[tapcell]"),
    "site_name_kit_site": (lambda t, r, k: {"site_name": ct.KIT_SITE}, "[names]"),
    "tap_cell_is_endcap": (lambda t, r, k: {"tap_cell": t["endcap_cell"]}, "[names]"),
    "endcap_cell_empty": (lambda t, r, k: {"endcap_cell": ""}, "[names]"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_just_past_the_limit_fails(name, tpl, rules, kit, baseline):
    make, tag = MUTATIONS[name]
    changes = {k: (round(v, 6) if isinstance(v, float) else v)
               for k, v in make(tpl, rules, kit).items()}
    new = new_failures(tpl, rules, kit, baseline, **changes)
    assert any(f.startswith(tag) for f in new), (changes, new)


def test_every_key_has_a_limit_case(tpl, rules, kit):
    covered = set()
    for make, _ in MUTATIONS.values():
        covered.update(make(tpl, rules, kit))
    assert set(files.REQUIRED_KEYS) <= covered, set(files.REQUIRED_KEYS) - covered


@pytest.mark.parametrize("key", files.LENGTH_KEYS)
def test_off_grid_fails(key, tpl, rules, kit, baseline):
    value = round(tpl[key] + rules["grid"] / 5, 6)
    new = new_failures(tpl, rules, kit, baseline, **{key: value})
    assert any(f.startswith("[grid]") and f" {key} = " in f for f in new), new


# --- Latch-up bound ---------------------------------------------------------

# rule: (tie edge, device band edge farthest from it), a second calculation of LATCHUP
ACROSS = {"LU_a": ("ntie_y0", "pmos_y0"), "LU_b": ("nmos_y1", "ptie_y1")}


@pytest.mark.parametrize("rule", sorted(ACROSS))
@pytest.mark.parametrize("move", ["tap_distance", "band"])
def test_latchup_bound_just_past_fails(tpl, rules, kit, rule, move):
    """The largest tap_distance within the rule passes; a step more, or the band moved, fails."""
    # Relax the other rule, so only this one can fire.
    other = next(name for name in ACROSS if name != rule)
    relaxed = dict(rules, **{other: 2 * rules[other]})
    grid = rules["grid"]
    high, low = ACROSS[rule]
    across = abs(tpl[high] - tpl[low])
    # Largest on-grid tap_distance passes
    largest = round(math.floor(math.sqrt(rules[rule] ** 2 - across ** 2) / grid) * grid, 6)
    inside = ct.check(dict(tpl, tap_distance=largest), relaxed, kit)
    assert not [f for f in inside if f.startswith("[LU_")], inside
    # A grid step more
    past = dict(tpl, tap_distance=round(largest + grid, 6))
    if move == "band":
        # Limit exactly at largest
        relaxed[rule] = math.hypot(largest, across)
        # Band a step farther
        past = dict(tpl, tap_distance=largest,
                    **{low: round(tpl[low] + (grid if low == "nmos_y1" else -grid), 6)})
        assert not [f for f in ct.check(dict(tpl, tap_distance=largest), relaxed, kit)
                    if f.startswith("[LU_")]
    failed = [f for f in ct.check(past, relaxed, kit) if f.startswith("[LU_")]
    assert failed and all(f.startswith(f"[{rule}]") for f in failed), failed


def test_latchup_reach_of_the_template(tpl, rules, kit):
    """Reported reach against a second calculation: hypot(tap_distance, band to tie)."""
    for rule, (high, low) in ACROSS.items():
        reach, _ = ct.latchup_reach(tpl, rule)
        assert reach == pytest.approx(math.hypot(tpl["tap_distance"], tpl[high] - tpl[low]))
        assert reach <= rules[rule]


# --- Reading the template ---------------------------------------------------

def _write(tmp_path, text, name="t.tcl"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def _template_text():
    with open(TEMPLATE) as fh:
        return fh.read()


def test_missing_template_fails(tmp_path):
    path = str(tmp_path / "nothere.tcl")
    with pytest.raises(files.TemplateError, match=re.escape(path)):
        files.read_template(path)


def test_garbled_template_fails(tmp_path):
    path = _write(tmp_path, _template_text() + "\nset tpl(row_h) {5.04\n")
    with pytest.raises(files.TemplateError, match=re.escape(path) + ".*Tcl error"):
        files.read_template(path)


@pytest.mark.parametrize("key", files.REQUIRED_KEYS)
def test_missing_key_fails(key, tmp_path):
    text, n = re.subn(rf"^set tpl\({key}\)[^\n]*\n", "", _template_text(), flags=re.M)
    assert n == 1
    path = _write(tmp_path, text)
    with pytest.raises(files.TemplateError, match=re.escape(path) + rf".*missing.*\b{key}\b"):
        files.read_template(path)


def test_non_numeric_value_fails(tmp_path):
    text = re.sub(r"^set tpl\(bias_w\)\s+\S+", "set tpl(bias_w) wide", _template_text(), flags=re.M)
    path = _write(tmp_path, text)
    with pytest.raises(files.TemplateError, match=re.escape(path) + ".*bias_w"):
        files.read_template(path)


def test_unparsed_line_fails(tmp_path):
    path = _write(tmp_path, _template_text() + '\nset tpl(site_name) "a\nb"\n')
    with pytest.raises(files.TemplateError, match="unparsed"):
        files.read_template(path)


def test_template_without_tclsh_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(files.TemplateError, match="tclsh"):
        files.read_template(TEMPLATE)


def test_template_reads_numbers_and_names(tpl):
    assert all(isinstance(tpl[k], float) for k in files.NUMBER_KEYS)
    assert all(isinstance(tpl[k], str) and tpl[k] for k in files.NAME_KEYS)


# --- Reading the kit --------------------------------------------------------

def test_missing_rule_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(files.KitError):
        files.read_rules(ct.RULES)
    (tmp_path / files.DEFAULT_KIT).mkdir()
    with pytest.raises(files.KitError, match="rule file not found"):
        files.read_rules(ct.RULES)
    with pytest.raises(files.KitError):
        ct.read_kit()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(files.KitError, match="PDK_ROOT"):
        files.read_rules(ct.RULES)


def _fake_kit(tmp_path, rules_edit=None, lef_edit=None):
    """A copy of the kit files this checker reads, optionally edited."""
    real = files.kit_root()
    root = tmp_path / files.DEFAULT_KIT
    for rel in (files.RULE_DECK, ct.STDCELL_LEF, ct.TECH_LEF):
        dst = root / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(real, rel), dst)
    if rules_edit:
        deck = json.loads((root / files.RULE_DECK).read_text())
        rules_edit(deck["drc_rules"])
        (root / files.RULE_DECK).write_text(json.dumps(deck))
    if lef_edit:
        path = root / ct.STDCELL_LEF
        path.write_text(lef_edit(path.read_text()))
    return root


@pytest.mark.parametrize("rule", ["M1_e", "LU_a", "grid"])
def test_missing_rule_fails(rule, monkeypatch, tmp_path):
    _fake_kit(tmp_path, rules_edit=lambda r: r.pop(rule))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(files.KitError, match=rf"rule {rule} missing"):
        files.read_rules(ct.RULES)


def test_fake_kit_copy_reads(monkeypatch, tmp_path, rules, kit):
    _fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert files.read_rules(ct.RULES) == rules and ct.read_kit() == kit


def test_kit_site_not_simple_fails(monkeypatch, tmp_path):
    _fake_kit(tmp_path, lef_edit=lambda s: re.sub(r"(SITE\s+CoreSite.*?)SIZE[^;]*;",
                                                   r"\1SIZE 0.48 BY 3.78 BY 1 ;", s, count=1,
                                                   flags=re.S))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(files.KitError, match="CoreSite"):
        ct.read_kit()


def test_kit_name(rules):
    assert files.read_rules(ct.RULES, "ihp-sg13g2") == rules
    with pytest.raises(files.KitError, match="nokit"):
        files.read_rules(ct.RULES, "nokit")
    with pytest.raises(files.KitError, match="nokit"):
        ct.read_kit("nokit")


# --- Command line -----------------------------------------------------------

def test_main_on_real_template_reports():
    run = subprocess.run([sys.executable, os.path.join(REPO, "template", "check_template.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and run.stdout.startswith("template ok"), run.stdout


def test_main_ok_and_failing(tpl, rules, kit, tmp_path, capsys):
    text = _template_text()
    good = _write(tmp_path, text, "good.tcl")
    assert ct.main([good]) == 0
    out = capsys.readouterr().out
    assert out.startswith("template ok\n") and "row height" in out and "latch-up" in out
    bad_w = round(rules["Mn_a"] - rules["grid"], 6)
    bad = _write(tmp_path, re.sub(r"^set tpl\(bias_w\)\s+\S+", f"set tpl(bias_w) {bad_w}", text,
                                  flags=re.M), "bad.tcl")
    assert ct.main([bad]) == 1
    assert "[Mn_a]" in capsys.readouterr().out
    assert ct.main([str(tmp_path / "missing.tcl")]) == 2
