"""An extracted netlist in the form that the long transients simulate.

Magic gives every drawn unit of a common-centroid array as a device of its
own, and every dummy too. This writes the same subcircuit with the units
that share all four nets and their size merged into one device of as many
fingers, and with the dummies whose four terminals sit on one net left out.
With ``--series``, a resistor drawn as a chain of segments becomes one
resistor: the inner nodes of a chain go, the chain's length is the sum of its
segments', and every capacitance at an inner node moves to the chain's two
ends in proportion to where the node sits. The contact heads at the joins are
left out, as the schematic's single resistor has none. With ``--lump``, coupling capacitances below 0.1 fF go to ground on both
of their nets, except where a net named by ``--keep`` takes part, and each
net's capacitances to ground are summed into one. Every other line is kept as
it is.
"""

import argparse
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}

RESISTOR_MODELS = {"rhigh", "rppd", "rsil"}
SUMMED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def parse_params(words, line):
    params = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word!r} in {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    return params


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = parse_params(words[6:], line)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in {line!r}")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def merge(text):
    """The netlist with parallel units merged and shorted dummies dropped."""
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source == bulk:
            continue
        params = device["params"]

        # a unit drawn the other way round has its drain and source swapped
        if source < drain:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in params and b in params:
                    params[a], params[b] = params[b], params[a]
        key = (device["model"], drain, gate, source, bulk, value(params["l"]),
               value(params["w"]) / value(params.get("ng", "1")))
        if key not in groups:
            groups[key] = {"device": device, "line": line, "nets": [drain, gate, source, bulk], "count": 0,
                           "sums": {k: 0.0 for k in ("w",) + SUMMED}, "fingers": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["fingers"] += int(round(value(params.get("ng", "1"))))
        for name in ("w",) + SUMMED:
            if name in params:
                group["sums"][name] += value(params[name])

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        if group["count"] == 1:
            lines.append(group["line"])
            continue
        device = group["device"]
        params = OrderedDict(device["params"])
        params["w"] = f"{group['sums']['w']:.6g}"
        for name in SUMMED:
            if name in params:
                params[name] = f"{group['sums'][name]:.6g}"
        if group["fingers"] > 1:
            params["ng"] = str(group["fingers"])
        words = [device["name"], *group["nets"], device["model"]]
        words += [f"{k}={v}" for k, v in params.items()]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def parse_capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise ValueError(f"not a capacitor: {line!r}")
    return words[1], words[2], value(words[3])


def lump(text, keep=(), ground="vss", threshold=0.1e-15):
    """The netlist with small couplings moved to ground and each net's ground capacitance in one line."""
    out, to_ground, couplings, first = [], OrderedDict(), OrderedDict(), None
    for line in logical_lines(text):
        if line[:1] not in "Cc":
            out.append(line)
            continue
        a, b, farads = parse_capacitor(line)
        if farads < 0:
            raise ValueError(f"negative capacitance: {line!r}")
        if first is None:
            first = len(out)
        if a == b:
            continue
        if ground in (a, b):
            net = b if a == ground else a
            to_ground[net] = to_ground.get(net, 0.0) + farads
        else:
            pair = tuple(sorted((a, b)))
            if pair not in couplings:
                couplings[pair] = [line, 0.0, 0]
            couplings[pair][1] += farads
            couplings[pair][2] += 1
    if first is None:
        return "\n".join(out) + "\n"

    # parallel couplings between one pair of nets count as one
    kept = []
    for (a, b), (line, farads, count) in couplings.items():
        if farads < threshold and a not in keep and b not in keep:
            for net in (a, b):
                to_ground[net] = to_ground.get(net, 0.0) + farads
        elif count == 1:
            kept.append(line)
        else:
            kept.append(f"Cc{len(kept)} {a} {b} {farads:.6g}")
    summed = [f"Cg{index} {net} {ground} {farads:.6g}" for index, (net, farads) in enumerate(to_ground.items())]
    return "\n".join(out[:first] + summed + kept + out[first:]) + "\n"


def parse_resistor(line):
    words = line.split()
    if len(words) < 5 or words[4] not in RESISTOR_MODELS:
        return None
    params = parse_params(words[5:], line)
    if value(params.get("b", "0")) != 0 or "l" not in params or "w" not in params:
        raise ValueError(f"not a straight segment with l and w: {line!r}")
    return {"name": words[0], "ends": words[1:3], "bulk": words[3], "model": words[4], "params": params}


def series(text):
    """The netlist with each chain of resistor segments as one resistor."""
    lines = logical_lines(text)
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    resistors, uses = {}, {}
    for index, line in enumerate(lines):
        if line[:1] not in "Xx":
            continue
        resistor = parse_resistor(line)
        if resistor is not None and resistor["ends"][0] == resistor["ends"][1] == resistor["bulk"]:
            resistors[index] = None
            continue
        if resistor is not None:
            resistors[index] = resistor
            for end in resistor["ends"]:
                uses.setdefault(end, []).append(index)
            uses.setdefault(resistor["bulk"], []).append(None)
        else:
            for net in line.split()[1:]:
                if "=" not in net:
                    uses.setdefault(net, []).append(None)

    # an inner node joins two segments of one kind and nothing but capacitors
    def inner(net):
        users = uses.get(net, [])
        if net in ports or len(users) != 2 or None in users or users[0] == users[1]:
            return False
        a, b = (resistors[k] for k in users)
        return (a["model"], a["bulk"], value(a["params"]["w"])) == (b["model"], b["bulk"], value(b["params"]["w"]))

    dummies = [index for index, resistor in resistors.items() if resistor is None]
    for index in dummies:
        del resistors[index]
    chains, seen = [], set()
    for index, resistor in resistors.items():
        if index in seen or all(inner(end) for end in resistor["ends"]):
            continue
        chain, nodes, current = [index], [], index
        seen.add(index)
        net = next((end for end in resistor["ends"] if inner(end)), None)
        start = resistor["ends"][1] if net == resistor["ends"][0] else resistor["ends"][0]
        while net is not None:
            nodes.append(net)
            current = next(k for k in uses[net] if k != current)
            chain.append(current)
            seen.add(current)
            ends = resistors[current]["ends"]
            other = ends[1] if ends[0] == net else ends[0]
            net = other if inner(other) else None
        chains.append((chain, nodes, start, other if nodes else resistor["ends"][1]))

    replaced, moved = {index: None for index in dummies}, {}
    for chain, nodes, start, end in chains:
        if not nodes:
            continue
        first = resistors[chain[0]]
        length = sum(value(resistors[k]["params"]["l"]) for k in chain)
        params = OrderedDict(first["params"])
        params["l"] = f"{length * 1e6:.6g}u"
        words = [first["name"], start, end, first["bulk"], first["model"]] + [f"{k}={v}" for k, v in params.items()]
        replaced[chain[0]] = " ".join(words)
        for k in chain[1:]:
            replaced[k] = None
        for position, net in enumerate(nodes, start=1):
            moved[net] = (start, end, position / len(chain))

    out = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                out.append(replaced[index])
            continue
        if line[:1] in "Cc" and moved.keys() & set(line.split()[1:3]):
            name, a, b, farads = line.split()[0], *parse_capacitor(line)
            pieces = [([a, b], farads)]
            for side in (0, 1):
                split = []
                for nets, part in pieces:
                    if nets[side] in moved:
                        low, high, share = moved[nets[side]]
                        split.append((nets[:side] + [low] + nets[side + 1:], part * (1 - share)))
                        split.append((nets[:side] + [high] + nets[side + 1:], part * share))
                    else:
                        split.append((nets, part))
                pieces = split
            for k, (nets, part) in enumerate(pieces):
                if part > 0 and nets[0] != nets[1]:
                    out.append(f"{name}s{k} {nets[0]} {nets[1]} {part:.6g}")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--series", action="store_true", help="join chains of resistor segments")
    parser.add_argument("--lump", action="store_true", help="move small couplings to ground")
    parser.add_argument("--keep", nargs="*", default=[], help="nets whose couplings all stay")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise ValueError(f"{args.netlist}: no subcircuit")
        merged = merge(text)
        if args.series:
            merged = series(merged)
        if args.lump:
            merged = lump(merged, keep=set(args.keep))
    except (OSError, ValueError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
