# ==========================================================================
# library_files.py   Readers of cell list, Liberty, corner, Verilog files
# ==========================================================================

import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from collections import namedtuple


# Power unit factors to pW
POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
NUMBER      = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.I)
# Equal but for float rounding
NOMINAL_TOLERANCE = 1e-6

Corner  = namedtuple("Corner", "name process vdd temp libs wires")
Cell    = namedtuple("Cell", "name leakage entries")
Library = namedtuple("Library", "cells arrays decaps")
# Cell names, and the nodes a decap may hold against VSS
CELL_NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DECAP_NODES = ("VDD", "BIAS")


class ReadError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")


class WhenError(Exception):
    """A when that is no full state of the inputs."""


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except (OSError, UnicodeDecodeError) as err:
        raise ReadError(path, 0, f"{what}: can't read ({err.__class__.__name__})") from None


def read_table(path, header, what):
    """(line number, fields) of each row of a csv file whose first row is HEADER."""
    try:
        rows = list(csv.reader(read_text(path, what).splitlines()))
    except csv.Error as err:
        raise ReadError(path, 0, f"{what}: not read as csv ({err})") from None
    if not rows:
        raise ReadError(path, 1, f"{what}: empty, header is not {','.join(header)}")
    # Header exactly, naming the columns missing or extra
    if rows[0] != header:
        missing = [name for name in header if name not in rows[0]]
        extra = [name for name in rows[0] if name not in header]
        said = "; ".join(part for part in (
            f"missing column {', '.join(missing)}" if missing else "",
            f"extra column {', '.join(extra)}" if extra else "") if part)
        raise ReadError(path, 1, f"{what}: header is not {','.join(header)}"
                                 + (f" ({said})" if said else " (columns out of order)"))
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise ReadError(path, line, f"{what}: {len(row)} fields, expected {len(header)}")
    return list(enumerate(rows[1:], 2))


def text(value):
    plain = isinstance(value, str) or hasattr(value, "unit")
    return str(value) if plain else str(getattr(value, "value", value))


def number(value, path, what, finite=False):
    """A float from a parsed value; anything but a plain number is an error."""
    plain = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not plain and not (isinstance(value, str) and NUMBER.fullmatch(value.strip())):
        raise ReadError(path, 0, f"{what}: \"{text(value)}\" is not a number")
    if finite and not math.isfinite(float(value)):
        raise ReadError(path, 0, f"{what}: {float(value):g} is not finite")
    return float(value)


def numbers(value, path, what):
    return [number(x, path, what, finite=True) for x in text(value).replace("\\\n", " ").split(",")]


# --- Cell lists -------------------------------------------------------------
# Source the file in tclsh and print each list on a line of its own; the path goes through
# the environment, so it needs no Tcl quoting.
LIBRARY_SCRIPT = """\
if {[catch {source $env(ISOTAP_LIBRARY)} msg]} {puts stderr $msg; exit 2}
foreach list {library_cells library_arrays library_decaps} {
    if {![info exists $list]} {puts stderr "$list is not set"; exit 3}
    if {[catch {llength [set $list]}]} {puts stderr "$list is not a Tcl list"; exit 3}
}
if {[llength $library_decaps] % 2} {
    puts stderr "library_decaps is not a list of cell and node pairs"; exit 4
}
foreach list {library_cells library_arrays library_decaps} {puts [join [set $list] \\t]}
"""


def read_library(path):
    """Row cells, arrays and {decap: node} of cells/library.tcl, as tclsh sources it."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise ReadError(path, 0, "tclsh not found on PATH: the cell lists can't be read")
    # Run a script file: tclsh reading stdin goes on after an error and exits 0.
    try:
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(folder, "library.tcl")
            with open(script, "w", encoding="utf-8") as file:
                file.write(LIBRARY_SCRIPT)
            run = subprocess.run([tclsh, script], capture_output=True, text=True, timeout=60,
                                 env=dict(os.environ, ISOTAP_LIBRARY=os.path.abspath(path)))
    except (OSError, subprocess.SubprocessError) as err:
        raise ReadError(path, 0, f"tclsh failed to run: {err}") from None
    if run.returncode != 0:
        message = run.stderr.strip().splitlines()
        raise ReadError(path, 0, message[0] if message else f"tclsh exit {run.returncode}")
    lines = run.stdout.split("\n")
    if len(lines) != 4 or lines[3] != "":
        raise ReadError(path, 0, f"tclsh printed {len(lines) - 1} lines, not 3")
    cells, arrays, pairs = ([w for w in line.split("\t") if w] for line in lines[:3])
    # Names, each once
    for name in cells + arrays + pairs[0::2]:
        if not CELL_NAME.fullmatch(name):
            raise ReadError(path, 0, f"\"{name}\" is no cell name")
    if not cells:
        raise ReadError(path, 0, "library_cells is empty")
    if len(set(cells + arrays)) != len(cells + arrays):
        raise ReadError(path, 0, f"a cell named twice: {cells + arrays}")
    # Decaps: row cells, node VDD or BIAS
    decaps = {}
    for cell, node in zip(pairs[0::2], pairs[1::2]):
        if node not in DECAP_NODES:
            raise ReadError(path, 0, f"library_decaps: \"{cell} {node}\" is no cell with node "
                                     f"{' or '.join(DECAP_NODES)}")
        if cell not in cells:
            raise ReadError(path, 0, f"library_decaps: {cell} is not in library_cells")
        if cell in decaps:
            raise ReadError(path, 0, f"library_decaps: {cell} named twice")
        decaps[cell] = node
    return Library(cells, arrays, decaps)


# --- Liberty -------------------------------------------------------------

def one(group, key, path, where, required=True):
    """The one value of attribute key: twice is an error, never a pick."""
    found = group.get_attributes(key)
    if len(found) > 1:
        raise ReadError(path, 0, f"{where}: {key} given twice")
    if not found and required:
        raise ReadError(path, 0, f"{where}: {group.group_name} has no {key}")
    return found[0] if found else None


def named(group, kind, name):
    return group.group_name == kind and list(map(text, group.args)) == [name]


def no_nested_leakage(group, path, where):
    """A leakage_power anywhere but straight under a cell is not read: an error."""
    for sub in group.groups:
        if sub.group_name == "leakage_power":
            raise ReadError(path, 0, f"{where}: leakage_power inside {group.group_name}: only a "
                                     f"cell's own are read")
        no_nested_leakage(sub, path, where)


class Liberty:
    def __init__(self, path):
        self.path = path
        # Import the parser here, not at the top: it builds its grammar for a second, which
        # every check that reads only the cell lists or the corners would wait for.
        from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
        # Parse the file
        source = read_text(path, "Liberty")
        try:
            self.library = library = parse_liberty(source)
        except ExceptionWithLineNum as err:
            line = min(err.line_num + 1, len(source.splitlines()) or 1)
            raise ReadError(path, line, f"Liberty syntax: {err.e!r}") from None
        except LibertyParserError as err:
            raise ReadError(path, 0, f"Liberty: {err}") from None
        if library.group_name != "library":
            raise ReadError(path, 0, f"top group is {library.group_name}, not library")
        # Nominal corner
        self.voltage, self.temperature = (
            number(one(library, key, path, "library"), path, key, finite=True)
            for key in ("nom_voltage", "nom_temperature"))
        # Leakage unit in pW
        unit = text(one(library, "leakage_power_unit", path, "library"))
        match = re.fullmatch(r"\s*(1|10|100)\s*([fpnum]?w)\s*", unit, re.I)
        if not match:
            raise ReadError(path, 0, f"leakage_power_unit \"{unit}\" not read")
        unit = int(match.group(1)) * POWER_UNITS[match.group(2).lower()]
        # Cells, each once
        self.cells = {}
        for cell in filter(None, (self.read_cell(group, unit) for group in library.groups)):
            if cell.name in self.cells:
                raise ReadError(path, 0, f"cell {cell.name} given twice")
            self.cells[cell.name] = cell
        if not self.cells:
            raise ReadError(path, 0, "library holds no cell")

    def read_cell(self, group, unit):
        """A cell's leakage in pW; None for any other group."""
        path = self.path
        if group.group_name != "cell":
            return no_nested_leakage(group, path, f"{group.group_name} {group.args}")
        if len(group.args) != 1 or not text(group.args[0]):
            raise ReadError(path, 0, f"cell group with arguments {group.args}")
        name = text(group.args[0])
        # Total, then each state
        total = one(group, "cell_leakage_power", path, f"cell {name}", required=False)
        if total is not None:
            total = number(total, path, f"cell {name} cell_leakage_power") * unit
        entries = []
        for sub in group.groups:
            no_nested_leakage(sub, path, f"cell {name}")
            if sub.group_name == "leakage_power":
                where = f"cell {name} leakage_power {len(entries) + 1}"
                value = number(one(sub, "value", path, where), path, f"{where} value") * unit
                when = one(sub, "when", path, where, required=False)
                entries.append((None if when is None else text(when), value))
        return Cell(name, total, entries)

    def table(self, cell, pin, related, name):
        """index_1, index_2 and values of the timing table name of pin from related."""
        where = f"cell {cell} pin {pin} {name} from {related}"
        tables = [table for c in self.library.groups if named(c, "cell", cell)
                  for p in c.groups if named(p, "pin", pin)
                  for t in p.groups if t.group_name == "timing"
                  and list(map(text, t.get_attributes("related_pin"))) == [related]
                  for table in t.groups if table.group_name == name]
        if len(tables) != 1:
            raise ReadError(self.path, 0, f"{where}: {len(tables)} tables, not one")
        # Rising axes, then values
        axes = []
        for key in ("index_1", "index_2"):
            axis = numbers(one(tables[0], key, self.path, where)[0], self.path, f"{where} {key}")
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ReadError(self.path, 0, f"{where}: {key} is not rising")
            axes.append(axis)
        values = [numbers(row, self.path, f"{where} values")
                  for row in one(tables[0], "values", self.path, where)]
        if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
            raise ReadError(self.path, 0, f"{where}: values are not {len(axes[0])} x "
                                          f"{len(axes[1])}")
        return axes[0], axes[1], values

    def off_corner(self, corner):
        """Why the nominal voltage or temperature is not corner's, or None."""
        if (abs(self.voltage - corner.vdd) <= NOMINAL_TOLERANCE
                and abs(self.temperature - corner.temp) <= NOMINAL_TOLERANCE):
            return None
        return (f"nom_voltage {self.voltage:g}, nom_temperature {self.temperature:g} are not "
                f"corner {corner.name}'s {corner.vdd:g} V, {corner.temp:g} C")


# --- Corners -------------------------------------------------------------

def read_corners(path):
    """The [[corner]] tables of the specification's limits file."""
    try:
        with open(path, "rb") as file:
            tables = tomllib.load(file).get("corner")
    except OSError as err:
        raise ReadError(path, 0, f"limits: can't read ({err.__class__.__name__})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ReadError(path, 0, f"limits: {err}") from None
    if not isinstance(tables, list) or not tables:
        raise ReadError(path, 0, "no [[corner]]")
    # Each corner's fields
    corners = []
    for table in tables:
        table = table if isinstance(table, dict) else {}
        name, process, libs = (table.get(key) for key in ("name", "process", "lib"))
        if not (isinstance(name, str) and isinstance(process, str) and isinstance(libs, list)
                and libs and all(isinstance(x, str) for x in libs)):
            raise ReadError(path, 0, f"corner {name}: name, process or lib list not read")
        vdd, temp = (number(table.get(key), path, f"corner {name} {key}", finite=True)
                     for key in ("vdd", "temp"))
        wires = {key: str(table[key]) for key in ("res", "cap") if key in table}
        corners.append(Corner(name, process, vdd, temp, libs, wires))
    if len({c.name for c in corners}) != len(corners):
        raise ReadError(path, 0, "a corner name given twice")
    return corners


def corner_of(path, corners, limits):
    """The one corner whose lib list names a file of path's name."""
    base = os.path.basename(path)
    match = [c for c in corners if base in (os.path.basename(x) for x in c.libs)]
    if len(match) != 1:
        raise ReadError(path, 0, f"no single corner of {limits} lists a Liberty named {base}")
    return match[0]


# --- Verilog and input states --------------------------------------------

def verilog_inputs(path, cell):
    """The scalar input pins of module cell, in declaration order."""
    # One module, comments dropped
    source = re.sub(r"/\*.*?\*/|//[^\n]*", " ", read_text(path, "Verilog"), flags=re.S)
    modules = re.findall(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)", source)
    if modules != [cell]:
        raise ReadError(path, 0, f"expected one module {cell}, found {modules}")
    if re.search(r"\binout\b", source):
        raise ReadError(path, 0, "inout pin: not a leakage state input")
    # Scalar inputs, each once
    inputs = []
    for declaration in re.findall(r"\binput\b([^;)]*)", source):
        declaration = re.split(r"\b(?:output|inout)\b", declaration)[0]
        if "[" in declaration:
            raise ReadError(path, 0, f"bus input ({declaration.strip()}): not supported")
        declaration = re.sub(r"\b(?:wire|reg|logic)\b", " ", declaration)
        for name in filter(None, (s.strip() for s in declaration.split(","))):
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise ReadError(path, 0, f"input \"{name}\" not read")
            if name in inputs:
                raise ReadError(path, 0, f"input {name} declared twice")
            inputs.append(name)
    return inputs


def all_states(inputs):
    """Every input state, e.g. !A&!B, !A&B, A&!B, A&B."""
    count = len(inputs)
    return ["&".join(("" if (k >> (count - 1 - i)) & 1 else "!") + pin
                     for i, pin in enumerate(inputs)) for k in range(1 << count)]


def parse_state(when, inputs):
    """The state of a when product ("B & !A", "A' * B", "!A B") as all_states spells it."""
    assigned = {}
    # Split at &, * or white space between pins: Liberty reads each as AND
    for term in re.split(r"\s*[&*]\s*|(?<![!\s])\s+(?=[!A-Za-z_])", when.strip()):
        match = re.fullmatch(r"(!*)\s*([A-Za-z_][A-Za-z0-9_]*)('*)", term)
        if not match:
            raise WhenError(f"\"{when}\" is not a product of input literals")
        bangs, pin, primes = match.groups()
        if pin not in inputs:
            raise WhenError(f"pin {pin} is no input")
        if pin in assigned:
            raise WhenError(f"pin {pin} appears twice")
        assigned[pin] = (len(bangs) + len(primes) + 1) % 2
    # Every input assigned
    missing = [pin for pin in inputs if pin not in assigned]
    if missing:
        raise WhenError(f"not a full state: no {', '.join(missing)}")
    return "&".join(("" if assigned[pin] else "!") + pin for pin in inputs)
