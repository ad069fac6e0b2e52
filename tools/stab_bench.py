"""Stability bench: the common-mode loop's gain by Tian's injection at vbp_tail, LO at rest.

The loop runs inside fm_top, so the bench breaks it in a copy of the corner's netlist: the gates that
vbp_tail drives (the LO stages' trim tails, or the fm_core instance in a schematic netlist) move to a
net of their own, vbp_tail_core, and both nets become ports of a subcircuit fm_top_broken. Runs in
signoff's run folder with $SIGNOFF_HEADER and $SIGNOFF_NETLIST and prints the deck's figures.
"""

import argparse
import os
import sys

try:
    from . import model_bench as bench
    from .fold import is_mos, logical_lines
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_bench as bench
    from fold import is_mos, logical_lines

CELL = "fm_top"
NET = "vbp_tail"
CORE_CELL = "fm_core"
FIGURES = ("pm_deg", "ugf_mhz", "dc_gain_db")


class BreakError(ValueError):
    pass


def break_loop(text, cell=CELL, net=NET):
    """The subcircuit cell of a netlist as cell_broken, with net split between the gates it drives
    (net_core) and the rest."""
    core_net = net + "_core"
    lines, inside, moved, kept, found = [], False, 0, 0, False
    for _, line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            if net in tokens[2:]:
                raise BreakError(f"{net} is a port of {cell}")
            inside, found = True, True
            lines.append(" ".join([tokens[0], cell + "_broken"] + tokens[2:] + [net, core_net]))
            continue
        if not inside:
            continue
        if tokens and tokens[0].lower() == ".ends":
            lines.append(f".ends {cell}_broken")
            inside = False
            continue
        if tokens and is_mos(tokens) and tokens[2] == net and tokens[1] != net:
            tokens[2] = core_net
            moved += 1
        elif tokens and tokens[0][0] in "xX" and [t for t in tokens if "=" not in t][-1] == CORE_CELL:
            moved += sum(token == net for token in tokens[1:-1])
            tokens = [core_net if token == net and index > 0 else token for index, token in enumerate(tokens)]
        if tokens and not tokens[0].startswith("*") and net in tokens[1:]:
            kept += 1
        lines.append(" ".join(tokens) if tokens else line)
    if not found:
        raise BreakError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise BreakError(f"subcircuit {cell} has no .ends")
    if moved == 0:
        raise BreakError(f"no gate on {net} to move in {cell}")
    if kept == 0:
        raise BreakError(f"nothing is left on {net} in {cell}, so the loop has no driver")
    return "\n".join(lines) + "\n", moved


def run(folder, header, netlist):
    """Break the loop in a copy of the netlist, run benches/stab.sp on it and return its figures."""
    with open(netlist, encoding="utf-8") as stream:
        broken, _ = break_loop(stream.read())
    path = os.path.join(folder, "fm_top_broken.spice")
    with open(path, "w", encoding="ascii") as stream:
        stream.write(broken)
    log = bench.bench_deck(folder, "stab", [header, netlist, path])
    return {name: bench.value(log, name) for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder, header, netlist, _ = bench.environment(parser, arguments.folder)
    try:
        figures = run(folder, header, netlist)
    except (BreakError, bench.BenchError, OSError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
