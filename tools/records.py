"""Records too long for CI: the model's gain against LO and RF power, its compression and intercept at one
corner, with transistor points at tt; and, with --collect, the table of every corner's records with the
I/Q pair's."""

import argparse
import csv
import os
import sys

import numpy as np

try:
    from . import iq_records
    from . import model_bench as bench
    from . import model_fit as fit
    from .waveform import WaveformError
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import iq_records
    import model_bench as bench
    import model_fit as fit
    from waveform import WaveformError

LO_SWEEP = np.arange(-20.0, 0.1, 2.0)
RF_SWEEP = np.arange(-50.0, -9.9, 2.0)
RF_FIXED = -40.0
LO_FIXED = -10.0

# transistor checks at tt, two on each curve
LO_POINTS = (-20.0, 0.0)
RF_POINTS = (-30.0, -20.0)

CORNERS = ["tt", "ss", "ff", "ss_hot", "ff_hot_reshigh"]

# two-tone spacings (MHz) of the transistor run at tt and the model, and how far apart they may read (dB)
SPACINGS = (1, 3, 6)
INTERCEPT_WINDOW = 1.0


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def model_gain(folder, card, prf_dbm, plo_dbm):
    values = {"PRF": watts(prf_dbm), "PLO": watts(plo_dbm), "PARAMETERS": card}
    bench.ngspice(folder, "model_gain", bench.deck("model_gain.sp", values, []))
    return bench.gains(folder, ["model_gain.txt"], 200e-9)[0]


def transistor_gain(folder, includes, prf_dbm, plo_dbm):
    """The conv bench's deck at other powers; its second analysis, at -30 dBm, is not used."""
    powers = {".param prf=1e-7 plo=1e-4": f".param prf={watts(prf_dbm):.6g} plo={watts(plo_dbm):.6g}"}
    bench.bench_deck(folder, "conv", includes, powers, flat=bench.is_flat(includes[1]))
    return bench.gains(folder, ["conv.txt"], 650e-9)[0]


def compression_point(power, gains):
    """RF power at which the gain has fallen 1 dB below its value at the lowest power."""
    target = gains[0] - 1
    for index in range(1, len(gains)):
        if gains[index] <= target:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return power[index - 1] + share * (power[index] - power[index - 1])
    raise bench.BenchError(f"the gain falls only {gains[0] - min(gains):.2f} dB up to "
                           f"{power[-1]:.1f} dBm, so the sweep does not reach the 1 dB compression point")


def write_csv(path, header, rows):
    with open(path, "w", encoding="ascii", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.4f}" for value in row])


def run(parser):
    folder, header, netlist, vdd = bench.environment(parser, os.environ.get("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    point, leaves, core, values = bench.fit_corner(folder, header, netlist, vdd)
    card = bench.model_card(values)

    lo_gains = [model_gain(folder, card, RF_FIXED, power) for power in LO_SWEEP]
    rf_gains = [model_gain(folder, card, power, LO_FIXED) for power in RF_SWEEP]
    write_csv(os.path.join(folder, "lo_sweep.csv"), ["plo_dbm", "cg_db"], zip(LO_SWEEP, lo_gains))
    write_csv(os.path.join(folder, "rf_sweep.csv"), ["prf_dbm", "cg_db"], zip(RF_SWEEP, rf_gains))
    p1db = compression_point(RF_SWEEP, rf_gains)
    iip3 = bench.model_two_tone(folder, card)
    iip3_30 = bench.model_two_tone(folder, card, tone_power=watts(-30.0))
    spaced = {spacing: bench.model_two_tone(folder, card, spacing=spacing * 1e6) for spacing in SPACINGS[1:]}

    print(f"cg_db = {lo_gains[list(LO_SWEEP).index(LO_FIXED)]:.4f}")
    print(f"cg_lo_m20dbm_db = {lo_gains[0]:.4f}")
    print(f"cg_lo_0dbm_db = {lo_gains[-1]:.4f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"iip3_30dbm_dbm = {iip3_30:.3f}")
    for spacing, value in spaced.items():
        print(f"iip3_{spacing}mhz_dbm = {value:.3f}")

    if corner == "tt":
        includes = [header, netlist]
        lo_points = [(power, transistor_gain(folder, includes, RF_FIXED, power)) for power in LO_POINTS]
        rf_points = [(power, transistor_gain(folder, includes, power, LO_FIXED)) for power in RF_POINTS]
        write_csv(os.path.join(folder, "lo_points.csv"), ["plo_dbm", "cg_db"], lo_points)
        write_csv(os.path.join(folder, "rf_points.csv"), ["prf_dbm", "cg_db"], rf_points)
        for curve, points, sweep, gains in (("lo", lo_points, LO_SWEEP, lo_gains),
                                            ("rf", rf_points, RF_SWEEP, rf_gains)):
            for power, value in points:
                model = gains[int(np.argmin(np.abs(sweep - power)))]
                label = f"{curve}_{power:+.0f}dbm".replace("+", "p").replace("-", "m")
                print(f"transistor_cg_{label}_db = {value:.4f}")
                print(f"model_err_{label}_db = {model - value:.4f}")
    print("note: curves come from the model fitted at this corner to the extracted macro; the points "
          "at tt are transistor runs on the extracted macro")
    return 0


def figures(path, names):
    """The figures of a run's output, by name."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    return {name: bench.value(text, name) for name in names}


def read_csv(path):
    with open(path, encoding="ascii") as stream:
        rows = list(csv.reader(stream))
    return rows[0], [[float(value) for value in row] for row in rows[1:]]


def collect(records, two_tone, output, command, iq_sense, iq_conv):
    lines = [
        "Records",
        "=======",
        "",
        f"Written by ``tools/records.py --collect`` from the runs of ``{command}``. Curves and",
        "intercepts come from the model fitted at each corner to the extracted macro;",
        "the transistor points and two-tone runs at tt are runs of the extracted macro. The CSV",
        "files behind the plots stay in the run folders under build/.",
        "",
    ]
    failures = []
    summary = [("corner", "gain (dB)", "gain at -20 dBm LO (dB)", "gain at 0 dBm LO (dB)",
                "input P1dB (dBm)", "IIP3 (dBm)", "IIP3 at -30 dBm a tone (dBm)")]
    for corner in CORNERS:
        log = os.path.join(records, corner, "command.log")
        try:
            names = ("cg_db", "cg_lo_m20dbm_db", "cg_lo_0dbm_db", "p1db_dbm", "iip3_dbm", "iip3_30dbm_dbm")
            found = figures(log, names)
            row = [found[name] for name in names]
        except (OSError, bench.BenchError) as error:
            failures.append(f"{corner}: no records ({error})")
            continue
        summary.append((corner,) + tuple(f"{value:.2f}" for value in row))
    lines += table("Model at every corner, RF -40 dBm and LO -10 dBm unless stated", summary)

    curves = [("LO power (dBm)",) + tuple(CORNERS)]
    columns = {}
    for corner in CORNERS:
        try:
            _, rows = read_csv(os.path.join(records, corner, "lo_sweep.csv"))
            columns[corner] = {row[0]: row[1] for row in rows}
        except (OSError, ValueError, IndexError) as error:
            failures.append(f"{corner}: no LO sweep ({error})")
    for power in LO_SWEEP:
        curves.append((f"{power:.0f}",) + tuple(
            f"{columns[corner][power]:.2f}" if corner in columns and power in columns[corner] else "missing"
            for corner in CORNERS))
    lines += table("Model gain (dB) against LO power, RF -40 dBm", curves)

    try:
        points = (("LO -20 dBm", "lo_m20dbm"), ("LO 0 dBm", "lo_p0dbm"), ("RF -30 dBm", "rf_m30dbm"),
                  ("RF -20 dBm", "rf_m20dbm"))
        found = figures(os.path.join(records, "tt", "command.log"),
                        [f"{kind}_{key}_db" for _, key in points for kind in ("transistor_cg", "model_err")])
        checks = [("point", "transistors (dB)", "model less transistors (dB)")]
        for label, key in points:
            checks.append((label, f"{found['transistor_cg_' + key + '_db']:.2f}",
                           f"{found['model_err_' + key + '_db']:.2f}"))
        lines += table("Transistor points at tt, extracted macro", checks)
    except (OSError, bench.BenchError) as error:
        failures.append(f"tt: no transistor points ({error})")

    try:
        transistor = figures(os.path.join(two_tone, "post.log"), ["iip3_30dbm_dbm", "iip3_40dbm_dbm"])
        model = figures(os.path.join(records, "tt", "command.log"), ["iip3_30dbm_dbm", "iip3_dbm"])
        intercepts = [("tone power", "transistors (dBm)", "model (dBm)"),
                      ("-30 dBm a tone", f"{transistor['iip3_30dbm_dbm']:.2f}", f"{model['iip3_30dbm_dbm']:.2f}"),
                      ("-40 dBm a tone", f"{transistor['iip3_40dbm_dbm']:.2f}", f"{model['iip3_dbm']:.2f}")]
        lines += table("Third-order intercept at tt, two tones 1 MHz apart", intercepts)
    except (OSError, bench.BenchError) as error:
        failures.append(f"tt: no two-tone comparison ({error})")

    try:
        keys = {1: ("iip3_40dbm_dbm", "iip3_dbm")}
        keys.update({spacing: (f"iip3_40dbm_{spacing}mhz_dbm", f"iip3_{spacing}mhz_dbm") for spacing in SPACINGS[1:]})
        transistor = figures(os.path.join(two_tone, "post.log"), [pair[0] for pair in keys.values()])
        model = figures(os.path.join(records, "tt", "command.log"), [pair[1] for pair in keys.values()])
        rows = [("spacing (MHz)", "transistors (dBm)", "model (dBm)", "model less transistors (dB)",
                 f"within {INTERCEPT_WINDOW:g} dB")]
        for spacing, (transistor_key, model_key) in keys.items():
            difference = model[model_key] - transistor[transistor_key]
            inside = abs(difference) <= INTERCEPT_WINDOW
            rows.append((f"{spacing}", f"{transistor[transistor_key]:.2f}", f"{model[model_key]:.2f}",
                         f"{difference:+.2f}", "yes" if inside else "no"))
            if not inside:
                failures.append(f"tt: the model reads {difference:+.2f} dB from the transistors at {spacing} MHz")
        lines += table("Third-order intercept at tt against tone spacing, -40 dBm a tone", rows)
    except (OSError, bench.BenchError) as error:
        failures.append(f"tt: no two-tone spacing comparison ({error})")

    try:
        intro, tables, missed = iq_records.sections(iq_sense, iq_conv, command)
        lines += intro
        for title, rows in tables:
            lines += table(title, rows)
        failures += missed
    except (OSError, WaveformError) as error:
        failures.append(f"I/Q pair: no records ({error})")

    if failures:
        lines += ["Failures", "--------", ""] + [f"- {failure}" for failure in failures] + [""]
    with open(output, "w", encoding="ascii") as stream:
        stream.write("\n".join(lines))
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


def table(title, rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [title, "-" * len(title), "", rule, body[0], rule] + body[1:] + [rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="records run folders, one per corner")
    parser.add_argument("--two-tone", metavar="FOLDER", help="the transistor two-tone run folder at tt")
    parser.add_argument("--iq-sense", metavar="FOLDER", help="the run folders of lodiv_sense")
    parser.add_argument("--iq-conv", metavar="FOLDER", help="the run folders of iq_conv with samples")
    parser.add_argument("--write", metavar="FILE", default="doc/records.rst")
    parser.add_argument("--command", default="make records")
    arguments = parser.parse_args()
    try:
        if arguments.collect:
            if not (arguments.two_tone and arguments.iq_sense and arguments.iq_conv):
                parser.error("--collect needs --two-tone, --iq-sense and --iq-conv")
            return collect(arguments.collect, arguments.two_tone, arguments.write, arguments.command,
                           arguments.iq_sense, arguments.iq_conv)
        return run(parser)
    except (bench.BenchError, WaveformError, fit.FitError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
