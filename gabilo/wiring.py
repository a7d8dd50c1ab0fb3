"""Wiring capacitance of the ring nodes in an extracted netlist"""

import re
import sys

NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
PLATES = ("plate", "bx")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpa]?)(f?)$", re.IGNORECASE)


class WiringError(Exception):
    pass


def farads_to_ff(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if value < 0:
        raise WiringError(f"negative capacitance {text!r}")
    return value


def read_caps(path):
    """Return {net: {other net: fF}} from the C lines of a SPICE netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from error
    caps = {}
    found = False
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: expected 'Cname a b value', got {line!r}")
        _, a, b, text = fields
        value = farads_to_ff(text)
        found = True
        for net, other in ((a, b), (b, a)):
            caps.setdefault(net, {})
            caps[net][other] = caps[net].get(other, 0.0) + value
    if not found:
        raise WiringError(f"{path} holds no capacitor")
    return caps


def node_wiring(caps, node):
    """Split a ring node's wiring into its own bank plates, the rails, other ring nodes and the rest."""
    if node not in caps:
        raise WiringError(f"node {node} has no extracted capacitance")
    parts = {"plates": 0.0, "vss": 0.0, "vdda": 0.0, "nodes": 0.0, "other": 0.0}
    for other, value in caps[node].items():
        if any(other.startswith(f"{prefix}_{node}_") for prefix in PLATES):
            parts["plates"] += value
        elif other in ("vss", "vdda"):
            parts[other] += value
        elif other in NODES:
            parts["nodes"] += value
        else:
            parts["other"] += value
    parts["total"] = sum(parts.values())
    return parts


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python -m gabilo.wiring EXTRACTED.spice")
    print(f"wiring: reading {argv[1]}")
    try:
        caps = read_caps(argv[1])
        table = {node: node_wiring(caps, node) for node in NODES}
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    print("| node | total fF | own plates | vss | vdda | other nodes | other nets |")
    print("|---|---|---|---|---|---|---|")
    for node, parts in table.items():
        print(f"| {node} | {parts['total']:.2f} | {parts['plates']:.2f} | {parts['vss']:.2f} | "
              f"{parts['vdda']:.2f} | {parts['nodes']:.2f} | {parts['other']:.2f} |")
    for node, parts in table.items():
        print(f"wiring_{node}_ff = {parts['total']:.3f}")
        print(f"wiring_{node}_without_plates_ff = {parts['total'] - parts['plates']:.3f}")


if __name__ == "__main__":
    main(sys.argv)
