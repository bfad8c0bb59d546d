# ==========================================================================
# layout_files.py   Readers of the kit's files, the template and GDS
# ==========================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT             = Path(__file__).resolve().parents[1]
DEFAULT_TEMPLATE = str(ROOT / "template" / "isotap.tcl")

# --- Kit files --------------------------------------------------------------
KITS             = ("ihp-sg13g2",)
DEFAULT_KIT      = "ihp-sg13g2"
RULE_DECK        = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# --- Template keys ----------------------------------------------------------
# Lengths in um, on grid
LENGTH_KEYS = (
    "track", "row_h", "site_w", "m1_offset", "m2_pitch", "m2_offset", "rail_w", "bias_w",
    "bias_y", "nwell_y0", "nwell_y1", "nwell_x_ext", "psd_vss_y0", "psd_vss_y1", "psd_p_y0",
    "psd_p_y1", "ptie_y0", "ptie_y1", "ntie_y0", "ntie_y1", "nmos_y0", "nmos_y1", "pmos_y0",
    "pmos_y1", "pin_track_min", "tap_distance")
NAME_KEYS     = ("site_name", "tap_cell", "endcap_cell")
NUMBER_KEYS   = LENGTH_KEYS + ("tracks_per_row",)
REQUIRED_KEYS = NUMBER_KEYS + NAME_KEYS


class TemplateError(Exception):
    """The template cannot be read: file, Tcl or key problem."""


class KitError(Exception):
    """A kit file or value is missing or not in the expected form."""


class CannotCheck(Exception):
    """An input cannot be checked (exit 2)."""


# --- Template ---------------------------------------------------------------
def read_template(path=DEFAULT_TEMPLATE):
    """The template's tpl array as a dict, sourced by tclsh as the layout scripts source it."""
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise TemplateError(f"{path}: template file not found")
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise TemplateError(f"{path}: tclsh not found on PATH, cannot read the template")
    # Pass the path through the environment, so that it needs no Tcl quoting.
    script = ("if {[catch {source $env(ISOTAP_TEMPLATE)} msg]} {puts stderr $msg; exit 2}\n"
              "if {![array exists tpl]} {puts stderr {no tpl array}; exit 3}\n"
              "foreach k [lsort [array names tpl]] {puts \"$k\\t$tpl($k)\"}\n")
    try:
        run = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60,
                             env=dict(os.environ, ISOTAP_TEMPLATE=path))
    except (OSError, subprocess.SubprocessError) as err:
        raise TemplateError(f"{path}: tclsh failed to run: {err}") from err
    if run.returncode != 0:
        message = run.stderr.strip().splitlines()
        raise TemplateError(f"{path}: Tcl error: "
                            f"{message[0] if message else 'exit %d' % run.returncode}")
    # Parse the tclsh lines
    template = {}
    for line in run.stdout.splitlines():
        key, tab, value = line.partition("\t")
        if not tab or not key:
            # Refuse a value with a newline in it, or any other unexpected line: never a pass.
            raise TemplateError(f"{path}: unparsed line from tclsh: {line!r}")
        template[key] = value = value.strip()
        try:
            template[key] = value if key in NAME_KEYS else float(value)
        except ValueError:
            if key in NUMBER_KEYS:
                raise TemplateError(f"{path}: key {key}: {value!r} is not a number") from None
        if key in NUMBER_KEYS and not math.isfinite(template[key]):
            raise TemplateError(f"{path}: key {key}: {value!r} is not a finite number")
    # Required keys
    missing = [key for key in REQUIRED_KEYS if key not in template]
    if missing:
        raise TemplateError(f"{path}: required key(s) missing: {', '.join(missing)}")
    return template


# --- Kit --------------------------------------------------------------------
def kit_root(kit=DEFAULT_KIT):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r} (this checker knows: {', '.join(KITS)})")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise KitError(f"{root}: kit folder not found (PDK_ROOT={pdk_root})")
    return root


def read_rules(names=(), kit=DEFAULT_KIT):
    """The kit's DRC rule values (drc_rules of its deck); each of names must be a number."""
    # Read the deck
    path = os.path.join(kit_root(kit), RULE_DECK)
    try:
        with open(path, encoding="utf-8") as handle:
            deck = json.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: rule file not found") from None
    except (OSError, ValueError) as err:
        raise KitError(f"{path}: cannot read rule file: {err}") from None
    rules = deck.get("drc_rules") if isinstance(deck, dict) else None
    if not isinstance(rules, dict):
        raise KitError(f"{path}: top key drc_rules missing")
    # Named rules as numbers
    for name in names:
        if name not in rules:
            raise KitError(f"{path}: rule {name} missing")
        if isinstance(rules[name], bool) or not isinstance(rules[name], (int, float)):
            raise KitError(f"{path}: rule {name} = {rules[name]!r} is not a number")
    return dict(rules)


def read_layers(names, kit=DEFAULT_KIT):
    """{key: (GDS layer, datatype)} for {key: kit layer name}, from the kit's .lyp."""
    path = os.path.join(kit_root(kit), LAYER_PROPERTIES)
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise KitError(f"{path}: layer properties file not found") from None
    except (OSError, ElementTree.ParseError) as err:
        raise KitError(f"{path}: cannot read: {err}") from None
    # Every name's layer pairs
    found = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            found.setdefault(name, set()).add((int(source.group(1)), int(source.group(2))))
    # One pair per key
    layers = {}
    for key, name in names.items():
        if len(found.get(name, ())) != 1:
            raise KitError(f"{path}: expected one layer {name}, found {len(found.get(name, ()))}")
        layers[key] = next(iter(found[name]))
    return layers


# --- GDS --------------------------------------------------------------------
def load_gds(path, top=None):
    """(layout, top cell) of a GDS, top cell by default its stem; messages omit the path."""
    try:
        import klayout.db as db
    except ImportError:
        raise CannotCheck(f"no klayout module in {sys.executable}") from None
    path = Path(path)
    if not path.is_file():
        raise CannotCheck("file not found")
    # Read the file
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CannotCheck(f"cannot read as GDS: {str(err).splitlines()[0]}") from None
    # Top cell
    name = top or path.stem
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        raise CannotCheck(f"no top cell named {name} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(name)


# --- Formatting -------------------------------------------------------------
def um(value, dbu=1.0):
    """A length in um, at most four decimals, no trailing zeros."""
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def box_text(box, dbu=1.0):
    return (f"x {um(box.left, dbu)}..{um(box.right, dbu)} "
            f"y {um(box.bottom, dbu)}..{um(box.top, dbu)}")
