# ==========================================================================
# netcap.py  extracted capacitance of the core's differential nets
# ==========================================================================

import argparse
import math
import re
import sys
from pathlib import Path

PAIRS  = (("g", "gp", "gn"), ("s", "sp", "sn"), ("d", "dp", "dn"), ("x1", "x1p", "x1n"))
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def spice_value(text, where):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 3meg)."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match[1]) * SCALE.get(match[2], 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{where}: '{text}' is not finite")
    return value


def statements(path):
    """Lines of the netlist with comments dropped and '+' continuations joined."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error

    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: line {line_number} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((line_number, line))
    return joined


def capacitors(path, cell):
    """(name, node, node, farads) of every capacitor directly inside .subckt cell."""
    found = []
    inside = False
    depth = 0
    seen = False
    for line_number, line in statements(path):
        fields = line.lower().split()
        where = f"{path}: line {line_number}"
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if inside:
                depth += 1
            elif fields[1] == cell:
                if seen:
                    raise NetlistError(f"{where}: {cell} is defined twice")
                inside = seen = True
            continue
        if fields[0] == ".ends":
            if inside and depth:
                depth -= 1
            elif inside:
                inside = False
            continue
        if not inside or depth or not fields[0].startswith("c"):
            continue

        if len(fields) < 4:
            raise NetlistError(f"{where}: capacitor {fields[0]} has no value")
        _, node_a, node_b, value, *rest = fields
        farads = spice_value(value, where)
        for parameter in rest:
            key, _, setting = parameter.partition("=")
            if key == "m":
                farads *= spice_value(setting, where)
        if farads < 0:
            raise NetlistError(f"{where}: capacitor {fields[0]} is negative")
        found.append((fields[0], node_a, node_b, farads))

    if not seen:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not found:
        raise NetlistError(f"{path}: {cell} holds no capacitor")
    return found


def net_totals(found):
    """Every capacitor counts on each of its two nets, a coupling one on both."""
    totals = {}
    for _, node_a, node_b, farads in found:
        if node_a == node_b:
            continue
        for node in (node_a, node_b):
            totals[node] = totals.get(node, 0.0) + farads
    return totals


def couplings(found):
    """Coupling capacitance between each two distinct nets, either order."""
    between = {}
    for _, node_a, node_b, farads in found:
        if node_a != node_b:
            key = frozenset((node_a, node_b))
            between[key] = between.get(key, 0.0) + farads
    return between


def mirrored_couplings(between):
    """Each coupling between two of the pairs beside its mirror image, with p
    and n swapped. kind is cross for nets of opposite halves and same for two
    nets of one half."""
    for index, (tag_a, positive_a, negative_a) in enumerate(PAIRS):
        for tag_b, positive_b, negative_b in PAIRS[index + 1:]:
            for kind, first, second in (
                    ("cross", (positive_a, negative_b), (negative_a, positive_b)),
                    ("same", (positive_a, positive_b), (negative_a, negative_b))):
                yield (tag_a, tag_b, kind, first, second,
                       between.get(frozenset(first), 0.0),
                       between.get(frozenset(second), 0.0))


def shared_couplings(between):
    """Each half net against every net outside the pairs, beside its mirror."""
    halves = {net for _, positive, negative in PAIRS for net in (positive, negative)}
    shared = sorted({net for key in between for net in key} - halves)
    for _, positive, negative in PAIRS:
        for net in shared:
            yield (between.get(frozenset((positive, net)), 0.0),
                   between.get(frozenset((negative, net)), 0.0))


def rule_ratio(farads, mirror):
    """Difference of a mirrored pair over its allowance, the larger of 10 %
    of the larger value and 0.5 fF. At most 1 meets the rule."""
    allowance = max(0.1 * max(farads, mirror), 0.5e-15)
    return abs(farads - mirror) / allowance


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance of the core's net pairs.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args(argv)

    found = capacitors(args.netlist, args.cell.lower())
    totals = net_totals(found)
    lines = []
    for tag, positive, negative in PAIRS:
        for net in (positive, negative):
            if totals.get(net, 0.0) <= 0:
                raise NetlistError(f"{args.netlist}: no capacitance on {net}")
        high = max(totals[positive], totals[negative])
        low = min(totals[positive], totals[negative])
        lines += [f"cap_{positive}_ff = {1e15 * totals[positive]:.4f}",
                  f"cap_{negative}_ff = {1e15 * totals[negative]:.4f}",
                  f"cap_{tag}_diff_pct = {100 * (high - low) / low:.4f}"]

    # mirrored couplings
    between = couplings(found)
    worst = 0.0
    for tag_a, tag_b, kind, first, second, farads, mirror in mirrored_couplings(between):
        lines += [f"cc_{first[0]}_{first[1]}_ff = {1e15 * farads:.4f}",
                  f"cc_{second[0]}_{second[1]}_ff = {1e15 * mirror:.4f}",
                  f"cc_{tag_a}_{tag_b}_{kind}_diff_ff = {1e15 * (farads - mirror):.4f}"]
        worst = max(worst, rule_ratio(farads, mirror))
    shared_worst = max((rule_ratio(*pair) for pair in shared_couplings(between)), default=0.0)
    lines += [f"cc_worst_ratio = {worst:.4f}",
              f"cc_shared_worst_ratio = {shared_worst:.4f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"netcap.py: {error}", file=sys.stderr)
        sys.exit(2)
