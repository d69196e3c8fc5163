#!/usr/bin/env python3
"""Reduce an extracted netlist for simulation: small couplings to ground, series resistor legs merged."""

import argparse
import collections
import re
import sys

RESISTORS = ("rsil", "rppd", "rhigh")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def lump(lines, ground, threshold):
    """Return the netlist with each coupling below threshold moved to ground at both of its nets."""
    kept = []
    lumped = collections.OrderedDict()
    counts = collections.Counter()
    for line in lines:
        fields = line.split()
        if not line.startswith(("C", "c")) or len(fields) < 4:
            kept.append(line)
            continue
        net_a, net_b, value = fields[1], fields[2], float(fields[3])
        if ground in (net_a, net_b):
            counts["to ground"] += 1
            kept.append(line)
            continue
        if value >= threshold:
            counts["coupling kept"] += 1
            kept.append(line)
            continue

        # a quiet neighbour is the usual case, so each side sees the whole coupling
        counts["coupling lumped"] += 1
        for net in (net_a, net_b):
            lumped[net] = lumped.get(net, 0.0) + value

    # add one grounded capacitor a net before the end of the subcircuit
    added = [f"Clump{index} {net} {ground} {value:.5g}\n" for index, (net, value) in enumerate(lumped.items())]
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    counts["lumped capacitors"] = len(added)
    return kept[:end] + added + kept[end:], counts


def length(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munpf]?)", text)
    if not match:
        sys.exit(f"reduce_extracted: cannot read the length {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_resistor(line):
    """Return name, ends, body, model and parameters of a kit resistor line, or None."""
    fields = line.split()
    if len(fields) < 5 or not fields[0][0] in "Xx" or fields[4] not in RESISTORS:
        return None
    parameters = dict(field.split("=", 1) for field in fields[5:])
    if set(parameters) != {"l", "w"}:
        return None
    return {"name": fields[0], "ends": [fields[1], fields[2]], "body": fields[3], "model": fields[4],
            "w": parameters["w"], "l": length(parameters["l"])}


def element_nets(fields):
    """Nets of an element line: its terminals, without the model name and the parameters."""
    if fields[0][0] in "Cc":
        return fields[1:3]
    terminals = [field for field in fields[1:] if "=" not in field]
    return terminals[:-1]


def schematic_nets(lines):
    """Every net that a schematic names, so that probes and initial conditions still find it."""
    nets = set()
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        elif not fields[0].startswith("."):
            nets.update(element_nets(fields))
    return nets


def merge_series(lines, ground, keep):
    """Merge resistor legs joined at an inner net that nothing else but grounded capacitors touches."""
    ports = set(keep)
    resistors = {}
    touches = collections.Counter()
    grounded = collections.defaultdict(float)
    order = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
            continue
        if fields[0].startswith("."):
            continue
        if fields[0][0] in "Cc" and ground in fields[1:3]:
            net = fields[1] if fields[2] == ground else fields[2]
            grounded[net] += float(fields[3])
            continue
        resistor = parse_resistor(line)
        if resistor:
            resistors[index] = resistor
            order.append(index)
        # every other element touches each net that it names
        for net in element_nets(fields):
            touches[net] += 1

    legs = collections.defaultdict(list)
    for index, resistor in resistors.items():
        for net in resistor["ends"]:
            legs[net].append(index)

    # join two legs of one model, width and body at each inner net
    merged = 0
    for net in list(legs):
        pair = legs[net]
        if net in ports or net == ground or len(pair) != 2 or touches[net] != 2:
            continue
        first, second = (resistors[index] for index in pair)
        if pair[0] == pair[1] or any(first[key] != second[key] for key in ("model", "w", "body")):
            continue
        outer_first = first["ends"][1] if first["ends"][0] == net else first["ends"][0]
        outer_second = second["ends"][1] if second["ends"][0] == net else second["ends"][0]
        first["ends"] = [outer_first, outer_second]
        first["l"] += second["l"]
        for outer in (outer_first, outer_second):
            grounded[outer] += grounded[net] / 2
            legs[outer] = [pair[0] if index == pair[1] else index for index in legs[outer]]
        grounded[net] = 0.0
        del resistors[pair[1]]
        legs[net] = []
        merged += 1

    # write the merged legs in place and the grounded capacitors as totals
    result = []
    written = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if index in resistors:
            resistor = resistors[index]
            result.append(f"{resistor['name']} {resistor['ends'][0]} {resistor['ends'][1]} {resistor['body']} "
                          f"{resistor['model']} l={resistor['l'] * 1e6:.6g}u w={resistor['w']}\n")
            continue
        if index in order:
            continue
        if fields and fields[0][0] in "Cc" and ground in fields[1:3]:
            net = fields[1] if fields[2] == ground else fields[2]
            if net not in written and grounded[net] > 0:
                result.append(f"{fields[0]} {net} {ground} {grounded[net]:.5g}\n")
            written.add(net)
            continue
        result.append(line)

    # the outer ends of merged legs may have had no capacitor of their own
    missing = [net for net, value in grounded.items() if value > 0 and net not in written]
    end = max(index for index, line in enumerate(result) if line.lower().startswith(".ends"))
    added = [f"Cmerge{index} {net} {ground} {grounded[net]:.5g}\n" for index, net in enumerate(missing)]
    return result[:end] + added + result[end:], merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--schematic", required=True, help="schematic whose nets are all kept")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--threshold", type=float, default=1e-15, help="largest coupling to lump, in F")
    args = parser.parse_args()

    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        sys.exit(f"reduce_extracted: no .ends in {args.source}")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"reduce_extracted: continuation lines in {args.source} are not read")

    # lump first, so that an inner net keeps only grounded capacitors
    result, counts = lump(lines, args.ground, args.threshold)
    with open(args.schematic) as handle:
        keep = schematic_nets(handle.readlines())
    result, merged = merge_series(result, args.ground, keep)

    # keep the title line first and say what was done
    note = (f"* generated by tools/reduce_extracted.py from {args.source}: coupling capacitors under "
            f"{args.threshold:g} F lumped to {args.ground} at both nets, series resistor legs merged\n")
    result.insert(1, note)
    with open(args.target, "w") as handle:
        handle.writelines(result)
    print(f"reduce_extracted: {counts['coupling lumped']} couplings lumped into {counts['lumped capacitors']} "
          f"grounded capacitors, {counts['coupling kept']} kept, {counts['to ground']} already to "
          f"{args.ground}; {merged} inner resistor nets merged; wrote {args.target}")


if __name__ == "__main__":
    main()
