"""Datasheet plots of fallow-mixer from the model records and a signoff run."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# works both as tools.plots and as a script
try:
    from .waveform import WaveformError, load
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from waveform import WaveformError, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "fallow_mixer.limits.toml")

CORNER_COLOURS = {
    "tt": "black",
    "ss": "tab:blue",
    "ff": "tab:red",
    "ss_hot": "tab:cyan",
    "ff_hot_reshigh": "tab:orange",
}
CORNERS = list(CORNER_COLOURS)
OFFSET_CORNERS = ["tt", "ss", "ff"]

WAKE_TRACES = {
    "if_cm": "IF common mode (internal)",
    "if_out_cm": "IF output common mode",
    "v(xdut.vcm_lo)": "LO input bias (vcm_lo)",
    "v(xdut.vbp_tail)": "LO amplifier tail (vbp_tail)",
    "v(xdut.xcmfb.ctrl)": "CMFB control (xcmfb.ctrl)",
}
WAKE_TRACE_COLOURS = ["tab:green", "tab:olive", "tab:purple", "tab:brown", "tab:pink"]
PD_RELEASE_US = 1.0

# The traces are flat well before the run ends, so we show the start of it.
WAKE_VIEW_US = 4.0

SWEEP_CAPTION = ("model fitted at each corner to the extracted macro (make records); "
                 "markers: transistors, extracted macro, tt")

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


class PlotError(ValueError):
    pass


def number(path, line, column, token):
    try:
        value = float(token)
    except ValueError:
        raise PlotError(f"{path}: line {line}, column {column}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {line}, column {column}: {token!r} is not finite")
    return value


def read_rows(path, columns):
    """Yield (line number, row) of a CSV file after checking that its header has the columns."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.DictReader(stream)
            header = reader.fieldnames or []
            missing = [column for column in columns if column not in header]
            if missing:
                raise PlotError(f"{path}: no column {', '.join(missing)} in header ({','.join(header)})")
            rows = []
            for row in reader:
                if None in row or any(row[column] is None for column in columns):
                    raise PlotError(f"{path}: line {reader.line_num} does not match the header")
                rows.append((reader.line_num, row))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise PlotError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    except csv.Error as error:
        raise PlotError(f"{path}: {error}") from None
    return rows


def read_sweep(path, x_name):
    rows = read_rows(path, [x_name, "cg_db"])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, at least 2 needed")
    x = np.array([number(path, line, x_name, row[x_name]) for line, row in rows])
    gain = np.array([number(path, line, "cg_db", row["cg_db"]) for line, row in rows])

    order = np.argsort(x, kind="stable")
    x, gain = x[order], gain[order]
    if np.any(np.diff(x) == 0):
        repeated = x[np.argmax(np.diff(x) == 0)]
        raise PlotError(f"{path}: {x_name} = {repeated:g} appears more than once")
    return x, gain


def compression_point(power, gain):
    """Input power where the gain is 1 dB below its value at the lowest power, or None."""
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        return None
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return power[index - 1] + fraction * (power[index] - power[index - 1]), target


def read_offsets(path):
    rows = read_rows(path, ["row", "where", "value", "unit", "netlist"])
    offsets = {corner: [] for corner in OFFSET_CORNERS}
    labels = []
    netlists = set()
    for line, row in rows:
        if row["row"] != "if_offset":
            continue
        match = re.fullmatch(r"(\S+) sample (\d+)", row["where"].strip())
        if not match:
            raise PlotError(f"{path}: line {line}: where {row['where']!r} is not '<corner> sample <n>'")
        corner = match.group(1)
        if corner not in offsets:
            raise PlotError(f"{path}: line {line}: if_offset at corner {corner!r}, expected one of "
                            f"{', '.join(OFFSET_CORNERS)}")
        if row["unit"].strip() != "mV":
            raise PlotError(f"{path}: line {line}: if_offset in {row['unit']!r}, expected mV")
        value = number(path, line, "value", row["value"])
        offsets[corner].append(value)
        labels.append((value, row["where"].strip()))
        netlists.add(row["netlist"].strip())

    empty = [corner for corner, values in offsets.items() if not values]
    if empty:
        raise PlotError(f"{path}: no if_offset rows at {', '.join(empty)}")
    if len(set(where for _, where in labels)) != len(labels):
        raise PlotError(f"{path}: an if_offset sample appears more than once")
    if len(netlists) != 1:
        raise PlotError(f"{path}: if_offset rows mix netlists ({', '.join(sorted(netlists))})")
    return {corner: np.array(values) for corner, values in offsets.items()}, labels, netlists.pop()


def read_wake_netlist(path):
    """Netlist of the wake_up row at tt."""
    found = [(line, row) for line, row in read_rows(path, ["row", "where", "netlist"])
             if row["row"] == "wake_up" and row["where"].strip() == "tt"]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} wake_up rows at tt, expected 1")
    netlist = found[0][1]["netlist"].strip()
    if not netlist:
        raise PlotError(f"{path}: line {found[0][0]}: wake_up at tt has no netlist")
    return netlist


def read_wake_time(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    found = [(index + 1, line) for index, line in enumerate(lines)
             if line.split("=")[0].strip() == "wake_us"]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} wake_us lines, expected 1")
    line, text = found[0]
    parts = text.split("=")
    if len(parts) != 2:
        raise PlotError(f"{path}: line {line}: cannot read {text.strip()!r}")
    return number(path, line, "wake_us", parts[1].strip())


def read_offset_limits(path):
    try:
        with open(path, "rb") as stream:
            specs = tomllib.load(stream).get("spec", [])
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    found = [spec for spec in specs if spec.get("name") == "if_offset"]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} if_offset specs, expected 1")
    spec = found[0]
    if spec.get("unit") != "mV" or not all(isinstance(spec.get(key), (int, float)) for key in ("min", "max")):
        raise PlotError(f"{path}: if_offset needs a min and a max in mV")
    return float(spec["min"]), float(spec["max"])


def figure(title):
    fig, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.9", linewidth=0.6)
    return fig, axes


def save(fig, caption, out, name):
    fig.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=7, color="0.25")
    fig.tight_layout(rect=(0, 0.02 + 0.03 * (caption.count("\n") + 1), 1, 1))
    path = os.path.join(out, name)
    try:
        fig.savefig(path, dpi=DPI)
    except OSError as error:
        raise PlotError(f"{path}: cannot be written ({error.strerror})") from None
    plt.close(fig)
    print(f"wrote {path}")


def plot_gain_vs_lo(records, points, out):
    fig, axes = figure("Conversion gain against LO power")
    for corner, (power, gain) in records.items():
        axes.plot(power, gain, color=CORNER_COLOURS[corner], linewidth=1.2, label=corner)
    power, gain = points
    axes.plot(power, gain, "o", color=CORNER_COLOURS["tt"], markerfacecolor="white", markersize=5,
              label="tt, transistors")
    axes.set_xlabel("LO power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xlim(-20.5, 0.5)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, SWEEP_CAPTION, out, "gain_vs_lo.png")


def plot_gain_vs_rf(records, points, out):
    fig, axes = figure("Conversion gain against RF power")
    marked = False
    for corner, (power, gain) in records.items():
        colour = CORNER_COLOURS[corner]
        axes.plot(power, gain, color=colour, linewidth=1.2, label=corner)
        point = compression_point(power, gain)
        if point is None:
            print(f"gain_vs_rf: {corner} does not compress by 1 dB up to {power[-1]:g} dBm, no P1dB marked")
            continue
        axes.plot(*point, "D", color=colour, markersize=5)
        marked = True
        print(f"gain_vs_rf: {corner} input P1dB = {point[0]:.2f} dBm")
    power, gain = points
    axes.plot(power, gain, "o", color=CORNER_COLOURS["tt"], markerfacecolor="white", markersize=5,
              label="tt, transistors")
    if marked:
        axes.plot([], [], "D", color="0.4", markersize=5, label="input P1dB")
    axes.set_xlabel("RF power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7, loc="lower left")
    save(fig, SWEEP_CAPTION, out, "gain_vs_rf.png")


def plot_if_offset(offsets, labels, source, limits, out):
    everything = np.concatenate(list(offsets.values()))
    sigma = np.std(everything, ddof=1)
    worst_value, worst_where = max(labels, key=lambda label: abs(label[0]))
    caption = (f"IF offset of the {len(everything)} mismatch runs, {source}\n"
               f"one sigma {sigma:.1f} mV over all runs, worst {worst_value:+.1f} mV ({worst_where})")
    fig, axes = figure("IF offset with LO applied, untrimmed")

    # 2 mV bins, wide enough for the limits and every run
    low = 2 * math.floor(min(limits[0], everything.min()) / 2) - 4
    high = 2 * math.ceil(max(limits[1], everything.max()) / 2) + 4
    bins = np.arange(low, high + 1, 2)
    axes.hist([offsets[corner] for corner in OFFSET_CORNERS], bins=bins, stacked=True,
              color=[CORNER_COLOURS[corner] for corner in OFFSET_CORNERS],
              label=[f"{corner} ({len(offsets[corner])})" for corner in OFFSET_CORNERS],
              edgecolor="white", linewidth=0.5)
    for index, limit in enumerate(limits):
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1,
                     label=f"limits {limits[0]:g} and {limits[1]:+g} mV" if index == 0 else None)
    axes.set_xlabel("IF offset (mV)")
    axes.set_ylabel("runs per 2 mV bin")
    axes.legend(fontsize=7, loc="upper right")
    save(fig, caption, out, "if_offset.png")


def plot_wake(time, traces, wake_us, source, out):
    caption = f"wake-up {wake_us:.2f} us after pd falls, tt, {source}"
    fig, axes = figure("Wake-up from power-down")
    time_us = time * 1e6
    for (name, label), colour in zip(WAKE_TRACES.items(), WAKE_TRACE_COLOURS):
        axes.plot(time_us, traces[name], color=colour, linewidth=1.1, label=label)
    axes.axvline(PD_RELEASE_US, color="0.3", linestyle="--", linewidth=1, label="pd falls")
    axes.axvline(PD_RELEASE_US + wake_us, color="0.3", linestyle=":", linewidth=1, label="settled")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(time_us[0], min(time_us[-1], max(WAKE_VIEW_US, PD_RELEASE_US + 3 * wake_us)))
    axes.set_ylim(-0.1, 2.4)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    save(fig, caption, out, "wake.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="build/records/model/spec/records")
    parser.add_argument("--run", default="build/signoff/fallow_mixer/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", default="signoff run", help="the command that made --run")
    parser.add_argument("--circuit", default="fm_top extracted",
                        help="what the run simulated; signoff's netlist column is added to the caption")
    arguments = parser.parse_args()

    # every input is read before the first file is written
    try:
        lo_sweeps = {corner: read_sweep(os.path.join(arguments.records, corner, "lo_sweep.csv"), "plo_dbm")
                     for corner in CORNERS}
        rf_sweeps = {corner: read_sweep(os.path.join(arguments.records, corner, "rf_sweep.csv"), "prf_dbm")
                     for corner in CORNERS}
        lo_points = read_sweep(os.path.join(arguments.records, "tt", "lo_points.csv"), "plo_dbm")
        rf_points = read_sweep(os.path.join(arguments.records, "tt", "rf_points.csv"), "prf_dbm")

        values = os.path.join(arguments.run, "values.csv")
        offsets, labels, offset_netlist = read_offsets(values)
        limits = read_offset_limits(LIMITS)

        wake_folder = os.path.join(arguments.run, "wake", "tt")
        time, traces = load(os.path.join(wake_folder, "wake.txt"), list(WAKE_TRACES))
        wake_us = read_wake_time(os.path.join(wake_folder, "post.log"))
        wake_netlist = read_wake_netlist(values)

        os.makedirs(arguments.out, exist_ok=True)
        plot_gain_vs_lo(lo_sweeps, lo_points, arguments.out)
        plot_gain_vs_rf(rf_sweeps, rf_points, arguments.out)
        plot_if_offset(offsets, labels, f"{arguments.circuit} ({offset_netlist}), {arguments.label}",
                       limits, arguments.out)
        plot_wake(time, traces, wake_us, f"{arguments.circuit} ({wake_netlist}), {arguments.label}",
                  arguments.out)
    except (PlotError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots: {error.filename or arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
