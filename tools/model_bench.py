"""Model bench: fits the Verilog-A model of fallow-mixer at one corner and compares it with the transistors.

Runs in signoff's run folder ($SIGNOFF_DIR) from the project's root, with the corner's header and netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Prints every figure as "name = number"; exits non-zero on any failure.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

try:
    from . import model_fit as fit
    from .figures import if_and_rf
    from .tones import dc, tone
    from .waveform import WaveformError, flat_names, load
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_fit as fit
    from figures import if_and_rf
    from tones import dc, tone
    from waveform import WaveformError, flat_names, load

F_RF = 2.400e9
F_LO = 2.390e9
F_IF = F_RF - F_LO
P_LO = 1e-4
P_TONE = 1e-7
TONE_SPACING = 1e6

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "fallow_mixer.osdi")
# the core's own folded extraction, which signoff/fm_core.toml signs off
CORE = os.path.join(ROOT, "build", "pex", "fm_core.spice")

# window of the transistor runs, after the common-mode loop has settled
WINDOW = (650e-9, 650e-9 + 239 / F_LO)

# sweeps of the core run
GATE_SPAN = 0.08
GATE_STEP = 0.002
LO_SPAN = 0.4
LO_STEP = 0.004
LO_AC_STEP = 0.02
STEER = 0.4
GATE_UNBALANCE = 0.01

# the transconductor is fitted where the quad carries at least half its rest current
GM_TOP = 0.04

# gate steps of the share against the quad current, from near cut-off to four times the rest current
BIAS_STEPS = np.arange(-0.022, 0.0401, 0.002)


class BenchError(RuntimeError):
    pass


def ngspice(folder, name, text):
    """Write and run one deck; return what it printed. Any ngspice error fails the bench.
    Messages go to a file of their own, so that they cannot break into the printed lines."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    messages = os.path.join(folder, name + ".err")
    with open(deck, "w", encoding="ascii") as stream:
        stream.write(text)
    with open(log, "w", encoding="ascii", errors="replace") as out, \
            open(messages, "w", encoding="ascii", errors="replace") as err:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out, stderr=err,
                                check=False)
    with open(log, encoding="ascii", errors="replace") as stream:
        output = stream.read()
    with open(messages, encoding="ascii", errors="replace") as stream:
        everything = output + "\n" + stream.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in everything.splitlines():
        if (re.match(r"\s*(Error|Fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line
                or "unrecognized parameter" in line):
            raise BenchError(f"{name}: ngspice reported {line.strip()!r} (see {log})")
    return output


def is_flat(netlist):
    """Whether the corner's netlist holds the macro extracted, with no subcircuit of its children."""
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        text = stream.read().lower()
    if ".subckt fm_top" not in text:
        raise BenchError(f"{netlist} holds no fm_top")
    return ".subckt fm_core" not in text


def deck(template, values, includes, flat=False):
    """A deck from a template of benches/model, its @NAME@ fields filled and the includes placed
    under its title line; flat gives the probes the extracted macro's names."""
    with open(os.path.join(DECKS, template), encoding="ascii") as stream:
        lines = stream.read().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for key, value in values.items():
        body = body.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.9g}")
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", body)))
    if left:
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    head = "".join(f".include {path}\n" for path in includes)
    return f"{title}\n{head}{flat_names(body) if flat else body}\n"


def printed(log, key, count=None):
    """Numbers of the lines that begin with key, in order."""
    rows = []
    for line in log.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == key:
            try:
                rows.append([float(token) for token in tokens[1:]])
            except ValueError as error:
                raise BenchError(f"cannot read {line.strip()!r}") from error
    if count is not None and len(rows) != count:
        raise BenchError(f"{count} lines of {key} expected, found {len(rows)}")
    return rows


def value(log, name):
    """Last 'name = number' that ngspice printed."""
    found = None
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                found = float(parts[1].split()[0])
            except (ValueError, IndexError) as error:
                raise BenchError(f"cannot read {line.strip()!r}") from error
    if found is None or not math.isfinite(found):
        raise BenchError(f"no value printed for {name}")
    return found


def sweep(path, names):
    """Columns of a DC sweep that wrdata wrote, by name, with the swept value as v-sweep."""
    values, columns = load(path, names, scale="v-sweep")
    columns["v-sweep"] = values
    return columns


def fit_top(folder, includes, flat):
    """fm_top with the LO on: operating point, LO amplitudes, and the RF coupling at rest."""
    log = ngspice(folder, "fit_top", deck("fit_top.sp", {"PLO": P_LO}, includes, flat))
    nodes = ["v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(xdut.lgp)", "v(xdut.lgn)", "v(xdut.gp)",
             "v(xdut.gn)", "v(xdut.xcore.qap)", "v(xdut.xcore.qan)", "v(xdut.xcore.qbp)",
             "v(xdut.xcore.qbn)", "v(xdut.vbp_tail0)", "v(xdut.vbp_tail)", "v(xdut.vbp_casc)",
             "v(xdut.ifp_i)", "v(xdut.ifn_i)"]
    time, v = load(os.path.join(folder, "fit_top.txt"), nodes)
    start, stop = WINDOW

    def mean(node):
        return dc(time, v[node], start, stop)

    def amplitude(positive, negative):
        return tone(time, v[positive] - v[negative], F_LO, start, stop)[0]

    point = {name: mean(f"v(xdut.{name})") for name in
             ("gp", "gn", "lgp", "lgn", "vbp_tail0", "vbp_tail", "vbp_casc", "ifp_i", "ifn_i")}
    point["out"] = (mean("v(ifp)") + mean("v(ifn)")) / 2
    point["lo_port"] = amplitude("v(lop)", "v(lon)")
    point["lo_stage_in"] = amplitude("v(xdut.lgp)", "v(xdut.lgn)")
    point["lo_quad"] = min(amplitude("v(xdut.xcore.qap)", "v(xdut.xcore.qan)"),
                           amplitude("v(xdut.xcore.qbp)", "v(xdut.xcore.qbn)"))
    point["quad_gate"] = sum(mean(f"v(xdut.xcore.q{side})") for side in ("ap", "an", "bp", "bn")) / 4
    point["k_rf"] = value(log, "k_rf")
    return point


def fit_leaves(folder, includes, flat, vdd, point, r_dc):
    """IF load and followers, from nodes of the macro with the quad held steered: a differential test
    current into the IF nodes gives their impedance, its pole and the followers' gain."""
    swing = point["lo_quad"] / 2
    values = {"QHIGH": point["quad_gate"] + swing, "QLOW": point["quad_gate"] - swing}
    log = ngspice(folder, "fit_leaves", deck("fit_leaves.sp", values, includes, flat))
    return {"r_dc": r_dc, "iq": (vdd - (point["ifp_i"] + point["ifn_i"]) / 2) / r_dc,
            "r_if": value(log, "z_lf"), "if_pole": value(log, "if_pole"), "a_f": value(log, "a_f")}


def load_resistance(folder, includes, vdd, point):
    """R_IF at the IF nodes' operating point, from the extracted core alone with its transconductor and
    LO stages off, so the IF ports carry the load's current alone."""
    values = {"VDD_OFF": vdd, "IFP0": point["ifp_i"], "IFN0": point["ifn_i"]}
    log = ngspice(folder, "fit_load", deck("fit_load.sp", values, includes))
    r_dc = value(log, "r_dc")
    if not 100 < r_dc < 1e5:
        raise BenchError(f"IF load of {r_dc:.4g} ohm at DC is not plausible")
    return r_dc


def fit_core(folder, includes, vdd, point, leaves):
    """The extracted core alone, ports held at fm_top's operating point: transconductor, floor,
    LO stage, switching and share."""
    lcm = (point["lgp"] + point["lgn"]) / 2
    gp0, gn0 = point["gp"], point["gn"]
    ac_steps = np.arange(-LO_SPAN, LO_SPAN + LO_AC_STEP / 2, LO_AC_STEP)
    values = {
        "GP0": gp0, "GN0": gn0, "LCM": lcm, "STEER": STEER,
        "VT0": point["vbp_tail0"], "VT": point["vbp_tail"], "VC": point["vbp_casc"],
        "IFP0": point["ifp_i"], "IFN0": point["ifn_i"],
        "GATE_FROM": gp0 - GATE_SPAN, "GATE_TO": gp0 + GATE_SPAN + GATE_STEP / 2, "GATE_STEP": GATE_STEP,
        "LO_STEPS": " ".join(f"{lcm + step / 2:.6f}" for step in ac_steps),
        "BIAS_STEPS": " ".join(f"{gp0 + step:.6f}" for step in BIAS_STEPS),
        "GP_UP": gp0 + GATE_UNBALANCE, "GN_DOWN": gn0 - GATE_UNBALANCE,
        "LO_FROM": lcm - LO_SPAN / 2, "LO_TO": lcm + LO_SPAN / 2 + LO_STEP / 4, "LO_STEP": LO_STEP / 2,
    }
    log = ngspice(folder, "fit_core", deck("fit_core.sp", values, includes))

    # transconductor, from side A's gate sweep
    gate = sweep(os.path.join(folder, "fit_gate.txt"), ["i(vdd)", "i(vifp)", "i(vifn)", "v(xcore.csp)"])
    step = gate["v-sweep"] - gp0
    r_if_current = (vdd - point["ifp_i"]) / leaves["r_dc"]
    quad = r_if_current - gate["i(vifp)"]
    drain = -(gate["i(vdd)"] + gate["i(vifp)"] + gate["i(vifn)"])
    origin = int(np.argmin(np.abs(step)))
    on = (quad >= 0.5 * quad[origin]) & (step <= GM_TOP)
    gm, g2, g3 = fit.transconductor(step[on], drain[on])

    # the quad pair's current against its source, from the same sweep
    # (up to four times the rest current, the range an RF swing to compression covers)
    near = quad <= 4 * quad[origin]
    quad_k, quad_v0, quad_vk = fit.quad_iv(gate["v(xcore.csp)"][near], quad[near])

    # output conductance and capacitance at the drain node, from the RF share at the gate steps
    # (0.5 V on side A's gate)
    sources = [row[0] for row in printed(log, "bias_dc", len(BIAS_STEPS))]
    currents = [row[0] for row in printed(log, "bias_ac", len(BIAS_STEPS))]
    bias_quad = r_if_current - np.array(sources)
    slope = gm + 2 * g2 * BIAS_STEPS + 3 * g3 * BIAS_STEPS ** 2
    live = bias_quad > 0.02 * quad[origin]
    g_o, c_steered = fit.drain_node(bias_quad[live], (2 * np.array(currents) / slope)[live], quad_k,
                                    quad_vk, F_RF)

    # LO stage and switching, from the steering sweep
    steer = sweep(os.path.join(folder, "fit_steer.txt"),
                  ["v(lgp)", "v(lgn)", "v(xcore.qap)", "v(xcore.qan)", "i(vifp)", "i(vifn)"])
    stage_in = steer["v(lgp)"] - steer["v(lgn)"]
    vq = steer["v(xcore.qap)"] - steer["v(xcore.qan)"]
    lo_gain, lo_sat = fit.limiter(stage_in, vq)
    fraction = fit.switched_fraction(vq, steer["i(vifp)"] - steer["i(vifn)"])
    vsw = fit.switching_voltage(vq, fraction)

    # share, from the small-signal runs over the LO's swing
    gates = [row[0] for row in printed(log, "steer_dc", len(ac_steps))]
    transfer = [complex(*row) for row in printed(log, "steer_ac", len(ac_steps))]
    share_rest = fit.share(np.array(gates), np.array(transfer), point["lo_quad"], gm, vsw)

    # the capacitance that gives the share measured over the LO cycle at the rest current
    c_cs = fit.capacitance_for(share_rest, float(fit.quad_admittance(leaves["iq"], quad_k, quad_vk)),
                               g_o, F_RF)

    lo_pole = fit.lo_pole(point["lo_stage_in"], point["lo_quad"], lo_gain, lo_sat, F_LO)
    return {"gm": gm, "g2": g2, "g3": g3, "quad_k": quad_k, "quad_vk": quad_vk, "g_o": g_o,
            "c_cs": c_cs, "c_steered": c_steered, "lo_gain": lo_gain, "lo_sat": lo_sat, "vsw": vsw,
            "share_rest": share_rest, "lo_pole": lo_pole}


def parameters(point, leaves, core):
    """The model card's parameters."""
    return {
        "k_rf": point["k_rf"], "gm": core["gm"], "g2": core["g2"], "g3": core["g3"],
        "iq": leaves["iq"], "quad_k": core["quad_k"], "quad_vk": core["quad_vk"], "g_o": core["g_o"],
        "c_cs": core["c_cs"], "loop_bw": core["loop_bw"], "k_lo": point["lo_stage_in"] / point["lo_port"],
        "lo_gain": core["lo_gain"], "lo_sat": core["lo_sat"], "lo_pole": core["lo_pole"],
        "vsw": core["vsw"], "r_if": leaves["r_if"], "if_pole": leaves["if_pole"],
        "a_f": leaves["a_f"], "v_out": point["out"],
    }


def fit_corner(folder, header, netlist, vdd):
    """Every fit run at the corner; returns the operating point, the leaves' and the core's figures,
    and the model card's parameters, and writes the card to model_card.txt."""
    if not os.path.isfile(OSDI):
        raise BenchError("build/model/fallow_mixer.osdi is missing (make model)")
    if not os.path.isfile(CORE):
        raise BenchError("build/pex/fm_core.spice is missing (make pex)")
    flat = is_flat(netlist)
    point = fit_top(folder, [header, netlist], flat)
    r_dc = load_resistance(folder, [header, CORE], vdd, point)
    leaves = fit_leaves(folder, [header, netlist], flat, vdd, point, r_dc)
    core = fit_core(folder, [header, CORE], vdd, point, leaves)
    core["loop_bw"] = loop_crossover(folder, header, netlist)
    values = parameters(point, leaves, core)
    with open(os.path.join(folder, "model_card.txt"), "w", encoding="ascii") as stream:
        stream.write(model_card(values) + "\n")
    return point, leaves, core, values


def environment(parser, folder):
    """The run folder, header, netlist and supply that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd_text):
        parser.error("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    try:
        vdd = float(vdd_text)
    except ValueError:
        parser.error(f"SIGNOFF_VDD {vdd_text!r} is not a number")
    return folder, header, netlist, vdd


def model_card(values):
    return " ".join(f"{name}={number:.9g}" for name, number in values.items())


def bench_deck(folder, name, includes, changes=None, flat=False):
    """Run one of the project's plain benches on the corner's netlist, its own includes of the cells
    replaced by the netlist's, and each line of changes replaced as given; flat gives the probes the
    extracted macro's names."""
    with open(os.path.join(ROOT, "benches", name + ".sp"), encoding="ascii") as stream:
        text = stream.read()
    for old, new in (changes or {}).items():
        if old not in text:
            raise BenchError(f"benches/{name}.sp has no line {old!r}")
        text = text.replace(old, new)
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(".include $root/cells/")]
    head = "".join(f".include {path}\n" for path in includes)
    body = "\n".join(kept) + "\n"
    return ngspice(folder, name, f"{lines[0]}\n{head}" + (flat_names(body) if flat else body))


def gains(folder, files, start):
    """Conversion gain in dB of each waveform file over a 100 ns window from start."""
    found = []
    for name in files:
        time, v = load(os.path.join(folder, name), ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
        if_amp, rf_amp = if_and_rf(time, v, start, start + 100e-9)
        found.append(20 * math.log10(if_amp / rf_amp))
    return found


def transistor_conv(folder, includes, flat):
    """The conv bench's deck on the corner's netlist, at -40 and -30 dBm."""
    bench_deck(folder, "conv", includes, flat=flat)
    return gains(folder, ["conv.txt", "conv30.txt"], 650e-9)


def loop_crossover(folder, header, netlist):
    """Unity-gain frequency of the common-mode loop, from the stability bench."""
    # imported here, because the stability bench runs its deck with this module's helpers
    try:
        from . import stab_bench
    except ImportError:
        import stab_bench
    return stab_bench.run(folder, header, netlist)["ugf_mhz"] * 1e6


def model_conv(folder, card):
    ngspice(folder, "model_conv", deck("model_conv.sp", {"PLO": P_LO, "PARAMETERS": card}, []))
    return gains(folder, ["model_conv.txt", "model_conv30.txt"], 200e-9)


def model_two_tone(folder, card, tone_power=P_TONE, spacing=TONE_SPACING):
    values = {"PTONE": tone_power, "PLO": P_LO, "SPACING": spacing, "PARAMETERS": card}
    ngspice(folder, "model_two_tone", deck("model_two_tone.sp", values, []))
    time, v = load(os.path.join(folder, "model_two_tone.txt"), ["v(ifp)", "v(ifn)"])
    start, stop = 100e-9, 1100e-9
    output = v["v(ifp)"] - v["v(ifn)"]
    wanted = [tone(time, output, F_IF + offset * spacing, start, stop)[0] for offset in (0, 1)]
    products = [tone(time, output, F_IF + offset * spacing, start, stop)[0] for offset in (-1, 2)]
    return fit.intercept(10 * math.log10(tone_power / 1e-3), min(wanted), max(products))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder, header, netlist, vdd = environment(parser, arguments.folder)

    try:
        point, leaves, core, values = fit_corner(folder, header, netlist, vdd)
        card = model_card(values)
        transistor = transistor_conv(folder, [header, netlist], is_flat(netlist))
        model = model_conv(folder, card)
        iip3 = model_two_tone(folder, card)
    except (BenchError, WaveformError, fit.FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"cg_err_db = {model[0] - transistor[0]:.4f}")
    print(f"cg_err_30dbm_db = {model[1] - transistor[1]:.4f}")
    print(f"cg_model_db = {model[0]:.4f}")
    print(f"cg_model_30dbm_db = {model[1]:.4f}")
    print(f"cg_transistor_db = {transistor[0]:.4f}")
    print(f"cg_transistor_30dbm_db = {transistor[1]:.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"k_rf = {values['k_rf']:.4f}")
    print(f"gm_ms = {values['gm'] * 1e3:.4f}")
    print(f"g3_ma_per_v3 = {values['g3'] * 1e3:.4f}")
    print(f"share = {core['share_rest']:.4f}")
    print(f"iq_ua = {leaves['iq'] * 1e6:.3f}")
    print(f"quad_k_ma_per_v2 = {values['quad_k'] * 1e3:.4f}")
    print(f"quad_vk_mv = {values['quad_vk'] * 1e3:.3f}")
    print(f"g_o_ms = {values['g_o'] * 1e3:.4f}")
    print(f"c_cs_ff = {values['c_cs'] * 1e15:.2f}")
    print(f"c_cs_steered_ff = {core['c_steered'] * 1e15:.2f}")
    print(f"loop_bw_mhz = {values['loop_bw'] / 1e6:.3f}")
    print(f"lo_quad_mv = {point['lo_quad'] * 1e3:.3f}")
    print(f"lo_gain = {values['lo_gain']:.4f}")
    print(f"lo_sat_mv = {values['lo_sat'] * 1e3:.3f}")
    print(f"lo_pole_ghz = {values['lo_pole'] / 1e9:.4f}")
    print(f"vsw_mv = {values['vsw'] * 1e3:.3f}")
    print(f"r_if_ohm = {values['r_if']:.2f}")
    print(f"if_pole_mhz = {values['if_pole'] / 1e6:.2f}")
    print(f"a_f = {values['a_f']:.4f}")
    print("note: the model's figures come from the Verilog-A model fitted at this corner to the "
          "macro's netlist and to the core's own folded extraction; the transistor figures are the "
          "conv bench's deck on the macro's netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
