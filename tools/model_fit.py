"""Fits of the mixer model's parameters to curves from the extracted core and the leaves."""

import math

import numpy as np

# points per LO period in the Fourier integrals over the LO cycle
CYCLE_POINTS = 720


class FitError(ValueError):
    pass


def _checked(name, values, length=None):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise FitError(f"{name}: {array.size} values, expected {length}")
    return array


def _golden(function, low, high, steps=80):
    """Least of a unimodal function on [low, high]."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def _log_search(function, low, high, points=200):
    """Least of a function over a logarithmic grid, refined by a golden search around the best point."""
    grid = np.geomspace(low, high, points)
    errors = [function(value) for value in grid]
    best = int(np.argmin(errors))
    left = grid[max(best - 1, 0)]
    right = grid[min(best + 1, points - 1)]
    return _golden(function, left, right)


def fundamental(transfer, amplitude):
    """Fundamental (sine) coefficient of transfer(amplitude sin theta) over one cycle."""
    theta = (np.arange(CYCLE_POINTS) + 0.5) * 2 * np.pi / CYCLE_POINTS
    values = transfer(amplitude * np.sin(theta))
    return 2 * np.mean(values * np.sin(theta))


def tanh_switch(vq, vsw):
    return np.tanh(np.asarray(vq) / vsw)


def quad_current(source, k, v0, vk):
    """Quad pair current against its source voltage, k (2 vk)^2 ln^2(1 + exp((v0 - source) / (2 vk)))."""
    z = (v0 - np.asarray(source, dtype=float)) / (2 * vk)
    return k * (2 * vk * np.logaddexp(0.0, z)) ** 2


def quad_admittance(current, k, vk):
    """Small-signal admittance seen at the quad's source, at a given pair current."""
    current = np.asarray(current, dtype=float)
    level = np.sqrt(current / k) / (2 * vk)
    return 4 * k * vk * level * -np.expm1(-level)


def transconductor(gate, drain):
    """gm, g2 and g3 of a drain current against the gate step, about the step nearest zero."""
    gate = _checked("gate steps", gate)
    drain = _checked("drain current", drain, gate.size)
    if gate.size < 6:
        raise FitError(f"transconductor: {gate.size} points, at least 6 needed")
    if np.min(gate) >= 0 or np.max(gate) <= 0:
        raise FitError("transconductor: the gate steps do not span zero")
    origin = int(np.argmin(np.abs(gate)))
    step = drain - drain[origin]
    matrix = np.column_stack([gate, gate ** 2, gate ** 3])
    (gm, g2, g3), *_ = np.linalg.lstsq(matrix, step, rcond=None)
    return float(gm), float(g2), float(g3)


def quad_iv(source, current):
    """k, v0 and vk of the quad pair's current against its source voltage, fitted with the
    error taken relative to the current, so that the weak and the strong end both count."""
    source = _checked("quad source voltage", source)
    current = _checked("quad current", current, source.size)
    top = float(np.max(current))
    if not top > 0:
        raise FitError("quad: the current is never positive")
    used = current > 0.005 * top
    if np.count_nonzero(used) < 6:
        raise FitError(f"quad: {np.count_nonzero(used)} points above the floor, at least 6 needed")
    if np.polyfit(source[used], current[used], 1)[0] >= 0:
        raise FitError("quad: the current does not fall as its source rises (columns swapped?)")
    source, current = source[used], current[used]
    weight = 1 / (current + 0.1 * np.median(current))

    def solve(v0, vk):
        shape = quad_current(source, 1.0, v0, vk)
        k = float(np.sum(weight ** 2 * shape * current) / np.sum((weight * shape) ** 2))
        return k, float(np.sum((weight * (k * shape - current)) ** 2))

    span = float(np.max(source) - np.min(source))
    low, high = float(np.min(source)), float(np.max(source)) + span

    def best_v0(vk):
        return _golden(lambda v0: solve(v0, vk)[1], low, high)

    vk = _log_search(lambda vk: solve(best_v0(vk), vk)[1], 1e-3, 0.5, points=60)
    v0 = best_v0(vk)
    return solve(v0, vk)[0], float(v0), float(vk)


def drain_node(current, share, k, vk, frequency):
    """Output conductance and capacitance at the transconductor's drain, so that the quad's
    admittance over the whole admittance there gives the share measured at each quad current."""
    current = _checked("quad current", current)
    share = _checked("share", share, current.size)
    if current.size < 5:
        raise FitError(f"drain node: {current.size} points, at least 5 needed")
    if np.min(current) <= 0 or np.min(share) <= 0 or np.max(share) >= 1:
        raise FitError("drain node: a quad current is not positive, or a share is outside 0 to 1")
    if np.polyfit(current, share, 1)[0] <= 0:
        raise FitError("drain node: the share does not rise with the quad current")
    admittance = quad_admittance(current, k, vk)
    omega = 2 * math.pi * frequency

    def predicted(conductance, capacitance):
        return admittance / np.abs(admittance + conductance + 1j * omega * capacitance)

    def error(conductance, capacitance):
        return float(np.sum((predicted(conductance, capacitance) - share) ** 2))

    reach = float(np.max(admittance))

    def best_capacitance(conductance):
        return _log_search(lambda capacitance: error(conductance, capacitance),
                           1e-4 * reach / omega, 10 * reach / omega, points=40)

    conductance = _log_search(lambda conductance: error(conductance, best_capacitance(conductance)),
                              1e-4 * reach, 10 * reach, points=40)
    return float(conductance), float(best_capacitance(conductance))


def capacitance_for(share, admittance, conductance, frequency):
    """Drain-node capacitance that gives this share of RF current at one quad admittance."""
    if not (0 < share < 1 and admittance > 0 and conductance >= 0):
        raise FitError("capacitance: share, admittance or conductance out of range")
    reactive = (admittance / share) ** 2 - (admittance + conductance) ** 2
    if reactive <= 0:
        raise FitError(f"capacitance: a share of {share:.4f} is above the DC share "
                       f"{admittance / (admittance + conductance):.4f}, so no capacitance fits")
    return math.sqrt(reactive) / (2 * math.pi * frequency)


def limiter(step, output):
    """Small-signal gain and limit of output = limit tanh(gain step / limit)."""
    step = _checked("LO stage input", step)
    output = _checked("LO stage output", output, step.size)
    near = np.abs(step) <= 0.25 * np.max(np.abs(step))
    if np.count_nonzero(near) < 3 or np.min(step) >= 0 or np.max(step) <= 0:
        raise FitError("limiter: too few steps about zero")
    gain = float(np.polyfit(step[near], output[near], 1)[0])
    if not gain > 0:
        raise FitError(f"limiter: gain {gain:.4g} is not positive (inputs swapped?)")
    reach = float(np.max(np.abs(output)))

    # the slope about zero starts the gain's search, the limit's search holds the best gain for each limit
    def error(limit, trial):
        return float(np.sum((limit * np.tanh(trial * step / limit) - output) ** 2))

    def best_gain(limit):
        return _golden(lambda trial: error(limit, trial), 0.5 * gain, 2 * gain)

    limit = _log_search(lambda limit: error(limit, best_gain(limit)), 0.5 * reach, 50 * reach, points=60)
    return float(best_gain(limit)), float(limit)


def switching_voltage(vq, fraction):
    """vsw of fraction = tanh(vq / vsw), from the points short of full switching."""
    vq = _checked("quad gate voltage", vq)
    fraction = _checked("switched fraction", fraction, vq.size)
    inside = np.abs(fraction) < 0.95
    if np.count_nonzero(inside) < 4:
        raise FitError("switching: fewer than 4 points short of full switching")
    if np.sum(vq[inside] * fraction[inside]) <= 0:
        raise FitError("switching: fraction falls as the gate voltage rises (sign swapped?)")
    reach = float(np.max(np.abs(vq)))

    def error(vsw):
        return float(np.sum((np.tanh(vq[inside] / vsw) - fraction[inside]) ** 2))

    return _log_search(error, 1e-3 * reach, 10 * reach)


def switched_fraction(vq, difference):
    """Fraction of the current switched to one side, from the differential current over a steering
    sweep, scaled so that it reaches +1 at the most positive gate voltage."""
    vq = _checked("quad gate voltage", vq)
    difference = _checked("differential current", difference, vq.size)
    high = difference[int(np.argmax(vq))]
    low = difference[int(np.argmin(vq))]
    middle = (high + low) / 2
    half = (high - low) / 2
    if half == 0:
        raise FitError("switching: the differential current does not change with the LO steering")
    return (difference - middle) / half


def share(vq, transfer, amplitude, gm, vsw):
    """Share of the transconductor's RF current that the quad commutes, so that
    gm share tanh(vq / vsw) has the fundamental of the measured transfer over an LO cycle of this
    amplitude at the quad gates."""
    vq = _checked("quad gate steps", vq)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != vq.shape or not np.all(np.isfinite(transfer)):
        raise FitError("share: the transfer does not match the gate steps, or is not finite")
    order = np.argsort(vq)
    vq, transfer = vq[order], transfer[order]
    if np.any(np.diff(vq) <= 0):
        raise FitError("share: repeated gate steps")
    if vq[0] > -amplitude or vq[-1] < amplitude:
        raise FitError(f"share: the steps span {vq[0]:.4f} to {vq[-1]:.4f} V, not the LO's "
                       f"+-{amplitude:.4f} V")
    if not (gm > 0 and vsw > 0):
        raise FitError("share: gm and vsw must be positive")

    def measured(points):
        return (np.interp(points, vq, transfer.real) + 1j * np.interp(points, vq, transfer.imag))

    measured_first = fundamental(measured, amplitude)
    model_first = fundamental(lambda points: tanh_switch(points, vsw), amplitude)
    return float(abs(measured_first) / (gm * model_first))


def lo_pole(input_amplitude, quad_amplitude, gain, limit, frequency):
    """Pole of the LO stage, so that the limited fundamental rolled off by one pole at the LO
    frequency equals the amplitude measured at the quad gates."""
    for name, value in (("input amplitude", input_amplitude), ("quad amplitude", quad_amplitude),
                        ("gain", gain), ("limit", limit), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"LO pole: {name} {value!r} is not positive")
    limited = fundamental(lambda points: limit * np.tanh(gain * points / limit), input_amplitude)
    roll_off = quad_amplitude / limited
    if roll_off >= 1:
        raise FitError(f"LO pole: the quad gates see {quad_amplitude:.4f} V, no less than the stage's "
                       f"DC transfer gives ({limited:.4f} V), so no pole fits")
    return frequency / math.sqrt(1 / roll_off ** 2 - 1)


def intercept(tone_dbm, fundamental_amplitude, product_amplitude):
    """Input third-order intercept in dBm from one two-tone run (tone power a tone, amplitudes of the
    wanted and third-order output tones)."""
    if not (fundamental_amplitude > 0 and product_amplitude > 0):
        raise FitError("intercept: tone amplitudes must be positive")
    if product_amplitude >= fundamental_amplitude:
        raise FitError("intercept: the third-order product is not below the wanted tone")
    return tone_dbm + 10 * math.log10(fundamental_amplitude / product_amplitude)
