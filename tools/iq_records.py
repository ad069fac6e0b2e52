"""Records of the I/Q pair outside CI: the divider's sensitivity curve and the mismatch runs of iq_conv,
as sections of doc/records.rst."""

import math
import os
import re
import sys

try:
    from . import model_bench as bench
    from .waveform import WaveformError
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_bench as bench
    from waveform import WaveformError

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")

# the rows that iq_conv's samples are held to in CI, as (figure, least, greatest)
MISMATCH_ROWS = (("cg_min_db", 8.0, None), ("gain_imbalance_db", -0.3, 0.3), ("phase_error_deg", -2.0, 2.0),
                 ("image_rejection_db", 30.0, None), ("if_offset_mv", -30.0, 30.0),
                 ("lo_leak_worst_dbm", None, -50.0))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def read_figures(path, names):
    """The figures of a run's post log that are there, by name; a line that does not parse is an error."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from error
    found = {}
    for name in names:
        try:
            found[name] = bench.value(text, name)
        except bench.BenchError as error:
            if not str(error).startswith("no value"):
                raise WaveformError(f"{path}: {error}") from error
    return found


def run_parameters(path, names):
    """The values that signoff gave the deck's parameters, from the .param lines of its run.sp."""
    found = {}
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            match = PARAMETER.match(line.strip())
            if match and match.group(1).lower() in names:
                found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no .param for {', '.join(missing)}")
    return found


def lowest_dividing(points):
    """Lowest power of a sweep from which the divider divides at every higher power of the sweep, or None
    when it fails at the highest; also the powers below that at which it divided, out of order."""
    points = sorted(points)
    if not points:
        raise WaveformError("no sensitivity points")
    lowest = None
    for power, divides in reversed(points):
        if not divides:
            break
        lowest = power
    stray = [power for power, divides in points if divides and (lowest is None or power < lowest)]
    return lowest, stray


def sensitivity(folder):
    """{(corner, GHz): [(dBm, divides)]} from the run folders of lodiv_sense."""
    sweep = {}
    for name in sorted(os.listdir(folder)):
        run = os.path.join(folder, name)
        if not os.path.isdir(run):
            continue
        corner = name.split("_flo2_")[0]
        values = run_parameters(os.path.join(run, "run.sp"), ["flo2", "plo2"])
        figures = read_figures(os.path.join(run, "post.log"), ["divides"])
        if "divides" not in figures:
            raise WaveformError(f"{run}: no figure divides")
        key = (corner, round(values["flo2"] / 1e9, 4))
        sweep.setdefault(key, []).append((round(dbm(values["plo2"]), 2), figures["divides"] == 1))
    if not sweep:
        raise WaveformError(f"{folder}: no lodiv_sense runs")
    return sweep


def mismatch(folder):
    """{corner: {sample: figures}} from the run folders of iq_conv with samples."""
    runs = {}
    for name in sorted(os.listdir(folder)):
        match = SAMPLE.match(name)
        if not match or not os.path.isdir(os.path.join(folder, name)):
            continue
        try:
            figures = read_figures(os.path.join(folder, name, "post.log"),
                                   [row for row, _, _ in MISMATCH_ROWS])
        except WaveformError:
            figures = {}
        runs.setdefault(match.group(1), {})[int(match.group(2))] = figures
    if not runs:
        raise WaveformError(f"{folder}: no iq_conv samples")
    return runs


def outside(value, least, greatest):
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def sections(sense_folder, conv_folder, command):
    """The I/Q pair's part of the records: its opening lines, its tables as (title, rows), and its
    failures."""
    lines = ["I/Q pair", "========", "",
             f"From the runs of ``{command}`` on fm_iq with both cores extracted and every other block a",
             "schematic with estimated wire loads. The sensitivity runs (``lodiv_sense``) have no",
             "mismatch. The mismatch runs are whole iq_conv samples, seeds 1 to 30 at each corner.", ""]
    tables = []
    failures = []

    sweep = sensitivity(sense_folder)
    corners = sorted({corner for corner, _ in sweep}, key=lambda corner: ["tt", "ss", "ff"].index(corner)
                     if corner in ("tt", "ss", "ff") else 3)
    frequencies = sorted({frequency for _, frequency in sweep})
    powers = sorted({power for points in sweep.values() for power, _ in points})
    rows = [("LO2 (GHz)",) + tuple(corners)]
    for frequency in frequencies:
        row = [f"{frequency:.2f}"]
        for corner in corners:
            points = sweep.get((corner, frequency))
            if points is None:
                row.append("not run")
                failures.append(f"sensitivity at {corner}, {frequency:.2f} GHz: not run")
                continue
            lowest, stray = lowest_dividing(points)
            if lowest is None:
                row.append("does not divide")
            elif lowest == min(power for power, _ in points):
                row.append(f"{lowest:.1f} or lower")
            else:
                row.append(f"{lowest:.1f}")
            if lowest is None:
                failures.append(f"sensitivity at {corner}, {frequency:.2f} GHz: no division up to "
                                f"{max(power for power, _ in points):.1f} dBm")
            if stray:
                failures.append(f"sensitivity at {corner}, {frequency:.2f} GHz: divides at "
                                f"{', '.join(f'{power:.1f}' for power in stray)} dBm but not at every "
                                "power above")
        rows.append(tuple(row))
    tables.append((f"Lowest LO2 power that divides (dBm available), grid {powers[0]:.1f} to "
                   f"{powers[-1]:.1f} dBm", rows))

    runs = mismatch(conv_folder)
    header = ("corner", "samples") + tuple(f"{name} worst" for name, _, _ in MISMATCH_ROWS) + ("misses",)
    rows = [header]
    for corner in [corner for corner in ("tt", "ss", "ff") if corner in runs] + \
            sorted(corner for corner in runs if corner not in ("tt", "ss", "ff")):
        samples = runs[corner]
        row = [corner, str(len(samples))]
        misses = 0
        for name, least, greatest in MISMATCH_ROWS:
            values = [(figures[name], sample) for sample, figures in samples.items() if name in figures]
            for sample, figures in samples.items():
                if name not in figures:
                    failures.append(f"iq_conv at {corner}, sample {sample}: no {name}")
            if not values:
                row.append("none")
                continue
            if least is not None and greatest is not None:
                worst, where = max(values, key=lambda pair: abs(pair[0]))
            elif least is not None:
                worst, where = min(values)
            else:
                worst, where = max(values)
            row.append(f"{worst:.3g} (#{where})")
            for value, sample in values:
                if outside(value, least, greatest):
                    misses += 1
                    failures.append(f"iq_conv at {corner}, sample {sample}: {name} = {value:.4g}")
        row.append(str(misses))
        rows.append(tuple(row))
    tables.append(("iq_conv mismatch runs against the CI rows' limits", rows))
    return lines, tables, failures
