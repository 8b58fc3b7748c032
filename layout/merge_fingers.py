"""Fingers that Magic extracts as separate MOS devices, merged back into one instance each, and
the bias dividers' strings of resistor units joined between their taps."""

import argparse
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from vcomodel.netlist import NetlistError, number as spice_number  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")


def parse_device(line):
    """Name, nets, model and parameters of an X line that instantiates a kit MOS."""
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = spice_number(value)
            except ValueError as error:
                raise NetlistError(f"unreadable parameter {word!r} in: {line}") from error
        else:
            positional.append(word)
    if len(positional) != 5:
        raise NetlistError(f"a MOS line needs four nets and a model: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS line without {key}: {line}")
    return words[0], positional[:4], positional[4], params


def merge(lines):
    """The netlist lines with parallel MOS fingers merged; returns (lines, fingers, devices)."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any(MOS.match(word) for word in words[1:]):
            name, nets, model, params = parse_device(line)
            drain, gate, source, body = nets
            key = (model, gate, body, tuple(sorted((drain, source))), round(params["l"], 4))
            if key not in groups:
                groups[key] = {"name": name, "nets": nets, "model": model, "l": params["l"],
                               "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                out.append(key)
            group = groups[key]
            same_way = (drain, source) == (group["nets"][0], group["nets"][2])
            group["w"] += params["w"]
            group["nf"] += int(round(params.get("nf", 1)))
            for near, far in (("ad", "as"), ("pd", "ps")):
                group[near] += params.get(near if same_way else far, 0.0)
                group[far] += params.get(far if same_way else near, 0.0)
            fingers += 1
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            text.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                        f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']} "
                        f"ad={group['ad']:.6g} as={group['as']:.6g} "
                        f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
        else:
            text.append(item)
    return text, fingers, len(order)


def join_strings(lines, radio=("TANKP", "TANKN")):
    """The netlist lines with each run of identical resistor units in series joined into one
    resistor of their summed length; returns (lines, units, resistors).

    An inner net of a run touches two units of the run and no other device, and no capacitor
    joins it to a net in radio. Each capacitor on an inner net goes to the run's two ends in
    proportion to its place along the run, and capacitors that then join the same two nets
    are summed. A run with an inner net near the tank stays as it is, because moving that
    net's capacitance to the run's ends would put it on the tank at the carrier.
    """
    coupled = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 3:
            if words[1] in radio:
                coupled.add(words[2])
            if words[2] in radio:
                coupled.add(words[1])
    ports = set()
    units = {}
    touches = defaultdict(int)
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(word for word in words[2:] if "=" not in word)
            continue
        if words[0][0] not in "Xx":
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        model = [word for word in words[1:] if "=" not in word][-1]
        for net in set(nets):
            touches[net] += 1
        if RESISTOR.match(model):
            if len(nets) != 3:
                raise NetlistError(f"a resistor line needs three nets and a model: {line}")
            kind = (model, nets[2], tuple(word for word in words[1:] if "=" in word))
            units[index] = (nets[0], nets[1], kind)

    ends = defaultdict(list)
    for index, (first, second, kind) in units.items():
        ends[first].append(index)
        ends[second].append(index)

    def inner(net):
        pair = ends.get(net, [])
        return (net not in ports and net not in coupled and len(pair) == 2
                and touches[net] == 2 and units[pair[0]][2] == units[pair[1]][2]
                and pair[0] != pair[1])

    place = {}
    joined = {}
    seen = set()
    for index, (first, second, kind) in units.items():
        if index in seen or inner(first) and inner(second):
            continue
        # a run starts at a unit with an outer end
        start = first if not inner(first) else second
        run, net, current = [index], start, index
        seen.add(index)
        path = [start]
        while True:
            a, b, _ = units[current]
            net = b if a == net else a
            path.append(net)
            if not inner(net):
                break
            current = next(other for other in ends[net] if other != current)
            run.append(current)
            seen.add(current)
        if len(run) < 2:
            continue
        for position, middle in enumerate(path[1:-1], start=1):
            place[middle] = (path[0], path[-1], position / len(run))
        joined[index] = (run, path[0], path[-1])
    if len(seen) != len(units):
        raise NetlistError("a ring of resistor units with no outer net")

    dropped = {unit for run, _, _ in joined.values() for unit in run}
    capacitance = {}
    names = {}
    used = set()
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if index in joined:
            run, first, second = joined[index]
            model, body, params = units[index][2]
            length = 0.0
            for unit in run:
                values = dict(word.split("=", 1) for word in units[unit][2][2])
                if "l" not in values:
                    raise NetlistError(f"a resistor unit without l: {lines[unit]}")
                length += spice_number(values["l"])
            others = " ".join(word for word in params if not word.lower().startswith("l="))
            out.append(f"{words[0]} {first} {second} {body} {model} l={length:.6g}"
                       + (f" {others}" if others else ""))
            continue
        if index in dropped:
            continue
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"a capacitor line needs two nets and a value: {line}")
            value = spice_number(words[3])
            shares = []
            for net in words[1:3]:
                if net in place:
                    first, second, share = place[net]
                    shares.append([(first, 1.0 - share), (second, share)])
                else:
                    shares.append([(net, 1.0)])
            for one, weight_one in shares[0]:
                for two, weight_two in shares[1]:
                    if one == two:
                        continue
                    key = tuple(sorted((one, two)))
                    if key not in capacitance:
                        capacitance[key] = 0.0
                        name = words[0] if words[0] not in used else f"{words[0]}_{len(used)}"
                        names[key] = name
                        used.add(name)
                        out.append(key)
                    capacitance[key] += value * weight_one * weight_two
            continue
        out.append(line)
    text = [f"{names[item]} {item[0]} {item[1]} {capacitance[item]:.6g}"
            if isinstance(item, tuple) else item for item in out]
    return text, len(dropped), len(joined)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--radio", nargs="+", default=["TANKP", "TANKN"],
                        help="nets at the carrier, whose coupled strings stay as drawn")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source}: no .subckt")
        merged, fingers, devices = merge(lines)
        if devices == 0:
            raise NetlistError(f"{args.source}: no MOS device")
        merged, units, resistors = join_strings(merged, tuple(args.radio))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.source}: {fingers} MOS fingers merged into {devices} devices, "
          f"{units} resistor units joined into {resistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
