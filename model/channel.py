# Readout channel equations

import math

import numpy as np

from measure import MeasureError, matched_points, settling_time

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# Full scale of the CDS output at each gain, from the specification
FULL_SCALE = {1: 0.5, 4: 1.0}

# Mid-scale: half of a gain's full scale
MID_SHARE = 0.5

# Lights of the linearity sweep, evenly spaced from dark to full scale
LIGHT_STEPS = 10


# Pixel
def electrons(current, integration_time):
    return current * integration_time / ELECTRON_CHARGE


def conversion_gain_uv(swing, charge_electrons):
    if charge_electrons <= 0:
        raise MeasureError("no signal charge for the conversion gain")
    return 1e6 * swing / charge_electrons


def _capacitance_curve(levels, capacitances):
    levels, capacitances = matched_points(levels, capacitances, 2, "FD's capacitance curve")
    order = np.argsort(levels)
    levels, capacitances = levels[order], capacitances[order]
    if np.any(np.diff(levels) <= 0) or np.any(capacitances <= 0):
        raise MeasureError("FD's capacitance curve needs distinct levels and positive capacitances")
    return levels, capacitances


def fd_charge(levels, capacitances, start, level):
    """Charge that takes FD from start down to level, the integral of C dV.

    The capacitance is linear between the levels at which it was measured.
    """
    levels, capacitances = _capacitance_curve(levels, capacitances)
    if not levels[0] <= level <= start <= levels[-1]:
        raise MeasureError("FD's levels lie outside its capacitance curve")
    grid = np.linspace(level, start, 501)
    held = np.interp(grid, levels, capacitances)
    return float(np.sum(0.5 * (held[1:] + held[:-1]) * np.diff(grid)))


def fd_level(levels, capacitances, start, charge):
    """FD's level once the charge has left it, from its capacitance curve."""
    levels, capacitances = _capacitance_curve(levels, capacitances)
    if not levels[0] <= start <= levels[-1]:
        raise MeasureError("FD's start level lies outside its capacitance curve")
    grid = np.linspace(levels[0], start, 2001)
    held = np.interp(grid, levels, capacitances)
    below = np.concatenate([[0.0], np.cumsum(0.5 * (held[1:] + held[:-1]) * np.diff(grid))])
    taken = below[-1] - below
    if not 0 <= charge <= taken[0]:
        raise MeasureError("the charge takes FD outside its capacitance curve")
    return float(np.interp(charge, taken[::-1], grid[::-1]))


def follower_level(curve_gate, curve_column, gate):
    """Column level for a floating diffusion level, from the follower's DC curve."""
    order = np.argsort(curve_gate)
    gate_sorted = np.asarray(curve_gate)[order]
    column_sorted = np.asarray(curve_column)[order]
    gate = np.asarray(gate, dtype=float)
    if np.any(gate < gate_sorted[0]) or np.any(gate > gate_sorted[-1]):
        raise MeasureError("floating diffusion level lies outside the follower curve")
    return np.interp(gate, gate_sorted, column_sorted)


def follower_gain(curve_gate, curve_column, gate):
    order = np.argsort(curve_gate)
    slope = np.gradient(np.asarray(curve_column)[order], np.asarray(curve_gate)[order])
    return float(np.interp(gate, np.asarray(curve_gate)[order], slope))


def transfer_capacitances(pixel):
    """FD's capacitance curve with the capacitance that shares the transferred charge.

    While TX is on, the charge spreads over FD, TX's channel and the
    photodiode side, and the share beside FD stays off FD when TX opens. That
    share acts as a fixed capacitance beside FD's curve.
    """
    return np.asarray(pixel["capacitances"]) + pixel["c_share"]


def fd_signal_level(pixel, light):
    """FD's signal level: its dark signal level, less the light's charge."""
    charge = ELECTRON_CHARGE * electrons(light, pixel["integration"])
    start = pixel["fd_reset"] - pixel["fd_dark_step"]
    return fd_level(pixel["levels"], transfer_capacitances(pixel), start, charge)


def column_swing(pixel, light):
    """Column swing of a read at this light, from FD's charge and the follower.

    The follower's DC curve takes FD's reset and signal levels to the column.
    The dark read's column swing beyond what the follower gives for FD's
    dark step (the transfer gate's coupling onto the column) adds to it.
    """
    signal = fd_signal_level(pixel, light)
    reset_column = follower_level(pixel["gate"], pixel["column"], pixel["fd_reset"])
    dark_column = reset_column - follower_level(pixel["gate"], pixel["column"],
                                                pixel["fd_reset"] - pixel["fd_dark_step"])
    offset = pixel["col_dark_swing"] - dark_column
    return float(offset + reset_column - follower_level(pixel["gate"], pixel["column"], signal))


def shared_capacitance(pixel, light, fd_signal):
    """Capacitance beside FD's curve that gives FD's signal level at a probe light.

    The search spans a third of FD's smallest capacitance either way.
    """
    low = -np.min(pixel["capacitances"]) / 3
    high = -low

    def level(c_share):
        return fd_signal_level({**pixel, "c_share": c_share}, light)

    if not level(low) <= fd_signal <= level(high):
        raise MeasureError("no shared capacitance within a third of FD's gives the probe's FD level")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if level(middle) < fd_signal:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def probe_light(levels, capacitances, start, fall, integration):
    """Light whose charge takes FD down by fall from start on its curve."""
    return fd_charge(levels, capacitances, start, start - fall) / integration


def light_for_swing(pixel, swing):
    """Light whose column swing is the one given, by bisection.

    The brightest light tried takes FD to the bottom of its capacitance curve.
    """
    start = pixel["fd_reset"] - pixel["fd_dark_step"]
    charge = fd_charge(pixel["levels"], transfer_capacitances(pixel), start, float(np.min(pixel["levels"])))
    low, high = 0.0, 0.999 * charge / pixel["integration"]
    if column_swing(pixel, high) < swing:
        raise MeasureError("the column swing is not reached within FD's capacitance curve")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if column_swing(pixel, middle) < swing:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def mid_scale_light(pixel, chain):
    """Light for half of gain 4's full scale through a chain gain at gain 4."""
    return light_for_swing(pixel, MID_SHARE * FULL_SCALE[4] / chain)


def sweep_lights(pixel, gain, chain, steps=LIGHT_STEPS):
    """Evenly spaced lights from dark to the light for this gain's full scale."""
    if steps < 2:
        raise MeasureError("a light sweep needs two or more steps")
    top = light_for_swing(pixel, FULL_SCALE[gain] / chain)
    return [top * index / steps for index in range(steps + 1)]


def model_cds(pixel, chain, light):
    """Mid-scale CDS output: the chain gain times the column swing."""
    return chain * column_swing(pixel, light)


# Reset noise
def total_capacitance(charge_electrons, fd_swing):
    """Photodiode and floating diffusion together, from the charge and FD's swing."""
    if charge_electrons <= 0 or fd_swing <= 0:
        raise MeasureError("no charge or FD swing for the pixel's capacitance")
    return ELECTRON_CHARGE * charge_electrons / fd_swing


def reset_noise_variance(c_photo, c_fd, temperature_c):
    """Variance at FD of the reset noise that CDS leaves.

    C_PHOTO is the photodiode side's capacitance when TX cuts off, with
    PHOTO at FD's level: the pinned well is empty there, so only the
    junctions and overlaps on PHOTO hold charge. The kT/C that TX leaves on
    that side at the photodiode reset reaches FD after the reset sample, and
    with FD's own kT/C, which CDS cancels only in part, gives
    kT C_PHOTO / (C_FD Ct). When TX cuts off after the transfer, the split
    adds as much again.
    """
    if c_photo < 0 or c_fd <= 0:
        raise MeasureError(f"pixel capacitances C_PHOTO {c_photo:.3g} F and C_FD {c_fd:.3g} F must be "
                           "positive")
    kt = BOLTZMANN * (temperature_c + 273.15)
    c_total = c_photo + c_fd
    resets = (c_photo / c_total) ** 2 * (kt / c_fd) + kt * c_photo / c_total ** 2
    split = kt * c_photo / (c_fd * c_total)
    return resets + split


# Chain gain
def clamp_attenuation(c_clamp, c_input):
    """INP over COL once the clamp opens: C_CLAMP over all the capacitance at INP.

    c_input is the whole capacitance that INP drives, the clamp capacitor to
    the column included.
    """
    if not 0 < c_clamp <= c_input:
        raise MeasureError(f"clamp capacitance {c_clamp:.4g} and INP's {c_input:.4g} are not physical")
    return c_clamp / c_input


def string_ratio(tap_low, tap_high, output_low, output_high):
    """Feedback fraction: the tap's step over OUTA's step through the string."""
    if output_high - output_low <= 0:
        raise MeasureError("the string's two output levels are equal")
    return (tap_high - tap_low) / (output_high - output_low)


def closed_loop_gain(ratio, loop_gain):
    """OUTA over INP for a string ratio and a loop gain at low frequency."""
    return 1 / ratio / (1 + 1 / loop_gain)


def hold_gain(hold_reset, hold_signal, output_reset, output_signal):
    """CDS output over the output's step, through both hold switches."""
    if output_reset == output_signal:
        raise MeasureError("the hold run's two output levels are equal")
    return (hold_reset - hold_signal) / (output_reset - output_signal)


def chain_gain(attenuation, ratio, loop_gain, match, hold):
    return attenuation * closed_loop_gain(ratio, loop_gain) * match * hold


def gain_error_pct(gain, ideal):
    return 100 * abs(gain / ideal - 1)


# Large-signal transfer
def static_transfer(inp, outb, attenuation, hold, rest=1.8):
    """CDS output against the column step, from OUTB's static transfer from INP.

    The clamp divides the column step onto INP, and the hold pair takes
    OUTB's fall from its level with INP at rest.
    """
    inp, outb = matched_points(inp, outb, 3, "the static transfer")
    order = np.argsort(inp)[::-1]
    step = (rest - inp[order]) / attenuation
    output = hold * (np.interp(rest, inp[order][::-1], outb[order][::-1]) - outb[order])
    if np.any(np.diff(step) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasureError("the static transfer does not rise with the column step")
    return step, output


def cds_output(curve_step, curve_output, step):
    """CDS output for a column step, on the channel's transfer curve."""
    curve_step, curve_output = matched_points(curve_step, curve_output, 2, "the transfer curve")
    step = np.asarray(step, dtype=float)
    if not np.all(np.isfinite(step)):
        raise MeasureError("column step is not finite")
    if np.any(np.diff(curve_step) <= 0):
        raise MeasureError("transfer curve steps do not increase")
    if np.any(step < curve_step[0]) or np.any(step > curve_step[-1]):
        raise MeasureError("column step lies outside the transfer curve")
    return np.interp(step, curve_step, curve_output)


# Dynamics
def _loop_polynomials(ratio, loop_gain, pole_hz, second_hz, input_tau):
    """OUTA over INP: a two-pole loop closed through the string, after an input pole."""
    first = 2 * math.pi * pole_hz
    second = 2 * math.pi * second_hz
    loop = np.array([1 / (first * second), 1 / first + 1 / second, 1 + loop_gain])
    return np.array([loop_gain / ratio]), np.polymul(loop, [input_tau, 1.0])


def response(frequency, ratio, loop_gain, pole_hz, second_hz, input_tau=0.0):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = _loop_polynomials(ratio, loop_gain, pole_hz, second_hz, input_tau)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def step_response(time, ratio, loop_gain, pole_hz, second_hz, input_tau=0.0):
    """Unit step response of response(), from its poles and residues."""
    numerator, denominator = _loop_polynomials(ratio, loop_gain, pole_hz, second_hz, input_tau)
    denominator = np.trim_zeros(denominator, "f")
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise MeasureError("closed loop has a pole in the right half-plane")
    if len(set(np.round(poles, 6))) < len(poles):
        raise MeasureError("closed loop has repeated poles")
    slope = np.polyder(denominator)
    time = np.asarray(time, dtype=float)
    value = np.full(time.shape, np.polyval(numerator, 0) / np.polyval(denominator, 0), dtype=complex)
    for pole in poles:
        value += np.polyval(numerator, pole) / (pole * np.polyval(slope, pole)) * np.exp(pole * time)
    return value.real, poles


def ramp_response(time, edge, *loop):
    """Response to a unit step whose edge is a ramp of this duration.

    The ramp is the mean of steps spread evenly over the edge.
    """
    time = np.asarray(time, dtype=float)
    if edge <= 0:
        return step_response(time, *loop)
    total = np.zeros_like(time)
    moments = np.linspace(0.0, edge, 41)
    for moment in moments:
        part, poles = step_response(np.maximum(time - moment, 0.0), *loop)
        total += part * (time >= moment)
    return total / len(moments), poles


def _unit_response(loop, edge):
    _, poles = step_response(np.zeros(1), *loop)
    span = 40 / np.min(np.abs(poles.real)) + edge
    time = np.linspace(0, span, 40001)
    unit, _ = ramp_response(time, edge, *loop)
    return time, unit / unit[-1]


def peak_slope(loop, step_v, edge=0.0):
    """Steepest slope of the linear response to an output step of step_v."""
    time, unit = _unit_response(loop, edge)
    return step_v * float(np.max(np.gradient(unit, time)))


def settling_us(loop, step_v, slew_rate, edge=0.0, tolerance=1e-3):
    """Settling of an output step to within tolerance of its size, in us.

    The output slews at slew_rate while the linear response would move it
    faster, then settles as the linear loop from the remaining step, the
    large-signal step at its linear peak slope. loop is (ratio, loop gain,
    pole, second pole, input time constant), and the time counts from the
    start of the input's edge.
    """
    time, unit = _unit_response(loop, edge)
    linear_step = min(step_v, step_v * slew_rate / peak_slope(loop, step_v, edge))
    slewing = (step_v - linear_step) / slew_rate
    # Settle the linear part to the whole step's band
    band = tolerance * step_v / linear_step
    return 1e6 * (slewing + settling_time(time, unit, 0.0, band, 1.0))


def slew_rate(peak_current, load_capacitance):
    if peak_current <= 0 or load_capacitance <= 0:
        raise MeasureError("no peak current or load for the slew rate")
    return peak_current / load_capacitance


def wake_us(bias_start_us, loop, step_v, slew_rate, tolerance=1e-3):
    """Wake-up: the bias starts, then the output settles from its sleep level."""
    return bias_start_us + settling_us(loop, step_v, slew_rate, 0.0, tolerance)


# Noise
def cds_interval(edges):
    """Time between the reset and signal samples, SHR's fall to SHS's."""
    interval = edges["tshs"] - edges["tshr"]
    if interval <= 0:
        raise MeasureError("SHS falls before SHR")
    return interval


def input_noise(output_noise, chain):
    """Noise referred to the column by the chain gain at the noise run's gain."""
    if chain <= 0:
        raise MeasureError("no chain gain to refer the noise by")
    return output_noise / chain


def chain_response(frequency, attenuation, match, hold, loop):
    """Hold node over the column: clamp, closed loop, output match and hold gain."""
    return attenuation * match * hold * response(frequency, *loop)


def output_density(column_density, amplifier_density, chain):
    """Density at the hold node from the column and amplifier densities."""
    return (np.asarray(column_density) + np.asarray(amplifier_density)) * np.abs(chain) ** 2
