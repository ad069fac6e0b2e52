"""Figures of the fallow-mixer testbenches, from the waveforms that ngspice wrote."""

import argparse
import math
import os
import sys

import numpy as np

# works both as tools.figures and as a script
try:
    from .tones import dbm, dc, settle_time, tone, worst
    from .waveform import WaveformError, load
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from tones import dbm, dc, settle_time, tone, worst
    from waveform import WaveformError, load

F_RF = 2.400e9
F_LO = 2.390e9
F_IF = F_RF - F_LO


def if_and_rf(time, v, start, stop):
    """Differential IF and RF-port amplitudes over the window."""
    if_amp, _ = tone(time, v["v(ifp)"] - v["v(ifn)"], F_IF, start, stop)
    rf_amp, _ = tone(time, v["v(rfp)"] - v["v(rfn)"], F_RF, start, stop)
    return if_amp, rf_amp


def conv(folder):
    start, stop = 650e-9, 750e-9
    names = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(xdut.ifp_i)", "v(xdut.ifn_i)",
             "v(xdut.xcore.qap)", "v(xdut.xcore.qan)", "v(xdut.xcore.qbp)", "v(xdut.xcore.qbn)"]
    time, v = load(os.path.join(folder, "conv.txt"), names)

    if_amp, rf_amp = if_and_rf(time, v, start, stop)
    print(f"cg_db = {20 * math.log10(if_amp / rf_amp):.4f}")
    print(f"if_amp_mv = {if_amp * 1e3:.4f}")
    print(f"rf_port_mv = {rf_amp * 1e3:.4f}")

    lo_a, _ = tone(time, v["v(xdut.xcore.qap)"] - v["v(xdut.xcore.qan)"], F_LO, start, stop)
    lo_b, _ = tone(time, v["v(xdut.xcore.qbp)"] - v["v(xdut.xcore.qbn)"], F_LO, start, stop)
    print(f"lo_quad_mv = {worst([lo_a, lo_b], 'min') * 1e3:.4f}")

    common = (v["v(xdut.ifp_i)"] + v["v(xdut.ifn_i)"]) / 2
    print(f"if_cm_drift_mv = {cm_drift(time, common, stop) * 1e3:.4f}")

    # -30 dBm
    time, v = load(os.path.join(folder, "conv30.txt"), names[:6])
    if_amp, rf_amp = if_and_rf(time, v, start, stop)
    print(f"cg_30dbm_db = {20 * math.log10(if_amp / rf_amp):.4f}")


def lo_only(folder):
    start = 620e-9
    stop = start + 48 / F_LO
    names = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "idd", "v(xdut.ifp_i)", "v(xdut.ifn_i)",
             "v(xdut.xcore.csp)", "v(xdut.xcore.csn)", "tail_vsd_a", "tail_vsd_b",
             "v(xdut.xcore.xloa.vbl)", "v(xdut.xcore.xlob.vbl)", "cm_error",
             "v(xdut.xcore.qap)", "v(xdut.xcore.qan)", "v(xdut.xcore.qbp)", "v(xdut.xcore.qbn)",
             "v(xdut.xcmfb.ctrl)"]
    time, v = load(os.path.join(folder, "lo_only.txt"), names)
    mean = lambda name: dc(time, v[name], start, stop)
    inside = (time >= start) & (time <= stop)

    # locked figures
    offset = dc(time, v["v(ifp)"] - v["v(ifn)"], start, stop)
    print(f"if_offset_mv = {offset * 1e3:.4f}")
    leak, _ = tone(time, v["v(rfp)"] - v["v(rfn)"], F_LO, start, stop)
    print(f"lo_leak_dbm = {dbm(leak, 100.0):.3f}")
    print(f"idd_ma = {mean('idd') * 1e3:.4f}")

    # common-mode health
    print(f"cm_error_mv = {mean('cm_error') * 1e3:.4f}")
    outputs = worst([mean("v(ifp)"), mean("v(ifn)")], "min")
    print(f"if_out_dc_v = {outputs:.4f}")
    print(f"sink_vds_v = {outputs:.4f}")
    tail = worst([v["tail_vsd_a"][inside].min(), v["tail_vsd_b"][inside].min()], "min")
    print(f"tail_vsd_min_v = {tail:.4f}")
    print(f"cs_on_v = {worst([mean('v(xdut.xcore.csp)'), mean('v(xdut.xcore.csn)')], 'min'):.4f}")
    print(f"vbl_v = {worst([mean('v(xdut.xcore.xloa.vbl)'), mean('v(xdut.xcore.xlob.vbl)')], 'max'):.4f}")
    gates = [v[name][inside].max() for name in
             ("v(xdut.xcore.qap)", "v(xdut.xcore.qan)", "v(xdut.xcore.qbp)", "v(xdut.xcore.qbn)")]
    print(f"quad_gate_top_v = {worst(gates, 'max'):.4f}")
    common = (v["v(xdut.ifp_i)"] + v["v(xdut.ifn_i)"]) / 2
    print(f"if_cm_v = {dc(time, common, start, stop):.4f}")
    print(f"ctrl_v = {mean('v(xdut.xcmfb.ctrl)'):.4f}")
    print(f"if_cm_drift_mv = {cm_drift(time, common, stop) * 1e3:.4f}")


BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
R_SOURCE = 100.0
RF_EMF = math.sqrt(800 * 1e-7)


def noise(folder):
    """DSB noise figure: source, transconductor and bleed noise convert like the signal from both
    sidebands, and the IF noise of the balanced point is taken as present all the time."""
    start, stop = 650e-9, 750e-9
    log = read_figures(os.path.join(folder, "run.log"), ["s_out_balanced", "s_in_cs"])
    time, v = load(os.path.join(folder, "noise.txt"), ["v(ifp)", "v(ifn)"])
    if_amp, _ = tone(time, v["v(ifp)"] - v["v(ifn)"], F_IF, start, stop)
    gain = if_amp / RF_EMF

    source = 2 * gain**2 * 4 * BOLTZMANN * T_REFERENCE * R_SOURCE
    total = 2 * gain**2 * log["s_in_cs"] + log["s_out_balanced"]
    print(f"nf_dsb_db = {10 * math.log10(total / source):.3f}")
    print(f"nf_cg_emf_db = {20 * math.log10(gain):.3f}")
    print("note: nf_dsb_db is an estimate from .noise at the balanced switching point, since ngspice has no periodic noise analysis")


def read_figures(path, names):
    """Last value of each 'name = number' line that ngspice printed."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from error
    found = {}
    for line in lines:
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError) as error:
                raise WaveformError(f"{path}: cannot read {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise WaveformError(f"{path}: {name} = {value} is not a positive number")
    return found


WAKE_TRACES = ["if_cm", "if_out_cm", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.lgp)", "v(xdut.lgn)",
               "v(xdut.vbn_gm)", "v(xdut.vcm_lo)", "v(xdut.vbp_tail0)", "v(xdut.vbp_tail)",
               "v(xdut.vbp_casc)", "v(xdut.vbn_buf)", "v(xdut.vbn_cm)", "v(xdut.xcmfb.ctrl)",
               "v(xdut.xcore.xloa.vbl)", "v(xdut.xcore.xlob.vbl)"]


def wake(folder):
    enable, end = 1e-6, 8e-6
    band = 10e-3
    time, v = load(os.path.join(folder, "wake.txt"), WAKE_TRACES)
    if time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"wake.txt ends at {time[-1]:.6e} s, before {end:.6e} s")

    # final value is the mean of the last microsecond
    settled = {}
    for name in WAKE_TRACES:
        final = dc(time, v[name], end - 1e-6, end)
        settled[name] = settle_time(time, v[name], final, band) - enable
    slowest = max(settled, key=settled.get)
    print(f"wake_us = {worst(settled.values(), 'max') * 1e6:.4f}")
    print(f"wake_if_cm_us = {settled['if_cm'] * 1e6:.4f}")
    print(f"wake_if_out_cm_us = {settled['if_out_cm'] * 1e6:.4f}")
    print(f"wake_slowest = {WAKE_TRACES.index(slowest)}")


def two_tone(folder):
    start, stop = 650e-9, 1650e-9
    runs = ((-30, 1e6, "two_tone30.txt", "30dbm"), (-40, 1e6, "two_tone40.txt", "40dbm"),
            (-40, 3e6, "two_tone40_3mhz.txt", "40dbm_3mhz"), (-40, 6e6, "two_tone40_6mhz.txt", "40dbm_6mhz"))
    for power, spacing, name, key in runs:
        time, v = load(os.path.join(folder, name), ["v(ifp)", "v(ifn)"])
        output = v["v(ifp)"] - v["v(ifn)"]
        wanted = [tone(time, output, F_IF + offset * spacing, start, stop)[0] for offset in (0, 1)]
        products = [tone(time, output, F_IF + offset * spacing, start, stop)[0] for offset in (-1, 2)]
        print(f"iip3_{key}_dbm = {power + 10 * math.log10(min(wanted) / max(products)):.3f}")
        print(f"im3_{key}_dbc = {20 * math.log10(max(products) / min(wanted)):.3f}")
        print(f"im3_low_{key}_dbc = {20 * math.log10(products[0] / min(wanted)):.3f}")
        print(f"im3_high_{key}_dbc = {20 * math.log10(products[1] / min(wanted)):.3f}")


def cm_drift(time, common, stop):
    """IF common mode over the last 48 LO periods less that over 48 periods 100 ns earlier."""
    block = 48 / F_LO
    late = dc(time, common, stop - block, stop)
    early = dc(time, common, stop - 100e-9 - block, stop - 100e-9)
    return late - early


BENCHES = {"conv": conv, "lo_only": lo_only, "noise": noise, "two_tone": two_tone, "wake": wake}


def main(benches=None, label="figures", description=__doc__):
    """Command line of a figures tool: prints one bench's figures from a run folder."""
    benches = BENCHES if benches is None else benches
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")
    try:
        benches[arguments.bench](arguments.folder)
    except WaveformError as error:
        print(f"{label}: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
