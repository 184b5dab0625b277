import argparse
import re
import sys

from .wave import MeasError, figure, read_lines, run_cli

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale and a farad unit ('3f' is femto); anything else is garbled
_VALUE_RE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)
_NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# element letter -> number of nodes (X: all but the last plain token)
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2,
         "m": 4, "q": 3, "j": 3, "b": 2, "s": 4, "w": 2, "k": 0}


def spice_value(text):
    """A SPICE number with its scale suffix, in SI units."""
    m = _VALUE_RE.fullmatch(text.strip())
    if not m:
        raise MeasError(f"not a SPICE number: '{text}'")
    num, scale, _ = m.groups()
    value = float(num) * SCALE[scale.lower()] if scale else float(num)
    if value != value or abs(value) == float("inf"):
        raise MeasError(f"not a finite number: '{text}'")
    return value


def logical_lines(path):
    """(line number, text) of each statement, continuations joined and
    comments dropped."""
    raw = read_lines(path)
    lines = []
    for n, s in enumerate(raw, 1):
        s = re.split(r";|\s\$\s", s, maxsplit=1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not lines:
                raise MeasError(f"{path}:{n}: continuation line with nothing before it")
            lines[-1][1] += " " + s.lstrip()[1:]
        else:
            lines.append([n, s.strip()])
    return lines


def read_netlist(path, cell=None):
    """(capacitors, nets): capacitors as (net1, net2, farads, line number),
    nets the set of every node named in the statements read; names
    lower-cased."""
    caps, nets = [], set()
    inside = cell is None
    found = False
    depth = 0
    for n, s in logical_lines(path):
        words = s.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasError(f"{path}:{n}: .subckt without a name")
            depth += 1
            if cell is not None and depth == 1 and words[1].lower() == cell.lower():
                inside = found = True
            if inside:
                nets.update(w.lower() for w in words[2:] if "=" not in w)
            continue
        if head == ".ends":
            depth -= 1
            if cell is not None and depth == 0:
                inside = False
            continue
        if head.startswith(".") or not inside:
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        kind = head[0]
        if kind == "x":
            nets.update(w.lower() for w in plain[:-1])
            continue
        count = NODES.get(kind, 2)
        if len(plain) < count:
            raise MeasError(f"{path}:{n}: '{words[0]}' has fewer than {count} nodes")
        nets.update(w.lower() for w in plain[:count])
        if kind != "c":
            continue
        if len(plain) >= 3:
            value = spice_value(plain[2])
        elif "c" in params:
            value = spice_value(params["c"])
        else:
            raise MeasError(f"{path}:{n}: capacitor '{words[0]}' has no value")
        value *= spice_value(params.get("m", "1"))
        caps.append((plain[0].lower(), plain[1].lower(), value, n))
    if cell is not None and not found:
        raise MeasError(f"{path}: no subcircuit '{cell}'")
    if depth != 0:
        raise MeasError(f"{path}: .subckt and .ends do not pair up")
    if not nets:
        raise MeasError(f"{path}: no elements")
    return caps, nets


def parse_pair(text):
    """'NAME:A1,A2:B1,B2' -> (name, {a1, a2}, {b1, b2}), names lower-cased."""
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasError(f"pair '{text}' is not NAME:NETS:NETS")
    name, a, b = (p.strip() for p in parts)
    if not _NAME_RE.fullmatch(name):
        raise MeasError(f"pair '{text}': '{name}' is not a figure name")
    groups = []
    for g in (a, b):
        nets = [w.strip().lower() for w in g.split(",")]
        if not all(nets):
            raise MeasError(f"pair '{text}': an empty net name")
        groups.append(set(nets))
    if groups[0] & groups[1]:
        raise MeasError(f"pair '{text}': {sorted(groups[0] & groups[1])[0]} is in both groups")
    return name, groups[0], groups[1]


def parse_less(text):
    """'NAME:C1,C2:D1,D2:FRACTION' -> (name, {c1, c2}, {d1, d2}, fraction)."""
    head, sep, fraction = text.rpartition(":")
    if not sep:
        raise MeasError(f"less '{text}' is not NAME:NETS:NETS:FRACTION")
    try:
        value = float(fraction)
    except ValueError:
        raise MeasError(f"less '{text}': '{fraction}' is not a fraction") from None
    if not 0 < value <= 1:
        raise MeasError(f"less '{text}': the fraction must lie in (0, 1]")
    name, a, b = parse_pair(head)
    return name, a, b, value


def coupling(caps, group_a, group_b):
    """Sum of the capacitors from group A to group B, in farads."""
    return sum(c for n1, n2, c, _ in caps
               if (n1 in group_a and n2 in group_b) or (n1 in group_b and n2 in group_a))


def _body(argv):
    p = argparse.ArgumentParser(
        prog="scampmeas.coupling",
        description="Capacitance between groups of nets of a SPICE netlist, in fF.",
        epilog="Only C elements count (Cname n1 n2 value, or c=value, with an optional m=). "
               "Kit devices such as a cap_cmim are X lines and do not count. Net names match "
               "case-insensitively, and a net of a pair that the netlist (or the cell) does not "
               "hold is an error.")
    p.add_argument("netlist", help="SPICE netlist, usually an extracted one")
    p.add_argument("--pair", action="append", required=True, metavar="NAME:A1,A2:B1,B2",
                   help="prints NAME_ff, the sum of every capacitor with one end in group A and "
                        "the other in group B")
    p.add_argument("--cell", help="read only this subcircuit (default: the whole file, which suits "
                                  "the flat netlist of one cell)")
    p.add_argument("--less", action="append", default=[], metavar="NAME:C1,C2:D1,D2:FRACTION",
                   help="take FRACTION of the sum between groups C and D off pair NAME; with the "
                        "ratio of two capacitor groups as FRACTION, what the units of the smaller "
                        "group share alike with the larger one is left out")

    def fail(msg):
        raise MeasError(msg)

    p.error = fail
    a = p.parse_args(argv)
    pairs = [parse_pair(s) for s in a.pair]
    names = [name for name, _, _ in pairs]
    if len(set(names)) != len(names):
        raise MeasError("two pairs have the same name")
    less = {}
    for text in a.less:
        name, gc, gd, fraction = parse_less(text)
        if name not in names:
            raise MeasError(f"less '{text}': no pair {name}")
        if name in less:
            raise MeasError(f"pair {name} has two --less")
        less[name] = (gc, gd, fraction)
    caps, nets = read_netlist(a.netlist, a.cell)
    where = f"subcircuit {a.cell} of {a.netlist}" if a.cell else a.netlist
    out = []
    for name, ga, gb in pairs:
        groups = [ga, gb, *less.get(name, ((), ()))[:2]]
        missing = sorted(set().union(*groups) - nets)
        if missing:
            raise MeasError(f"pair {name}: no net {', '.join(missing)} in {where}")
        value = coupling(caps, ga, gb)
        if name in less:
            gc, gd, fraction = less[name]
            value -= fraction * coupling(caps, gc, gd)
        out.append(figure(f"{name}_ff", value * 1e15))
    return out


def main(argv=None):
    return run_cli("scampmeas.coupling", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
