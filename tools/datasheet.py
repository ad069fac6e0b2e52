"""The datasheet's table of every row at every corner, from a sign-off run's values.csv, and its table of
port impedances from the ports bench's runs."""

import argparse
import csv
import math
import os
import sys
import tomllib

try:
    from . import model_bench as bench
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_bench as bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "fallow_mixer.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "fallow_mixer.toml")


class TableError(ValueError):
    pass


def rows_of(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream).get("spec", [])


def corners_of(paths):
    names = []
    for path in paths:
        with open(path, "rb") as stream:
            names += [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
    return names


def read_values(path):
    values = {}
    with open(path, encoding="utf-8", newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (columns row, where, value, unit)")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: row {line['row']} at {line['where']}: {line['value']!r}") from error
            if not math.isfinite(number):
                raise TableError(f"{path}: row {line['row']} at {line['where']} is not finite")
            corner = line["where"].split()[0]
            values.setdefault((line["row"], corner), []).append(number)
    return values


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"{row['min']:g} {unit} or more"
    return f"{row['max']:g} {unit} or less"


def table(values, rows, corners, run):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - corner", "     - minimum", "     - typical",
             "     - maximum", "     - runs"]
    missing = []
    for row in rows:
        name = row["name"]
        kind = " (stretch)" if row.get("stretch") else ""
        for corner in row.get("corners", corners):
            found = values.get((name, corner))
            if not found:
                missing.append(f"{name} at {corner}")
                continue
            typical = sum(found) / len(found)
            lines += [f"   * - {name}{kind}", f"     - {limit_text(row)}", f"     - {corner}",
                      f"     - {min(found):.4g}", f"     - {typical:.4g}", f"     - {max(found):.4g}",
                      f"     - {len(found)}"]
    if missing:
        raise TableError(f"{run}: no figure for {', '.join(missing)}")
    return lines


# port, frequency and the ports bench's figures for the real and imaginary part
PORTS = [("RF input, rfp to rfn", 2.400e9, "z_rf"), ("LO input, lop to lon", 2.390e9, "z_lo"),
         ("IF output, ifp to ifn", 10e6, "z_if")]


def printed(path, name):
    """The last 'name = number' of a run's log."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    try:
        return bench.value(text, name)
    except bench.BenchError as error:
        raise TableError(f"{path}: {error}") from error


def ports_table(folder, corners):
    """Series and parallel forms of each port's differential impedance at every corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - port", "     - corner",
             "     - series (ohm)", "     - parallel"]
    for label, frequency, key in PORTS:
        for corner in corners:
            log = os.path.join(folder, corner, "run.log")
            z = complex(printed(log, f"{key}_re_ohm"), printed(log, f"{key}_im_ohm"))
            y = 1 / z
            sign = "+" if z.imag >= 0 else "-"
            capacitance = y.imag / (2 * math.pi * frequency)
            lines += [f"   * - {label}, {frequency / 1e9:g} GHz" if frequency >= 1e9 else
                      f"   * - {label}, {frequency / 1e6:g} MHz",
                      f"     - {corner}", f"     - {z.real:.1f} {sign} j{abs(z.imag):.1f}",
                      f"     - {1 / y.real:.4g} ohm with {capacitance * 1e15:.1f} fF"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", help="values.csv of a sign-off run of signoff/fallow_mixer.toml")
    parser.add_argument("--ports", metavar="FOLDER", help="the ports bench's run folder, one folder a corner")
    parser.add_argument("--run", required=True, help="the command that made the run, for the caption")
    parser.add_argument("--write", default="doc/datasheet_table.rst")
    arguments = parser.parse_args()
    if bool(arguments.values) == bool(arguments.ports):
        parser.error("give a values.csv or --ports, not both")
    try:
        corners = corners_of([LIMITS, CONFIG])
        if arguments.ports:
            lines = [f".. Written by tools/datasheet.py from the runs of ``{arguments.run}``.", ""]
            lines += ports_table(arguments.ports, corners)
        else:
            values = read_values(arguments.values)
            rows = rows_of(LIMITS) + rows_of(CONFIG)
            lines = [f".. Written by tools/datasheet.py from the values.csv of ``{arguments.run}``.", ""]
            lines += table(values, rows, corners, arguments.values)
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(arguments.write, "w", encoding="ascii") as stream:
        stream.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
