"""Figures of the fm_iq testbenches, from the waveforms that ngspice wrote."""

import math
import os
import sys

import numpy as np

# works both as tools.iq and as a script
try:
    from . import figures
    from .figures import F_IF, F_LO, F_RF, cm_drift
    from .tones import dbm, dc, settle_time, tone, worst
    from .waveform import WaveformError, load
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import figures
    from figures import F_IF, F_LO, F_RF, cm_drift
    from tones import dbm, dc, settle_time, tone, worst
    from waveform import WaveformError, load

F_LO2 = 2 * F_LO
R_PORT = 100.0

# Q leads I by 90 degrees at the LO stage gates, so it lags I at the IF for RF above the LO
LO_Q_LEAD_DEG = 90.0
IF_Q_LEAD_DEG = -90.0

# An exact pair has no image at all and an infinite ratio, which the sign-off cannot read as a
# number. The ratio is therefore held within this cap, far beyond what tone extraction resolves.
IRR_CAP_DB = 300.0

# iq_conv timeline
RF_ON = 620e-9
OFFSET_START = 570e-9
OFFSET_STOP = OFFSET_START + 48 / F_LO
CONV_START = 650e-9
CONV_STOP = 750e-9

# lodiv
LODIV_START = 60e-9
LODIV_STOP = LODIV_START + 24 / F_LO

# lodiv_sense: the divider locks when its output frequency is within LOCK_TOLERANCE of half LO2's,
# counted over the window
SENSE_START = 60e-9
SENSE_STOP = 120e-9
LOCK_TOLERANCE = 2e-3

# iq_wake
ENABLE = 0.2e-6
END = 2.7e-6
FINAL_SPAN = 0.3e-6
WAKE_BAND = 10e-3
SMOOTHING_PERIODS = 2
MIN_CROSSINGS = 10
CROSSING_HYSTERESIS = 10e-3

WAKE_TRACES = ["if_cm_i", "if_cm_q", "if_out_cm_i", "if_out_cm_q", "lg_cm_i", "lg_cm_q",
               "v(xdut.gp)", "v(xdut.gn)", "v(xdut.vbn_gm)", "v(xdut.vcm_lo)", "v(xdut.vbp_tail0)",
               "v(xdut.vbp_tail_i)", "v(xdut.vbp_tail_q)", "v(xdut.vbp_casc)", "v(xdut.vbn_buf)",
               "v(xdut.vbn_cm)", "v(xdut.vbn_div)", "v(xdut.vcm_clk)", "v(xdut.xcmfbi.ctrl)",
               "v(xdut.xcmfbq.ctrl)", "v(xdut.xcorei.xloa.vbl)", "v(xdut.xcorei.xlob.vbl)",
               "v(xdut.xcoreq.xloa.vbl)", "v(xdut.xcoreq.xlob.vbl)"]


def wrap_degrees(angle):
    """Angle folded into [-180, 180) degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def level_db(numerator, denominator):
    """Ratio of two amplitudes in dB."""
    if not (numerator > 0 and denominator > 0):
        raise WaveformError(f"amplitudes {numerator!r} and {denominator!r} have no ratio in dB")
    return 20 * math.log10(numerator / denominator)


def tone_pair(time, in_phase, quadrature, freq, start, stop):
    """Amplitudes of the I and Q tones and the phase of Q less that of I in degrees, wrapped."""
    amplitude_i, phase_i = tone(time, in_phase, freq, start, stop)
    amplitude_q, phase_q = tone(time, quadrature, freq, start, stop)
    return amplitude_i, amplitude_q, wrap_degrees(math.degrees(phase_q - phase_i))


def image_rejection_db(gain, error_deg):
    """Wanted over image after an ideal 90 degree combiner, for an amplitude ratio Q/I and a phase error."""
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(error_deg)):
        raise WaveformError(f"gain {gain!r} and phase error {error_deg!r} give no image rejection")

    # 1 +- 2 g cos(theta) + g^2, written so that a near-perfect pair does not cancel
    spread = 4 * gain * math.sin(math.radians(error_deg) / 2) ** 2
    wanted = (1 + gain) ** 2 - spread
    image = (1 - gain) ** 2 + spread
    if image == 0:
        return IRR_CAP_DB
    if wanted == 0:
        return -IRR_CAP_DB
    return max(-IRR_CAP_DB, min(IRR_CAP_DB, 10 * math.log10(wanted / image)))


def iq_conv(folder):
    names = ["v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", "v(rfp)", "v(rfn)", "idd", "if_cm_i", "if_cm_q",
             "v(xdut.gp)", "v(xdut.gn)", "lo_i", "lo_q"]
    time, v = load(os.path.join(folder, "iq_conv.txt"), names)
    if_i = v["v(ifip)"] - v["v(ifin)"]
    if_q = v["v(ifqp)"] - v["v(ifqn)"]
    rf = v["v(rfp)"] - v["v(rfn)"]

    # RF off
    offset_i = dc(time, if_i, OFFSET_START, OFFSET_STOP)
    offset_q = dc(time, if_q, OFFSET_START, OFFSET_STOP)
    print(f"if_offset_i_mv = {offset_i * 1e3:.4f}")
    print(f"if_offset_q_mv = {offset_q * 1e3:.4f}")
    print(f"if_offset_mv = {worst([offset_i, offset_q], 'abs') * 1e3:.4f}")

    leak_lo = dbm(tone(time, rf, F_LO, OFFSET_START, OFFSET_STOP)[0], R_PORT)
    leak_lo2 = dbm(tone(time, rf, F_LO2, OFFSET_START, OFFSET_STOP)[0], R_PORT)
    print(f"lo_leak_dbm = {leak_lo:.3f}")
    print(f"lo2_leak_dbm = {leak_lo2:.3f}")
    print(f"lo_leak_worst_dbm = {worst([leak_lo, leak_lo2], 'max'):.3f}")
    print(f"idd_ma = {dc(time, v['idd'], OFFSET_START, OFFSET_STOP) * 1e3:.4f}")

    drift_i = cm_drift(time, v["if_cm_i"], OFFSET_STOP)
    drift_q = cm_drift(time, v["if_cm_q"], OFFSET_STOP)
    print(f"if_cm_drift_i_mv = {drift_i * 1e3:.4f}")
    print(f"if_cm_drift_q_mv = {drift_q * 1e3:.4f}")
    print(f"if_cm_drift_mv = {worst([drift_i, drift_q], 'abs') * 1e3:.4f}")

    # RF on
    rf_amp, _ = tone(time, rf, F_RF, CONV_START, CONV_STOP)
    if_amp_i, if_amp_q, lead = tone_pair(time, if_i, if_q, F_IF, CONV_START, CONV_STOP)
    gain_i, gain_q = level_db(if_amp_i, rf_amp), level_db(if_amp_q, rf_amp)
    print(f"cg_i_db = {gain_i:.4f}")
    print(f"cg_q_db = {gain_q:.4f}")
    print(f"cg_min_db = {worst([gain_i, gain_q], 'min'):.4f}")
    error = wrap_degrees(lead - IF_Q_LEAD_DEG)
    print(f"gain_imbalance_db = {level_db(if_amp_q, if_amp_i):.4f}")
    print(f"phase_error_deg = {error:.4f}")
    print(f"image_rejection_db = {image_rejection_db(if_amp_q / if_amp_i, error):.3f}")

    gate, _ = tone(time, v["v(xdut.gp)"] - v["v(xdut.gn)"], F_RF, CONV_START, CONV_STOP)
    print(f"rf_gate_mv = {gate * 1e3:.4f}")
    print(f"rf_gate_ratio = {gate / rf_amp:.4f}")

    lo_amp_i, lo_amp_q, lo_lead = tone_pair(time, v["lo_i"], v["lo_q"], F_LO, CONV_START, CONV_STOP)
    print(f"lo_gate_i_mv = {lo_amp_i * 1e3:.4f}")
    print(f"lo_gate_q_mv = {lo_amp_q * 1e3:.4f}")
    print(f"lo_quadrature_deg = {wrap_degrees(lo_lead - LO_Q_LEAD_DEG):.4f}")


def lodiv(folder):
    time, v = load(os.path.join(folder, "lodiv.txt"), ["lo_i", "lo_q"])
    amplitude_i, amplitude_q, lead = tone_pair(time, v["lo_i"], v["lo_q"], F_LO, LODIV_START, LODIV_STOP)
    print(f"lo_gate_i_mv = {amplitude_i * 1e3:.4f}")
    print(f"lo_gate_q_mv = {amplitude_q * 1e3:.4f}")
    print(f"lo_gate_min_mv = {worst([amplitude_i, amplitude_q], 'min') * 1e3:.4f}")
    print(f"lo_amp_imbalance_db = {level_db(amplitude_q, amplitude_i):.4f}")
    print(f"lo_quadrature_deg = {wrap_degrees(lead - LO_Q_LEAD_DEG):.4f}")


def lodiv_sense(folder, input_frequency=None):
    """Whether the divider divides the LO2 of this run, whose frequency signoff passes as SIGNOFF_FLO2."""
    if input_frequency is None:
        text = os.environ.get("SIGNOFF_FLO2")
        if text is None:
            raise WaveformError("SIGNOFF_FLO2 is not set: run lodiv_sense with --at flo2=...")
        try:
            input_frequency = float(text)
        except ValueError as error:
            raise WaveformError(f"SIGNOFF_FLO2 = {text!r} is not a number") from error
    if not (math.isfinite(input_frequency) and input_frequency > 0):
        raise WaveformError(f"LO2 frequency {input_frequency!r} must be positive")
    wanted = input_frequency / 2

    time, v = load(os.path.join(folder, "lodiv_sense.txt"), ["div_out"])
    if time[-1] < SENSE_STOP * (1 - 1e-9):
        raise WaveformError(f"lodiv_sense.txt ends at {time[-1]:.6e} s, before {SENSE_STOP:.6e} s")
    inside = (time >= SENSE_START) & (time <= SENSE_STOP)
    crossings = rising_crossings(time[inside], v["div_out"][inside], CROSSING_HYSTERESIS)
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0]) if len(crossings) >= 2 else 0.0
    periods = math.floor((SENSE_STOP - SENSE_START) * wanted)
    amplitude, _ = tone(time, v["div_out"], wanted, SENSE_START, SENSE_START + periods / wanted)
    locked = len(crossings) >= MIN_CROSSINGS and abs(frequency / wanted - 1) <= LOCK_TOLERANCE
    print(f"f_out_ghz = {frequency * 1e-9:.4f}")
    print(f"div_amp_mv = {amplitude * 1e3:.4f}")
    print(f"divides = {int(locked)}")


def rising_crossings(time, values, hysteresis):
    """Interpolated times at which the trace rises through zero.

    A crossing counts only once the trace has been at or below -hysteresis since the last one and
    then reaches +hysteresis, so that solver noise on a stopped divider reads as no oscillation."""
    crossings = []
    low = False
    for index, value in enumerate(values):
        if value <= -hysteresis:
            low = True
        elif value >= hysteresis and low:
            before = index - 1
            while values[before] >= 0:
                before -= 1
            rise = values[before + 1] - values[before]
            crossings.append(time[before] - values[before] * (time[before + 1] - time[before]) / rise)
            low = False
    return np.array(crossings)


def running_mean(time, values, span):
    """Mean of the piecewise-linear trace over [t - span, t], at every sample t at least span after the start."""
    step = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(step * (values[:-1] + values[1:]) / 2)))
    keep = time >= time[0] + span
    if np.count_nonzero(keep) < 2:
        raise WaveformError(f"a running mean over {span:.6e} s needs a trace longer than "
                            f"{time[-1] - time[0]:.6e} s")

    # area up to each window's start, exact within its segment
    starts = time[keep] - span
    index = np.clip(np.searchsorted(time, starts, side="right") - 1, 0, len(time) - 2)
    into = starts - time[index]
    slope = (values[index + 1] - values[index]) / step[index]
    before = area[index] + values[index] * into + slope * into**2 / 2
    return time[keep], (area[keep] - before) / span


def iq_wake(folder):
    time, v = load(os.path.join(folder, "iq_wake.txt"), ["div_out"] + WAKE_TRACES)
    if time[-1] < END * (1 - 1e-9):
        raise WaveformError(f"iq_wake.txt ends at {time[-1]:.6e} s, before {END:.6e} s")

    # free-running divider
    last = (time >= END - FINAL_SPAN) & (time <= END)
    crossings = rising_crossings(time[last], v["div_out"][last], CROSSING_HYSTERESIS)
    if len(crossings) < MIN_CROSSINGS:
        raise WaveformError(f"div_out rises through zero {len(crossings)} times in the last "
                            f"{FINAL_SPAN * 1e6:.2f} us, at least {MIN_CROSSINGS} needed")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    print(f"free_running_ghz = {frequency * 1e-9:.4f}")

    # The traces carry the divider's ripple at its frequency and twice that, and a mean over
    # two of its periods nulls both.
    settled = {}
    for name in WAKE_TRACES:
        smooth_time, smooth = running_mean(time, v[name], SMOOTHING_PERIODS / frequency)
        final = dc(smooth_time, smooth, END - FINAL_SPAN, END)
        try:
            settled[name] = settle_time(smooth_time, smooth, final, WAKE_BAND) - ENABLE
        except WaveformError as error:
            raise WaveformError(f"{name}: {error}") from error

    slowest = max(settled, key=settled.get)
    print(f"wake_us = {worst(settled.values(), 'max') * 1e6:.4f}")
    print(f"wake_if_cm_us = {worst([settled['if_cm_i'], settled['if_cm_q']], 'max') * 1e6:.4f}")
    print(f"wake_slowest = {WAKE_TRACES.index(slowest)}")


BENCHES = {"iq_conv": iq_conv, "lodiv": lodiv, "lodiv_sense": lodiv_sense, "iq_wake": iq_wake}


def main():
    return figures.main(BENCHES, "iq", __doc__)


if __name__ == "__main__":
    sys.exit(main())
