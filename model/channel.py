# Readout channel equations

import math

import numpy as np

from measure import MeasureError, matched_points, settling_time

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23


# Pixel
def electrons(current, integration_time):
    return current * integration_time / ELECTRON_CHARGE


def conversion_gain_uv(swing, charge_electrons):
    if charge_electrons <= 0:
        raise MeasureError("no signal charge for the conversion gain")
    return 1e6 * swing / charge_electrons


def full_scale_light(lights, swings, chain_gain, full_scale):
    """Light whose column swing, times the chain gain, reaches full scale.

    A parabola through three (light, swing) points of the pixel gives its
    swing between them and a little beyond.
    """
    lights = np.asarray(lights, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if lights.shape != (3,) or swings.shape != (3,) or len(set(lights)) != 3:
        raise MeasureError("full-scale light needs three distinct lights and their swings")
    if not (np.all(np.isfinite(lights)) and np.all(np.isfinite(swings))) or chain_gain <= 0:
        raise MeasureError("no finite swings or chain gain to scale to full scale")
    curve = np.polyfit(lights, swings, 2)
    curve[2] -= full_scale / chain_gain
    slope = np.polyder(curve)
    found = [root.real for root in np.roots(curve)
             if abs(root.imag) < 1e-9 * abs(root) and root.real > 0 and np.polyval(slope, root.real) > 0]
    if not found or min(found) > 1.5 * lights.max():
        raise MeasureError("the pixel's swing does not reach full scale near the probed lights")
    return min(found)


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
def closed_loop_gain(ratio, loop_gain):
    """OUTA over INP for a string ratio and a loop gain at low frequency."""
    return 1 / ratio / (1 + 1 / loop_gain)


def chain_gain(attenuation, ratio, loop_gain, match, hold):
    return attenuation * closed_loop_gain(ratio, loop_gain) * match * hold


def gain_error_pct(gain, ideal):
    return 100 * abs(gain / ideal - 1)


# Large-signal transfer
def held_output(tracked, pedestals):
    """CDS output once SHS opens, from the tracked output.

    The pedestal of the opening is taken as linear in the output between
    two measured (tracked output, pedestal) pairs.
    """
    (low_output, low_pedestal), (high_output, high_pedestal) = sorted(pedestals)
    if high_output - low_output <= 0:
        raise MeasureError("the two pedestals share one output level")
    tracked = np.asarray(tracked, dtype=float)
    slope = (high_pedestal - low_pedestal) / (high_output - low_output)
    return tracked + low_pedestal + slope * (tracked - low_output)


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
def _polynomials(ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole):
    first = 2 * math.pi * pole_hz
    second = 2 * math.pi * second_hz
    loop = np.array([1 / (first * second), 1 / first + 1 / second, 1 + loop_gain])
    numerator = np.array([tau_zero, 1.0]) * loop_gain / ratio
    return numerator, np.polymul(loop, [tau_pole, 1.0])


def response(frequency, ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole):
    """OUTB over INP: a two-pole loop, then OUTB over OUTA as (1 + s tz) / (1 + s tp)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    numerator, denominator = _polynomials(ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def step_response(time, ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole):
    """Unit step response of response(), from its poles and residues."""
    numerator, denominator = _polynomials(ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole)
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


def settling_us(ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole, tolerance=1e-3):
    """Settling of a step to within tolerance of its final value."""
    _, poles = step_response(np.zeros(1), ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole)
    span = 40 / np.min(np.abs(poles.real))
    time = np.linspace(0, span, 40001)
    value, _ = step_response(time, ratio, loop_gain, pole_hz, second_hz, tau_zero, tau_pole)
    final = value[-1]
    return 1e6 * settling_time(time, value, 0.0, tolerance * abs(final), final)


# Noise
def output_density(column_density, amplifier_density, chain):
    """Density at the hold node from the column and amplifier densities."""
    return (np.asarray(column_density) + np.asarray(amplifier_density)) * np.abs(chain) ** 2
