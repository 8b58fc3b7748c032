"""Fingers that Magic extracts as separate MOS devices, merged back into one instance each."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from vcomodel.netlist import NetlistError, number as spice_number  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source}: no .subckt")
        merged, fingers, devices = merge(lines)
        if devices == 0:
            raise NetlistError(f"{args.source}: no MOS device")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.source}: {fingers} MOS fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
