# Readout channel equations

import math

import numpy as np

from measure import MeasureError, settling_time

ELECTRON_CHARGE = 1.602176634e-19


# Pixel
def electrons(current, integration_time):
    return current * integration_time / ELECTRON_CHARGE


def conversion_gain_uv(swing, charge_electrons):
    if charge_electrons <= 0:
        raise MeasureError("no signal charge for the conversion gain")
    return 1e6 * swing / charge_electrons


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


# Chain gain
def closed_loop_gain(ratio, loop_gain):
    """OUTA over INP for a string ratio and a loop gain at low frequency."""
    return 1 / ratio / (1 + 1 / loop_gain)


def chain_gain(attenuation, ratio, loop_gain, match, hold):
    return attenuation * closed_loop_gain(ratio, loop_gain) * match * hold


def gain_error_pct(gain, ideal):
    return 100 * abs(gain / ideal - 1)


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
