"""Channel model equations"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
from measure import MeasureError  # noqa: E402

# Each known answer below is written out by hand from a closed form, never
# from the model's own constants, so that a changed constant fails too.
# Every comparison names abs: pytest.approx with rel alone keeps an absolute
# floor of 1e-12, which passes any quantity of femtofarads or femtocoulombs.
ELECTRON = 1.602176634e-19
KT_27 = 1.380649e-23 * 300.15


# Hand-built pixel
# FD of 12 fF, 1.5 fF shared during the transfer, a follower of slope 0.85,
# a dark read that moves FD by 4 mV and the column by 5.1 mV
INTEGRATION = 7.9e-6
FD_RESET = 1.77
DARK_STEP = 4e-3
COLUMN_DARK = 5.1e-3
C_FD = 12e-15
C_SHARE = 1.5e-15
SLOPE = 0.85
LEVELS = np.arange(0.9, 2.001, 0.05)

# Linear capacitance curve, C(V) = C_FD + CURVE_SLOPE (V - CURVE_CENTRE)
CURVE_SLOPE = -4e-15
CURVE_CENTRE = 1.5


def pixel(capacitances=None, c_share=C_SHARE):
    gate = np.linspace(0.9, 2.0, 1101)
    return {"integration": INTEGRATION, "fd_reset": FD_RESET, "fd_dark_step": DARK_STEP,
            "col_dark_swing": COLUMN_DARK, "levels": LEVELS.copy(),
            "capacitances": np.full(len(LEVELS), C_FD) if capacitances is None else capacitances,
            "gate": gate, "column": SLOPE * gate - 0.62, "c_share": c_share}


def linear_curve():
    return C_FD + CURVE_SLOPE * (LEVELS - CURVE_CENTRE)


def curve_charge(start, level, c_extra=0.0):
    """Integral of C(V) + c_extra from level up to start."""
    c0 = C_FD + c_extra
    return c0 * (start - level) + CURVE_SLOPE / 2 * ((start - CURVE_CENTRE) ** 2 - (level - CURVE_CENTRE) ** 2)


def curve_level(start, charge, c_extra=0.0):
    """Root of curve_charge(start, level) = charge, in its stable form."""
    c0 = C_FD + c_extra
    rest = c0 * (start - CURVE_CENTRE) + CURVE_SLOPE / 2 * (start - CURVE_CENTRE) ** 2 - charge
    return CURVE_CENTRE + 2 * rest / (c0 + math.sqrt(c0 ** 2 + 2 * CURVE_SLOPE * rest))


def flat_swing(light, c_share=C_SHARE):
    """Column swing of the flat-capacitance pixel: the dark swing plus slope times Q over C."""
    return COLUMN_DARK + SLOPE * light * INTEGRATION / (C_FD + c_share)


def flat_light(swing):
    return (swing - COLUMN_DARK) * (C_FD + C_SHARE) / (SLOPE * INTEGRATION)


# Pixel charge and FD
def test_electrons_and_conversion_gain():
    charge = channel.electrons(0.256e-9, 7.9e-6)
    assert charge == pytest.approx(0.256e-9 * 7.9e-6 / ELECTRON, rel=1e-12, abs=0)
    assert channel.conversion_gain_uv(0.1289, charge) == pytest.approx(1e6 * 0.1289 / charge, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        channel.conversion_gain_uv(0.1, 0.0)


def test_fd_charge_of_a_constant_capacitance_is_c_times_the_swing():
    charge = channel.fd_charge(LEVELS, np.full(len(LEVELS), C_FD), 1.77, 1.3)
    assert charge == pytest.approx(12e-15 * 0.47, rel=1e-12, abs=0)


def test_fd_charge_of_a_linear_capacitance():
    # 12 fF x 0.47 V less 2 fF/V x (0.27^2 - 0.2^2) V^2 gives 5.5742 fC
    charge = channel.fd_charge(LEVELS, linear_curve(), 1.77, 1.3)
    assert charge == pytest.approx(5.5742e-15, rel=1e-9, abs=0)
    assert charge == pytest.approx(curve_charge(1.77, 1.3), rel=1e-9, abs=0)


def test_fd_level_of_a_constant_capacitance():
    level = channel.fd_level(LEVELS, np.full(len(LEVELS), C_FD), 1.77, 3.6e-15)
    assert 1.77 - level == pytest.approx(0.3, rel=1e-9, abs=0)


def test_fd_level_of_a_linear_capacitance():
    level = channel.fd_level(LEVELS, linear_curve(), 1.77, 4e-15)
    assert 1.77 - level == pytest.approx(1.77 - curve_level(1.77, 4e-15), rel=1e-6, abs=0)
    # The level returns the charge it was given
    assert channel.fd_charge(LEVELS, linear_curve(), 1.77, level) == pytest.approx(4e-15, rel=1e-6, abs=0)


def test_fd_curve_measured_in_either_order():
    curve = linear_curve()
    forward = channel.fd_charge(LEVELS, curve, 1.77, 1.3)
    assert channel.fd_charge(LEVELS[::-1], curve[::-1], 1.77, 1.3) == pytest.approx(forward, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, level", [(2.1, 1.3), (1.77, 0.8), (1.3, 1.77)])
def test_fd_charge_refuses_levels_off_the_curve(start, level):
    with pytest.raises(MeasureError):
        channel.fd_charge(LEVELS, linear_curve(), start, level)


def test_fd_level_refuses_a_charge_beyond_the_curve():
    # 12 fF from 1.77 V down to 0.9 V holds 10.44 fC
    with pytest.raises(MeasureError):
        channel.fd_level(LEVELS, np.full(len(LEVELS), C_FD), 1.77, 10.5e-15)
    with pytest.raises(MeasureError):
        channel.fd_level(LEVELS, np.full(len(LEVELS), C_FD), 2.05, 1e-15)


@pytest.mark.parametrize("levels, capacitances", [
    (np.array([1.0, 1.0, 2.0]), np.array([12e-15, 12e-15, 12e-15])),
    (np.array([1.0, 1.5, 2.0]), np.array([12e-15, 0.0, 12e-15])),
    (np.array([1.0, 2.0]), np.array([12e-15, np.nan])),
    (np.array([1.0]), np.array([12e-15])),
])
def test_fd_curve_refuses_a_garbled_curve(levels, capacitances):
    with pytest.raises(MeasureError):
        channel.fd_charge(levels, capacitances, 1.9, 1.1)


def test_transfer_capacitances_add_the_shared_capacitance():
    capacitances = channel.transfer_capacitances(pixel(linear_curve()))
    assert capacitances == pytest.approx(linear_curve() + 1.5e-15, rel=1e-12, abs=0)


def test_fd_signal_level_starts_below_reset_by_the_dark_step():
    light = 0.5e-9
    level = channel.fd_signal_level(pixel(), light)
    assert FD_RESET - level == pytest.approx(DARK_STEP + light * INTEGRATION / 13.5e-15, rel=1e-9, abs=0)
    assert channel.fd_signal_level(pixel(), 0.0) == pytest.approx(FD_RESET - DARK_STEP, rel=1e-12, abs=0)


# Follower and column swing
def test_follower_curve_in_either_sweep_direction():
    gate = np.linspace(1.9, 2.9, 101)
    column = 0.84 * gate - 0.65
    for order in (slice(None), slice(None, None, -1)):
        assert channel.follower_level(gate[order], column[order], 2.5) == pytest.approx(0.84 * 2.5 - 0.65,
                                                                                         rel=1e-12, abs=0)
        assert channel.follower_gain(gate[order], column[order], 2.5) == pytest.approx(0.84, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        channel.follower_level(gate, column, 3.0)
    with pytest.raises(MeasureError):
        channel.follower_level(gate, column, 1.8)


def test_column_swing_of_a_flat_pixel():
    # 0.5 nA for 7.9 us on 13.5 fF moves FD by 292.6 mV, 248.7 mV at the column
    light = 0.5e-9
    swing = channel.column_swing(pixel(), light)
    assert swing == pytest.approx(COLUMN_DARK + 0.85 * 0.5e-9 * 7.9e-6 / 13.5e-15, rel=1e-9, abs=0)
    assert swing == pytest.approx(0.25379, rel=1e-4, abs=0)


def test_column_swing_of_the_dark_read_is_the_dark_swing():
    assert channel.column_swing(pixel(), 0.0) == pytest.approx(COLUMN_DARK, rel=1e-9, abs=0)


def test_column_swing_of_a_linear_capacitance():
    light = 0.5e-9
    charge = light * INTEGRATION
    start = FD_RESET - DARK_STEP
    signal = curve_level(start, charge, C_SHARE)
    expected = COLUMN_DARK + SLOPE * (start - signal)
    assert channel.column_swing(pixel(linear_curve()), light) == pytest.approx(expected, rel=1e-6, abs=0)


def test_shared_capacitance_recovers_the_probe():
    light = 0.5e-9
    probe = FD_RESET - DARK_STEP - light * INTEGRATION / (C_FD + 1.2e-15)
    assert channel.shared_capacitance(pixel(c_share=0.0), light, probe) == pytest.approx(1.2e-15, rel=1e-6, abs=0)
    # A linear curve, with a negative share
    probe = curve_level(FD_RESET - DARK_STEP, light * INTEGRATION, -0.7e-15)
    found = channel.shared_capacitance(pixel(linear_curve(), c_share=0.0), light, probe)
    assert found == pytest.approx(-0.7e-15, rel=1e-5, abs=0)


@pytest.mark.parametrize("c_share", [4.1e-15, -4.1e-15])
def test_shared_capacitance_beyond_a_third_of_fd_fails(c_share):
    # A third of 12 fF either way
    light = 0.5e-9
    probe = FD_RESET - DARK_STEP - light * INTEGRATION / (C_FD + c_share)
    with pytest.raises(MeasureError, match="shared capacitance"):
        channel.shared_capacitance(pixel(c_share=0.0), light, probe)


def test_probe_light_takes_fd_down_by_its_fall():
    # 12 fF down 150 mV in 7.9 us is 0.2278 nA
    light = channel.probe_light(LEVELS, np.full(len(LEVELS), C_FD), 1.77, 0.15, INTEGRATION)
    assert light == pytest.approx(12e-15 * 0.15 / 7.9e-6, rel=1e-12, abs=0)
    light = channel.probe_light(LEVELS, linear_curve(), 1.77, 0.15, INTEGRATION)
    assert light == pytest.approx(curve_charge(1.77, 1.62) / 7.9e-6, rel=1e-9, abs=0)


def test_light_for_swing_of_a_flat_pixel():
    # 0.25 V at the column needs (0.25 - 0.0051) x 13.5 fF / (0.85 x 7.9 us), 0.4924 nA
    light = channel.light_for_swing(pixel(), 0.25)
    assert light == pytest.approx((0.25 - 5.1e-3) * 13.5e-15 / (0.85 * 7.9e-6), rel=1e-9, abs=0)


def test_light_for_swing_out_of_reach_fails():
    # 12 fF and 1.5 fF from 1.766 V to 0.9 V give at most 741 mV at the column
    with pytest.raises(MeasureError, match="not reached"):
        channel.light_for_swing(pixel(), 0.8)


def test_mid_scale_light_is_half_of_gain_4_full_scale():
    chain = 3.9895
    light = channel.mid_scale_light(pixel(), chain)
    assert light == pytest.approx(flat_light(0.5 / chain), rel=1e-9, abs=0)
    assert chain * channel.column_swing(pixel(), light) == pytest.approx(0.5, rel=1e-9, abs=0)
    assert channel.model_cds(pixel(), chain, light) == pytest.approx(0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("gain, chain, full_scale", [(4, 3.9895, 1.0), (1, 0.9981, 0.5)])
def test_sweep_lights_reach_full_scale_from_dark(gain, chain, full_scale):
    lights = channel.sweep_lights(pixel(), gain, chain)
    assert len(lights) == 11
    assert lights[0] == 0.0
    top = flat_light(full_scale / chain)
    assert lights[-1] == pytest.approx(top, rel=1e-9, abs=0)
    assert np.diff(lights) == pytest.approx(np.full(10, top / 10), rel=1e-9, abs=0)
    assert chain * channel.column_swing(pixel(), lights[-1]) == pytest.approx(full_scale, rel=1e-9, abs=0)


def test_sweep_lights_need_two_steps():
    with pytest.raises(MeasureError):
        channel.sweep_lights(pixel(), 4, 3.9895, steps=1)


# Chain gain
def test_clamp_attenuation_is_the_capacitive_divider():
    assert channel.clamp_attenuation(1.9602e-12, 1.965e-12) == pytest.approx(0.997557, rel=1e-6, abs=0)
    for c_clamp, c_input in ((2e-12, 1.9e-12), (0.0, 1.9e-12), (-1e-12, 1.9e-12)):
        with pytest.raises(MeasureError):
            channel.clamp_attenuation(c_clamp, c_input)


def test_string_ratio_is_the_tap_step_over_the_output_step():
    # The tap moves 125.1 mV while OUTA moves 500 mV
    assert channel.string_ratio(1.6749, 1.8, 1.3, 1.8) == pytest.approx(0.2502, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        channel.string_ratio(1.6749, 1.8, 1.8, 1.8)


def test_closed_loop_gain_at_both_gains():
    assert channel.closed_loop_gain(0.25, 2500.0) == pytest.approx(4 * 2500 / 2501, rel=1e-12, abs=0)
    assert channel.closed_loop_gain(1.0, 1e4) == pytest.approx(1e4 / 10001, rel=1e-12, abs=0)
    assert channel.closed_loop_gain(0.25, math.inf) == pytest.approx(4.0, rel=1e-12, abs=0)


def test_hold_gain_is_the_held_step_over_the_output_step():
    assert channel.hold_gain(1.7996, 1.3, 1.8, 1.3) == pytest.approx(0.9992, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        channel.hold_gain(1.7996, 1.3, 1.8, 1.8)


def test_chain_gain_multiplies_its_terms():
    # Each term lies 0.04 % or more from its ideal, far above the tolerance
    gain = channel.chain_gain(0.9975, 0.2502, 2500.0, 1.0008, 0.9992)
    assert gain == pytest.approx(0.9975 / 0.2502 * 2500 / 2501 * 1.0008 * 0.9992, rel=1e-12, abs=0)
    assert gain == pytest.approx(3.98521, rel=1e-5, abs=0)
    assert channel.chain_gain(0.9975, 1.0, 1e4, 1.0008, 0.9992) == pytest.approx(
        0.9975 * 1e4 / 10001 * 1.0008 * 0.9992, rel=1e-12, abs=0)


def test_a_match_above_one_raises_the_gain():
    plain = channel.chain_gain(0.9975, 0.25, 2500.0, 1.0, 1.0)
    assert channel.chain_gain(0.9975, 0.25, 2500.0, 1.002, 1.0) == pytest.approx(1.002 * plain, rel=1e-12, abs=0)
    assert channel.chain_gain(0.9975, 0.25, 2500.0, 1.002, 1.0) > plain


def test_gain_error_is_a_magnitude():
    assert channel.gain_error_pct(3.99, 4) == pytest.approx(0.25, rel=1e-9, abs=0)
    assert channel.gain_error_pct(4.01, 4) == pytest.approx(0.25, rel=1e-9, abs=0)


# Dynamics
# A second pole at 1e15 Hz leaves a one-pole loop whose closed-loop time
# constant is 1 / (2 pi f1 (1 + A)), 117.8 ns for 540 Hz and 2500.
GAIN = 2500.0
POLE = 540.0
FAR = 1e15
TAU = 1 / (2 * math.pi * POLE * (1 + GAIN))
LOOP = (0.25, GAIN, POLE, FAR, 0.0)
COLUMN_TAU = 20e-9
FAST = 1e12
CLOSED = 4 * GAIN / (1 + GAIN)


def two_pole_step(time, a, b):
    """Unit step through 1 / ((1 + s a)(1 + s b))."""
    return 1 - (a * np.exp(-time / a) - b * np.exp(-time / b)) / (a - b)


def test_response_at_dc_and_at_the_closed_loop_pole():
    assert abs(channel.response(np.array([1e-3]), *LOOP)[0]) == pytest.approx(CLOSED, rel=1e-9, abs=0)
    corner = 1 / (2 * math.pi * TAU)
    assert abs(channel.response(np.array([corner]), *LOOP)[0]) == pytest.approx(CLOSED / math.sqrt(2), rel=1e-6, abs=0)


def test_response_with_the_column_pole():
    # At the column pole, the column adds 1/sqrt(2) to the loop's own magnitude
    frequency = np.array([1 / (2 * math.pi * COLUMN_TAU)])
    bare = abs(channel.response(frequency, *LOOP)[0])
    with_column = abs(channel.response(frequency, 0.25, GAIN, POLE, FAR, COLUMN_TAU)[0])
    assert with_column == pytest.approx(bare / math.sqrt(2), rel=1e-9, abs=0)


def test_step_of_a_one_pole_loop():
    time = np.array([0.1, 1.0, 3.0, 10.0]) * TAU
    value, poles = channel.step_response(time, *LOOP)
    assert value == pytest.approx(CLOSED * (1 - np.exp(-time / TAU)), rel=1e-6, abs=0)
    assert np.min(np.abs(poles.real)) == pytest.approx(1 / TAU, rel=1e-6, abs=0)


def test_step_with_the_column_pole_has_two_real_poles():
    time = np.array([5e-9, TAU, 3 * TAU, 8 * TAU])
    value, poles = channel.step_response(time, 0.25, GAIN, POLE, FAR, COLUMN_TAU)
    assert value == pytest.approx(CLOSED * two_pole_step(time, TAU, COLUMN_TAU), rel=1e-6, abs=0)
    assert len(poles) == 3 and np.all(poles.real < 0)


def test_step_starts_at_zero_and_ends_at_the_closed_loop_gain():
    time = np.linspace(0, 20e-6, 2001)
    value, poles = channel.step_response(time, 0.25, GAIN, POLE, 8e6, 20e-9)
    assert value[0] == pytest.approx(0.0, abs=1e-9 * CLOSED)
    assert value[-1] == pytest.approx(CLOSED, rel=1e-9, abs=0)
    assert np.all(poles.real < 0)


def test_step_of_an_unstable_loop_fails():
    with pytest.raises(MeasureError, match="right half-plane"):
        channel.step_response(np.zeros(1), 0.25, -2.0, POLE, FAR, 0.0)


def test_ramp_edge_is_the_mean_of_41_steps():
    # For t after the edge, 1 - exp(-t/tau) G, with G the mean of exp(t_k/tau)
    # over 41 steps evenly spread on the edge
    edge = 20e-9
    ratio = math.exp(edge / 40 / TAU)
    spread = (ratio ** 41 - 1) / (41 * (ratio - 1))
    time = np.array([30e-9, 200e-9, 600e-9])
    value, _ = channel.ramp_response(time, edge, *LOOP)
    assert value == pytest.approx(CLOSED * (1 - np.exp(-time / TAU) * spread), rel=1e-6, abs=0)
    plain, _ = channel.ramp_response(time, 0.0, *LOOP)
    assert plain == pytest.approx(CLOSED * (1 - np.exp(-time / TAU)), rel=1e-6, abs=0)


def test_peak_slope_of_a_one_pole_step_is_the_step_over_tau():
    # The slope is taken on a grid of tau / 1000, 0.05 % below the true slope at t = 0
    assert channel.peak_slope(LOOP, 0.5) == pytest.approx(0.5 / TAU, rel=1e-3, abs=0)
    assert channel.peak_slope(LOOP, 1.0) == pytest.approx(2 * channel.peak_slope(LOOP, 0.5), rel=1e-12, abs=0)


def test_settling_of_a_one_pole_step_is_tau_ln_1000():
    assert channel.settling_us(LOOP, 0.25, FAST) == pytest.approx(1e6 * TAU * math.log(1000), rel=1e-6, abs=0)


def test_settling_counts_from_the_start_of_the_edge():
    edge = 20e-9
    ratio = math.exp(edge / 40 / TAU)
    spread = (ratio ** 41 - 1) / (41 * (ratio - 1))
    assert channel.settling_us(LOOP, 0.25, FAST, edge) == pytest.approx(1e6 * TAU * math.log(1000 * spread),
                                                                        rel=1e-6, abs=0)


def test_settling_with_the_column_pole():
    # Settle the two-pole step to 0.1 % by bisection on its closed form
    low, high = 0.0, 40 * TAU
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 1 - two_pole_step(middle, TAU, COLUMN_TAU) > 1e-3:
            low = middle
        else:
            high = middle
    settle = channel.settling_us((0.25, GAIN, POLE, FAR, COLUMN_TAU), 0.25, FAST)
    assert settle == pytest.approx(1e6 * low, rel=1e-6, abs=0)
    # 836 ns against 814 ns without the column
    assert settle == pytest.approx(0.83596, rel=1e-4, abs=0)


def test_settling_of_a_slewing_step():
    # A first-order step slews until V_lin = SR tau remains, then settles
    # from V_lin to 0.1 % of the whole step
    slew = 2e6
    step = 1.0
    linear = slew * TAU
    expected = (step - linear) / slew + TAU * math.log(linear / (1e-3 * step))
    assert channel.settling_us(LOOP, step, slew) == pytest.approx(1e6 * expected, rel=1e-6, abs=0)
    # 1.026 us against 0.814 us for the linear step alone
    assert channel.settling_us(LOOP, step, slew) == pytest.approx(1.02589, rel=1e-4, abs=0)


def test_a_step_below_the_slew_limit_does_not_slew():
    slew = 2e6
    assert channel.settling_us(LOOP, 0.9 * slew * TAU, slew) == pytest.approx(1e6 * TAU * math.log(1000),
                                                                              rel=1e-6, abs=0)


def test_low_margin_rings_longer():
    wide = channel.settling_us((1.0, 1e4, 540.0, 30e6, 0.0), 0.25, FAST)
    narrow = channel.settling_us((1.0, 1e4, 540.0, 3e6, 0.0), 0.25, FAST)
    assert narrow > wide


def test_slew_rate_is_current_over_load():
    assert channel.slew_rate(10e-6, 2e-12) == pytest.approx(5e6, rel=1e-12, abs=0)
    for current, load in ((0.0, 2e-12), (10e-6, 0.0)):
        with pytest.raises(MeasureError):
            channel.slew_rate(current, load)


def test_wake_is_the_bias_start_plus_the_settling():
    wake = channel.wake_us(0.316, LOOP, 0.5, FAST)
    assert wake == pytest.approx(0.316 + 1e6 * TAU * math.log(1000), rel=1e-6, abs=0)
    slewing = channel.wake_us(0.316, LOOP, 0.5, 2e6)
    linear = 2e6 * TAU
    expected = 0.316 + 1e6 * ((0.5 - linear) / 2e6 + TAU * math.log(linear / 0.5e-3))
    assert slewing == pytest.approx(expected, rel=1e-6, abs=0)


# Noise
def test_cds_interval_is_shr_fall_to_shs_fall():
    edges = {"tshr": 8.955238e-06, "tshs": 1.100534e-05}
    assert channel.cds_interval(edges) == pytest.approx(2.050102e-6, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        channel.cds_interval({"tshr": 1.100534e-05, "tshs": 8.955238e-06})


def test_input_noise_is_output_noise_over_the_chain_gain():
    assert channel.input_noise(852e-6, 3.9895) == pytest.approx(213.56e-6, rel=1e-4, abs=0)
    assert channel.input_noise(852e-6, 3.9895) == pytest.approx(852e-6 / 3.9895, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        channel.input_noise(852e-6, 0.0)


def test_chain_response_scales_the_loop_by_its_terms():
    frequency = np.array([1.0, 1e5, 1.35e6, 1e7])
    loop = (0.25, GAIN, POLE, 8e6, COLUMN_TAU)
    chain = channel.chain_response(frequency, 0.9975, 1.0008, 0.9992, loop)
    assert chain == pytest.approx(0.9975 * 1.0008 * 0.9992 * channel.response(frequency, *loop), rel=1e-12, abs=0)
    assert abs(chain[0]) == pytest.approx(0.9975 * 1.0008 * 0.9992 * CLOSED, rel=1e-9, abs=0)


def test_output_density_adds_both_densities_then_takes_the_squared_gain():
    # 2 and 0.5 aV^2/Hz through a gain of magnitude 3.99 and through 2j
    chain = np.array([3.99 * np.exp(0.3j), 2j])
    density = channel.output_density(np.array([2e-18, 1e-18]), np.array([0.5e-18, 0.0]), chain)
    assert density == pytest.approx([2.5e-18 * 3.99 ** 2, 4e-18], rel=1e-12, abs=0)
    assert channel.output_density(np.array([2e-18, 1e-18]), 0, chain) == pytest.approx(
        [2e-18 * 3.99 ** 2, 4e-18], rel=1e-12, abs=0)
    assert channel.output_density(0, np.array([0.5e-18, 0.0]), chain)[0] == pytest.approx(0.5e-18 * 3.99 ** 2,
                                                                                        rel=1e-12, abs=0)


# Reset noise
def test_total_capacitance_from_charge_and_swing():
    assert channel.total_capacitance(31803.2, 0.153028) == pytest.approx(33.298e-15, rel=1e-4, abs=0)
    for charge, swing in ((31803.2, 0.0), (0.0, 0.15), (31803.2, -0.15)):
        with pytest.raises(MeasureError):
            channel.total_capacitance(charge, swing)


def test_reset_noise_of_equal_capacitances_is_kt_over_c():
    assert channel.reset_noise_variance(16e-15, 16e-15, 27.0) == pytest.approx(KT_27 / 16e-15, rel=1e-12, abs=0)


def test_reset_noise_of_the_pixel_in_both_orders():
    # A capacitor photodiode of 20 fF and FD of 12 fF give 2 kT C_PD / (C_FD Ct), 657 uV at FD
    pixel_variance = channel.reset_noise_variance(20e-15, 12e-15, 27.0)
    assert math.sqrt(pixel_variance) == pytest.approx(657.01e-6, rel=1e-4, abs=0)
    assert pixel_variance == pytest.approx(2 * KT_27 * 20e-15 / (12e-15 * 32e-15), rel=1e-12, abs=0)
    swapped = channel.reset_noise_variance(12e-15, 20e-15, 27.0)
    assert math.sqrt(swapped) == pytest.approx(394.21e-6, rel=1e-4, abs=0)


def test_reset_noise_follows_temperature():
    cold = channel.reset_noise_variance(20e-15, 12e-15, -40.0)
    hot = channel.reset_noise_variance(20e-15, 12e-15, 85.0)
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-12, abs=0)


def test_reset_noise_of_a_pinned_photodiode():
    # 0.3 fF left on PHOTO above pinning against 13.3 fF of FD: 117 uV at FD
    pinned = channel.reset_noise_variance(0.3e-15, 13.3e-15, 27.0)
    assert math.sqrt(pinned) == pytest.approx(117.24e-6, rel=1e-4, abs=0)
    assert channel.reset_noise_variance(0.0, 13.3e-15, 27.0) == 0.0


@pytest.mark.parametrize("c_photo, c_fd", [(20e-15, -2e-15), (20e-15, 0.0), (-0.1e-15, 12e-15)])
def test_reset_noise_refuses_an_unphysical_capacitance(c_photo, c_fd):
    with pytest.raises(MeasureError):
        channel.reset_noise_variance(c_photo, c_fd, 27.0)


# Large-signal transfer
def test_static_transfer_divides_the_step_onto_inp_and_holds_outb_s_fall():
    inp = np.linspace(1.5, 1.81, 311)
    outb = 1.8 + 4 * (inp - 1.8) - 2 * (inp - 1.8) ** 2
    step, output = channel.static_transfer(inp, outb, 0.9975, 1.001)
    assert step[0] == pytest.approx(-0.01 / 0.9975, rel=1e-9, abs=0)
    assert step[-1] == pytest.approx(0.3 / 0.9975, rel=1e-9, abs=0)
    # A column step of 0.1 V puts INP 99.75 mV below rest
    middle = 0.0 + np.interp(0.1, step, output)
    fall = 4 * 0.09975 + 2 * 0.09975 ** 2
    assert middle == pytest.approx(1.001 * fall, rel=1e-5, abs=0)
    assert np.interp(0.0, step, output) == pytest.approx(0.0, abs=1e-12)


def test_static_transfer_refuses_an_output_that_folds_back():
    inp = np.linspace(1.5, 1.81, 311)
    with pytest.raises(MeasureError, match="does not rise"):
        channel.static_transfer(inp, 1.8 + np.abs(inp - 1.7), 0.9975, 1.0)


def test_cds_output_on_a_compressing_curve():
    step = np.linspace(-0.005, 0.275, 561)
    curve = 3.99 * step - 0.2 * step ** 2
    output = channel.cds_output(step, curve, [0.0, 0.1, 0.25])
    assert output == pytest.approx([0.0, 0.397, 0.985], abs=1e-7)


@pytest.mark.parametrize("step", [[0.3], [-0.01], [float("nan")]])
def test_cds_output_refuses_a_step_off_the_curve(step):
    curve_step = np.linspace(-0.005, 0.275, 561)
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step, 3.99 * curve_step, step)


def test_cds_output_refuses_a_garbled_curve():
    curve_step = np.linspace(-0.005, 0.275, 561)
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step[::-1], 3.99 * curve_step, [0.1])
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step, 3.99 * curve_step[:-1], [0.1])
