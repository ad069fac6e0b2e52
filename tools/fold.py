"""Fold the gate fingers of an extracted netlist back into multi-finger devices.

Magic writes one device a gate finger. Fingers that share model, length, finger width, gate, body and
the same pair of diffusion nets become one device with nf fingers, whose junction areas and perimeters
are the sums of its fingers' on each net. Every other line, the parasitic capacitors among them, is
kept as it is. Magic names an inner net of a subcell instance x1/n as x1_n; given the schematic, the
script writes it x1.n again, so a testbench probes it by the same name on either netlist.
"""

import argparse
import os
import sys
from collections import OrderedDict

MOS_TERMINALS = 4
SUMMED = ("ad", "as", "pd", "ps")


class FoldError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined, as (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number}: continuation with nothing before it")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def is_mos(tokens):
    return (len(tokens) > MOS_TERMINALS + 1 and tokens[0][0] in "xXmM"
            and "fet" in tokens[MOS_TERMINALS + 1].lower())


def parse_mos(number, tokens):
    name, drain, gate, source, body, model = tokens[:6]
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise FoldError(f"line {number}: {token!r} is not a key=value parameter")
        try:
            parameters[key.lower()] = float(value)
        except ValueError as error:
            raise FoldError(f"line {number}: {token!r} is not a number") from error
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise FoldError(f"line {number}: {name} has no {key}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1:
        raise FoldError(f"line {number}: {name} is already folded (nf or m is not 1)")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "parameters": parameters}


def number(value):
    return f"{value:.6g}"


def fold(text):
    """The folded netlist and (fingers read, devices written)."""
    groups = OrderedDict()
    body = []
    fingers = 0
    for line_number, line in logical_lines(text):
        tokens = line.split()
        if tokens and is_mos(tokens):
            finger = parse_mos(line_number, tokens)
            fingers += 1
            diffusion = tuple(sorted((finger["drain"], finger["source"])))
            key = (finger["model"].lower(), finger["parameters"]["l"], finger["parameters"]["w"],
                   finger["gate"], finger["body"], diffusion)
            if key not in groups:
                groups[key] = []
                body.append(key)
            groups[key].append(finger)
        else:
            body.append(line)
    if fingers == 0:
        raise FoldError("no transistor found: is this an extracted netlist?")

    out = []
    index = 0
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        members = groups[item]
        model, length, width, gate, body_net, diffusion = item

        # drain on the net that most fingers call their drain
        drains = [finger["drain"] for finger in members]
        drain = max(diffusion, key=lambda net: (drains.count(net), net == members[0]["drain"]))
        source = diffusion[1] if drain == diffusion[0] else diffusion[0]

        totals = dict.fromkeys(SUMMED, 0.0)
        for finger in members:
            same = finger["drain"] == drain
            p = finger["parameters"]
            totals["ad"] += p["ad"] if same else p["as"]
            totals["pd"] += p["pd"] if same else p["ps"]
            totals["as"] += p["as"] if same else p["ad"]
            totals["ps"] += p["ps"] if same else p["pd"]
        count = len(members)
        out.append(f"Xf{index} {drain} {gate} {source} {body_net} {members[0]['model']} "
                   f"w={number(width * count)} l={number(length)} nf={count} "
                   + " ".join(f"{key}={number(totals[key])}" for key in SUMMED))
        index += 1
    return "\n".join(out) + "\n", (fingers, index)


def instances(schematic, cell):
    """Instance names in the schematic's subcircuit cell."""
    names = []
    inside = False
    for _, line in logical_lines(schematic):
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif word == ".ends":
            inside = False
        elif inside and word[0] == "x":
            names.append(tokens[0])
    if not names:
        raise FoldError(f"the schematic has no instance in subcircuit {cell}")
    return names


def hierarchical_names(text, names):
    """Nets written x1_n by Magic, for an instance x1 of names, renamed x1.n."""
    prefixes = tuple(name + "_" for name in names)
    out = []
    for _, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            out.append(line)
            continue
        for index in range(1, len(tokens)):
            token = tokens[index]
            if "=" not in token and token.startswith(prefixes):
                prefix = next(p for p in prefixes if token.startswith(p))
                tokens[index] = prefix[:-1] + "." + token[len(prefix):]
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="the cell's schematic, to restore its inner net names")
    parser.add_argument("--cell", help="the subcircuit in --schematic")
    arguments = parser.parse_args()
    if bool(arguments.schematic) != bool(arguments.cell):
        parser.error("--schematic and --cell go together")
    try:
        with open(arguments.netlist, encoding="utf-8") as stream:
            text = stream.read()
        folded, (fingers, devices) = fold(text)
        if arguments.schematic:
            with open(arguments.schematic, encoding="utf-8") as stream:
                names = instances(stream.read(), arguments.cell)
            folded = hierarchical_names(folded, names)
    except (OSError, FoldError) as error:
        print(f"fold: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(arguments.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(arguments.output, "w", encoding="utf-8") as stream:
        stream.write(f"* folded from {arguments.netlist} by tools/fold.py: {fingers} fingers, {devices} devices\n")
        stream.write(folded)
    print(f"fold: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
