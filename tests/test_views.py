"""The integrator's views of fm_top call it with the ports in the subcircuit's order."""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

from helpers import ROOT

CELLS = ROOT / "cells"
# the net each port meets in the benches, where vss is the ground node
BENCH_NETS = ["ifp", "ifn", "rfp", "rfn", "lop", "lon", "pd", "iref", "vdd", "0"]


def subcircuit_ports(path, name):
    for line in path.read_text(encoding="ascii").splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def calls(text, name):
    """Node lists of every instance line that ends in the subcircuit name."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0][0] in "xX" and tokens[-1] == name:
            found.append(tokens[1:-1])
    return found


def verilog_ports(path):
    text = path.read_text(encoding="ascii")
    header = re.search(r"module\s+fm_top\s*\((.*?)\);", text, re.S)
    if not header:
        raise AssertionError(f"{path.name} has no module fm_top header")
    return [re.split(r"\s+", item.strip())[-1] for item in header.group(1).split(",")]


def xschem_netlist(folder, testbench):
    """Netlist of a testbench schematic, written headless from the schematic's folder, where xschem
    looks for its symbol; xschem's status is not trusted alone."""
    if shutil.which("xschem") is None:
        raise AssertionError("xschem is not on the path")
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    out = os.path.join(folder, "netlist")
    os.makedirs(out, exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-o", out, "-N", "tb.spice", "--tcl", "set undo_type memory",
         "--command", "exit 0", str(testbench)],
        cwd=os.path.dirname(str(testbench)), env=dict(os.environ, HOME=home), capture_output=True, text=True, timeout=120, check=False)
    path = os.path.join(out, "tb.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise AssertionError(f"xschem failed ({result.returncode}): {result.stderr.strip()}")
    with open(path, encoding="ascii") as stream:
        return stream.read()


class ViewsTest(unittest.TestCase):
    def setUp(self):
        self.ports = subcircuit_ports(CELLS / "fm_top.spice", "fm_top")

    def test_benches_call_in_port_order(self):
        decks = sorted((ROOT / "benches").rglob("*.sp"))
        found = [call for deck in decks for call in calls(deck.read_text(encoding="ascii"), "fm_top")]
        self.assertGreater(len(found), 5)
        for call in found:
            self.assertEqual(call, BENCH_NETS)
        self.assertEqual(len(self.ports), len(BENCH_NETS))
        self.assertEqual(self.ports[:-1], BENCH_NETS[:-1])
        self.assertEqual(self.ports[-1], "vss")

    def test_verilog_stub(self):
        self.assertEqual(verilog_ports(CELLS / "fm_top.v"), self.ports)
        for tool in (["iverilog", "-t", "null"], ["yosys", "-q", "-p", "read_verilog"]):
            if shutil.which(tool[0]) is None:
                self.fail(f"{tool[0]} is not on the path")
        subprocess.run(["iverilog", "-t", "null", str(CELLS / "fm_top.v")], check=True, timeout=60)
        subprocess.run(["yosys", "-q", "-p", f"read_verilog {CELLS / 'fm_top.v'}; hierarchy -top fm_top"],
                       check=True, timeout=60, capture_output=True)

    def test_xschem_symbol(self):
        with tempfile.TemporaryDirectory() as folder:
            text = xschem_netlist(folder, CELLS / "fm_top_tb.sch")
        self.assertEqual(calls(text, "fm_top"), [BENCH_NETS])

    def test_swapped_symbol_pins_are_seen(self):
        # a copy of the symbol with the rfp and rfn pins drawn at each other's places must give another call
        with tempfile.TemporaryDirectory() as folder:
            symbol = (CELLS / "fm_top.sym").read_text(encoding="ascii")
            lines = symbol.splitlines()
            rows = [index for index, line in enumerate(lines) if "{name=rfp " in line or "{name=rfn " in line]
            self.assertEqual(len(rows), 2)
            first, second = (lines[row].split("{") for row in rows)
            lines[rows[0]], lines[rows[1]] = second[0] + "{" + first[1], first[0] + "{" + second[1]
            with open(os.path.join(folder, "fm_top.sym"), "w", encoding="ascii") as stream:
                stream.write("\n".join(lines) + "\n")
            shutil.copy(CELLS / "fm_top_tb.sch", folder)
            text = xschem_netlist(folder, os.path.join(folder, "fm_top_tb.sch"))
        found = calls(text, "fm_top")
        self.assertEqual(len(found), 1)
        self.assertNotEqual(found[0], BENCH_NETS)
        self.assertEqual(found[0][2:4], ["rfn", "rfp"])

    def test_garbled_verilog_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "fm_top.v")
            with open(path, "w", encoding="ascii") as stream:
                stream.write("module fm_bottom (a);\nendmodule\n")
            with self.assertRaises(AssertionError):
                verilog_ports(pathlib.Path(path))


if __name__ == "__main__":
    unittest.main()
