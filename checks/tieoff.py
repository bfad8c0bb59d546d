#!/usr/bin/env python3
# ==========================================================================
# tieoff.py   MOS gates and bodies of extracted netlists
# ==========================================================================

import argparse
import re
import sys

# Check gates here: signoff leaves them out ("Not checked: ... gates that float in the
# schematic too", `signoff help drawn`).

DESCRIPTION = ("Tie-off check of extracted SPICE netlists (flat, one .subckt each). Fails on a "
               "MOS gate on a power or ground net; on a gate net that, joined through R, kit "
               "resistors and ntap1, ptap1 ties, reaches no MOS source or drain and no port; and "
               "with --tied, on a MOS body off its rail (nmos: ground, pmos: power). Exit 0 when "
               "all pass, 1 on any finding, 2 when an input can't be read.")

# --- Kit models -----------------------------------------------------------
# MOS models and their kind
MOS = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
# Count ties and resistors as wires, joining a well to its rail or a resistor's two ends;
# antenna diodes are neither a wire nor a driver. Each entry: kind, allowed node counts.
OTHER = {"ntap1":    ("wire", (2,)),   "ptap1":     ("wire", (2,)),   "rsil": ("wire", (2, 3)),
         "dantenna": ("diode", (2,)),  "dpantenna": ("diode", (2,)),  "rppd": ("wire", (2, 3)),
         "rhigh":    ("wire", (2, 3))}

# Magic node names (w_n48_504#, bus[3])
NODE = re.compile(r"^[A-Za-z0-9_#/.\[\]<>:!-]+$")


# --- Reading --------------------------------------------------------------
class ReadError(Exception):
    """The netlist can't be read: the check must not pass or skip it."""

    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}" if line else f"{path}: {msg}")


class Subckt:
    def __init__(self, name, ports, path, line):
        self.name, self.ports, self.path, self.line = name, ports, path, line
        self.mos = []    # (instance, model, kind, d, g, s, b)
        self.wires = []  # joined node pairs


def logical_lines(text, path):
    """Yield (line number, tokens) with comments dropped and + continuations joined."""
    out = []  # [line number, text]
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        # Drop a $ token onward, an inline comment (Magic: "C16 a sub 0.27f $ **FLOATING")
        line = re.sub(r"(^|\s)\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ReadError(path, n, "continuation line with nothing to continue")
            out[-1][1] += " " + line[1:]
        else:
            out.append([n, line])
    for n, line in out:
        # One token per parameter
        yield n, re.sub(r"\s*=\s*", "=", line).split()


def parse(text, path="<text>"):
    """Return the subckts of a netlist text; raise ReadError on anything not understood."""
    if not text.strip():
        raise ReadError(path, 1, "empty file")
    subckts, cur, last = [], None, 1
    for n, tok in logical_lines(text, path):
        last = n
        head = tok[0].lower()
        if head == ".end":
            break
        # .subckt and .ends
        if head == ".subckt":
            if cur:
                raise ReadError(path, n, f".subckt inside .subckt {cur.name} (no .ends)")
            if len(tok) < 2:
                raise ReadError(path, n, ".subckt without a name")
            # Ports, without parameters
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            nodes(ports, path, n)
            cur = Subckt(tok[1], ports, path, n)
            continue
        if head == ".ends":
            if not cur:
                raise ReadError(path, n, ".ends without .subckt")
            if len(tok) > 1 and tok[1].lower() != cur.name.lower():
                raise ReadError(path, n, f".ends {tok[1]} closes .subckt {cur.name}")
            subckts.append(cur)
            cur = None
            continue
        # Element lines
        if head[0] not in "cdrmx":
            raise ReadError(path, n, f"unparsed line: {' '.join(tok)[:60]}")
        if not cur:
            raise ReadError(path, n, f"element {tok[0]} outside a .subckt")
        element(cur, tok, path, n)
    if cur:
        raise ReadError(path, cur.line, f".subckt {cur.name} has no .ends")
    if not subckts:
        raise ReadError(path, last, "no .subckt in the file")
    return subckts


def read(path):
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as err:
        raise ReadError(path, None, f"cannot read: {err.strerror}")
    try:
        return parse(data.decode("utf-8"), path)
    except UnicodeDecodeError as err:
        raise ReadError(path, data[:err.start].count(b"\n") + 1, "not a text file")


def nodes(names, path, n):
    for name in names:
        if not NODE.match(name):
            raise ReadError(path, n, f"not a node name: {name!r}")
    return names


def element(cur, tok, path, n):
    """Add one C, R, D, M or X line to the subckt."""
    kind = tok[0][0].lower()
    pos = [t for t in tok[1:] if "=" not in t]  # nodes, then value or model
    if kind in "cd":
        # Read C and D for their syntax only: neither joins nor drives a net
        if len(pos) < 3:
            raise ReadError(path, n, f"{tok[0]}: needs two nodes and a value or model")
        nodes(pos[:2], path, n)
    elif kind == "r":
        if len(pos) < 2:
            raise ReadError(path, n, f"{tok[0]}: an R needs two nodes")
        cur.wires.append(tuple(nodes(pos[:2], path, n)))
    else:  # M or X
        if len(pos) < 2:
            raise ReadError(path, n, f"{tok[0]}: no nodes and model")
        model, ns = pos[-1], nodes(pos[:-1], path, n)
        m = model.lower()
        if m in MOS:
            if len(ns) != 4:
                raise ReadError(path, n, f"{tok[0]} {model}: {len(ns)} nodes, "
                                         "a MOS has 4 (d g s b)")
            cur.mos.append((tok[0], model, MOS[m], *ns))
        elif kind == "x" and m in OTHER:
            what, counts = OTHER[m]
            if len(ns) not in counts:
                raise ReadError(path, n, f"{tok[0]} {model}: {len(ns)} nodes, "
                                         f"not {' or '.join(map(str, counts))}")
            if what == "wire":
                cur.wires.append((ns[0], ns[1]))
        else:
            raise ReadError(path, n, f"{tok[0]}: unknown model {model}")


# --- Check ----------------------------------------------------------------
def check(sub, power=("VDD",), ground=("VSS",), tied=False):
    """Return the findings of one subckt as strings "INSTANCE MODEL what is wrong"."""
    parent = {}
    # Join nets case-insensitively: SPICE reads VDD and vdd as one net
    def find(a):
        a = a.lower()
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    # Joined nets
    for a, b in sub.wires:
        parent[find(a)] = find(b)

    def rail(node, names):  # first rail on node's net
        return next((r for r in names if find(r) == find(node)), None)

    def net(node, r):
        return r if node.lower() == r.lower() else f"{node} (joined to {r})"

    # Sources, drains and ports
    driven = {find(x) for m in sub.mos for x in (m[3], m[5])} | {find(p) for p in sub.ports}
    # Each MOS gate and body
    found = []
    for inst, model, kind, d, g, s, b in sub.mos:
        who = f"{inst} {model}"
        r = rail(g, list(power) + list(ground))
        if r:
            found.append(f"{who} gate on {net(g, r)}")
        elif find(g) not in driven:
            found.append(f"{who} gate net {g} has no driver and is no port")
        if not tied:
            continue
        # Body rail
        want, wrong = (ground, power) if kind == "n" else (power, ground)
        bad = rail(b, wrong)
        if bad:
            need = ("an nmos body must reach a ground" if kind == "n"
                    else "a pmos body must reach a power")
            found.append(f"{who} body on {net(b, bad)}: {need} net")
        elif not rail(b, want):
            found.append(f"{who} body on {b} reaches no rail")
    return found


# --- Command line ---------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description=DESCRIPTION)
    ap.add_argument("--tied", action="store_true",
                    help="also check that every MOS body reaches its rail (blocks, arrays)")
    for option, default in (("--power", "VDD"), ("--ground", "VSS")):
        ap.add_argument(option, action="append", metavar="NAME",
                        help=f"a {option[2:]} net name (repeatable; default {default})")
    ap.add_argument("netlist", nargs="+")
    args = ap.parse_args(argv)
    power, ground = args.power or ["VDD"], args.ground or ["VSS"]

    # Read every input first: a run with an unreadable input prints no ok line
    subckts, errors = [], []
    for path in args.netlist:
        try:
            subckts += read(path)
        except ReadError as err:
            errors.append(err)
    if errors:
        print("\n".join(f"tieoff: ERROR {err}" for err in errors), file=sys.stderr)
        return 2

    # Judge each subckt
    failed = False
    for sub in subckts:
        found = check(sub, power, ground, args.tied)
        failed = failed or bool(found)
        for line in found:
            print(f"tieoff: FAIL {sub.name}: {line}")
        if not found:
            empty = ": no MOS to check" if not sub.mos else ""
            print(f"tieoff: ok {sub.name} ({len(sub.mos)} MOS{empty})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
